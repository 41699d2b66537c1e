lipari conversion: two direct conversions, 2 and 5 ns

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1
.include $ROOT/benches/rig.spice

* excess bias of the SPAD, which make vex sweeps
.param vex = 1.2

xbias cathode 0 lipari_spad_bias vex={vex}
xspad cathode spad photon 0 lipari_spad_train
xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 0

vph photon 0 pwl(0 0 200n 0 200.02n 1 200.2n 1 200.22n 0 370n 0 370.02n 1 370.2n 1 370.22n 0)
vstop stop_src 0 pwl(0 0 202n 0 {202n + edge} {vdd_dig} 207n {vdd_dig} {207n + edge} 0
+ 375n 0 {375n + edge} {vdd_dig} 380n {vdd_dig} {380n + edge} 0)
rstop stop_src stop_in 50

.control
set num_threads=1
save v(photon) v(stop_src) v(vdd_dig)
tran 20p 515n 0 1n uic
let half = v(vdd_dig)[0] / 2
let k = 1
while k <= 2
  meas tran tphoton when v(photon)=0.5 rise=$&k
  meas tran tstop when v(stop_src)=$&half rise=$&k
  let photon_ps = tphoton * 1e12
  let stop_ps = tstop * 1e12
  echo "lipari_conv line $&photon_ps $&stop_ps"
  let k = k + 1
end
quit
.endc
.end
