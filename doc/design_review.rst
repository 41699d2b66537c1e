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
     - edge at tt (row edge_freeze): a search moves the first stop after reset until the freeze
       lies within 2 ps of p0's rising crossing, and that conversion and four after it must lie
       within 2 LSB of their best-fit line.
   * - R2
     - In read B the odd arbiter across the held wavefront sees two equal rails and never decides,
       so eoc never rises and the channel hangs from the first read after ring_rst. Odd pairs cross
       near a quarter or three quarters of vdd, outside a single-polarity input pair's range at
       ss_cold.
     - serious
     - Read B strobes only the even arbiters (mask) and eoc comes from the strobed set. The
       arbiters have complementary input pairs. ctrl times out a missing eoc, flags the code and
       reads again.
     - startup at every corner (first read B after ring_rst); arb at every corner, common mode
       0.2 to 0.8 vdd and the frozen core's pairs near either rail (rows arb_decide, arb_wrong).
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
     - Density is short and circuit faults aim at short benches. Test mode was folded into conv
       and later given a run of its own (finding L2).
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
     - A configuration of kind analog for the core (signoff/lipari_core.toml) with DRC, LVS and
       one row on the core alone. The core's layout key in signoff/lipari.toml makes every channel
       bench simulate its extracted netlist at every corner, and a missing layout fails there.
     - Still open, listed in signoff/pending. The core is drawn (layout/lipari_core.py) and passes
       DRC and LVS in signoff/lipari_core.toml, but each phase node carries 15.2 to 20.4 fF of
       wire against the schematic's 3 fF, so the extracted ring is 1.71 times slower than the
       schematic at tt (tau 112.0 against 65.5 ps). The channel benches therefore still simulate
       the schematic core with its estimated wire loads (finding D1).
   * - 2
     - The LSB row passes when the interpolation does not work. If every odd arbiter copied its even
       neighbour, only even codes would occur, the slope would still give 32 codes a period and
       the row would report half the real step.
     - Twelve conversions through the whole channel with the stop stepped by about a third of an
       LSB over two stage delays, at every corner. Every code between the first and the last must
       appear and none may fall back by more than one, or the bench gives no figure.
     - Fixed. steps at every corner (row interpolation). The core bench still steps the stop on
       the core alone (row core_order).

Review of the first landing
---------------------------

The first channel was run whole at the four corners and its supply current split by block. Two
findings were serious.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - One 20 ns conversion at tt took 81.3 pJ against 50 pJ. The ring alone took 62.0 pJ,
       because each node carried 45 to 50 fF (gating devices as large as the data devices, three
       strobed arbiter inputs of 1.84 um each, a switching dummy counter-buffer inverter) and each
       stage transition cost about 240 fJ.
     - serious
     - Gating devices narrower than the data devices (6.95 and 3.05 um against 9.2 and 4.05 um),
       each stack drawn as one strip with an uncontacted inner node, minimum keepers, the eight
       spare odd arbiters reduced to their preamps, dummy counter-buffer loads that no longer
       switch, smaller counter buffers. This reached 56.6 pJ. The stage gated at the rail (Review
       of the rail-gated stage) then brought the schematic to 46.7 pJ at tt (whole CI run,
       energy), under the 50 pJ row but above the 40 pJ aimed at (Energy entry of the design
       notes).
     - energy at tt (row energy), which prints each block's share.
   * - L2
     - A whole CI run took 86 minutes before the extracted core, the mismatch samples and the
       faults were added, against 120 minutes for a landing. trtol is forced to 1 by the XSPICE
       bridges, KLU is slower on the channel, and the 80 ns test-mode window shared one run with
       the direct conversions.
     - serious
     - trtol stays at 1 and every channel deck on Sparse 1.3. The test-mode window and the direct
       conversions run side by side, lin runs as two halves side by side, the stepped conversions
       have a bench of their own, every channel bench keeps its running ring to what its rows
       need, and the core has fewer devices (finding L1).
     - CI wall time and the longest bench, stated in the README.
   * - L3
     - The threshold trip held VEX - 0.2 V by 29 mV at ss_cold (0.57 V against 0.6 V at
       VEX = 0.8 V), and det waited for the anode to come close to VEX, so a conversion at
       VEX = 0.8 V read about 6 LSB low at ss_cold.
     - moderate
     - An 8 um low-threshold sense device with a minimum regenerative pull-down gated by det,
       so det snaps once it starts to move. The trip reads 0.35 to 0.54 V over the locked corners,
       58 mV under VEX - 0.2 V at ss_cold.
     - qfe at every locked corner (rows qfe_trip_low, qfe_trip_high) and at the crossed corners;
       make vex for the code offset against VEX.
   * - L4
     - The README told the history of the work and make conversion took 45 minutes.
     - minor
     - The README gives the results of one whole CI run, and make conversion runs two short
       conversions at tt in about four minutes.
     - README and Makefile.
   * - L5
     - Corners that the four locked ones leave out (ss with res and cap low at -20 and 85 C, ff at
       1.62 V and 85 C, ff with res and cap high, ff at -20 C) were never simulated. With the
       1.5 um arbiter latch the core missed core_order by one stop at ss_cold_rclow (a late eoc)
       and at ff_cold (a read that stepped back by one code).
     - moderate
     - Each block's bench runs at the five crossed corners from corners/lipari_crossed.toml, outside
       CI. The arbiter latch is 2.5 um wide, and both misses are gone.
     - make crossed (table in the design notes, Crossed corners).

