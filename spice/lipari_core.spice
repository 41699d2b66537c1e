.include lipari_ring.spice
.include lipari_arb.spice
.include lipari_cbuf.spice

.subckt lipari_core run keep ring_rst strobe mask d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 eoc cp0 cp8 vdd vss
Xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 run keep ring_rst vdd vss lipari_ring
Xarb p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 strobe mask d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 eoc vdd vss lipari_arb

* phase wires, 30 um each
Cw0 p0 vss 3f
Cw1 p1 vss 3f
Cw2 p2 vss 3f
Cw3 p3 vss 3f
Cw4 p4 vss 3f
Cw5 p5 vss 3f
Cw6 p6 vss 3f
Cw7 p7 vss 3f
Cw8 p8 vss 3f
Cw9 p9 vss 3f
Cw10 p10 vss 3f
Cw11 p11 vss 3f
Cw12 p12 vss 3f
Cw13 p13 vss 3f
Cw14 p14 vss 3f
Cw15 p15 vss 3f

* counter buffers
Xcb0 p0 cp0 strobe vdd vss lipari_cbuf
Xcb8 p8 cp8 strobe vdd vss lipari_cbuf
* their load on the other phases
Xcl1 p1 vdd vss lipari_cbuf_load
Xcl2 p2 vdd vss lipari_cbuf_load
Xcl3 p3 vdd vss lipari_cbuf_load
Xcl4 p4 vdd vss lipari_cbuf_load
Xcl5 p5 vdd vss lipari_cbuf_load
Xcl6 p6 vdd vss lipari_cbuf_load
Xcl7 p7 vdd vss lipari_cbuf_load
Xcl9 p9 vdd vss lipari_cbuf_load
Xcl10 p10 vdd vss lipari_cbuf_load
Xcl11 p11 vdd vss lipari_cbuf_load
Xcl12 p12 vdd vss lipari_cbuf_load
Xcl13 p13 vdd vss lipari_cbuf_load
Xcl14 p14 vdd vss lipari_cbuf_load
Xcl15 p15 vdd vss lipari_cbuf_load
.ends
