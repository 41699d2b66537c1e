lipari standby: vdd current of the analog blocks and counter, armed idle and with en low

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
vph photon 0 0

xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

vclk clk_src 0 pulse(0 {vdd_dig} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk_in 50
vrst rst_n_in 0 pwl(0 0 25n 0 {25n + edge} {vdd_dig})
ven en_src 0 pwl(0 {vdd_dig} 520n {vdd_dig} {520n + edge} 0)
ren en_src en_in 50
vtm tm_in 0 0
vstop stop_in 0 0

.control
set num_threads=1
save i(vdd)
tran 50p 900n 0 1n uic
meas tran idle avg i(vdd) from=300n to=500n
meas tran down avg i(vdd) from=700n to=900n
let idle_ua = -idle * 1e6
let standby_ua = -down * 1e6
let idd_ua = (idle_ua + standby_ua + abs(idle_ua - standby_ua)) / 2
print idle_ua standby_ua idd_ua
quit
.endc
.end
