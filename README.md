# lipari-stamp

lipari-stamp is a per-channel time-to-digital converter hard macro in SKY130 for a time-of-flight PET
detector. The first avalanche of the channel's SPAD starts a gated ring oscillator of eight
pseudo-differential stages, and the next rising edge of the reference input `stop` freezes it.
Sixteen arbiters compare adjacent phases of the frozen ring, which gives two codes per stage delay, and
a ripple counter counts ring periods. The ring keeps its state between conversions, so each code is
the end state of one conversion minus the start state read after the previous one. A test mode runs
the ring for exactly eight periods of the 100 MHz bench clock, so a production tester can measure the
LSB with an ordinary clock.

```
            en ──────────────┬─────────────────────┐
 spad ──► qfe ──det──► engen ──run, keep──► ring ──p[15:0]──► arb ──d[15:0], eoc─────────────┐
            ▲            ▲  ├──strobe, mask──────────────────► ▲                             │
            └──fe_arm────┤  │                 p0, p8 ──► cnt ──q[9:0], half──────────────────┤
 stop ───────────────────┘  ├──busy ───────────────────────────────────────────────────────► │
                            └◄── arm, hold, read, arb_rst, ring_rst, cnt_rst, tm_gate, abort ◄── ctrl
 clk, tm, rst_n, en ───────────────────────────────────────────────────────────────────────► ctrl ──► coarse, fine, valid, flags
```

| block | file | content |
|---|---|---|
| qfe | spice/lipari_qfe.spice | active quench and recharge front end with a threshold inverter |
| engen | spice/lipari_engen.spice | run and keeper enables, arbiter strobe and mask, start latch, stop decided against the start |
| ring | spice/lipari_ring.spice | eight gated pseudo-differential stages, sixteen phases, twisted loop, reset |
| arb | spice/lipari_arb.spice | sixteen arbiters with complementary input pairs, single-transition end of conversion |
| core | spice/lipari_core.spice, spice/lipari_cbuf.spice, layout/lipari_core.py | ring, arbiters, dummy loads and the counter's input buffers (latched while the arbiters are strobed), drawn by a klayout.db script |
| cnt | spice/lipari_cnt.spice | 10-bit ripple loop counter and the half-period bit |
| tdc | spice/lipari_tdc.spice | the analog channel: qfe, engen, core and cnt with their wire loads |
| ctrl | rtl/lipari_ctrl.sv | conversion control, code arithmetic and test-mode sequencer (SystemVerilog) |

The SPAD bench model (benches/spad.spice) follows the piecewise avalanche I-V model of Z. Cheng,
*CMOS Based Single Photon Avalanche Diode and Time-to-Digital Converter towards PET Imaging
Applications*, section 2.2. It is a bench part, not part of the macro.

## Results

