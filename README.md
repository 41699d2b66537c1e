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
| engen | spice/lipari_engen.spice | run and keeper enables, arbiter strobe and mask, start and stop latches |
| ring | spice/lipari_ring.spice | eight gated pseudo-differential stages, sixteen phases, twisted loop, reset |
| arb | spice/lipari_arb.spice | sixteen arbiters with complementary input pairs, single-transition end of conversion |
| core | spice/lipari_core.spice | ring, arbiters, dummy loads and the counter's input buffers (the part to be drawn) |
| cnt | spice/lipari_cnt.spice | 10-bit ripple loop counter and the half-period bit |
| tdc | spice/lipari_tdc.spice | the analog channel: qfe, engen, core and cnt with their wire loads |
| ctrl | rtl/lipari_ctrl.sv | conversion control, code arithmetic and test-mode sequencer (SystemVerilog) |

The SPAD bench model (benches/spad.spice) follows the piecewise avalanche I-V model of Z. Cheng,
*CMOS Based Single Photon Avalanche Diode and Time-to-Digital Converter towards PET Imaging
Applications*, section 2.2. It is a bench part, not part of the macro.

## Results

All figures below come from the schematic: the core is not drawn yet, so nothing is
extracted. They were printed by `signoff sim signoff/lipari.toml BENCH --corner CORNER` runs of
this revision's benches on 2026-12-20, one bench and corner a run. The channel benches of the
whole converter (conv, lin, wake, startup) ran out of session time before they finished at every
corner, so their rows are not yet reported here. They are measured by every CI run, whose
table is `build/signoff/lipari/spec/table.md`.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| stage delay (ps) | 120 | 78.1 | 110.3 | 111.1 | 61.5 | ringstage |
| arbiter decision, 1 mV (ns) | 2 | 0.88 | 1.65 | 1.32 | 0.62 | arb |
| threshold trip (V) | 0.3 to VEX - 0.2 | 0.49 | 0.57 | 0.45 | 0.41 | qfe |
| weak hold current (uA) | 10 | 2.27 | 2.08 | 1.38 | 2.28 | qfe |
| photon to det (ps) | | 559 | 780 | 589 | 424 | qfe |
| en to anode armed (ns) | | 0.63 | 0.84 | 0.89 | 0.51 | qfe |
| core tau, free-running (ps) | | 78.6 | 111.2 | 112.2 | 62.2 | core (order and read-B errors 0 at every corner) |
| stop to freeze (ps) | | 481 | 706 | 689 | 374 | engen |
| run and keep skew (ps) | | 0.10 | 0.77 | 0.62 | 0.24 | engen |
| codes at 5 ns, VEX = 0.8 V, photon 2 to 5 ns after en | | 122 | 83 to 84 | 87 | 157 | wake (codes printed before the run was cut off) |
| codes at 1.0, 3.1, 5.2, 7.3 ns | | 25, 80, 135, 190 | | | | lin (the first four of ten) |
| standby, analog blocks and counter (uA) | 2 | | | | 0.77 | standby (worse of idle 0.77 and en low 0.76) |
| test-mode code, 80 ns window | | | 1479 | 1465 | | conv (LSB 54.1 and 54.6 ps; the runs were cut off before the direct conversions) |
| energy, 20 ns conversion (pJ) | 50 | 79.9 | | | | energy, run with a window that closed at 535 ns (now 575 ns) |
| precision at 20 ns, estimate (ps) | 15 (stretch) | 2.9 | | | | jitter |

The LSB at tt is about 38 ps (from the lin codes), above the 30 ps stretch goal and within the
60 ps limit. At the slow corners the test-mode codes give 54 to 55 ps. The first four lin codes step by exactly 55 codes for each 2.11 ns.

## Sign-off

The project depends on the `signoff` command of the machine image. It runs every bench of
`signoff/lipari.toml` at the locked corners and holds each figure to the specification's limits,
which the project keeps as an unchanged copy in `signoff/lipari.limits.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, each row with its reason, and CI prints that list.

## Use

The tools come with the machine image (ngspice 45, Icarus Verilog 13, the SKY130 PDK under
`$PDK_ROOT` and `signoff`). On a fresh machine, from the project's root:

    make conversion      # builds ctrl for d_cosim, runs the conv bench at tt (about 45 minutes) and prints its codes
    make check           # the Python tests, then signoff run on every configuration, then the open rows

`make check` is the test command that CI (`.ci/run`) calls after installing pytest. `.ci/run`
prints its own wall time at the end. No whole CI run has finished yet: the one started on this
revision's predecessor was stopped when its bench timelines were found to lose conversions. From
the CPU time of each bench (a nanosecond of running ring costs about 17 s, the conv bench about
45 minutes at one corner and the lin bench about 48), a whole run is expected to take 70 to 90
minutes on 8 cores, against the plan's aim of 30 minutes.

## Documents

- doc/design_review.rst: review findings on the plan, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
