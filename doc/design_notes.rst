Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that
went into the circuit, the logic or the bench.

Ring stage
----------

One loaded stage (benches/ringstage.sp, each output carrying the full load set of a ring node) was
simulated at both slow corners before the ring was built, and the stage was sized from it. The
runs of this revision give a stage delay of 110.3 ps at ss_cold and 111.1 ps at ss_hot, against
120 ps, so the LSB stays under 60 ps there. The same stage gives 78.1 ps at tt and 61.5 ps at
ff_hot. The slow corners set the size, and the ratio of slow to typical delay of the standard
devices is about 1.4, so tau at tt is well above the 50 ps target and the LSB at tt (about 38 ps)
misses the 30 ps stretch goal.

Single-ended delays alternate
   The rise and fall delays of one output differ (70 and 86 ps at tt, 89 and 131 ps at ss_cold),
   so stage delays alternate with stage parity and leave a systematic DNL. Widening the pmos from
   10 to 12 um reduced the difference without removing it. The ring-stage bench takes tau as the
   mean of the four single-ended delays, because delays taken from output-pair crossings read 6 to
   15% fast against the ring's own period.

Ring reset too short
   A 0.2 ns ring_rst did not overturn phases of about 45 fF held by the keepers. The reset pmos is
   doubled, and ring_rst must stay high for at least 1 ns.

Freeze skew
   run_p and run_n reached the ring 50 to 75 ps apart, so rising nodes kept moving after the
   freeze and codes went backwards at ff_hot. The drivers were resized to bring the skew within
   15 ps.

Core leakage
   pfet_01v8 at l = 0.15 leaks about 57 nA/um at ff_hot, and the core held 9.3 uA in hold. Every
   pmos that is off in standby is now 0.2 long, for 0.73 uA.

Node load and energy
   Each phase carries 45 to 50 fF (17 um of next-stage gate, about 9 fF of arbiter inputs, 3 fF of
   wire), against the 14 fF of the budget, so the ring alone takes 60 to 65 pJ a 20 ns conversion
   at tt and the energy row is missed. A 4/9 stage would give about 48 pJ but a tau near 120 ps at
   ss_hot, at the LSB limit.

Arbiters
--------

Inputs off at mid-rail
   Minimum-width inputs sat below threshold at mid-rail at ss_cold and never decided. The nmos
   input is 1.0 um and the pmos input 0.84 um.

Latch slow at ss_cold
   A StrongARM-type latch sat near its metastable point for over 2 ns because Vtn + |Vtp| is about
   vdd. A double-tail structure, with an nmos and a pmos preamp releasing a latch held low, decides
   in 1.65 ns at ss_cold.

Inverted decisions at high common mode
   With preamp and latch strobed together, the latch was released before its tail conducted. The
   nmos preamp now starts one inverter after the latch tail.

Kickback between neighbours
   Neighbouring arbiters kicked p8 by about 14 mV against p0 and flipped 1 mV decisions. Tails are
   tied to the rails in reset, the preamp drains are cascoded, and eight spare odd arbiters are
   strobed with the odd set so every phase carries three strobed inputs.

Core layout
-----------

Implant gap at the well edge
   The nsdm of the last nmos and the nsdm of the first ntap in the nwell stood 0.35 um apart,
   under the 0.38 um nsdm spacing. The nsdm now runs on across the gap between the two runs.

Contacts off the 5 nm grid
   Contact columns centred on a computed midpoint fell between grid points, and rounding left
   0.165 um between licons. Every contact centre is snapped to the 5 nm grid before it is drawn.

Narrow shield lines
   Vss shields of 0.30 um between the phase lines gave too little met3 enclosure for the via3 of
   their strap. The shields were dropped. The phase bus has a vss dummy line at each end, so the
   end phases see the same neighbours as the others, and no phase line carries a shield.

met4 crossings too close
   The preamp-only spare arbiter first took the default track order, so its inp and inn tracks
   lay 0.42 um apart and their met4 crossings of the phase bus violated the 0.3 um met4 spacing
   and shorted phases. It now has the arbiter's track order, and the script stops when two met4
   crossings come closer than 0.7 um.

Phase nodes slowed by wire
   The drawn core puts 118 to 127 fF of wire on each phase node, against the 3 fF that the
   schematic estimated, and the extracted ring runs three to four times slower than the
   schematic (table of the core layout reference). The core bench's free run lasts 7.6 ns and
   finds at most one crossing of p0 - p8 on the extracted core, so core_order is not measured at
   any corner. A first floorplan, with vss shields between the phase lines, carried about 195 fF a
   phase. Dropping the shields, moving the input quads to the cell edge that faces the bus,
   sharing diffusion and channel tracks, a third stack for the counter buffers and a 0.8 um bus
   pitch brought it to the present value. The rest comes from the layout style and is not fixed.
   One channel track a net makes every cell 10 to 13 um tall, so the phase bus runs about 200 um
   along 48 cells, and each phase connection crosses the whole bus. Only a denser cell style, with
   local wiring in li1 and met1 and fewer, shared channels, can bring tau near the schematic.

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
