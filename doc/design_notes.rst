Design notes
============

Each block's section gives the figures of its own bench where they are needed, followed by the
failures met while the block was designed, each with its cause and the fix that went into the
circuit, the logic or the bench.

Ring stage
----------

Each main inverter of the stage is gated at its rail: the gating device (gate on run or run_n) sits
between the rail and an inner node, and the data device between the inner node and the output. While
the ring runs the inner node stays at its rail, so the output carries only the small data device and
the node charges no channel but its own load. The data devices are 5.52 um (pmos) and 2.43 um
(nmos), the gating devices one and a half times as wide, and the keepers minimum. One loaded stage
(benches/ringstage.sp, each output carrying the full load set of a ring node) gives 65.0 ps at tt,
92.6 ps at ss_cold, 92.1 ps at ss_hot and 52.3 ps at ff_hot, and the free-running core 65.5 ps at
tt, 93.7 ps at ss_cold, 92.5 ps at ss_hot and 52.4 ps at ff_hot (whole CI run, benches ringstage and
core, schematic). The slow corners set the size. Tau at tt is above the 50 ps target, so the LSB at
tt misses the 30 ps stretch goal, and the schematic keeps about 20% of delay margin at the slow
corners for the drawn core's wire (see Core layout).

Single-ended delays alternate
   The rise and fall delays of one output differ (61 and 69 ps at tt, 82 and 103 ps at ss_cold,
   whole CI run, bench ringstage, schematic), so single-ended delays alternate with stage parity. A
   wider pmos reduces the difference without removing it, and costs energy. The ring-stage bench
   takes tau as the mean of the four single-ended delays, because delays taken from output-pair
   crossings read 6 to 15% fast against the ring's own period.

Ring reset too short
   A 0.2 ns ring_rst did not overturn the phases held by the keepers, so ring_rst must stay high
   for at least 1 ns. The reset nmos on one output also turns off the keeper nmos that holds the
   other output low, so a minimum reset pmos (0.42/0.2) settles both outputs within that time
   (core bench, read B after every reset, all four corners).

Freeze skew
   run_p and run_n reached the ring 50 to 75 ps apart, so rising nodes kept moving after the
   freeze and codes went backwards at ff_hot. The drivers were resized to bring the skew within
   15 ps.

Core leakage
   pfet_01v8 at l = 0.15 leaks about 57 nA/um at ff_hot, and the core held 9.3 uA in hold. Every
   pmos that is off in standby is now 0.2 long, for 0.73 uA.