The channel's figures below are simulated on the schematic, with the kit's device models, junction
areas and estimated wire loads. The drawn core is not yet used by the channel benches (see Drawn
core), so no figure here is from an extracted layout. Each comes from the CI run of revision
022a524 (`.ci/run` on a clean clone, 8 cores, 2026-12-26), read from the bench logs of its
sign-off of signoff/lipari.toml under build/signoff/lipari/spec. A range is the least and
greatest value of the rows' runs at that corner.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| LSB (ps) | at most 60 | 32.9 | 46.7 | 46.4 | 26.4 | conv |
| test-mode LSB against direct LSB (%) | at most 3 | 0.206 | 0.352 | 0.000 | 0.165 | conv (test-mode run) |
| direct codes 1 to 9 ns from their line (LSB) | at most 2 | 0.4 | 0.4 | 0.7 | 0.4 | conv |
| codes seen in order, stop stepped by a third of an LSB | at least 3 | 6 | 6 | 6 | 6 | steps |
| wake-up at VEX = 0.8 V, en source to the first valid conversion, earliest delay tried (ns) | at most 5 | 1.96 | 1.96 | 1.96 | 1.96 | wake |
| en falling mid-conversion flagged, next code clean | at least 1 | 1 | 1 | 1 | 1 | wake |
| first conversion after a supply ramp valid | at least 1 | 1 | 1 | 1 | 1 | startup |
| ten intervals 1 to 20 ns from their line (LSB) | at most 2 | 0.411 |  |  |  | lin |
| codes rise with the interval | at least 1 | 1 |  |  |  | lin |
| freeze at p0's edge, five codes from their line (LSB) | at most 2 | 0.156 |  |  |  | edge |
| standby current, analog blocks and counter (uA) | at most 2 |  |  |  | 0.422 | standby |
| energy of a 20 ns conversion (pJ) | at most 50 | 47.9 |  |  |  | energy |
| stage delay, one loaded stage (ps) | at most 120 | 65.0 | 92.6 | 92.1 | 52.3 | ringstage |
| arbiter decision for 1 mV, sweep and pairs near either rail (ns) | at most 2 | 0.871 | 1.81 | 1.32 | 0.622 | arb |
| wrong arbiter decisions | 0 | 0 | 0 | 0 | 0 | arb |
| core alone, codes out of order | 0 | 0 | 0 | 0 | 0 | core |
| core alone, read B errors | 0 | 0 | 0 | 0 | 0 | core |
| core alone, stage 0 frozen across p0's trip, floats that move a counter clock | 0 |  |  |  | 0 | core |
| core alone, float stops with p0 within 140 mV under the trip | at least 1 |  |  |  | 4 | core |
| first conversions after reset stepped by 1 ps about stage 0's edge, unflagged codes more than 2 LSB from the line | 0 |  |  | 0 | 0 | float |
| threshold trip (V) | at least 0.3 | 0.444 | 0.542 | 0.42 | 0.349 | qfe |
| trip margin under VEX - 0.2 V (V) | at least 0 | 0.156 | 0.058 | 0.18 | 0.251 | qfe |
| weak hold current (uA) | at most 10 | 2.27 | 2.08 | 1.38 | 2.29 | qfe |
| second photon after the hold-off detected | at least 1 | 1 | 1 | 1 | 1 | qfe |
| enable generation table errors | 0 | 0 | 0 | 0 | 0 | engen |
| counter bits wrong | 0 | 0 | 0 | 0 | 0 | cnt |
| core order errors, 10 mismatch samples | 0 |  | 0 |  |  | core |
| core read B errors, 10 mismatch samples | 0 |  | 0 |  |  | core |
| arbiter decision, 10 mismatch samples (ns) | at most 2 |  | 1.27 to 1.81 |  |  | arb |
| arbiter input offset, 10 mismatch samples (mV) | at most 60 |  | 37.0 to 174.8 |  |  | arb |
| LSB, stretch (ps) | at most 30 | 32.9 |  |  |  | conv |
| single-shot precision at 20 ns, estimate from .noise (ps) | at most 15 | 1.99 |  |  |  | jitter |

The LSB is 32.9 ps at tt and 46.7 and 46.4 ps at the slow corners, within the 60 ps limit, and
misses the 30 ps stretch goal at tt. The test-mode LSB agrees with the direct conversions within
0.36%. The ten lin intervals give codes 36, 100, 164, 228, 292, 357, 421, 485, 549 and 613 from 1 to
20 ns at tt. The energy row is met at 47.9 pJ on the schematic, and the 40 pJ budget is not reached.
The precision is an estimate from .noise of one stage, flagged as such, because ngspice's devices
are silent in a transient.

