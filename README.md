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
| core | spice/lipari_core.spice, layout/lipari_core.py | ring, arbiters, dummy loads and the counter's input buffers, drawn by a klayout.db script |
| cnt | spice/lipari_cnt.spice | 10-bit ripple loop counter and the half-period bit |
| tdc | spice/lipari_tdc.spice | the analog channel: qfe, engen, core and cnt with their wire loads |
| ctrl | rtl/lipari_ctrl.sv | conversion control, code arithmetic and test-mode sequencer (SystemVerilog) |

The SPAD bench model (benches/spad.spice) follows the piecewise avalanche I-V model of Z. Cheng,
*CMOS Based Single Photon Avalanche Diode and Time-to-Digital Converter towards PET Imaging
Applications*, section 2.2. It is a bench part, not part of the macro.

@@RESULTS@@