Gating next to the output cost energy
   With the gating devices next to the output, the on gating device's channel and the inner
   node swung with every transition, and each stage transition cost about 1.6 times CV² of a
   45 to 50 fF node. Narrower gating devices only traded energy for delay, and the channel stayed
   at 56.6 pJ against the 50 pJ row (see Energy). With the gating at the rail, one stage cycle
   costs 193 fJ at tt against 326 fJ, at 92.6 ps instead of 114 ps at ss_cold (signoff sim, bench
   ringstage, a zero-volt meter in one stage's supply in a private copy, schematic). The change
   was reviewed before it was made (design review, rail-gated stage).

Inner node kept moving after a freeze
   With gating devices three times as wide as the data devices (13.8 and 6 um against 4.6 and
   2.025 um), the core missed core_readb at ss_cold. The inner node of a wide gating device holds
   enough charge to carry a half-switched output on through its data device after run falls, so
   a stop caught just short of a crossing read one code in read A and two codes further in read B
   (signoff sim, bench core, ss_cold, schematic). At twice the data device every corner held
   without mismatch, but two of ten fixed-seed samples at ss_cold still read 14 in read A and 16
   in read B (whole CI run, bench core, ss_cold, 10 samples, schematic). With equal widths
   (6.44 um pmos) one sample missed its first read after reset. At one and a half times, with
   5.52 and 2.43 um data devices, all ten samples hold read B (signoff sim, bench core, ss_cold,
   10 samples, schematic).

Shortest conversions read low at ff_hot
   Below the specification's range, with the gating devices at twice the data devices, an
   interval of 0.05 ns at ff_hot gave an unflagged code of 2 where the line of the 2 and 5 ns
   references gave 4.3, 2.3 LSB low (make short, schematic). With the present stage the same
   interval gives 2 against a line of 2.9, and every interval tried converts within 2 LSB of the
   line at every corner (make short, schematic). The cause of the earlier miss, most likely the
   slower first transitions after a hold, was not isolated, so make short keeps the case.

Core slower than the loaded stage
   The free-running core runs about 1% slower than the ring-stage bench (93.7 against 92.6 ps
   at ss_cold, 92.5 against 92.1 ps at ss_hot, whole CI run, benches core and ringstage,
   schematic). The core figure is the one that sets the LSB.

Stage delays read from a coarse waveform
   The core bench first took its free run with steps of up to 50 ps, and the output-pair crossings
   between two time points were placed up to 20 ps off, so the sixteen stage delays seemed to range
   from 37 to 100 ps at tt and tau read 4% long (signoff sim, bench core, tt, schematic, gating
   devices twice the data devices). The free run now takes 5 ps steps, and the sixteen delays lie
   between 93.1 and 94.4 ps at ss_cold and between 65.3 and 65.8 ps at tt without mismatch (whole CI
   run, bench core, schematic).

Read B sampled before the arbiters had reset
   The core bench strobed read B 5 tau into the hold and sampled it 8 tau later. With the faster
   ring those times fell below what the arbiters need at ss_cold: the odd strobe line takes about
   0.7 ns to reset its sixteen cells, and a decision on held rails takes about 0.9 ns from the
   strobe source. The bench now strobes read B 2 ns into the hold and samples each read 2 ns after
   its strobe. ctrl gives at least one 10 ns clock period to each of these steps.

Arbiters
--------

Inputs off at mid-rail
   Minimum-width standard nmos inputs sat below threshold at mid-rail at ss_cold and never
   decided. The nmos inputs are nfet_01v8_lvt, which decide from 0.2 to 0.8 vdd at both slow
   corners.

Minimum inputs drifted and could not be drawn as pairs
   Inputs of one 0.42 um finger (lvt nmos and standard pmos) put a third of the earlier gate area
   on each phase, but gave input offsets up to 80 mV over ten mismatch samples against the 60 mV
   of the offset row (signoff sim, bench arb, ss_cold, 10 samples, schematic), and a pair of
   single fingers cannot be drawn common-centroid. Every input device is now 0.84 um in two
   0.42 um fingers, so each pair is drawn ABBA, and the ring stage was widened to carry the load.

Latch slow at ss_cold
   A StrongARM-type latch sat near its metastable point for over 2 ns because Vtn + \|Vtp\| is about
   vdd. A double-tail structure, with an nmos and a pmos preamp releasing a latch held low, decides
   a 1 mV input in 1.73 ns at ss_cold (signoff sim, bench arb, ss_cold, schematic).

Inverted decisions at high common mode
   With preamp and latch strobed together, the latch was released before its tail conducted. The
   nmos preamp now starts one inverter after the latch tail.

Kickback between neighbours
   Neighbouring arbiters kicked p8 by about 14 mV against p0 and flipped 1 mV decisions. Tails are
   tied to the rails in reset, the preamp drains are cascoded, and eight spare odd input stages
   are strobed with the odd set so every phase carries three strobed inputs.

Spare arbiters switched whole latches
   The eight spare odd arbiters were full cells whose latches and outputs switched at every read
   A and were never used. Each spare is now lipari_arb_dummy, the strobe inverter and both
   preamps of the cell with the release-stage gates and the latch tail as static loads, so its
   input load and kick match a cell with 25 devices against 43.

Offset search lost its bounds
   The bisection for the input offset kept its bounds in vectors, and each transient opens a new
   plot in which the vectors of the previous one are not found, so the search stopped with an
   error. The bounds are kept in control-language variables.

Offset large at the edges of the common-mode range
   With mismatch the p0/p8 arbiter's input offset is 3 to 34 mV at mid-rail, but the worse of
   0.25 and 0.75 vdd is 37 to 80 mV, above 60 mV in seven of ten samples, and 80 mV is the end of
   the search (signoff sim, bench arb, ss_cold, 10 samples, schematic). The weakly conducting
   preamp does not cause it. At either edge the strongly conducting preamp carries its drains past
   the release threshold within about 100 ps, so both latch outputs are let go almost together.
   The latch then holds both outputs near 0.7 V for about 0.6 ns and resolves on its own mismatch.
   At 0.75 vdd the lvt pair also runs in triode under the cascodes, whose threshold then moves the
   current more than the input does.
   A 20 mV source in series with one gate of a matched pair moves the offset as follows (copy of
   bench arb with only the p0/p8 arbiter and its four neighbours, ss_cold, schematic, 1.25 mV
   resolution).

   .. list-table::
      :header-rows: 1

      * - Device
        - 0.25 vdd (mV)
        - 0.75 vdd (mV)
      * - Xp1 (pmos input)
        - 20.0
        - 0
      * - Xn1 (lvt input)
        - 0
        - 20.0
      * - Xpk1 (pmos cascode)
        - 8.8
        - 0
      * - Xnk1 (nmos cascode)
        - 0
        - 38.8
      * - Xlap (latch pmos)
        - 23.8
        - 80 or more
      * - Xha1 (release, nmos preamp)
        - 0
        - 20.0
      * - Xgan (release inverter)
        - 3.8
        - 0

   The latch pmos (9.6 mV sigma) and the nmos cascode (10.8 mV sigma) are therefore larger terms
   than the input pair at 0.75 vdd. A preamp that is slower at the edges integrates for longer and
   opens a wider gap between the two releases. A 1.5 um long nmos tail (Xnt) and a 0.42/0.3 um pmos
   tail (Xpt) bring the latch pmos term down to 8.8 mV at 0.25 vdd and 21 mV at 0.75 vdd, the
   nmos cascode to 10 mV and the release device to 5 mV. The latch tail then fights the hold
   stacks for longer, and one read of the arbiter block draws 11% more charge at tt (copy of bench
   arb with zero-volt sources in the supplies, tt, schematic). Low-threshold cascodes left the latch
   term at 0.75 vdd unchanged.

   With the latch tail (Xlt) cut to 1 um to pay for the slower preamps, the offset fell to 13 to 69
   mV, and one sample of ten stayed above 60 mV with 69.1 mV at 0.25 vdd, where it gave 79.7 mV
   before (signoff sim, bench arb, ss_cold, 10 samples, schematic). The charge of a read was still
   0.5% above that of the present cell, and the 1 mV decision at 0.35 vdd rose from 1.55 ns to 1.96
   ns (signoff sim, bench arb, ss_cold, schematic). A 1.5 um latch tail kept 4.5% of the extra
   charge. In the failing sample the thresholds of the pmos input pair alone differ by 52 mV (the
   drawn thresholds printed from a copy of that sample's deck), so the row holds there only if the
   devices after the pair add less than 8 mV. None of these sizes went into the cell, and the offset
   row stays pending. The extra charge is the current that the latch tail drives through the hold
   stacks until the release, so a release stage without that path is needed before the preamps can
   be slowed.

Late end of conversion at a stop on a crossing
   The core bench samples eoc 2 ns after the read-A strobe source. At ss_cold one of its sixteen
   stops gave eoc after that sample with the right code, and so did two of ten mismatch samples
   of an earlier size. Such a stop lands within a fraction of a millivolt of an arbiter's balance
   point, where the latch decides slowly. The latch devices are now 2.5 um wide, up from 1.5 um.
   They load only the arbiter's own nodes, and the same stop decides in time (signoff sim, bench
   core, ss_cold, schematic), with the 1 mV decision at 1.71 ns (bench arb, ss_cold).

Late decision far from balance under mismatch
   In one mismatch sample of ten at ss_cold, the second stop of the core bench left the odd
   arbiter a11 with p6 at 0.29 V and p13 at 0.07 V, 220 mV apart at a common mode of 0.11 vdd,
   below the 0.2 to 0.8 vdd of the decision row, because the ring runs on for about 0.4 ns after
   the stop edge before it freezes. Both inputs hold the pmos pair hard on and the lvt pair off,
   so fpa and fpb rise together and both latch outputs are released about 1.2 ns after the stop.
   They sit near 0.67 V until the latch resolves on its own mismatch, 2.2 to 2.4 ns after the
   stop, later than the bench samples eoc. Read A gives code 11 with eoc still low, and read B
   gives 12, the right code (copy of sample 5's deck from the whole CI run with the arbiter's
   nodes printed, ss_cold, schematic). This is the release of both outputs that sets the offset at
   the edges of the common-mode range, so the row core_order_mc stays pending with the offset
   row. In the channel, ctrl flags a code whose eoc does not come within its wait and reads again.

Arbiter energy stays above its budget
   The two reads and their resets take about 6 pJ a conversion against 4 pJ in the energy
   budget, 4.1 pJ of it in read A and its reset (copy of the energy deck with meters inside the
   core, tt, schematic). Smaller strobe inverters and preamp cascodes saved under 3%, and a
   smaller latch saved 10% but slows the 1 mV decision.

Core layout
-----------

The drawn core has a budget of its own. For a tau of 114 ps at both slow corners (a 57 ps LSB)
and about 31 pJ of ring energy in a 20 ns conversion at tt, a phase node may carry about 7.5 fF of
effective wire, in which a coupling to a phase that moves the opposite way counts twice, and
about 11 fF at the limits themselves (architecture, Measured on the drawn core). The service
lines were given wire budgets of 60 fF on run_n and on run_p, 40 fF on each keep and reset line,
120 fF on each strobe line, 15 fF on each decided line and 20 fF on cp0 and on cp8, with no
coupling between the two. At these budgets the energy row is lost (Core service lines), so a
core that closes must draw its strobe and decided lines far shorter.

The present core is the fourth row of the table below with the spare arbiters' inputs drawn as
quads again (Spare inputs in one finger), which adds about 1.4 fF to the mean wire of a phase.
That row carries 12.6 to 20.2 fF of plain wire on a phase (mean 15.6 fF) and about 18.4 fF of
effective wire on average, runs at 107.1 ps at tt and 158.4 ps at ss_cold, and draws 2497 fC
from vdd in a ring period at tt, which is 52.5 pJ in 20 ns (signoff sim of the free-run bench
below). Neither the tau nor the energy budget is met, and the service lines carry two to seven
times their budgets (core layout reference, Results).

The figures of each variant below come from a private copy of the core bench that keeps only its
free run (10 ns in 5 ps steps), run with ``signoff sim`` on the variant's extraction, one corner a
run. Tau is one sixteenth of the period between the second and third rising crossings of p0 - p8,
and the charge is the integral of the vdd current over that period. The energy is that charge
times vdd for the number of periods in 20 ns at tt. The same bench gives 58.4 ps and 851 fC at tt
for the schematic core without its wire estimates. Wire is summed from ``signoff extract`` as in
the core layout reference, and the variants are cumulative down the table.

.. list-table::
   :header-rows: 1

   * - Variant
     - Phase wire, plain min/mean/max, effective mean (fF)
     - Tau tt / ss_cold (ps)
     - Charge a period at tt (fC)
     - Energy for 20 ns at tt (pJ)
     - Devices / capacitors
   * - phase strip as landed
     - 15.2 / 17.2 / 20.4, 20.6
     - 112.0 / 165.9
     - 2480
     - 49.8
     - 1736 / 8107
   * - spare inputs one finger each, ring lines 0.56 um wide at 1.6 um
     - 13.6 / 16.0 / 20.0, 19.5
     - 109.2 / not run
     - 2494
     - 51.4
     - 1672 / 8201
   * - phase gates one poly line across the lane, outer gates strapped, output lines short
     - 12.5 / 15.6 / 20.1, 18.4
     - 106.9 / 158.2
     - 2494
     - 52.5
     - 1672 / 7938
   * - stage inner nodes on a met1 bar, gating devices 8.28 and 3.64 um
     - 12.6 / 15.6 / 20.2, 18.4
     - 107.1 / 158.4
     - 2497
     - 52.5
     - 1672 / 7888
   * - gating devices doubled to 16.56 and 7.28 um, without the met1 bar
     - 12.3 / 15.6 / 20.6, 18.5
     - 88.6 / 129.0
     - 2590
     - 65.7
     - 1672 / 7936
   * - gating devices doubled, with the met1 bar
     - 12.4 / 15.6 / 20.7, 18.5
     - 88.8 / 129.2
     - 2587
     - 65.6
     - 1672 / 7855

Runs: ``signoff sim build/private/core_free.toml free --corner tt -j 1 -D variant=NAME`` and the
same at ss_cold, where the configuration is a copy of signoff/lipari_core.toml with the bench and
the layout of each variant. Doubling the gating devices without the bar was also run at tt before
the outer straps and the short output lines were added (90.5 ps, 2580 fC).

The layout changes took about 1.6 fF of plain wire off each phase and 5% off tau, and left the
charge of a period where it was. The product of the energy and the slow-corner LSB, which sets
how far any speed knob can take the ring, is 4131 pJ ps for the landed strip, 4158 pJ ps for
this layout with the landed stage and 4238 pJ ps with the doubled gating devices, against
1767 pJ ps for the targets. Doubling the gating devices moves along that product: 17 to 18%
faster at both corners for 4% more charge a period and 25% more energy in 20 ns. The spread of
tau between tt and ss_cold is 1.46 to 1.48 in every variant. On the schematic core the doubled
gating devices give 53.9 ps at tt and 76.1 ps at ss_cold, and read B holds at ss_cold in the
nominal run and in all ten fixed-seed mismatch samples. Two samples (3 and 7) each read one stop
out of order, where the whole CI run of the landed stage had one (signoff sim signoff/lipari.toml
core, tt and ss_cold, schematic). The freeze of the drawn core, whose inner nodes carry more
capacitance than the schematic's, is not shown, because its reads fail for the service lines.

The doubled gating devices are not kept. They leave the product where it was, add about a quarter
to the ring's energy in 20 ns (the schematic conversion at tt was 46.7 pJ against the
specification's 50 pJ, so the energy row would be lost on the schematic as well), and miss
core_order in two mismatch samples instead of one. The stage stays at one and a half times.

Removing the inner nodes' wire and extra junction area altogether, in a copy of the extracted
netlist, gained 1.4% in tau and 0.9% in charge (87.4 ps and 2568 fC at tt, gating doubled), so
the stacks' separate diffusions cost little.

The phases that pass between the strips carry 4 to 6 fF more than the others, so the sixteen
phases span about 8 fF, not 2 fF. The strip stays one row of units, so every phase still spans
one unit group of about 36 um plus the units of the next stage on its lane track (44 to 50 um),
and the effective wire is two and a half times the budget. A two-dimensional cluster, which puts
each phase's loads within about 20 um of its stage, is not drawn.

The ring lines' resistance is not simulated, because the extraction is capacitance only. The
hand estimate below takes 0.125 ohm/sq for met2 and 0.047 ohm/sq for met3 and met4, the wire of
each strip's track from the extraction of a copy with the exits left out, and the gate load at
about 1.05 fF/um of pmos width and 1.26 fF/um of nmos width. Each line is fed at the top end of
each strip, so s3 and s4 see an edge first and s0 and s7 last, and the delay is the Elmore delay
from the driver's line.

.. list-table::
   :header-rows: 1

   * - Line
     - Strip tracks, a and b (um, met2)
     - Exits, a and b (um, 0.4 um met4)
     - R of tracks and exits (ohm)
     - C of a strip, wire and gates (fF)
     - Delay to the nearest and farthest stage (ps)
   * - run_n
     - 155 and 164, 0.56 um wide
     - 126 and 62
     - 35 and 37, 15 and 7
     - 42 + 139
     - 2.2 (s4) and 6.0 (s0)
   * - run_p
     - 157 and 165, 0.56 um wide
     - 95 and 93
     - 35 and 37, 11 and 11
     - 35 + 73
     - 1.7 (s3, s4) and 3.2 (s0, s7)
   * - keep_n, rst_n
     - 131 to 164, 0.56 um wide
     - 120 to 123 and 62
     - 29 to 37, 14 and 7
     - 40 + 5
     - 0.6 and 1.4
   * - keep_p, rst_p
     - 132 to 165, 0.56 um wide
     - 95 and 86 to 89
     - 30 to 37, 11 and 10
     - 35 + 4
     - 0.5 and 1.2

The gate loads are those of the doubled gating devices, about twice those of the present stage,
so the delays are upper bounds. The run lines reach every stage within
about 4 ps of each other (run_n) and 1.5 ps (run_p), and run_n lags run_p by up to 3 ps at s0,
which the lines add to the drivers' own skew. The keep and reset lines spread by about 1 ps. The
keep edge itself is set by its driver, which is sized for 20 fF and sees about 140 fF of wire and
gates on each keep line.

Implant gap at the well edge
   The nsdm of the last nmos and the nsdm of the first ntap in the nwell stood 0.35 um apart,
   under the 0.38 um nsdm spacing. The nsdm runs on across the gap between the two runs.

Contacts off the 5 nm grid
   Contact columns centred on a computed midpoint fell between grid points, and rounding left
   0.165 um between licons. Every contact centre is snapped to the 5 nm grid before it is drawn.

Low-vt implant on a standard gate
   The lvtn of each arbiter's nmos quad reached 0.18 um beyond the diffusion of its end dummies.
   Where a dummy shares its outer diffusion with a standard-vt finger, that edge met the finger's
   gate, at 15 places (kit rule lvtn.3a, 0.18 um; the kit's sky130A.lydrc with its front-end rules
   on, run on that layout). The KLayout deck and the Magic rules of the sign-off do not check
   lvtn.3a, so DRC passed. The lvtn edge now stops halfway between the two gates, 0.325 um from
   each at all 15 places (klayout.db separation check on the layout of ea5d4ab), and make layout
   checks lvtn.3a on the whole core and stops on any miss. The extraction of the present layout
   equals that of the earlier one byte for byte (signoff extract of both layouts).

Lane stubs of the two rows
   In a back cell, the driver cell and the tree, the nmos and pmos rows both drop stubs into the
   lane. With 1.15 um fingers an outp drain stub of one row landed 0.16 um from an outn gate stub
   of the other, which LVS reported as outp shorted to outn. The pmos row of these cells is
   shifted along x until none of its lane stubs comes within met1 spacing of an nmos stub, and the
   script stops if no shift below 10 um does this. The strip needs no shift, because its two rows
   are drawn in column and a phase stub meets only its own net in line.

Whole preamps made the strip too long
   With each arbiter's whole preamp in the strip (input quads, cascodes and tails, ten columns a
   unit), the strips were 248 um long and the lane tracks of the phases that stay in one strip 84
   to 87 um, for 21.5 to 28.6 fF on each phase (make layout and signoff extract
   signoff/lipari_core.toml). Only the input quads sit in the strip now. The cascodes and tails
   moved to the back cell, joined on xa, xb, tn, ya, yb and tp, which carry 3.7 to 13 fF each,
   where an arbiter drawn in one piece carries 2.6 fF on xa and 3.7 fF on tn (make layout and
   signoff extract of the one-piece cell).

