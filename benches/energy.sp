lipari energy: charge drawn from vdd by one 20 ns conversion and its reads

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_qfe.spice
.include $ROOT/spice/lipari_engen.spice
.include $ROOT/spice/lipari_core.spice
.include $ROOT/spice/lipari_cnt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1

* the channel as in lipari_tdc, with a zero-volt meter in the supply of each block
.subckt lipari_tdc spad stop en arm fe_arm hold read arb_rst ring_rst cnt_rst tm_gate abort
+ busy eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 half vdd vss

xqfe spad en fe_arm det vdd_qfe vss lipari_qfe
xengen det stop en arm hold read arb_rst tm_gate abort run keep strobe mask busy vdd_engen vss lipari_engen
xcore run keep ring_rst strobe mask
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 eoc cp0 cp8 vdd_core vss lipari_core
xcnt cp0 cp8 cnt_rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 half vdd_cnt vss lipari_cnt

* one meter in each block supply
vqfe vdd vdd_qfe 0
vengen vdd vdd_engen 0
vcore vdd vdd_core 0
vcnt vdd vdd_cnt 0

* wires between blocks, about 0.1 fF/um on met2
cdet det vss 3f
crun run vss 6f
ckeep keep vss 6f
cstrobe strobe vss 6f
cmask mask vss 4f
ccp0 cp0 vss 3f
ccp8 cp8 vss 3f

* wires to the macro pins
cspad spad vss 2f
cstop stop vss 4f
cen en vss 6f
carm arm vss 4f
cfe_arm fe_arm vss 4f
chold hold vss 4f
cread read vss 4f
carb_rst arb_rst vss 4f
cring_rst ring_rst vss 4f
ccnt_rst cnt_rst vss 4f
ctm_gate tm_gate vss 4f
cabort abort vss 4f
cbusy busy vss 4f
ceoc eoc vss 4f
cd0 d0 vss 4f
cd1 d1 vss 4f
cd2 d2 vss 4f
cd3 d3 vss 4f
cd4 d4 vss 4f
cd5 d5 vss 4f
cd6 d6 vss 4f
cd7 d7 vss 4f
cd8 d8 vss 4f
cd9 d9 vss 4f
cd10 d10 vss 4f
cd11 d11 vss 4f
cd12 d12 vss 4f
cd13 d13 vss 4f
cd14 d14 vss 4f
cd15 d15 vss 4f
cq0 q0 vss 4f
cq1 q1 vss 4f
cq2 q2 vss 4f
cq3 q3 vss 4f
cq4 q4 vss 4f
cq5 q5 vss 4f
cq6 q6 vss 4f
cq7 q7 vss 4f
cq8 q8 vss 4f
cq9 q9 vss 4f
chalf half vss 4f
.ends


vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train

xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

vclk clk_src 0 pulse(0 {vdd_dig} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk_in 50
vrst rst_n_in 0 pwl(0 0 25n 0 {25n + edge} {vdd_dig})
ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 0

vph photon 0 pwl(0 0 400n 0 400.02n 1 400.2n 1 400.22n 0)
vstop stop_src 0 pwl(0 0 420n 0 {420n + edge} {vdd_dig} 425n {vdd_dig} {425n + edge} 0)
rstop stop_src stop_in 50

* the conversion, its two reads and the re-arm all fall between 395 and 575 ns; the idle
* current before it is taken off, for the whole supply and for each block's meter
.control
set num_threads=1
save i(vdd) v(vdd) v(photon) v(stop_src) v(vdd_dig) v.xchan.xtdc.vqfe#branch v.xchan.xtdc.vengen#branch v.xchan.xtdc.vcore#branch v.xchan.xtdc.vcnt#branch
tran 20p 600n 0 1n uic
meas tran base avg i(vdd) from=300n to=390n
meas tran charge integ i(vdd) from=395n to=575n
let conv_pj = -(charge - base * 180n) * v(vdd)[0] * 1e12
print conv_pj

* share of each block
meas tran base avg i(v.xchan.xtdc.vqfe) from=300n to=390n
meas tran charge integ i(v.xchan.xtdc.vqfe) from=395n to=575n
let energy_qfe_pj = (charge - base * 180n) * v(vdd)[0] * 1e12
meas tran base avg i(v.xchan.xtdc.vengen) from=300n to=390n
meas tran charge integ i(v.xchan.xtdc.vengen) from=395n to=575n
let energy_engen_pj = (charge - base * 180n) * v(vdd)[0] * 1e12
meas tran base avg i(v.xchan.xtdc.vcore) from=300n to=390n
meas tran charge integ i(v.xchan.xtdc.vcore) from=395n to=575n
let energy_core_pj = (charge - base * 180n) * v(vdd)[0] * 1e12
meas tran base avg i(v.xchan.xtdc.vcnt) from=300n to=390n
meas tran charge integ i(v.xchan.xtdc.vcnt) from=395n to=575n
let energy_cnt_pj = (charge - base * 180n) * v(vdd)[0] * 1e12
print energy_qfe_pj energy_engen_pj energy_core_pj energy_cnt_pj

let half = v(vdd_dig)[0] / 2
meas tran tphoton when v(photon)=0.5 rise=1
meas tran tstop when v(stop_src)=$&half rise=1
let photon_ps = tphoton * 1e12
let stop_ps = tstop * 1e12
echo "lipari_conv line $&photon_ps $&stop_ps"
quit
.endc
.end
