.subckt lipari_cbuf in out strobe vdd vss
* The phase's input inverter drives its lane wire straight into a first inverter, which
* passes every ring edge; behind it a latch holds the clock while the arbiters are strobed,
* which engen does only while the ring is frozen: from read A through the float to the hold,
* and for read B. hold follows strobe through two gates, so a phase that crossed the
* trip before the freeze has been passed on by then, and a first stage caught in mid-edge is
* settled by the latch, with a full edge or none. Drift of the floating phase then cannot
* clock the counter. strobe is a strong line, so the two gates on it do not move its timing.
Xlp follow strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xln follow strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwp hold follow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwn hold follow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input inverter, the same gates on the phase as the dummy loads; its output n1 is the lane
* wire to the rest of the buffer (8.5 and 12.7 fF drawn), so it carries no series switch
Xip n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage on the lane wire: its trip sits above the middle (0.92 V at tt), so that the
* fast fall of n1 on the phase's rising edge, the edge that the counter counts, turns it at
* once; every node from here to the output carries 5 to 7.5 fF of the back cell's wiring, so the
* devices that drive the counted edge are about twice the minimum
Xfp x2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the trip, and 5.4 fF on x2
Xfn x2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transmission gate into the latch, open while strobe is low
Xtn x3 follow x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 7.4 fF on x3
Xtp x3 hold x2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch: x4 inverts x3, and a clocked inverter feeds x4 back onto x3 while hold is high
Xo1p x4 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 6.8 fF on x4 and the output gates
Xo1n x4 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbp bu x4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbgp x3 follow bu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbgn x3 hold bd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbn bd x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
Xo2p out x4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 7.4 fF of clock wire in the core, 3 fF beyond it, and the counter input
Xo2n out x4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt lipari_cbuf_load in vdd vss
* input gates of the buffer, drains on the rails so that nothing switches
Xip vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