Review of the rail-gated stage
------------------------------

The ring stage was changed so that each main inverter is gated at the rail rather than next to
its output. The on gating device next to the output carried its channel charge and the inner node
with every swing of the node, and the ring took 40 of the 56.6 pJ of a conversion. With the gating
device at the rail, the inner node sits at its rail while the ring runs, and the data devices can
be small while the gating devices are wide, because these load only run and run_n. Before the
change, a reviewer who had no part in it worked freeze, hold, resume, reset, standby and test mode
through the new stage (ring-stage and core benches, a freeze, hold and resume deck at tt and
ff_hot, the energy and standby benches, schematic). Nothing broke the change. The findings were
minor.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The first sizing runs left each device's junction areas where they had been before the
       nodes were swapped, so the output carried the small inner-gap area. With areas placed by
       node the same widths run 1 to 1.5% slower than claimed.
     - minor
     - Junction areas given by node in the netlist (output W x 0.145, inner node W x 0.105, rail
       W x 0.29 um).
     - ringstage at every corner (row stage_delay).
   * - G2
     - The slow-corner margin was judged on the ring-stage bench, but the free-running core sets
       the LSB and runs 2 to 3% slower.
     - minor
     - The stage is sized from the core's tau at both slow corners, on the schematic core,
       because the channel benches do not yet take the extracted core.
     - core at every corner (core_tau_ps); conv at every corner (row lsb).
   * - G3
     - On resume after a hold, the inner nodes of the stage that holds the wavefront sit at the
       opposite rail of their running level, so the ring restarts later after run (first crossing
       48.7 against 31.8 ps at tt, 35.1 against 19.8 ps at ff_hot). The offset is the same for
       every conversion and the alternation of the first delays dies out within one period.
     - minor
     - None. A constant offset moves every code alike, so neither the slope nor the distance
       from the best-fit line changes, and no row fails.
     - edge and lin at tt (rows edge_freeze, linearity); wake at every corner.

Review of the third landing
---------------------------

