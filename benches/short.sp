lipari short: intervals below the range, between two reference conversions

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1
.include $ROOT/benches/rig.spice

* a missed stop leaves the ring running until the abort, so cycles are 240 ns long
.param period = 240n

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train
xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 0

* a 5 ns reference, then 0.5, 0.2, 0.1, 0.05, 0 and -0.5 ns, then a 2 ns reference, which
* also shows that the channel did not hang
vph_line photon_1 0 pulse(0 1 200n 20p 20p 200p {period})
vph_line_end photon photon_1 pulse(0 -1 {200n + 8 * period} 20p 20p 200p {period})
vstop stop_src 0 pwl(0 0
+ 205n 0 {205n + edge} {vdd_dig} 210n {vdd_dig} {210n + edge} 0
+ {200.5n + 1 * period} 0 {200.5n + 1 * period + edge} {vdd_dig} {205n + 1 * period} {vdd_dig}
+ {205n + 1 * period + edge} 0
+ {200.2n + 2 * period} 0 {200.2n + 2 * period + edge} {vdd_dig} {205n + 2 * period} {vdd_dig}
+ {205n + 2 * period + edge} 0
+ {200.1n + 3 * period} 0 {200.1n + 3 * period + edge} {vdd_dig} {205n + 3 * period} {vdd_dig}
+ {205n + 3 * period + edge} 0
+ {200.05n + 4 * period} 0 {200.05n + 4 * period + edge} {vdd_dig} {205n + 4 * period} {vdd_dig}
+ {205n + 4 * period + edge} 0
+ {200n + 5 * period} 0 {200n + 5 * period + edge} {vdd_dig} {205n + 5 * period} {vdd_dig}
+ {205n + 5 * period + edge} 0
+ {199.5n + 6 * period} 0 {199.5n + 6 * period + edge} {vdd_dig} {205n + 6 * period} {vdd_dig}
+ {205n + 6 * period + edge} 0
+ {202n + 7 * period} 0 {202n + 7 * period + edge} {vdd_dig} {207n + 7 * period} {vdd_dig}
+ {207n + 7 * period + edge} 0)
rstop stop_src stop_in 50

.control
set num_threads=1
save v(photon) v(stop_src) v(vdd_dig)
tran 20p 2060n 0 1n uic
let half = v(vdd_dig)[0] / 2
let k = 1
while k <= 8
  meas tran tphoton when v(photon)=0.5 rise=$&k
  meas tran tstop when v(stop_src)=$&half rise=$&k
  let photon_ps = tphoton * 1e12
  let stop_ps = tstop * 1e12
  if k = 1 | k = 8
    echo "lipari_conv ref $&photon_ps $&stop_ps"
  else
    echo "lipari_conv short $&photon_ps $&stop_ps"
  end
  let k = k + 1
end
quit
.endc
.end