The wake bench biases the SPAD at VEX = 0.8 V and times each photon from the mid-point of the en
source, ahead of its 50 ohm and the buf_2 pad buffer. A conversion is valid when its code is
unflagged and lies within 2 LSB of the same interval converted with en long high, and the wake-up is
the earliest of the tried delays (2, 3.5 and 5 ns) from which every later one is valid. At
VEX = 1.2 V det comes about 0.3 ns sooner after the photon (design notes, det crossed late),
which leaves the channel less time to wake. At ss_cold and VEX = 1.2 V, with en driven through a buf_1, a photon
1.7 ns after the en pin converts low and unflagged, which is not a valid conversion (a channel run
outside the project's benches).

The energy bench splits the conversion by block (same run). lipari_tdc has one supply pin a
block, and the bench's channel joins each to vdd through a zero-volt meter.

| energy of a 20 ns conversion at tt | pJ |
|---|---|
| qfe | 1.15 |
| engen | 1.61 |
| core (ring, arbiters, counter buffers and dummies) | 40.9 |
| counter | 4.30 |
| total | 47.9 |

The mismatch rows run ten fixed-seed samples at ss_cold. The core reads every stop in order and
read B holds on every sample. The p0/p8 arbiter's input offset, searched over +-240 mV, exceeds
60 mV in seven samples, up to 175 mV at three quarters of vdd, and that row stands in
signoff/pending.

The arbiter bench decides 1 mV, 70 mV and 220 mV pairs centred 0.18 and 0.315 V from either rail
as well as the 0.2 to 0.8 vdd sweep, because the frozen core leaves odd pairs that low. The
start-up row is valid only if every arbiter word read after reset is a legal single-wavefront
word, so a ring with several wavefronts fails it.

## Drawn core

`make layout` runs layout/lipari_core.py, which draws the core with klayout.db into
build/gds/lipari_core.gds. It takes every device size from the core's netlists, so the drawing
follows the schematic. Every phase node is wired in a phase strip: two double rows, folded into one
loop, that hold the eight stages, the input quads of the 24 arbiters and the counter-buffer inputs,
with the phase tracks in the lane between each strip's nmos and pmos rows. A phase gate is one
poly line across the lane, and each stage's inner nodes are joined by met1 bars. The rest of each
arbiter and counter buffer is a back cell beside the strip, joined to its quads on met3. Each
arbiter's input pairs are split into two fingers each and placed A B B A with a tied dummy finger
at each end. doc/core_layout.rst describes the floorplan, and doc/lipari_core_layout.png (made by
`make layout-png`) shows it.

| figure | value | run |
|---|---|---|
| area (um2) | 39,810 | signoff/lipari_core.toml in the CI run of revision 022a524 |
| DRC errors, KLayout deck and Magic full rules | 0 | same run |
| LVS | 1203 devices and 26 ports match | same run |
| counter against the ring's p0 edges over six periods or more, edges missed (row core_count) | 0 at tt, ss_cold, ss_hot and ff_hot | same run |
| counter buffer delay on the drawn core, p0 to cp0 and p8 to cp8 (ps) | 468 and 494 at tt, 758 and 786 at ss_cold, 709 and 752 at ss_hot, 333 and 354 at ff_hot | same run, counting runs of bench core |
| lvtn.3a (lvtn at least 0.18 um from a standard-vt gate), a kit rule that the sign-off KLayout deck leaves out | no gate nearer | make layout of this circuit, which checks it on the whole core and stops on any miss |
| wire capacitance on each phase node (fF) | 12.6 to 20.2 with the spare inputs in one finger | signoff extract of that variant of this floorplan, every capacitor that touches the phase net summed |
| extracted tau at tt and ss_cold (ps) | 107.1 and 158.4, against 65.5 and 93.7 on the schematic | signoff sim of a free-run copy of the core bench on the same variant's extraction, and the core bench of signoff/lipari.toml |

The drawn core is not yet fit to replace the schematic. Each phase node carries 12.6 to 20.2 fF of
wire in the extraction with the spare inputs in one finger, and about 1.4 fF more on average with
their quads, against the 3 fF of the schematic's estimate and the 7.5 fF of effective wire that the
LSB and energy rows leave it together, and the phases that pass between the strips carry 4 to 6 fF
more than the others. Four floorplans are recorded in the design notes (Core layout). In every one
the product of the ring's energy and the slow-corner LSB stays near 4150 pJ ps against the 1770 pJ
ps that the rows allow, so wider gating devices or stages only trade one row for the other, and the
next floorplan is a two-dimensional cluster with every phase's loads within about 20 um of its
stage. The run, keep, reset, strobe and decided lines carry 91 to 431 fF against the 4 to 15 fF
that their drivers are sized for. Alone in the core bench, with run, keep, strobe and mask from kit
buf_2 cells, the extracted core reads the stepped stops out of order at every locked corner (16
order and 17 read B errors, row core_order). Its counter buffers pass every ring edge at every
locked corner (row core_count), and in the channel, driven by engen, it converts at tt and ss_cold:
with the core's layout key in a copy of signoff/lipari.toml, the ten lin intervals at tt lie within
0.50 LSB of their line at 55.4 ps a code and rise in order, and at ss_cold the direct conversions
give an LSB of 81.6 ps, over the 60 ps limit, 0.3 LSB from their line, with the test-mode LSB
within the printed 0 % of it (signoff sim of bench lin at tt and bench conv at ss_cold on that
copy, revision 022a524). Drivers sized for a wire budget of 40 to 60 fF on the ring lines and 120 fF on
the strobe lines held the core's own rows but took the 20 ns conversion to 54.3 pJ on the schematic
(design notes, Core service lines), so the budget and the drivers are set together with the next
floorplan. The channel benches therefore still simulate the schematic core with its estimated wire
loads, and the rows that the specification sets on extracted transistors (LSB, wake-up, linearity)
are judged on the schematic, as is the energy. The drawn core's own core_order row and its use in
the channel benches are listed in signoff/pending.

## Front end against excess bias

det waits for the anode to come close to the SPAD's excess bias, so the front end's delay and
with it the code depend on VEX. `make vex` converts two intervals at VEX = 0.8, 1.2 and 1.5 V
(the highest VEX at every corner, min(1.5 V, vdd - 0.1 V)) at each locked corner. The table
gives the codes at 2 and 5 ns and the offset of each VEX against 1.2 V, in LSB and in ps at the
LSB of that corner (make vex, signoff sim of bench conversion, schematic).

| corner | LSB (ps) | codes at 2 ns, VEX 0.8, 1.2, 1.5 V | codes at 5 ns | offset at 0.8 V | offset at 1.5 V |
|---|---|---|---|---|---|
| tt | 33.0 | 60, 66, 68 | 151, 157, 159 | -6 LSB (-198 ps) | +2 LSB (+66 ps) |
| ss_cold | 46.9 | 42, 49, 50 | 106, 113, 114 | -7 LSB (-328 ps) | +1 LSB (+47 ps) |
| ss_hot | 46.9 | 45, 50, 51 | 110, 114, 116 | -5 and -4 LSB (about -211 ps) | +1 and +2 LSB (about +70 ps) |
| ff_hot | 26.3 | 76, 81, 82 | 190, 195, 196 | -5 LSB (-132 ps) | +1 LSB (+26 ps) |

At VEX = 0.8 V the anode takes longer to reach the trip, so a conversion reads 4 to 7 LSB low,
and at 1.5 V it reads one or two LSB high. The offset is a constant of the channel at one VEX and
temperature and leaves the LSB unchanged.

## Intervals below the range

`make short` runs the short bench at each locked corner. Two runs side by side convert a 5 ns
and a 2 ns reference, 0.5, 0.2, 0.1, 0.05 and 0 ns, a stop 0.5 ns before the photon, and stops
stepped by 2 ps down from 10 ps above the race, the last interval caught. At a locked corner the
race is the shortest interval converted there in the CI run of revision ea5d4ab (60, 28, 10 and
62 ps at tt, ss_cold, ss_hot and ff_hot). At another corner, or when the stepped stops of the two
runs do not give both a caught and a missed stop, a first run places the race: it steps the stop
down from 100 ps after the photon by 20 ps a conversion and ends at the first stop that leaves
the ring running, and the two runs follow from its last interval caught. Each run ends 10 ns
after the photon of its first stepped stop that is missed, with the ring still running: every
stop further down comes earlier still before the start, and a missed stop runs the ring until
ctrl's abort, which the coarse stops take through to their flagged codes. An interval converts
when its code is unflagged and lies within 2 LSB of the references' line. A shorter interval
must give a flagged code or none, never a wrong unflagged code, and no unflagged code may lie
above that of a longer interval (row short_order). The stepped stops after the missed coarse
stops show that the channel re-arms after a miss.

| corner | code at 5 ns | codes at 0.5, 0.2, 0.1, 0.05, 0 ns | stop 0.5 ns before the photon | shortest interval converted (ps), its code | code at 2 ns | codes above a longer interval's | largest distance from the line (LSB) | wrong unflagged codes |
|---|---|---|---|---|---|---|---|---|
| tt | 156 | 19, 10, 8, overflow, overflow | overflow | 60, 6 | 65 | 0 | 0.63 | 0 |
| ss_cold | 112 | 16, 10, 8, 7, overflow | overflow | 28, 6 | 48 | 0 | 0.60 | 0 |
| ss_hot | 113 | 17, 10, 8, 7, overflow | overflow | 10, 6 | 49 | 0 | 0.67 | 0 |
| ff_hot | 194 | 23, 11, 8, overflow, overflow | overflow | 62, 6 | 80 | 0 | 0.74 | 0 |

engen decides the stop against go with a mutual exclusion pair and holds the ring from the stop
edge until the pair has decided (design notes, A stop that met go froze late). A stop that meets go
is therefore either caught with a code on the line or missed and flagged as an overflow. At every
corner the stepped stops that are caught give 7 or 6, and 6 at the last interval caught, and the
stop 2 ps earlier is missed, where its run ends. The shortest interval that converts lies between 10
and 62 ps, and the stop 0.5 ns before the photon gives an overflow-flagged code at every corner
(CI run of revision 022a524, bench short at each corner, schematic).

## Counter during the float

Between read A and the hold the frozen ring floats for 20 to 30 ns with its keepers off, and a
phase frozen near its counter buffer's trip drifts. Each counter buffer is a latch on its phase
while strobe is high, which engen keeps so only while the ring is frozen, so no counter clock comes
from a frozen phase (design notes, Counter buffers during the float). The core bench freezes stage
0 at ff_hot in fourteen stops 3 ps apart across p0's trip and floats each for 25 ns (rows
core_float_clocks and core_float_cases). The float bench converts, at ff_hot and ss_hot, twenty
first conversions after reset with the stop stepped by 1 ps about the point where the code steps to
32 m + 1, placed by the runs themselves because the stop drive moves it (a probe of six stops 10 ps
apart where they miss it), each followed by ctrl's own float, against four reference conversions
(row float_count). In the CI run of revision 022a524 (benches float at ff_hot and ss_hot and core
at ff_hot, schematic) the stepped runs held the step within 5 ps of their middle at the first try
at both corners, the stepped codes read 192 and 193 at ff_hot and 96 and 97 at ss_hot, every one
unflagged and within 0.57 and 0.62 LSB of the line, and no float stop of the core bench moved a
counter clock.

