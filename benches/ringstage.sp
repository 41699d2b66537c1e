lipari ring stage delay, one stage in a loaded chain
.include $ROOT/spice/lipari_core.spice

* the load set of every phase, arbiters held in reset
.subckt phase_load n mid vdd vss
Xeven n mid vdd d0 c0 vdd vss lipari_arb_cell
Xodd1 n mid vdd d1 c1 vdd vss lipari_arb_cell
Xodd2 mid n vdd d2 c2 vdd vss lipari_arb_cell
Xcnt n vdd vss lipari_cbuf_load
* wire, 30 um
Cw n vss 3f
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* static controls: running, keepers on
Vrun run 0 {vdd}
Vrunn run_n 0 0
Vkeep keep 0 {vdd}
Vkeepn keep_n 0 0
Vrst rst 0 0
Vrstn rst_n 0 {vdd}

* complementary drive with 100 ps edges
Vsp sp 0 pulse(0 {vdd} 0.2n 100p 100p 1.9n 4n)
Vsn sn 0 pulse({vdd} 0 0.2n 100p 100p 1.9n 4n)
Rsp sp a0 2k
Rsn sn b0 2k

X1 a0 b0 a1 b1 run run_n keep keep_n rst rst_n vdd vss lipari_ring_stage
X2 b1 a1 a2 b2 run run_n keep keep_n rst rst_n vdd vss lipari_ring_stage
X3 b2 a2 a3 b3 run run_n keep keep_n rst rst_n vdd vss lipari_ring_stage
X4 b3 a3 a4 b4 run run_n keep keep_n rst rst_n vdd vss lipari_ring_stage
X5 b4 a4 a5 b5 run run_n keep keep_n rst rst_n vdd vss lipari_ring_stage

XLa0 a0 mid vdd vss phase_load
XLb0 b0 mid vdd vss phase_load
XLa1 a1 mid vdd vss phase_load
XLb1 b1 mid vdd vss phase_load
XLa2 a2 mid vdd vss phase_load
XLb2 b2 mid vdd vss phase_load
XLa3 a3 mid vdd vss phase_load
XLb3 b3 mid vdd vss phase_load
XLa4 a4 mid vdd vss phase_load
XLb4 b4 mid vdd vss phase_load
XLa5 a5 mid vdd vss phase_load
XLb5 b5 mid vdd vss phase_load

.control
set num_threads=1
save a2 b2 a3 b3
tran 5p 4.2n

* each output is an inverted copy of one input; tau is the mean of the four
* single-ended delays, which is what sets the ring period (16 tau)
let vh = @vdd[dc] / 2
meas tran fall_a trig v(a2) val=$&vh rise=1 targ v(a3) val=$&vh fall=1
meas tran rise_a trig v(a2) val=$&vh fall=1 targ v(a3) val=$&vh rise=1
meas tran fall_b trig v(b2) val=$&vh rise=1 targ v(b3) val=$&vh fall=1
meas tran rise_b trig v(b2) val=$&vh fall=1 targ v(b3) val=$&vh rise=1
let ringstage_tau_ps = (fall_a + rise_a + fall_b + rise_b) / 4 * 1e12
print ringstage_tau_ps
.endc
.end