Back cells longer than the strip
   With the joins four slots (0.84 um) apart, the arbiter back cells were 14.3 um tall and the
   stack of strip a ran past the ends of the strip. The joins of its end cells landed on the met3
   pads of the turns and exits, and LVS found phases merged (p0, p7 and p8 among them). The joins
   are now 0.7 um apart, the back cells abut, the stack is centred on its strip, and the turns and
   exits are placed clear of every join.

Turn vias short of metal2
   Magic (via2.4a) and the KLayout deck (via2.5) refused the via2 of each turn, because the lane
   track ended 0.16 um past the via centre and the met3 pad was 0.4 um. The lane tracks run 0.25 um
   past their last point and the turn pads are 0.6 um.

Complements on neighbouring tracks
   Slots taken in order of span put each phase next to its complement, and p1 coupled 5.5 fF to
   p9. A phase and its complement now lie two slots apart, which brought this to 3.0 fF (make
   layout and signoff extract).

Rail tracks in the lane
   A vss track below the phase tracks and a vdd track above them, so that the outer phases would
   have two neighbours like the inner ones, raised the wire on the phases from 15.6 to 21.3 fF
   (mean 17.9 fF) to 18.6 to 26.1 fF (mean 21.3 fF) on an earlier state of the strip, because the
   lane grew by two slots and every stub with it (make layout and signoff extract). They are not
   drawn, and the outer two slots have a row of gate contacts on their other side. A wider lane
   pitch costs for the same reason: 1.4 um gave a mean of 22.4 fF against 21.1 fF at 0.7 um.

Gate contacts crowded in a narrow lane
   A 2.6 um lane brought the npc squares of the second-level gate contacts of the two rows within
   0.26 um of each other (KLayout npc.2, 48 places). The lane is at least 2.62 um wide, which
   keeps them 0.27 um apart.

Shields and met4 crossings of the column floorplan
   The column floorplan that came before the phase strip carried the phases on a met3 bus. Vss
   shields of 0.30 um between its lines gave too little met3 enclosure for the via3 of their strap
   and added load to every phase, so the bus was drawn without shields at a 1.2 um pitch. Its
   preamp-only spare arbiter first took the default track order, so its inp and inn crossings of
   the bus in met4 came 0.42 um apart, under the 0.3 um met4 spacing once drawn, and shorted two
   phases. The spare arbiter took the arbiter's lane order, and the script stopped when two met4
   crossings came closer than 0.7 um. The phase strip has no bus and no met4 crossings.

Phase nodes slowed by wire
   Each phase node carries 12.4 to 20.7 fF of extracted wire (Results of the core layout
   reference) against the 3 fF that the schematic estimates and the 7.5 fF of effective wire
   that the budget allows. In a single row a phase spans its stage, the quads and the load after
   it, and the first units of the next stage: 44 to 50 um of lane track. The rest lies in the
   columns that the phase touches in both rows and in their coupling to the other phases, which
   is about half of the total. The strip cannot be shortened much while the back cells beside it,
   three of them 12.4 to 13.2 um long for every stage, are longer than its 36 um of units per
   stage. The four phases that pass between the strips carry 16.5 to 20.7 fF, with lane tracks
   in both strips and a met3 turn. Reaching the budget needs a two-dimensional cluster, and this
   is not drawn.

   Four floorplans have been drawn, DRC and LVS clean, and none reaches the budget.

   .. list-table::
      :header-rows: 1

      * - Floorplan
        - Wire on each phase (fF)
        - Extracted tau against the schematic at tt
        - Run
      * - every cell one long row of fingers along a 200 um met3 bus
        - 118 to 127
        - 3.5 to 3.9 times
        - whole CI run of that layout, lipari_core core bench
      * - column of eight slices in folded order, phases in the lane of each cell and on a 75.8 um
          met3 bus
        - 30.7 to 33.7
        - 147.2 against 65.5 ps (2.25 times)
        - whole CI run of that layout, lipari_core core bench, and signoff extract
      * - phase strip with quads for the spare inputs and phase gates contacted from both rows
        - 15.2 to 20.4
        - 112.0 against 65.5 ps (1.71 times)
        - signoff run signoff/lipari_core.toml and signoff extract
      * - phase strip as drawn now, with the stage of 8.28 um gating devices
        - 12.6 to 20.2
        - 107.1 against 65.5 ps (1.63 times)
        - signoff sim of the free-run bench (see the start of this section) and signoff extract

Spare inputs in one finger
   The spare arbiters' inputs are drawn as A B B A quads between dummies like a deciding
   arbiter's, six columns each, which stretches every phase's lane track. Drawn as one 0.84 um
   finger each on a shared tail (two columns, same gate area), they took the mean wire of a phase
   from 17.2 to 15.8 fF (make layout and signoff extract). The one-finger spare has less
   overlap and junction at its inputs than the two fingers of an arbiter's, so it no longer gives
   its phases an arbiter's strobe kick, and the arbiter bench then decided 1 mV at 0.35 vdd in
   2.11 ns with one wrong decision at ss_cold (signoff sim, bench arb, ss_cold, schematic). The
   spares are quads again.

Phase gates contacted from both rows
   Each phase gate was contacted in the lane from its nmos row and from its pmos row, with a li1
   strap and a stub on each side. A phase gate is now one poly line across the lane, contacted on
   the nmos side only, which took the mean effective wire from 19.6 to 18.5 fF (make layout and
   signoff extract).

Stage inner nodes on channel tracks
   The gating and data fingers of a stack differ in width, so they do not share diffusion, and
   each inner node (upa, upb, dna, dnb) was contacted in four columns and taken to its own track
   in the outer channel, for 3 to 7 fF of wire on each. The four columns are now joined by a met1
   bar across the stack, clear of the output drain, and the gating finger after the data pair is
   turned to face it, for 1.6 to 4.0 fF. Where a tap falls inside a stack the bar is not drawn
   (four of the sixteen stacks).

Ring lines side by side
   The run, keep and reset lines of the ring lay on neighbouring tracks at a 0.42 um pitch among
   the local tracks of the strip's channels, and keep_n coupled 39 fF to rst_n. They now lie
   outside the local tracks, 0.56 um wide at a 1.6 um pitch, which took keep_n from 139 to 116 fF
   and run_n from 153 to 142 fF (make layout and signoff extract). A wider pitch (2.4 um) gained
   nothing more.

Output lines to the top of the core
   Every port was labelled at the top of the service bus, so each output line ran from its back
   cell to the top of the core, and cp0 and cp8 carried 40 and 44 fF with 15 fF between them. Each
   port is now labelled at the upper end of its own line, which leaves cp0 and cp8 at 10 fF each
   with 0.1 fF between them.

Service lines of the drawn core
   The extracted core reads every stop wrong, and its service lines explain it. They carry far
   more wire than the schematic gives them: strobe_odd_n 431 fF and strobe_even_n 309 fF against
   12 and 6 fF, the ring's run, keep and reset lines 91 to 135 fF against 15 fF, and the
   arbiters' dec lines 26 to 105 fF against 4 fF (signoff extract of this layout). With the loads
   of the previous layout added to the schematic core and its phases left at 3 fF, tau stays at
   65.5 ps but 15 of 16 stops read wrong and 13 read B checks fail at tt. The ring's lines alone
   (145 fF each) give 15 wrong stops, with read A codes scattered over the whole period, and the
   strobe and dec lines alone (70 fF each on dec) give one wrong stop and three read B failures
   (signoff sim, bench core, tt, private copies of the schematic with each set of loads). The
   present layout reads 16 of 16 stops and 13 of 17 read B checks wrong at tt, and the same
   floorplan before the inner-node bars were drawn 16 of 16 and 17 of 17 at ss_cold (signoff
   sim, bench core, extracted). Each ring line runs about
   300 um along the strips and about 190 um of met4 from their ends to the driver's bus, each
   strobe line passes through every back cell, and each decided line runs from its back cell to
   the tree at the top of the west side, so the budgets of 40 to 120 fF are out of reach in this
   floorplan. The drivers of these lines are sized for the schematic's estimates, so the drawn
   core's own row stays pending with the wire on its phases.

Core service lines
------------------

