lipari steps: twelve conversions from 1 ns, the stop stepped by about a third of an LSB

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1
.include $ROOT/benches/rig.spice

* the step follows the LSB over the supply, 19 ps at 1.62 V and 10 ps at 1.98 V, so that
* twelve steps span two stage delays at every corner
.param step = {19p - 25p * (vdd - 1.62)}
.param period = 152n

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train
xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 0

vph_line photon_1 0 pulse(0 1 200n 20p 20p 200p {period})
vph_line_end photon photon_1 pulse(0 -1 {200n + 12 * period} 20p 20p 200p {period})
vstop_line stop_1 0 pulse(0 {vdd_dig} 201n {edge} {edge} 5n {period + step})
vstop_line_end stop_src stop_1 pulse(0 {-vdd_dig} {201n + 12 * (period + step)} {edge} {edge} 5n {period + step})
rstop stop_src stop_in 50

.control
set num_threads=1
save v(photon) v(stop_src) v(vdd_dig)
tran 20p 2020n 0 1n uic
let half = v(vdd_dig)[0] / 2
let k = 1
while k <= 12
  meas tran tphoton when v(photon)=0.5 rise=$&k
  meas tran tstop when v(stop_src)=$&half rise=$&k
  let photon_ps = tphoton * 1e12
  let stop_ps = tstop * 1e12
  echo "lipari_conv step $&photon_ps $&stop_ps"
  let k = k + 1
end
quit
.endc
.end
