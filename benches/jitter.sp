lipari jitter: single-shot precision at 20 ns, estimated from .noise of one ring stage

.include $ROOT/spice/lipari_ring.spice

* The stage's output noise at its switching point, divided by the slope of a loaded edge,
* gives the jitter that one stage adds to the wavefront. Stage jitter is taken as
* independent from stage to stage, so it grows with the square root of the number of stage
* delays in 20 ns. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate.

vdd vdd 0 {vdd}
vrun run 0 {vdd}
vrunn run_n 0 0
vrst rst 0 0
vrstn rst_n 0 {vdd}

* noise stage: keepers off, so the balanced point is a stable operating point
vkeep0 keep0 0 0
vkeepn0 keep0_n 0 {vdd}
vin in 0 dc 0.9 ac 1
xnoise in in outp outn run run_n keep0 keep0_n rst rst_n vdd 0 lipari_ring_stage
xnext outp outn nextp nextn run run_n keep0 keep0_n rst rst_n vdd 0 lipari_ring_stage
* arbiter and counter-buffer inputs and wire on each output
cloadp outp 0 8f
cloadn outn 0 8f

* edge stage: a chain in the ring's own running state, keepers on
vkeep keep 0 {vdd}
vkeepn keep_n 0 0
vstep sp 0 pulse(0 {vdd} 0.2n 100p 100p 5n 10n)
vstepn sn 0 pulse({vdd} 0 0.2n 100p 100p 5n 10n)
xa sp sn a1p a1n run run_n keep keep_n rst rst_n vdd 0 lipari_ring_stage
xb a1p a1n b1p b1n run run_n keep keep_n rst rst_n vdd 0 lipari_ring_stage
xc b1p b1n c1p c1n run run_n keep keep_n rst rst_n vdd 0 lipari_ring_stage
xd c1p c1n d1p d1n run run_n keep keep_n rst rst_n vdd 0 lipari_ring_stage
ca1p a1p 0 8f
ca1n a1n 0 8f
cb1p b1p 0 8f
cb1n b1n 0 8f
cc1p c1p 0 8f
cc1n c1n 0 8f

.control
set num_threads=1

* switching point of the noise stage
op
let vtop = v(vdd)
dc vin 0 $&vtop 1m
meas dc vmid when v(outp)=v(in)
alter vin dc = $&vmid
noise v(outp) vin dec 20 1e6 1e12
setplot const
let vnoise = noise2.onoise_total

* loaded edge: stage delay and slope at the crossing
tran 2p 3n
let vh = v(vdd)[0] / 2
let bdiff = v(b1p) - v(b1n)
let cdiff = v(c1p) - v(c1n)
meas tran tb when bdiff=0 rise=1
meas tran tc when cdiff=0 rise=1
let slope = deriv(v(c1p))
meas tran edge_rate find slope at=$&tc
let tau = tc - tb
let stage_ps = vnoise / abs(edge_rate) * 1e12
let precision_ps = stage_ps * sqrt(20n / tau)
let stage_tau_ps = tau * 1e12
let noise_uv = vnoise * 1e6
print noise_uv stage_tau_ps stage_ps precision_ps
echo "precision is an estimate from .noise of one stage"
quit
.endc
.end