The third landing was run whole in CI, read as netlists and benches, and probed by private runs
of the drawn core (free-running ring, schematic against extracted, one conversion at ff_hot with
the frozen ring saved, the load of one phase split by extraction). D3, D4, D6 and D8 are fixed,
and D9 for the edge bench only. D5 is fixed by latched counter buffers. D1, D2, D7 and D10 are
open, because their fixes depend on a drawn core whose service lines meet their budget.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status and covering run
   * - D1
     - The drawn core runs at tau = 112 ps at tt and 166 ps at ss_cold (LSB 83 against 60 ps),
       because each phase carries 15.2 to 20.4 fF of wire against the schematic's 3 fF and the
       extracted ring runs 1.71 times slower than the schematic at tt. Its run, keep, reset and
       strobe lines carry 135 to 458 fF against the 6 to 24 fF that their drivers are sized for,
       and it reads wrong codes at tt. The channel benches still simulate the schematic.
     - serious
     - A compact core within the wire budget, service-line drivers sized for their extracted
       loads, the schematic's wire estimates taken from the extraction, and the core's layout key
       in the channel configuration.
     - Open, listed in signoff/pending (lipari_core:spec:core_order, core_analog). The strip was
       redrawn with one-finger spare inputs, one poly line a phase gate across the lane and the
       inner nodes on met1 bars, which gives 12.6 to 20.2 fF a phase and tau 107.1 ps at tt and
       158.4 ps at ss_cold on the extraction (design notes, Core layout). Its service lines
       exceed their wire budget two to seven times. Covered by lipari_core core_order at every corner, and lsb, wakeup, linearity and
       energy on the extracted core.
   * - D2
     - With the drawn core a 20 ns conversion is estimated at 57 to 60 pJ: the extracted ring's
       free run takes 35.5 against 32.3 pJ on the schematic, the service lines add 5 to 8 pJ and
       the dec lines about 4 pJ.
     - serious
     - The same wire budget as D1, and the energy bench on the extracted core, split by block.
     - Open. The energy row holds on the schematic only (46.7 pJ at tt in the whole CI run).
       Covered by energy at tt on the extracted core.
   * - D3
     - The startup row accepted any slope from 15 to 120 ps a code, so a ring with three
       wavefronts (46.8 / 3 = 15.6 ps a code at ss_cold) passed.
     - serious
     - The startup deck prints every arbiter word read after reset, and the row requires each
       to be a single-wavefront word (32 full-read and 16 masked-read words). ctrl does not flag
       an illegal word.
     - Fixed. startup at every corner (row startup, startup_bad_words), and the tests of the
       measurement code with a three-wavefront record at 15.7 ps a code, which fails. At tt all
       five words are legal and the row holds (valid = 1, 33.1 ps a code, signoff sim, bench
       startup, tt, schematic). The other corners were not run with the word check.
   * - D4
     - The arbiter bench swept the common mode from 0.2 to 0.8 vdd, but the frozen core leaves odd
       pairs lower: a11 decides on 0.29 V against 0.07 V in mismatch sample 5 at ss_cold, and a13
       on 0.35 V against 0.28 V at ff_hot, while the strobe moves an input by 100 mV within the
       first nanosecond.
     - serious
     - The arbiter bench decides pairs centred 0.18 and 0.315 V from either rail, with 1 mV,
       70 mV and 220 mV between the inputs, in both signs, and rows arb_decide and arb_wrong
       cover them.
     - Fixed on the nominal corners: every case decides correctly, in at most 1.81 ns at ss_cold,
       1.32 at ss_hot, 0.87 at tt and 0.62 at ff_hot (signoff sim, bench arb, schematic), so the
       cell is unchanged. With mismatch the decision takes 1.27 to 1.81 ns over ten samples at
       ss_cold (row arb_decide_mc). The bench's input kick reaches 26 to 42 mV, not the core's
       100 mV.
   * - D5
     - Between read A and hold the ring floats with its keepers off for 20 to 30 ns. At ff_hot a
       p0 frozen just under the counter buffer's trip can drift across it and clock the ripple
       counter while ctrl samples the count.
     - moderate
     - Latch the counter buffers while the ring floats.
     - Fixed. Each counter buffer latches the output of its first inverter while strobe is high,
       through a transmission gate, and puts no gate on run or keep. Rows core_float_clocks
       (ff_hot) and float_count (ff_hot, ss_hot).
   * - D6
     - The arbiter offset search stopped at +-80 mV, so the printed 79.7 mV was the search bound,
       not a measurement.
     - moderate
     - The search covers +-240 mV in 0.94 mV steps, and an offset within two steps of the bound
       is printed as the bound, with a line that says so.
     - Fixed in the bench. The row arb_offset_mc is still missed and pending: 37.0 to 174.8 mV
       over ten samples, seven above 60 mV, the largest at 0.75 vdd (signoff sim, bench arb,
       ss_cold, 10 samples, schematic).
   * - D7
     - The rail-gated stage restarts late after a hold (first crossing 48.7 against 31.8 ps at tt,
       finding G3), while the specification asks that the first delay after enable match the
       steady state.
     - minor
     - The first delay printed beside the steady-state delay at every corner, brought within 10%
       of it or the attempts recorded.
     - Open. With run drivers sized for the run lines' budget and run_n falling with run_p at a
       restart, the first delay came within 1.9 to 4.4% of the steady delay at every corner, the
       third of three recorded sizings (design notes, Core service lines). The sizing belongs to
       the budgeted service lines and is not in the design.
   * - D8
     - The wake bench drove en with no source resistance, the energy bench carried its own copy
       of lipari_tdc, and this document gave the second floorplan's 31 to 34 fF and 2.25 times.
     - minor
     - 50 ohm on en in the wake bench. lipari_tdc has one supply pin for each block, joined to vdd
       through zero-volt meters in the bench channel, so the energy bench reads each block without
       a copy. The figures above are the phase strip's.
     - Fixed. energy at tt gives 46.7 pJ with the same split by block as the copy (signoff sim,
       bench energy, tt, schematic). wake was not run after the change. Covered by wake and
       energy.
   * - D9
     - A whole CI run took 4181 s, the extracted core simulates about three times slower than the
       schematic, and edge at tt ran 28 to 32 minutes as one serial search.
     - serious
     - Fewer running-ring nanoseconds a bench, the edge search split over two runs at once, a
       compact core with fewer devices and capacitors, and the whole run measured before landing.
     - Open against the 30-minute aim and over the landing's 120 minutes. The short parts
       start from each locked corner's known race and end 10 ns after their first missed stop,
       the float runs probe only when they miss the point, the arbiter's offset search runs only
       under mismatch, the longest benches lead the project's rows, the mismatch samples follow
       them and the pool is held to memory. The whole CI run of revision 022a524 took 6952 s.
       Covered by the CI wall time in the README.
   * - D10
     - The run and keep lines are about 400 um of met2 (180 to 360 ohm, 300 fF), and extraction
       is capacitance only, so their resistance is never simulated. The freeze reaches stage 7
       25 to 50 ps after stage 0, and keep reaches the keepers about 0.6 ns after it falls, after
       read A's strobe.
     - serious
     - A balanced distribution of the gating edges, lines wide enough by hand estimate, keep off
       everywhere before the strobe, and the spread of the gating edges measured at every corner
       and given to the model.
     - Open. With the drivers sized for the service lines' budget the skew of run_n and run_p
       at the freeze was 3.3 to 7.8 ps and keep was off 136 to 209 ps before the strobe at every
       corner, and the lines' resistance has a hand estimate (design notes, Core service lines
       and Core layout). That sizing is not in the design, because the strobe and decided lines
       at their budget exceed the energy row. dnl through the model is not built.
   * - D11
     - A stop meeting go half-set the frozen latch, which hung: unflagged codes rose as the
       interval fell.
     - minor
     - A mutual exclusion pair decides stop against go while the stop edge holds the ring.
     - Fixed. Row short_order.
   * - D12
     - Behind their lane wires the drawn core's latched counter buffers passed almost no ring
       edge.
     - serious
     - Latch behind a first inverter with a high trip, back stages about twice minimum.
     - Fixed. Row core_count.
