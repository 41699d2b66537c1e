lipari lin: ten intervals 1 to 20 ns, a second avalanche in the five longest

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1
.param period = 171.3n

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train

xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

* clock, reset, enable
vclk clk_src 0 pulse(0 {vdd_dig} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk_in 50
vrst rst_n_in 0 pwl(0 0 25n 0 {25n + edge} {vdd_dig})
ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 0

* Ten conversions from 1 to 20 ns. The stop train is slower than the photon train by the
* interval step, and a second train in series cancels each train after its tenth pulse.
vph_line photon_2 0 pulse(0 1 200n 20p 20p 200p {period})
vph_line_end photon_3 photon_2 pulse(0 -1 {200n + 10 * period} 20p 20p 200p {period})
vstop_line stop_2 0 pulse(0 {vdd_dig} 201n {edge} {edge} 5n {period + 19n / 9})
vstop_line_end stop_src stop_2 pulse(0 {-vdd_dig} {201n + 10 * (period + 19n / 9)} {edge} {edge} 5n {period + 19n / 9})
rstop stop_src stop_in 50

* a second avalanche 8 ns after the first in the five longest conversions
vph_second photon_4 photon_3 pulse(0 1 {208n + 5 * period} 20p 20p 200p {period})
vph_second_end photon photon_4 pulse(0 -1 {208n + 10 * period} 20p 20p 200p {period})

.control
set num_threads=1
save v(photon_3) v(stop_src) v(vdd_dig)
tran 20p 2070n 0 1n uic

let half = v(vdd_dig)[0] / 2
let k = 1
while k <= 10
  meas tran tphoton when v(photon_3)=0.5 rise=$&k
  meas tran tstop when v(stop_src)=$&half rise=$&k
  let photon_ps = tphoton * 1e12
  let stop_ps = tstop * 1e12
  echo "lipari_conv line $&photon_ps $&stop_ps"
  let k = k + 1
end
quit
.endc
.end