## Sign-off

The project depends on the `signoff` command of the machine image. It runs every bench of
`signoff/lipari.toml` at the locked corners and holds each figure to the specification's limits,
which the project keeps as an unchanged copy in `signoff/lipari.limits.toml`. The drawn core has
a configuration of its own, `signoff/lipari_core.toml`, with DRC, LVS, extraction and one row on
the core alone. Its LVS reference is the core's schematic without its wire estimates, written
to build/lvs by `make layout`. The last line of each run is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, each row with its reason, and CI prints that list.

## Use

The tools come with the machine image (ngspice 45, Icarus Verilog 13, KLayout with its Python
module in `$PYTHON_EXE`, Magic, netgen, the SKY130 PDK under `$PDK_ROOT` and `signoff`). On a
fresh machine, from the project's root:

    make conversion      # builds ctrl for d_cosim, converts 2 and 5 ns at tt and prints the codes
    make check           # the Python tests, then signoff run on every configuration, then the open rows
    make layout          # the drawn core and its LVS reference
    make vex             # codes against the SPAD's excess bias at every corner
    make short           # intervals below the range at every corner
    make crossed         # each block's bench at five crossed corners (corners/lipari_crossed.toml)
    make mismatch        # engen and qfe under mismatch (corners/lipari_mismatch.toml)