The core's run, keep, reset, strobe and decided lines keep the drivers and the light wire
estimates of the first floorplan (15, 15, 15, 6 and 12, and 4 fF), which the drawn strip exceeds
two to seven times (Core layout). A sizing for the drawn core's wire budget was simulated on the
schematic core and is not in the design, because at the budget the rows that the core meets
today did not all hold. It is recorded here with its parts, which a core within the budget will
need again.

.. list-table:: Service-line sizing for the wire budget (drivers as pmos / nmos width in um)
   :header-rows: 1

   * - Line
     - Wire budget (fF)
     - Gate load (fF)
     - Driver tried
   * - run_n
     - 60, then 40
     - 139
     - 48 / 40
   * - run_p
     - 60, then 40
     - 73
     - 15 / 4.4
   * - keep_n, keep_p
     - 40, then 25 each
     - 4 to 9
     - 3.36 / 0.84 and 1.68 / 3.36, then 6.72 / 0.84 and 1.68 / 6.72
   * - rst_n, rst_p
     - 40 each
     - 4 to 9
     - 4.2 / 2.1, 4.2 / 3.36
   * - strobe_even_n, strobe_odd_n
     - 120 each
     - 76, 152
     - 2.8 / 10 and 4 / 14 (stacks of two)
   * - dec0 to dec15
     - 15 each
     - eoc tree
     - arbiter cell
   * - cp0, cp8
     - 20 each (10 in the strip's extraction)
     - counter input
     - counter buffer, output 2.52 / 1.26

With every line at its budget the core read every stop in order at all four corners, and the
first stage delay after a restart came within 1.9 to 4.4% of tau (table below). The 20 ns
conversion then took 54.3 pJ at tt (core 47.4 pJ against 39.9 pJ) and the arbiter bench decided
1 mV at 0.35 vdd in 2.20 ns with one wrong decision at ss_cold (signoff sim, benches energy and
arb, schematic), so the strobe and decided lines cannot carry their budget within the energy
row. With the strobe split, the decided lines and the buffer's output back at their light
sizes, cp0 and cp8 at their extracted 10 fF and the ring and keep lines at 40 and 25 fF, the
conversion took 49.8 pJ, but the earlier strobe left keep late at ss_cold until the keep drivers
were doubled, and then the core read one stop out of order at ff_hot and the float case no
longer froze p0 near the counter buffer's trip (signoff sim, bench core, tt, ss_cold and ff_hot,
schematic). The lines' budgets and drivers have to be set together with a drawn core whose
service lines meet them, so the core stays at its landed sizing.

Each gating line has two edges to get right. At a freeze run_n rises through the 48 um pmos while
run_p falls through the weak 4.4 um nmos, which waits for the longer run_n path, so the pull-ups and
pull-downs of every stage are cut together. At a restart run_n falls through the 40 um nmos and
run_p rises through the 15 um pmos, again together. keep_n rises through a 3.36 um pmos and keep_p
falls through a 3.36 um nmos, so keep is off at every keeper well before the read A strobe. Both
edges of the reset lines are fast as well. Their release must be over before run reaches the
stages, and their rise must leave the minimum reset devices most of the 1 ns of ring_rst to
overturn the phases held by the keepers. The strobe lines are pulled down through stacks of two,
and read B is strobed 2 ns into the hold, which leaves them time to reset their cells through the
pmos of the split.

The core bench of that sizing printed the freeze and restart timing from its free run in 5 ps
steps, beside the stepped conversions (signoff sim signoff/lipari.toml core at each corner,
nominal draw, schematic, every line at its budget). The bench as landed prints none of it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - tau, free run (ps)
     - 65.5
     - 93.6
     - 92.4
     - 52.4
   * - first stage delay after a reset (ps)
     - 67.7
     - 95.4
     - 94.3
     - 54.7
   * - second stage delay (ps)
     - 65.1
     - 94.1
     - 92.7
     - 51.8
   * - first stage delay against tau (%)
     - 3.4
     - 1.9
     - 2.1
     - 4.4
   * - run at the stages to the first crossing (ps)
     - 64.8
     - 100.6
     - 90.7
     - 48.7
   * - gating spread at the freeze (ps)
     - 3.3
     - 7.8
     - 4.6
     - 5.5
   * - keep margin before read A (ps)
     - 168
     - 136
     - 168
     - 209
   * - counter buffer delay, p0 to cp0, slower edge (ps)
     - 497
     - 764
     - 737
     - 368
   * - a quarter period, 4 tau (ps)
     - 262
     - 375
     - 370
     - 210
   * - core_order, core_readb
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

The gating spread is the largest difference between the mid-rail crossings of run_n and run_p as
seen at the stages at the freeze. Each line is one node in the schematic, and also in the drawn
core's extraction, which is capacitance only. The printed spread is therefore the skew between
the two lines, and the resistance of the lines is estimated by hand below. The keep margin is the time from
the later of keep_n and keep_p crossing mid-rail at the keepers to the earlier of the two strobe
lines crossing mid-rail at the arbiters, and it is positive when keep is off first. The time at
which each stage's outputs stop moving after the freeze is not printed. The stage caught in its
transition keeps creeping on its inner-node charge until the strobe kicks it, so no settling
point can be read apart from the strobe.

Line resistance (hand estimate)
   Metal2 has about 0.125 ohm per square. A line of length L and width W with its load spread
   evenly along it and driven from one end reaches its far end later by about 0.38 R C, with
   R = 0.125 L / W. At the density of the drawn strip (135 to 158 fF on about 400 um) the 60 fF of
   run wire is about 160 um of track, and run_n carries about 200 fF in all. At W = 0.14 um this
   gives R = 143 ohm and a far-end lag of about 11 ps, at 0.28 um 71 ohm and 5 ps, and at 1 um
   20 ohm and 1.5 ps, against an LSB of 33 ps at tt. Driving the line from its middle quarters the
   lag. run_n and run_p must be drawn alike (same width, length and feed point), so that their
   lags match and the simulated skew holds at every stage. The keep lines (about 50 fF, 110 um)
   lag by about 1 ps at 0.28 um, far inside the keep margin. strobe_odd_n (about 270 fF, 340 um)
   lags by about 16 ps at 0.28 um. That lag delays the far arbiters' decisions but not their
   outcome, and it adds to the keep margin, which is taken at the strobe driver.

Counter buffers during the float
   Between read A and the hold the ring floats with its keepers off for 20 to 30 ns, and the
   frozen nodes drift. Each counter buffer is therefore a latch on its phase while the arbiters
   are strobed. engen raises strobe only while the ring is frozen, from read A through the
   float to the hold, and again for read B, so strobe marks the float without a gate of its
   own. Two minimum inverters take hold and its complement from strobe. The input inverter on
   the phase has the same gates as the dummy loads on the other phases, and its output n1 drives
   a first inverter straight, with its trip above the middle (0.92 V at tt). That inverter's
   output x2 reaches the latch node x3 through a transmission gate that opens while hold is
   low. While hold is high a clocked inverter from x4, the latch's inverse of x3, holds x3, so
   a phase frozen near the trip is settled one way or the other, with a full edge on the
   counter clock or none, and its later drift moves only n1 and x2. The latch opens when
   arb_rst drops strobe at the hold, so the count follows the keepers' regeneration before
   cnt_rst. strobe drives the sixteen arbiters' strobe splits, so the four gates that the two
   buffers put on it do not move its timing, and run and keep carry no gate of the buffers.

   The core bench freezes stage 0 on p0's rising edge at ff_hot in fourteen stops 3 ps apart
   across the buffer's static trip (taken from a lone buffer on a slow ramp, 0.823 V),
   floats the ring for 25 ns and counts a float stop as moving a counter clock when cp0 or cp8
   gives a runt after the freeze, or swings by a quarter supply or ends between the rails from
   1 ns after it. Stage 0 is then in mid-edge, so p8 falls through its own buffer's trip at the
   same time. The float stops froze p0 at 0.55 to 1.04 V, four of them within 140 mV under the
   trip (row core_float_cases), and no float moved cp0 or cp8 (row core_float_clocks is 0),
   while the sixteen stepped stops read 13, 14, 15 and 16 in order (CI run of revision 022a524,
   bench core, ff_hot, schematic).

   On the drawn core the core bench runs its first free run to 11 ns, because the extracted ring's
   third crossing comes after 7.6 ns at the slow corners, and it also counts (row core_count,
   signoff/lipari_core.toml, every locked corner). A first run from the free run's reset leaves the
   ring running to 19.2 ns and finds p0's rising crossings. A second run, with the counter released
   before run and strobe low, freezes the ring with its keepers on a quarter period after the last
   crossing but one, so that p0 and p8 come to rails. 5 ns later the counter must hold the number
   of p0 rising edges and the half bit the parity of p8's, and cp0 and cp8 must cross half supply
   upward once for each rising edge of their phase. A run whose phases do not end at a rail, or
   that holds fewer than six p0 edges, gives 99.

   The channel's float bench repeats this in the whole channel at ff_hot and ss_hot. Two runs step
   the stop by 1 ps over the 20 ps about the point where the code steps from 32 m to 32 m + 1, the
   freeze with stage 0 in mid-edge, each conversion the first after a reset and followed by ctrl's
   own float before the count is taken. The stop drive moves that point, so the runs start from a
   guess at each supply and run again about the point they find when it lies more than 5 ps from
   their middle. Where they do not hold it, a probe of six stops 10 ps apart finds it first. The
   row float_count counts the unflagged codes more than 2 LSB from the line of four reference
   conversions.

Reset released after run
   With 40 fF on each reset line and the reset drivers at their earlier sizes (1.68 / 0.84 um),
   rst_p fell 106 to 122 ps after the gating lines had turned the ring on at ss_cold, because the
   larger run drivers bring run to the stages sooner (copy of the core bench in 5 ps steps,
   ss_cold). Stage 0 restarted against its reset device, the first stop read three codes below
   the second, and three stops near the 14/15 boundary read 15, 14, 15 (core_order 2 at ss_cold
   and at ss_hot). Widening only the release side (rst_n pull-up, rst_p pull-down) made the rise
   of rst_p wait for rst_n to fall through the old 0.84 um nmos, and the ring was no longer reset
   within the 1 ns of ring_rst (core_order 15 at ss_hot, stops read anywhere from 3 to 30). With both
   edges fast, the stops read 11 to 15 in order at both slow corners (signoff sim,
   bench core, schematic).

