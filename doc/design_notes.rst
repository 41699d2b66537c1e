Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that
went into the circuit, the logic or the bench.

Ring stage
----------

One loaded stage (benches/ringstage.sp, each output carrying the full load set of a ring node) was
simulated at both slow corners before the ring was built, and the stage was sized from it. The
stage of this revision gives 114.0 ps at ss_cold and 114.3 ps at ss_hot, against 120 ps, and
80.5 ps at tt and 63.3 ps at ff_hot (signoff sim, bench ringstage, each corner, schematic). The
free-running core is slower, 117.2 ps at ss_cold (see below). The slow corners set the size, and
the ratio of slow to typical delay of the standard devices is about 1.4, so tau at tt is well above
the 50 ps target and the LSB at tt misses the 30 ps stretch goal.

Single-ended delays alternate
   The rise and fall delays of one output differ (70 and 91 ps at tt, 91 and 137 ps at ss_cold),
   so stage delays alternate with stage parity and leave a systematic DNL. A wider pmos reduces
   the difference without removing it, and costs energy. The ring-stage bench takes tau as the
   mean of the four single-ended delays, because delays taken from output-pair crossings read 6 to
   15% fast against the ring's own period.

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

Node load and energy
   Each phase carried 45 to 50 fF (17 um of next-stage gate, about 9 fF of arbiter inputs, 3 fF of
   wire, a switching dummy counter-buffer inverter), and the ring took 62 pJ of a 20 ns conversion
   at tt, against 28 pJ in the energy budget. A ring stage transition cost about 1.6 times CV² of
   its node, because the always-on gating devices, the 0.6 um hold devices of the keepers and the
   inner stack nodes all swing with the output. The stage now has gating devices narrower than its
   data devices (pmos 6.95 against 9.2 um, nmos 3.05 against 4.05 um), stacks drawn as one strip
   with an uncontacted inner node, minimum keepers and reset pmos, and dummy loads that do not
   switch. The ring still takes about 42 pJ of the core's 50.2 pJ, and the energy row is missed
   (see Energy).

Wide gating devices cost energy
   A gating device as wide as its data device (12/12 um pmos) is on whenever the ring runs, so its
   channel charge swings with the output and loads the node as much as a gate. Sweeps of the
   loaded stage (ring-stage deck under the sign-off corner models, tt and both slow corners) gave
   the least energy for a given slow-corner delay with the gating device at about 0.75 of the data
   device. Narrower gating devices slow the stage faster than they save.

Core slower than the loaded stage
   The free-running core runs 2 to 3% slower than the ring-stage bench (117.2 against 114.0 ps at
   ss_cold, 116.5 against 114.3 ps at ss_hot, signoff sim, benches core and ringstage,
   schematic), where the first stage agreed within 1%. Larger run drivers, keepers tied to the
   rails, dummy loads in place of the two counter buffers, full arbiters in place of the spare
   preamps and standard in place of lvt arbiter inputs each moved the core's tau by less than
   0.2 ps at ss_cold, so the cause is not found. The core figure is the one that sets the LSB.

Stage delays spread without mismatch
   The sixteen stage delays of one free-running period, taken between zero crossings of the eight
   output pairs, range from 114.3 to 121.3 ps at ss_cold without mismatch (signoff sim, bench
   core, ss_cold, schematic). The spread comes from the unequal rise and fall delays of the two
   halves of each stage and is part of the systematic DNL.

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
   A StrongARM-type latch sat near its metastable point for over 2 ns because Vtn + |Vtp| is about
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
   With mismatch the p0/p8 arbiter's input offset is 5 to 14 mV at mid-rail, where the even
   arbiters decide, but up to the 80 mV end of the search at 0.25 or 0.75 vdd, where only one
   preamp conducts well and the odd arbiters decide (signoff sim, bench arb, ss_cold, mismatch
   samples, schematic). Two-finger inputs did not reduce it, so the weakly conducting preamp and
   the latch set it, not the input pair. It is not fixed, and the offset row fails.

Late end of conversion at a stop on a crossing
   The core bench samples eoc 2 ns after the read-A strobe source. At ss_cold one of its sixteen
   stops gives eoc after that sample with the right code (signoff sim, bench core, ss_cold,
   schematic), and so did two of ten mismatch samples of an earlier size. Such a stop lands within
   a fraction of a millivolt of an arbiter's balance point, where the latch decides slowly. It is
   not fixed: the arbiter decides 1 mV in 1.73 ns against the 2 ns budget, and ctrl reads again
   when eoc does not come within its wait.