`make conversion` took 197 s at tt on one core (signoff sim of bench conversion, schematic,
beside nine other ngspice runs on eight cores). `make check` is the test command that
CI (`.ci/run`) calls after installing pytest, and `.ci/run` prints its own wall time at the end.

In the CI run of revision a6e6b9c (a clean clone, 8 cores, no other jobs) the whole run took
7551 s, about 126 minutes, and the sign-off of signoff/lipari.toml spent 6863 s in its benches,
which run side by side in a pool of seven places (one for each 3.3 GB of memory, as a command
bench may hold two channel runs of 1.54 GB each, as ps read them during signoff sim runs of
short and float). signoff starts the runs in the order of the rows, and the project's rows
begin with the longest benches: short took 45 to 51 minutes a corner (two runs side by side,
with no probe run at the locked corners) and float 53 to 59 minutes a corner (two runs side by
side), all six started within the first 36 minutes, steps took 20 to 37 minutes a corner and
edge at tt 21 minutes. signoff/lipari_core.toml (DRC, LVS, extraction and the core bench on the
extraction) runs after it, in 637 s of benches. The same channel runs take longer from one
whole run to another on this machine: the direct conversions, which nothing changed, took 968
to 1068 s a corner in this run, 617 to 702 s in that of revision c80361c (whole run 6265 s) and
486 to 542 s in that of revision 9736de9, so the wall time of one run can differ by half in the
next, and this run is over the 7200 s that a landing allows. The CI run of revision 022a524 (the
same clone, cores and quiet machine) took 6952 s: 5963 s in the benches of signoff/lipari.toml and
920 s in those of signoff/lipari_core.toml, whose core bench on the extraction now also runs the
two counting runs.

## Documents

- doc/design_review.rst: review findings on the plan and on the first channel, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures met on the way, with cause and fix, the energy attempts and the crossed corners.
- doc/core_layout.rst: the floorplan and matching of the drawn core.