Counter buffer slowed by its clock wire
   With the gated input and 20 fF on cp0, the buffer took 681 ps (rise) and 830 ps (fall) from p0
   to cp0 at ss_cold, against 364 ps before both changes. The output inverter was widened to
   2.52 / 1.26 um and the pmos before it to 0.84 um, which gives 547 and 764 ps at ss_cold and
   260 and 368 ps at ff_hot, still about twice a quarter period. The small gain from the output
   stage puts most of the rest in the gated input inverter and the Schmitt trigger, which drive
   their nodes through minimum devices so that p0 carries the same gates as the dummy loads (the
   internal nodes were not timed one by one). The latch keeps the count
   consistent with the frozen phase, as the float case shows, because an edge that has passed the
   Schmitt trigger when the latch closes still reaches cp0. Whether the count correction of ctrl
   holds with this delay is shown only by the channel benches (steps, edge, conv), which were not
   run with these changes.

Counter buffers behind their lane wire
   In the drawn core each counter buffer's input inverter stands in the phase strip, and its output
   n1 reaches the back cell on a lane track: 8.2 fF (cb0) and 11.9 fF (cb8) of wire in the
   extraction, while the nodes inside the back cell carry 3 to 9 fF of its own wiring. The buffer
   as first latched put the latch on the input side of its Schmitt trigger: the minimum input
   inverter drove n1 and, through the transmission gate, the trigger's input x1 with 7.8 fF. At tt
   n1 rose to 1.52 and 1.43 V and x1 to 1.36 and 1.22 V (cb0, cb8), at best just over the trigger's
   static rising trip of 1.19 V and only at the top of each half period, so the trigger's output
   never fell below 1.72 V (waveforms of the counting run on the extraction; trip from a DC sweep
   of the trigger at tt). In the counting runs the counter read 1 after 9, 6, 6 and 12 p0 edges at
   tt, ss_cold, ss_hot and ff_hot, while cp8 gave no rising edge at all (core_count 26, 16, 16 and
   34). The schematic carries no wire on n1 or x1, so there the buffer counted every edge. Moving
   the latch behind the Schmitt trigger, with n1 into the trigger straight, counted at ff_hot only:
   at tt the latch's inverter x4 rose to 1.05 V at most and cp0 never fell below 1.22 V, because
   each minimum stage behind n1 drives 6 to 8 fF. With the stages behind n1 about twice the minimum
   every edge was counted at tt, but cp0 rose 0.89 ns after p0, of which 0.40 ns went in the
   trigger's stacked pmos, against a quarter period of 0.44 ns. ctrl takes q and half at read A's
   eoc while the latch still holds, and its half-bit correction covers only the quarter period
   either side of p0's edge, so an edge must reach the latch within a quarter period and the
   freeze-to-hold time (engen's freeze to strobe, 133 to 283 ps, and the two hold gates).
   Fix: the Schmitt trigger is replaced by an inverter with a 1.68 um pmos, whose trip lies above
   the middle (0.92 V at tt, DC sweep of the inverter), so the fast fall of n1 on the counted edge turns it at once; the
   transmission gate, the latch's inverter and the output are about twice the minimum on the
   counted edge's side. A first stage caught in mid-edge at the freeze is settled by the latch.
   Drawn, n1 carries 8.5 and 12.7 fF, x2 5.4, x3 7.4, x4 6.8 and cp0 and cp8 7.4 fF (sums of the
   extracted capacitors on each net). The drawn core now counts every edge at every locked corner
   (core_count 0), and cp0 rises 468, 758, 709 and 333 ps after p0 and cp8 494, 786, 752 and 354 ps
   after p8 at tt, ss_cold, ss_hot and ff_hot, against quarter periods of the drawn ring of 441,
   652, 630 and 345 ps (signoff sim of the counting runs on the extraction, each variant). On the
   schematic the core rows hold at every corner, the float case at ff_hot moves no counter clock,
   float_count is 0 at ff_hot and ss_hot and the 20 ns conversion takes 47.9 pJ at tt (CI run of
   revision 022a524). With the drawn core in the channel (a copy of signoff/lipari.toml with the
   core's layout key) the ten lin intervals at tt lie within 0.50 LSB of their line at 55.4 ps a
   code, and the direct conversions at ss_cold give 81.6 ps a code, 0.3 LSB from their line, with
   the test mode within the printed 0 % of it (signoff sim, benches lin at tt and conv at ss_cold
   on that copy).

First stage delay after a restart
   The first stage delay after run rises is the interval between the first two output-pair
   crossings after a reset (stages 0 and 1), and it is compared with tau of the same free run.
   With the run drivers first scaled for the budget, run_p rose 56 ps before run_n fell at a
   restart (tt). Each stage's nmos gating device then turned on well before its pmos one, so
   stage 0's falling output led its rising one, its output pair crossed early and stage 1's
   crossed late, and the first two delays alternated about tau. Three sizings of the run
   drivers were tried.

   .. list-table:: First stage delay against tau (signoff sim, bench core, schematic)
      :header-rows: 1

      * - Run drivers (um)
        - Restart skew, run_p ahead (ps)
        - tt: first, second, tau (ps)
        - ss_cold: first, second, tau (ps)
      * - Xrbp 16, Xrcn 12, Xrdp 22
        - 56 (tt)
        - 80.2, 58.0, 65.5 (22% long)
        - not run
      * - Xrbp 24, Xrcn 30, Xrdp 22
        - 24 (tt), 32 (ss_cold)
        - 71.5, 60.7, 65.5 (9.2% long)
        - 104.7, 85.8, 93.7 (11.7% long)
      * - Xrbp 24, Xrcn 40, Xrdp 15
        - 1.5 (tt), 1.7 (ss_cold)
        - 67.7, 65.1, 65.5 (3.4% long)
        - 95.4, 94.1, 93.6 (1.9% long)

   The first row was read from the stepped conversions, whose steps of up to 50 ps place pair
   crossings up to 20 ps off, and the ff_hot figures of the same run were 66.2 and 47.6 against
   52.4 ps. The other rows come from the free run in 5 ps steps.
   The restart itself (run at the stages to the first crossing) is not held to tau, because its
   offset is the same for every conversion and drops out of end state minus start state.

Front end (qfe)
---------------

The anode drives the gate of an 8 um low-threshold sense device (nfet_01v8_lvt) above a foot
switch. The sense node is pulled up by a long two-device keeper and by the off-state leakage of a
4 um lvt pfet, and one inverter turns it into det. Once det starts to rise, a minimum nmos gated by
det pulls the sense node down as well, so det snaps high and stays there until the recharge pulse
opens the foot. The trip must lie between 0.3 V and VEX - 0.2 V, that is below 0.6 V at
VEX = 0.8 V. The bench takes it on a 1 mV/ns anode ramp, and times photon to det with the SPAD
model at VEX = 0.8 V, 1.2 V and min(1.5 V, vdd - 0.1 V). The offset is the photon-to-det delay at
0.8 V less the delay at 1.2 V, which a conversion at VEX = 0.8 V reads short.

.. list-table:: signoff sim, bench qfe, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - trip (V)
     - 0.444
     - 0.542
     - 0.420
     - 0.349
   * - margin to VEX - 0.2 V at VEX = 0.8 V (mV)
     - 156
     - 58
     - 180
     - 251
   * - hold current at 0.2 V (uA)
     - 2.27
     - 2.08
     - 1.38
     - 2.29
   * - photon to det, VEX = 0.8 V (ps)
     - 428
     - 578
     - 490
     - 325
   * - photon to det, VEX = 1.2 V (ps)
     - 241
     - 290
     - 271
     - 201
   * - photon to det, highest VEX (ps)
     - 192 (1.5 V)
     - 232 (1.5 V)
     - 219 (1.5 V)
     - 164 (1.5 V)
   * - offset, 0.8 V against 1.2 V (ps)
     - 186
     - 288
     - 219
     - 124
   * - en to anode armed (ns)
     - 0.60
     - 0.82
     - 0.88
     - 0.49
   * - en to end of recharge (ns)
     - 1.13
     - 1.93
     - 1.82
     - 0.79
   * - current while armed (nA)
     - 1.0
     - 1.5
     - 1.9
     - 11.8

The lowest trip of all corners is 0.343 V, at ff, 1.62 V and 85 C (see Crossed corners). Five
fixed-seed mismatch samples at each end (signoff sim corners/lipari_mismatch.toml qfe --samples 5,
schematic, make mismatch) put the trip at 0.342 to 0.352 V at ff_hot_lowv and at 0.540 to 0.550 V
at ss_cold, 50 mV or more under its limit. With this front end the standby row reads 0.78 uA for
the whole analog part, the worse of idle and en low (signoff sim, bench standby, ff_hot,
schematic). The wake bench at VEX = 0.8 V reads a wake-up of 1.96 ns at all four locked corners
and converts its 5.04 ns interval to 125 codes at tt, 87 or 88 at ss_cold, 89 at ss_hot and 161 at
ff_hot (signoff sim, bench wake, schematic).

Skewed threshold inverter tripped too high
   nfet_01v8 passes only 0.4 uA/um at Vgs = 0.6 V at tt and 0.05 to 0.15 uA/um at ss_cold, so a
   skewed inverter tripped at 0.65 to 0.8 V, above VEX - 0.2 V at VEX = 0.8 V. A wide sense device
   against a keeper of a few tenths of a microampere brings the static trip into its window.

Trip spread over the corners
   With a fixed keeper the trip follows the nmos threshold over process and temperature. A 16 um
   nfet_01v8 sense device tripped at 0.57 V at ss_cold, 29 mV under its limit, and at 0.41 V at
   ff_hot. The trip cannot be lowered as a whole without crossing 0.3 V at ff, 1.62 V and 85 C,
   where the 8 um lvt device alone trips at 0.324 V. The lvt pfet that leaks about 0.9 uA at ff and
   85 C, and under 12 nA at every other corner, lifts that end to 0.343 V and leaves the cold trip
   where it is. The remaining spread is 0.20 V of the 0.3 V window.

det crossed late at low excess bias
   The avalanche stops once its current falls under the 20 uA latching current, so at
   VEX = 0.8 V the anode ends about 20 mV under VEX, and the sense node falls only once the anode
   is past about 0.7 V at ss_cold. With the 16 um sense device, photon to det took 779 ps at
   VEX = 0.8 V against 353 ps at 1.2 V at ss_cold, and a conversion at VEX = 0.8 V read about
   6 LSB short. The 8 um lvt device carries more current at 0.7 V on half the gate area, so the
   anode and the sense node are lighter, and the trip is 29 mV lower. The offset at ss_cold is
   288 ps. In the wake bench at ss_cold and VEX = 0.8 V a 5.04 ns interval converts to 87 or 88
   codes, against 83 or 84 with the 16 um device. The trip row is taken on the slow ramp, and
   the anode level at the det crossing is printed beside it (qfe_det_margin_v). It lies above
   VEX - 0.2 V at every corner.

det inverter cannot be skewed at ss_cold
   At 1.62 V and -20 C the pfet threshold is near 0.95 V, so Vtn + \|Vtp\| is about vdd and det
   switches with the sense node near 0.45 V whatever the ratio of its devices. A wider det pmos
   cannot move that point and adds load to the sense node. det_p is 2 um, and the feedback device
   makes the last part of the edge regenerative.

Cascode on the sense drain was slower
   An nmos cascode with its gate at vdd was tried between the sense device and the sense node. The
   anode edge, coupled through the sense device's gate-drain capacitance, lifted the cascode's
   source from 0.91 to 1.15 V, and the sense node started to fall 80 ps later than without it.

Three-stage det was slower
   A light first inverter followed by two stronger ones cost 50 to 60 ps a stage at ss_cold, and
   det came about 100 ps later than through the single inverter.

Longer keeper loaded the sense node
   The keeper devices work in their linear region over most of the swing, so their channel
   capacitance sits on the sense node. Keeper devices 16 um long moved the trip at ss_cold down by
   only 6 mV and made det about 40 ps slower. The trip is set by the width of the sense device,
   and the keeper stays at two devices 8 um long.

Hold switch injected charge
   A long hold device dumped about 14 fC of channel charge into the anode when it turned on and
   left it at 80 mV after recharge. It was split into a small switch and an always-on long
   limiter.

Quench stack leaked while armed
   At l = 0.15 the quench stack leaked about 40 nA at ff_hot. At l = 0.18 the whole front end
   draws 11.8 nA while armed at ff_hot, most of it through the lvt sense device.

det glitched through a NOR gate
   Gating det with a NOR3 made it slow. The sense node is now forced high during a recharge, so
   det is one inverter and cannot glitch while the channel is armed.

Park device too weak
   At w = 0.42 the anode took 5 ns to return to vdd after disarm. It is 1 um wide.

SPAD model rang
   A 1 ps decay of the avalanche state rang under trapezoidal integration at 100 ps steps and
   drove about 10 uA of false avalanche current while idle. The state now decays over 200 ps,
   by which time the current is already under the 20 uA latching current.

Counter (cnt)
-------------

The cnt bench counts a burst of 171 clock periods through kit clock buffers, at 2.5 GHz where vdd
is above 1.7 V and at 1.25 GHz below, then checks every bit after the burst and after cnt_rst.

.. list-table:: signoff sim, bench cnt, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - clock (GHz)
     - 2.5
     - 1.25
     - 1.25
     - 2.5
   * - wrong bits (row cnt_count)
     - 0
     - 0
     - 0
     - 0
   * - idle current (nA)
     - 4.8
     - 7.7
     - 12.9
     - 94.1
   * - energy a clock period (fJ)
     - 232
     - 182
     - 190
     - 293

Toggle stage miscounted at tt
   The first flip-flop used the raw clock for one pass-gate phase and fed the master from a
   weakly held node. Local two-inverter clock phases, pass gates driven only by gate outputs, a
   NAND reset in both latches and a buffered carry fixed it.

2.5 GHz out of reach at 1.62 V
   Neither the counter nor the kit's clock buffer in its bench toggles at 2.5 GHz at the ss
   corners. The ring is at its slowest there, so the cnt bench counts at 1.25 GHz at ss and at
   2.5 GHz at tt and ff_hot.

Toggle stage pmos larger than needed
   The clock, master output, carry and q inverters had 0.84 um pmos. At 0.42 um the stage takes
   12% less energy a count (203 against 232 fJ at tt, signoff sim, bench cnt, tt, schematic) and
   still counts the 2.5 GHz burst at tt and ff_hot and the 1.25 GHz burst at both slow corners,
   but no longer a 2.86 GHz burst at tt, which the larger stage counted (cnt deck with a 0.35 ns
   period). The margin to the fastest ring (2.5 GHz at ff_cold) is smaller.

Counter buffers oversized
   The two counter buffers took 2.3 pJ of a conversion at tt. Their input inverter is minimum so
   it loads its phase like the other phases' dummies, and the two output inverters are halved.
   The buffer delay from p0 to cp0 is 364 ps at ss_cold against 389 ps before, within a quarter
   period (4 tau), and cp0 still swings rail to rail at ff_hot (copy of the core deck, free-running,
   ss_cold and ff_hot, schematic).

Dummy loads switched at the ring's rate
   The fourteen dummy counter-buffer loads were inverters driving the gates of a Schmitt stage,
   and each switched at the ring's rate. Each dummy is now the input gate pair with source and
   drain on its own rail, which loads the phase without switching.

Energy
------

The energy row (50 pJ for a 20 ns conversion at tt) was missed by the first channel, and the
energy budget asks for 40 pJ. The energy bench prints the share of each top block from a
zero-volt meter in its supply. Each row below is a run of the whole channel (signoff sim, bench
energy, tt, schematic), in the order the changes were made.

============================================================  =====  =====  =====  =====  =====
netlist                                                       total  qfe    engen  core   cnt
============================================================  =====  =====  =====  =====  =====
first channel                                                 81.3   1.19   1.43   74.6   4.10
stage 8.2/6.2 um, 0.42 um lvt arbiter inputs, static dummies  52.2   1.19   1.40   45.7   3.89
minimum keepers and reset pmos, smaller buffers               51.0   1.19   1.40   44.8   3.60
stage 7.8/5.9 um                                              50.0   1.19   1.40   43.8   3.60
stage 7.65/5.8 um, 0.42 um toggle pmos                        48.9   1.19   1.40   42.9   3.43
stage 9.2/6.95 um, 0.84 um arbiter inputs in two fingers      56.2   1.19   1.40   50.2   3.43
arbiter latch 2.5 um                                          56.6   1.15   1.40   50.6   3.47
stage gated at the rail, 4.6/9.2 um                           44.1   1.15   1.40   37.4   4.17
stage gated at the rail, 5.52/8.28 um                         46.7   1.15   1.39   39.9   4.29
============================================================  =====  =====  =====  =====  =====

The stage widths are the pmos data and gating devices, and the nmos devices are 0.44 of them.
Up to the seventh row the gating devices sat next to the output. The last row is the design,
with the gating devices at the rail, and it meets the row by 3.3 pJ on the schematic. The row
before it spent 2.6 pJ less, but its wider gating devices let a frozen node drift under mismatch
(see Ring stage). The counter
takes more than before because the faster ring clocks it more often in the same 20 ns.

With the gating next to the output, the ring's energy at a given slow-corner delay fell only as its
node capacitance did, and sizing alone reached 48.9 pJ only with single-finger arbiter inputs that
cannot be drawn as common-centroid pairs. Moving the gating device to the rail removes its channel
and the inner node from the switched load, so the same slow-corner delay costs about 45% less in
the ring. The 40 pJ budget is not reached. The figure holds for the schematic's estimated wire of
3 fF a phase, and the drawn core carries far more (see Core layout), so the row is not yet shown
on the extracted core.

Enable generation (engen)
-------------------------

The engen bench drives det, stop and every ctrl input through kit buffers, loads run, keep, strobe
and mask with 200 um of wire and the gates they drive, and compares 44 sampled states with its
table. The window error is the difference between the delays of the rising and falling test-gate
edges to run.

.. list-table:: signoff sim, bench engen, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - table errors (row engen_function)
     - 0
     - 0
     - 0
     - 0
   * - det to run (ps)
     - 313
     - 460
     - 434
     - 242
   * - stop to freeze (ps)
     - 635
     - 927
     - 907
     - 492
   * - run and keep skew (ps)
     - 0.30
     - 1.09
     - 0.98
     - 0.01
   * - freeze to strobe (ps)
     - 182
     - 283
     - 253
     - 133
   * - test window error (ps)
     - 134
     - 189
     - 205
     - 101

Five fixed-seed samples at ss_cold (signoff sim corners/lipari_mismatch.toml engen --samples 5,
schematic, make mismatch) give no table error, a run and keep skew of 1.2 to 5.7 ps, stop to
freeze of 915 to 938 ps, freeze to strobe of 279 to 291 ps and a window error of 164 to 208 ps.

A stop is caught only if it reaches engen after go. A mutual exclusion pair decides between
go and the stop six inverters into its delay chain (stop_l6), and a metastability filter passes
its grant only once the pair has split by a pmos threshold. The freeze is taken four inverters
later (stop_late), so a stop granted just after go still leaves the ring a full run pulse and a
code on the line. From stop_late the stop holds the ring through a third input of the run and
keep predrivers until the pair has decided, so the freeze never waits for the decision. A stop granted after go sets the frozen latch with a clean level and raises the
strobe. A stop that came first releases the ring, which runs to the abort, and the code is
flagged. While the pair is undecided the ring stays held and no strobe is raised, so a late
decision gives either a code on the line or a flagged one.

Early stops were missed
   The stop edge pulse closed before go reached it, so stops up to about 150 ps after det were
   lost. A chain of inverters now delays stop ahead of its decision against go.

run and keep fell apart
   The two predrivers had different topologies (NAND and NOR) and skewed by 9 ps at ss_cold.
   Both now use the same NAND2 predriver and driver, with spare inputs tied high, and hold enters
   keep's driver.

Leakage at ff_hot
   Standard pfets at l = 0.15 leak about 52 nA/um at ff and 85 C, against 0.13 nA/um at l = 0.2,
   so engen idled at 1.7 uA. Every engen pfet is 0.2 long.

Strobe delay spread
   A long-channel delay chain gave 550 ps at tt. The strobe request now takes frozen_b directly,
   which gives 133 to 283 ps from the freeze over the corners.

A stop that met go froze late
   engen caught the stop with a pulse of about 150 ps from the end of its delay chain, gated by
   go, into a frozen latch with a weak feedback pull-up. When go rose late in the pulse the
   latch was set by a truncated pulse, hung near mid-supply and released the freeze late or not
   at all. With the stop stepped by 2 ps through the point where it is first missed, the
   unflagged codes rose as the interval fell (row short_order 9, 9, 11 and 12 at tt, ss_cold,
   ss_hot and ff_hot), up to 4.5, 50.8, 9.9 and 3.8 LSB from the references' line (signoff sim,
   bench short, the previous engen, schematic). The stop is now decided against go by a mutual
   exclusion pair with a metastability filter, and the stop edge holds the ring until the pair
   has decided. A first version took the decision and the freeze from the same node. Its
   accepted stops had run pulses too short to start the ring, so intervals of 60 to 100 ps at tt
   read 0 or a flagged negative code, about 3 LSB under the line (signoff sim of a copy of the
   short bench at 60 to 400 ps, tt and ss_cold). The decision now comes four inverters ahead of
   the freeze, and six inverters before it keep the shortest interval that converts within
   about 60 ps of the photon. Stop to freeze grew from 481 to 635 ps at tt, so every code is
   about 4 LSB higher than before.

Control logic (ctrl)
--------------------

False conversion after re-arm
   The synchronisers still held the last busy and eoc for two periods after re-arming, which
   started a false conversion. The armed state ignores them for its first two periods.

Start state overwritten
   Read B overwrote the start state before the code was computed. The new start state is held
   apart until the code is out.

arb_rst released before read
   Releasing arb_rst before read rises would strobe all sixteen arbiters on a full-rail ring for
   a moment, which is the hang of review finding R2. read rises while arb_rst is still high, and
   arb_rst is released one period later.

Benches and simulation
----------------------

Reads outlast the plan's dead time
   From the stop edge to valid takes about twelve clk periods (120 ns), because eoc passes a
   two-flop synchroniser twice and the re-arm waits two periods for the synchronisers to clear.
   The first channel benches placed the next photon 100 ns after a stop, so the channel was
   still reading and the photon was lost. The benches now leave at least 150 ns after each stop.

Whole-channel runs are slow
   The first channel held about 2,000 MOSFETs. Each timepoint cost about 90 ms, expanding the
   kit's device subcircuits takes one to two minutes before the first one, and a running ring
   needs about 200 timepoints a nanosecond, so a nanosecond of running ring cost about 17 s of CPU
   time. Idle stretches with the 100 MHz clock cost less (signoff sim of the conversion bench on
   the first ring, 515 ns with 7 ns of running ring, took 3.7 minutes at tt). The benches keep
   the ring's running time to what their rows need, put no more idle time between conversions
   than the reads need, and split long records into runs that go side by side. The conv bench
   runs the direct conversions and the 80 ns test-mode window as two ngspice runs at once, and
   lin runs its even and odd intervals as two, each run on one thread. The core now holds 1,172
   MOSFETs, and the energy deck ran in 221 s of CPU time against 284 s on the first channel.

Channel runs ran out of memory
   A channel run holds about 1.5 GB. With the stepped conversions as a third run inside conv,
   the four conv jobs and four wake jobs of a sign-off run held sixteen channel runs at once,
   and with more runs beside them the kernel's out-of-memory killer ended the stepped runs. The
   stepped conversions are a bench of their own, so no bench holds more than two channel runs.
   signoff's pool counts a command bench as one place, so make check gives the pool one place
   for each 3.3 GB of memory (seven on a machine of 24 GB). In the CI run of revision 9736de9
   the machine held at most 20.0 GB, with thirteen channel runs at once (free, read every
   30 s).

Missed stops dominated the short bench
   A missed stop leaves the ring running until ctrl's abort, and its 240 ns cycle took about 220 s
   against about 65 s for a caught one (time between codes in the log; signoff sim, bench short,
   tt, schematic, beside seven other ngspice runs on eight cores). Each part of the short bench
   stepped its stops from 30 ps above the last interval that the probe caught to 28 ps below it, so
   up to eight of its twenty cycles were missed stops, each further before the start than the one
   before. Each part now converts its two references and its coarse intervals first, steps from 10
   ps above the last interval caught, and ends 10 ns after the photon of its first missed stepped
   stop when the ring still runs there, so it still steps by 2 ps through the point where the stop
   is first missed. A ring still running 10 ns after the photon, with the stop's pulse over, can
   only end at ctrl's abort with a flagged code (ctrl leaves its running state only on eoc or on
   that abort), and the coarse stops below the race take that path through to their codes. At a
   locked corner the parts start from the shortest interval converted there in the CI run of
   revision ea5d4ab (60, 28, 10 and 62 ps at tt, ss_cold, ss_hot and ff_hot) with no probe run;
   where their stepped stops do not give both a caught and a missed stop, the probe runs and the
   parts run again from what it finds. signoff sim of bench short at tt and ss_hot gave the figures
   of the CI run of revision ea5d4ab (0.63 and 0.94 LSB from the line, no rises, no wrong code,
   shortest interval converted 60 and 10 ps) with four stepped stops a part, the last of them
   missed.

