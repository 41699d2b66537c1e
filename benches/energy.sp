lipari energy: charge drawn from vdd by one 20 ns conversion and its reads

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1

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
save i(vdd) v(vdd) v(photon) v(stop_src) v(vdd_dig) v.xchan.vqfe#branch v.xchan.vengen#branch v.xchan.vcore#branch v.xchan.vcnt#branch
tran 20p 600n 0 1n uic
meas tran base avg i(vdd) from=300n to=390n
meas tran charge integ i(vdd) from=395n to=575n
let conv_pj = -(charge - base * 180n) * v(vdd)[0] * 1e12
print conv_pj

* share of each block
meas tran base avg i(v.xchan.vqfe) from=300n to=390n
meas tran charge integ i(v.xchan.vqfe) from=395n to=575n
let energy_qfe_pj = (charge - base * 180n) * v(vdd)[0] * 1e12
meas tran base avg i(v.xchan.vengen) from=300n to=390n
meas tran charge integ i(v.xchan.vengen) from=395n to=575n
let energy_engen_pj = (charge - base * 180n) * v(vdd)[0] * 1e12
meas tran base avg i(v.xchan.vcore) from=300n to=390n
meas tran charge integ i(v.xchan.vcore) from=395n to=575n
let energy_core_pj = (charge - base * 180n) * v(vdd)[0] * 1e12
meas tran base avg i(v.xchan.vcnt) from=300n to=390n
meas tran charge integ i(v.xchan.vcnt) from=395n to=575n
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