Arbiter energy stays above its budget
   The two reads and their resets take about 6 pJ a conversion against 4 pJ in the energy
   budget, 4.1 pJ of it in read A and its reset (copy of the energy deck with meters inside the
   core, tt, schematic). Smaller strobe inverters and preamp cascodes saved under 3%, and a
   smaller latch saved 10% but slows the 1 mV decision.

Front end (qfe)
---------------

Skewed threshold inverter tripped too high
   nfet_01v8 passes only 0.4 uA/um at Vgs = 0.6 V at tt and 0.05 to 0.15 uA/um at ss_cold, so a
   skewed inverter tripped at 0.65 to 0.8 V, above VEX - 0.2 V at VEX = 0.8 V. A 16 um sense device
   with a long two-device keeper brings the static trip to 0.41 to 0.57 V over the corners.

det crosses late at low excess bias
   The sense node needs tens of microamperes, which flow only once the anode is within about
   50 mV of VEX, so det crosses vdd/2 with the anode near VEX even though the static trip lies
   inside its window. The trip row is therefore taken on a slow anode ramp, and the anode level
   at the det crossing is printed beside it (qfe_det_margin_v). It does not limit the design,
   because the SPAD charges the anode to VEX in a few hundred picoseconds.

Hold switch injected charge
   A long hold device dumped about 14 fC of channel charge into the anode when it turned on and
   left it at 80 mV after recharge. It was split into a small switch and an always-on long
   limiter.

Quench stack leaked while armed
   At l = 0.15 the quench stack leaked about 40 nA at ff_hot. At l = 0.18 the armed current is
   7 nA.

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
============================================================  =====  =====  =====  =====  =====

The stage widths are the pmos data and gating devices, and the nmos pair is 0.44 of them. In a
copy of the energy deck with meters inside the core (tt, schematic), the core of the second row
split into 37.1 pJ for the ring, 6.1 pJ for the arbiters and 2.6 pJ for the counter buffers.

The last row is the design, and it misses the row by 6.2 pJ. With single-finger 0.42 um arbiter
inputs the channel met the row at 48.9 pJ with tau held, but those inputs cannot be drawn as
common-centroid pairs and their offset missed its row (see Arbiters). Two-finger inputs double
the arbiter gate on each phase, and the wider stage that holds tau with that load costs 7 pJ.
The ring's energy at a given slow-corner delay falls only as its node capacitance does, and
about half of that capacitance (three strobed arbiter inputs, the counter-buffer load, the
keepers and the wire) does not scale with the stage, so neither the row nor the 40 pJ budget is
reached by sizing. The whole channel ran in 221 s of CPU time against 284 s before (the same
bench, unloaded machine).

Enable generation (engen)
-------------------------

Early stops were missed
   The stop edge pulse closed before go reached it, so stops up to about 150 ps after det were
   lost. Four inverters now delay stop ahead of the edge detector.

run and keep fell apart
   The two predrivers had different topologies (NAND and NOR) and skewed by 9 ps at ss_cold.
   Both now use the same NAND2 predriver and driver, with spare inputs tied high, and hold enters
   keep's driver.

Leakage at ff_hot
   Standard pfets at l = 0.15 leak about 52 nA/um at ff and 85 C, against 0.13 nA/um at l = 0.2,
   so engen idled at 1.7 uA. Every engen pfet is 0.2 long.

Strobe delay spread
   A long-channel delay chain gave 550 ps at tt. Two minimum inverters with NAND gating give 128
   to 276 ps over the corners.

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

Too many channel runs at once ran out of memory
   Each whole-channel ngspice run holds about 1.7 GB. Thirteen at once on the 24 GB machine woke
   the kernel's out-of-memory killer, which ended two of them. The sign-off command runs at most
   one job a core, which stays well inside memory on 8 cores.

Whole-channel runs are slow
   The channel holds about 2,000 MOSFETs. Each timepoint costs about 90 ms, expanding the kit's
   device subcircuits takes about two minutes before the first one, and a running ring needs about
   200 timepoints a nanosecond, so a nanosecond of running ring costs about 17 s of CPU time. The
   benches keep the ring's running time short and put no more idle time between conversions than
   the reads need.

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