CI over the landing limit
   The whole CI run of revision 9736de9 took 6268 s on an 8-core machine and did not finish within
   7200 s on the landing machine. No solver setting that was tried made the channel runs cheaper
   at the same accuracy. One XSPICE device sets trtol to 1, and an xtrtol of 2 or 3 read the
   running ring's period 0.1 to 0.7 % and 0.1 to 1.4 % longer than trtol = 1 over the four corners
   (five periods 8 ns after the photon, one ngspice run of the steps deck a corner under signoff's
   header), and a looser setting must stay within 0.3 % of a 1 ps-step reference. On the first 260
   ns of the steps deck at tt, a clock edge with no breakpoints (a tanh of a sine) took fewer time
   points but more time, and Gear integration more of both. So the benches now do less. Only a
   mismatch draw runs the arbiter's offset search (27 of its 62 transients), since the matched
   pair has no offset. The short bench's probe starts at its first stepped stop, its parts convert
   the two references in part 0 only, and each part stopped running a missed stepped stop through
   ctrl's abort, which saves about 55 ns of running ring a part; the check 10 ns after the photon
   shows that the stop was not caught late (the present end of a part is in Missed stops
   dominated the short bench). The float bench starts its stepped runs about the point that they
   found at each supply and probes only when they do not hold it, which saves eight 350 ns slots
   a corner. In the CI
   run of revision c80361c every short, float and arbiter row figure equals that of revision
   9736de9 except the short bench's distance from the line at ss_hot (0.94 against 0.67 LSB, now
   from part 0's references alone), the float runs held the step within 3 ps of their middle at
   the first try, and signoff/lipari.toml spent 5699 s in its benches against 5819 s. The direct
   conversions, which nothing changed, ran 26 to 30 % longer in that run, and the whole run took
   6265 s, so the margin to the landing limit stays small.

   The CI run of revision ea5d4ab, whose benches were those of revision c80361c, took 8984 s on
   this machine and did not finish within 7200 s on the landing machine. Where a channel run's time
   goes was read with ngspice's rusage on copies of the CI decks at tt and ff_hot, one to four runs
   at once on eight cores. Expanding the kit's device subcircuits took 140 s of a 191 s run of the
   steps deck's first 190 ns, and 36 s for the arbiter bench; it grows faster than the device count
   (1.3 s for 250 lone nfet_01v8 under the same header, 34.5 s for 1000), and a reset between
   transients does not repeat it. A float slot of 350 ns took about 110 s: 39 s from the reset to 5
   ns before the photon, 31 s over the next 20 ns of conversion and freeze, 9 s for the float and
   read A, 24 s for the rest of the read and 5 s for the reset. A short cycle with a caught stop
   took about 83 s, and one whose stop was missed 290 s, 177 s of them in 65 ns of ring running
   towards ctrl's abort. So the short bench's parts now start from each locked corner's known race
   with no probe run and end 10 ns after their first missed stepped stop (Missed stops dominated
   the short bench), and the mismatch rows follow the long channel benches, so that the short block
   benches end the run. In the CI run of revision a6e6b9c the short bench took 45 to 51 minutes a
   corner against 75 to 92 in that of revision ea5d4ab, signoff/lipari.toml spent 6863 s in its
   benches against 8241 s, and the whole run took 7551 s, still over the limit: the direct
   conversions, which nothing changed, took 968 to 1068 s a corner in that run against 617 to 702 s
   in the run of revision c80361c. The float bench's 175 ns between reset and photon cannot simply
   shrink: with the photon 55 or 95 ns after reset's release (slots of 230 and 270 ns, three slots
   each, ngspice on copies of the CI deck at ff_hot) no slot gave a code, where the deck as it
   stands gave one in its first slot. The 240 ns short cycle, which only a missed stop fills, is
   the next place to cut; it has not been changed.

