Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. A second reading of the plan and the specification followed.
Each finding below was worked as a concrete failing case, and the plan or the circuit was changed
to remove it. No requirement was eased. The last column names the bench (or the row of
``signoff/lipari.toml``) that covers the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A stop that freezes stage 0 with p0 past the counter buffer's trip but short of the pair's
       crossing counts an edge that the keepers then undo at hold. Count and half stay out of step,
       and about half of the later codes are one period (32 LSB) off.
     - serious
     - The count and half are cleared by cnt_rst after every read B, so every start state has a
       count of zero and read B records how the keepers resolved.
     - Not built yet: a conversion frozen within 2 ps of the p0 crossing, followed by conversions
       that must stay on the best-fit line. It is listed in signoff/pending.
   * - R2
     - In read B the odd arbiter across the held wavefront sees two equal rails and never decides,
       so eoc never rises and the channel hangs from the first read after ring_rst. Odd pairs cross
       near a quarter or three quarters of vdd, outside a single-polarity input pair's range at
       ss_cold.
     - serious
     - Read B strobes only the even arbiters (mask) and eoc comes from the strobed set. The
       arbiters have complementary input pairs. ctrl times out a missing eoc, flags the code and
       reads again.
     - startup at every corner (first read B after ring_rst); arb at both slow corners, common mode
       0.2 to 0.8 vdd (rows arb_decide, arb_wrong).
   * - R3
     - A recharge device left on while armed sinks about 0.3 mA at ff_hot, the anode settles near
       0.9 V, det never rises and the SPAD latches. A cathode fixed at its 27 C setting moves VEX by
       7.2 mV/C.
     - serious
     - Recharge is a pulse, followed by a weak hold well under the 20 uA latching current. The trip
       lies between 0.3 V and VEX - 0.2 V. The cathode sits at VBD(T) + VEX at each corner.
     - wake at VEX = 0.8 V at every corner; qfe at VEX = 0.8, 1.2 and 1.5 V at every locked and
       crossed corner.
   * - R4
     - ctrl could not see a photon or en. A photon with no stop left the ring running, and en
       falling mid-conversion left a running ring or a wrong code shown as valid.
     - serious
     - busy and en reach ctrl through synchronisers, the abort timer starts on busy, and en falling
       during a conversion freezes and strobes as a stop edge would. ctrl reads A and B and flags
       the code.
     - engen (abort and en low); wake (en falling mid-conversion on transistors, row en_fall).
   * - R5
     - The slow-to-typical delay ratio came from kit cells with hvt PMOS. A ring of standard
       devices can be slowest at ss and 85 C, which was not a locked corner.
     - serious
     - Standard-threshold ring devices, tau budgeted at 50 ps at tt, ss_hot locked beside ss_cold,
       and one loaded stage simulated at both slow corners before the ring was built.
     - ringstage at both slow corners (row stage_delay); conv at all four corners.
   * - R6
     - A node carries far more than the 9 fF first assumed, and the ring alone could take most of
       the 50 pJ energy budget.
     - serious
     - Arbiter inputs near minimum, weak keepers, short wires, budget rebuilt at 14 fF a node.
     - energy at tt. The node capacitance from the extracted core waits for the layout.
   * - R7
     - p0 and p8 also drive the counter buffers, so stage 0 is slower and its codes wider, and one
       odd-arbiter input per node cannot be matched around the ring.
     - moderate
     - Every node carries one even-arbiter input, two odd-arbiter inputs, one counter-buffer input
       (real or dummy) and the same wire. The counter buffers belong to the core.
     - core (stage delays); the density bench and the dnl row wait for the model.
   * - R8
     - The bench table added up to about 43 minutes of CI wall time, against a 30-minute aim.
     - moderate
     - Test mode is folded into conv, density is short, circuit faults aim at short benches.
     - CI wall time is recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - Rows set on extracted transistors (LSB, wake-up, linearity) can pass on the schematic core.
       A layout that adds 30% to the node capacitance turns tau = 100 ps into 130 ps at ss_cold and
       the LSB into 65 ps, while conv still reports the schematic's 50 ps.
     - A configuration of kind analog for the core, with DRC and LVS, whose extracted netlist conv,
       lin and wake instantiate at every corner, failing when it is missing.
     - Not built yet. The core is not drawn, so the rows are judged on the schematic and the drawn
       core stands in signoff/pending.
   * - 2
     - The LSB row passes when the interpolation does not work. If every odd arbiter copied its even
       neighbour, only even codes would occur, the slope would still give 32 codes a period and
       the row would report half the real step.
     - Short conversions with the stop stepped by a quarter LSB across two stage delays. Every
       code between the first and the last must appear, in order.
     - The core bench does this on the core alone at every corner (row core_order), so a wiring
       slip in the arbiters fails. Stepped conversions through the whole channel were left out of
       conv because each costs about two minutes of CPU time, so a decode slip in ctrl is not
       caught until the logic bench exists.
