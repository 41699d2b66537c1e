lipari edge: a stop that freezes the ring at p0's rising edge, then four conversions

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1
.include $ROOT/benches/rig.spice

* shift moves the first stop, which the search sets so that the freeze meets p0's edge. At
* tt the code steps from 96 to 97 between shifts +7 and +9 ps, so the search starts there.
.param shift = 0
.param period = 170.7n

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train
xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 0

* the edge conversion of about 3 ns, then 2, 9, 4.5 and 7 ns
vph photon 0 pwl(0 0
+ 200n 0 200.02n 1 200.2n 1 200.22n 0
+ {200n + period} 0 {200.02n + period} 1 {200.2n + period} 1 {200.22n + period} 0
+ {200n + 2 * period} 0 {200.02n + 2 * period} 1 {200.2n + 2 * period} 1 {200.22n + 2 * period} 0
+ {200n + 3 * period} 0 {200.02n + 3 * period} 1 {200.2n + 3 * period} 1 {200.22n + 3 * period} 0
+ {200n + 4 * period} 0 {200.02n + 4 * period} 1 {200.2n + 4 * period} 1 {200.22n + 4 * period} 0)
vstop stop_src 0 pwl(0 0
+ {202.988n + shift} 0 {202.988n + shift + edge} {vdd_dig} {208n + shift} {vdd_dig} {208n + shift + edge} 0
+ {202n + period} 0 {202n + period + edge} {vdd_dig} {207n + period} {vdd_dig} {207n + period + edge} 0
+ {209n + 2 * period} 0 {209n + 2 * period + edge} {vdd_dig} {214n + 2 * period} {vdd_dig}
+ {214n + 2 * period + edge} 0
+ {204.5n + 3 * period} 0 {204.5n + 3 * period + edge} {vdd_dig} {209.5n + 3 * period} {vdd_dig}
+ {209.5n + 3 * period + edge} 0
+ {207n + 4 * period} 0 {207n + 4 * period + edge} {vdd_dig} {212n + 4 * period} {vdd_dig}
+ {212n + 4 * period + edge} 0)
rstop stop_src stop_in 50

.control
set num_threads=1
save v(photon) v(stop_src) v(vdd_dig)
tran 20p 1030n 0 1n uic
let half = v(vdd_dig)[0] / 2
let k = 1
while k <= 5
  meas tran tphoton when v(photon)=0.5 rise=$&k
  meas tran tstop when v(stop_src)=$&half rise=$&k
  let photon_ps = tphoton * 1e12
  let stop_ps = tstop * 1e12
  if k = 1
    echo "lipari_conv edge $&photon_ps $&stop_ps"
  else
    echo "lipari_conv line $&photon_ps $&stop_ps"
  end
  let k = k + 1
end
quit
.endc
.end