Second test-mode window
   With tm held high, ctrl re-armed into a second window straight after the first code, and the
   test-mode run spent another 55 ns of running ring before its end. tm now falls during the
   window, so the channel re-arms for photons after the read.

Solver
   Every channel deck stays on the default Sparse 1.3 solver. KLU was 1.5 times faster on the
   free-running core alone (54.8 s against 84.3 s of analysis for 20 ns at tt) but three to six
   times slower on the whole channel with its XSPICE bridges (the energy deck took 600 s with
   Sparse and was still running after 31 minutes of CPU time with KLU). No deck of the project
   uses KLU.

XSPICE forces a tight truncation error
   Any XSPICE device makes ngspice set trtol to 1. The ring period then hardly depends on the step
   limit (1248 ps at tt against 1245.5 ps with a 2 ps limit), so the channel benches run with a
   1 ns step limit, which keeps the idle stretches cheap.

Operating point of the whole channel
   The operating point of the channel took more than a minute of gmin and source stepping and
   could leave latches half way. The channel benches start from zero with uic, as at power-up,
   and ctrl's reset sequence sets every latch.

Transient ran twice
   ngspice in batch mode ran the transient a second time after the control block, and the
   netlist measures of that second pass printed as failed. Every control block ends with quit.

Crossed corners
---------------

The specification's ranges allow corners that the four locked ones leave out. ``make crossed`` runs
the bench of each block once at five of them, from a configuration of its own outside signoff/
(corners/lipari_crossed.toml). It restates the corners and the project's block rows but none of
the locked rows, so CI never runs it. ff_cold holds the fastest ring.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - res and cap
   * - ss_hot_rclow
     - ss
     - 1.62
     - 85
     - low
   * - ss_cold_rclow
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot_lowv
     - ff
     - 1.62
     - 85
     - low
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - -20
     - low

Every figure below comes from ``signoff sim corners/lipari_crossed.toml BENCH --corner CORNER``
on the schematic, one run a bench and corner, and every row of the configuration is met. qfe,
engen and cnt hold no kit resistor or capacitor, so their figures at ss_hot_rclow, ss_cold_rclow
and ff_hot_rchigh equal those at ss_hot, ss_cold and ff_hot. The cnt bench counts at 1.25 GHz at
1.62 V, above the ring's 0.90 GHz at ff_hot_lowv (core tau 69.7 ps).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_hot_rclow
     - ss_cold_rclow
     - ff_hot_lowv
     - ff_hot_rchigh
     - ff_cold
   * - qfe
     - trip (V)
     - 0.420
     - 0.542
     - 0.343
     - 0.349
     - 0.446
   * - qfe
     - photon to det at VEX 0.8 and 1.2 V (ps)
     - 490, 271
     - 578, 290
     - 341, 213
     - 325, 201
     - 360, 206
   * - qfe
     - hold current (uA), retrigger
     - 1.38, 1
     - 2.08, 1
     - 1.81, 1
     - 2.29, 1
     - 3.61, 1
   * - engen
     - table errors, stop to freeze (ps), run and keep skew (ps)
     - 0, 907, 0.98
     - 0, 927, 1.09
     - 0, 661, 0.42
     - 0, 492, 0.01
     - 0, 451, 0.26
   * - cnt
     - wrong bits at 1.25 or 2.5 GHz
     - 0
     - 0
     - 0
     - 0 (2.5 GHz)
     - 0 (2.5 GHz)

The ring, arbiter and core benches at the same corners (``make crossed``, schematic) give the
figures below. The ring-stage and core figures are those of the rail-gated ring of this revision
(make crossed with the ringstage and core benches). The arbiter figures were
taken with a 1.5 um latch, which decides 1 mV about 20 ps slower than the 2.5 um latch of this
revision. With that latch, core_order was missed at two corners, one stop of sixteen each. At
ss_cold_rclow the ninth read A had the right code (14) but eoc was still low 2 ns after the strobe,
and at ff_cold read A gave 15, 16, 15, 16 over four stops a quarter LSB apart. Both are mended by
the 2.5 um latch (see Arbiters).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_hot_rclow
     - ss_cold_rclow
     - ff_hot_lowv
     - ff_hot_rchigh
     - ff_cold
   * - ringstage
     - stage delay (ps)
     - 92.1
     - 92.6
     - 69.5
     - 52.3
     - 48.0
   * - arb
     - decision for 1 mV (ns), wrong decisions
     - 1.33, 0
     - 1.73, 0
     - 0.91, 0
     - 0.62, 0
     - 0.60, 0
   * - core
     - free-running tau (ps), order errors, read B errors
     - 92.5, 0, 0
     - 93.7, 0, 0
     - 69.7, 0, 0
     - 52.4, 0, 0
     - 48.7, 0, 0

Channel bench checks
--------------------

Start-up passed with three wavefronts
   The startup row took a conversion as valid when the slope of its two codes lay between 15 and
   120 ps a code. A ring in a three-wavefront mode advances three codes for each LSB, which at
   ss_cold gives 46.8 / 3 = 15.6 ps a code and passes. The startup deck now prints every arbiter
   word read after reset, 1 ns after each rise of eoc, and the row is valid only if each word is
   one that a single wavefront leaves. These are the 32 full-read words (ones filling from d0,
   then clearing from d0) and the 16 masked-read words (the same pattern on the even bits, every
   odd bit low). More wavefronts add runs of ones, so their words fail the check at any LSB. The
   count of other words is printed as startup_bad_words. ctrl decodes by counting ones and does
   not flag such a word.

   At tt the five words after reset (read B after ring_rst, then read A and read B of each
   conversion) are 0x0000, 0xC000, 0x4000, 0xFFE0 and 0x5540, all single-wavefront words, and the
   codes 62 and 183 at 2.04 and 6.04 ns give 33.1 ps a code, so the row holds with valid = 1
   (signoff sim, bench startup, tt, schematic, 8.4 minutes). The other corners were not run with
   the word check.

Arbiter bench missed the frozen core's low pairs
   The arbiter bench swept the common mode from 0.2 to 0.8 vdd, but a frozen core leaves odd pairs
   much nearer the rails, such as 0.29 V against 0.07 V at ss_cold and 0.35 V against 0.28 V at
   ff_hot, where one preamp is hard on and the other off. The bench now also decides pairs centred
   0.18 and 0.315 V above ground and as far below vdd, with 1 mV, 70 mV and 220 mV between the
   inputs, in both signs. Every case counts towards arb_decide and arb_wrong.

   Each figure below is the slowest decision of its group, from eoc against the strobe (signoff
   sim, bench arb, each corner, schematic).

   .. list-table::
      :header-rows: 1

      * - Corner
        - 1 mV, 0.2 to 0.8 vdd (ns)
        - pairs above ground (ns)
        - pairs below vdd (ns)
        - wrong decisions
        - largest input kick (mV)
      * - ss_cold
        - 1.71
        - 1.74
        - 1.81
        - 0
        - 26.0
      * - ss_hot
        - 1.31
        - 1.32
        - 1.28
        - 0
        - 28.7
      * - tt
        - 0.86
        - 0.87
        - 0.85
        - 0
        - 33.9
      * - ff_hot
        - 0.62
        - 0.62
        - 0.61
        - 0
        - 42.3

   Every case decides correctly and within 2 ns, and the slowest is 1 mV at 0.18 V below vdd at
   ss_cold, so lipari_arb_cell was not changed. The held phases of the bench move by at most 26
   to 42 mV in the first nanosecond, against the 100 mV seen on p14 in the core at ff_hot, so
   the core's kick is not reproduced and the 70 and 220 mV pairs stand in for it.

Offset search ended at its bound
   The offset bisection covered +-80 mV, so an offset beyond it was printed as 79.7 mV, a figure
   that reads like a measurement. The search now covers +-240 mV in nine steps (0.94 mV), and an
   offset that ends within two steps of the bound is printed as 240 mV with a line that names it
   the search bound.

   Over ten mismatch samples at ss_cold the worst offset of each sample is 37.0 to 174.8 mV, and
   seven samples exceed the row's 60 mV: five at 0.75 vdd (126 to 175 mV) and three at 0.25 vdd
   (69 to 92 mV), one sample at both. At mid-rail the offsets are 3.3 to 34.2 mV. The 1 mV
   decision over the same samples, with the new pairs, takes 1.27 to 1.81 ns (signoff sim, bench
   arb, ss_cold, 10 samples, schematic, 70 minutes on two cores). The earlier search could not
   report any offset above 80 mV. The figure is the difference at which d0, read 3.4 ns after
   the strobe, flips, so it can also count decisions that come later than that. The offset row
   stays pending.

Energy meters in a copied channel
   The energy bench carried its own copy of lipari_tdc to place a zero-volt meter in each block's
   supply, so the measured channel could differ from the one in every other bench. lipari_tdc now
   has one supply pin for each block (vdd_qfe, vdd_engen, vdd_core, vdd_cnt), and the bench
   channel (lipari_chan) joins them to vdd through the four meters, so every channel bench carries
   them and the energy bench reads their currents. The four pins are joined outside the channel,
   as in the bench.

   The energy bench on the joined pins gives 46.7 pJ at tt, of which qfe 1.15, engen 1.39, core
   39.9 and cnt 4.29 pJ, the same as with the copy (signoff sim, bench energy, tt, schematic,
   12.6 minutes). The wake bench was not run after the change.

en driven without source resistance
   The wake bench drove en straight from its source, while every other bench drives it through
   50 ohm. It now does the same.

Edge search ran for half an hour
   The edge bench found the first stop by short runs one after another, eight of them and then
   the whole run, which took 28 to 32 minutes at tt. The search now runs two short runs at once (a
   channel run holds about 1.5 GB, so never more), each round at the thirds of the bracket, and
   ends with two whole runs at the thirds of a bracket of 6 ps or less, one of which lies within
   2 ps of the step. Neighbouring codes differ widely in width, so a code count cannot place the
   step to a few picoseconds. The deck's first stop is therefore set where the step lies at tt,
   and the first pair of runs, 18 ps apart, brackets it there. Away from tt the search walks
   towards the step by the codes still missing and takes more rounds.

   At tt the first pair (-9 and +9 ps) gave codes 96 and 97, the second (-3 and +3 ps) 96 and
   96, and the whole runs at 5 and 7 ps both 97, so the run at 5 ps lies within 2 ps of the step.
   Its five codes (97, then 62, 275, 138 and 214 at 2, 9, 4.5 and 7 ns) lie within 0.508 LSB of
   their line, with an LSB of 32.9 ps. The bench took 19.5 minutes on a machine shared with other
   runs, of which the two whole runs took about 11.5 and each short round 3.5 to 4 (signoff sim,
   bench edge, tt, schematic). A first pair nearer the step, or shorter intervals after the edge
   conversion, would save one round or a few minutes of the whole runs.


A frozen phase clocked the counter during the float
   The counter buffer was a plain inverter and Schmitt trigger on its phase. In the float
   case at ff_hot (core bench, buffer unlatched) two of the fourteen stops moved a counter
   clock: with p0 frozen at 0.82 V cp0 rose during the float, and with p8 frozen at 0.80 V and
   falling, p8 drifted to 0.84 V with the keepers off, the input inverter's output moved back
   through the Schmitt trigger's thresholds and cp8 rose during the float, which toggles half.
   ctrl takes q and half at the clock edge that raises hold, so near p0's edge it corrected
   the count with a half that had moved, and the conversion read one ring period high (225
   against 193 at ff_hot, in a channel run outside the project's benches, with the stop 5.000 ns
   after the first photon after a reset). The
   float bench of first conversions after reset, stepped by 1 ps through 4970.5 to 4989 ps at
   ff_hot with the unlatched buffer, read 192 and 193 on the line at every stop (float_far_lsb
   0.65): the drifting freeze lies between its steps, so only the core's float case shows the
   fault (signoff sim, benches core and float, ff_hot, schematic).

   The first latch tried took hold from NOR(run, keep) through a long-channel delay stage and
   gated the input inverter at the rails. It held cp0 and cp8 through every float, but the core
   then read 12, 14, then 15, 16, 15 at ff_hot (core_order 2). With the input inverter's output
   passed through a transmission gate the codes were the same, and with that latch held open but
   its gates still on run and keep they were the same again, while with the latch held open and
   off run and keep the core read in order. The two gates that each buffer put on the core's run
   and keep pins moved the freeze and the keepers' release enough to move the arbiters'
   decisions. The latch is now taken from strobe, which is a strong line and high only while the
   ring is frozen (signoff sim, bench core, ff_hot, schematic, each variant).

