lipari conv: test-mode window, direct conversions 2 to 18 ns, fine sweep of the stop edge

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the fine sweep steps the stop by about a quarter of this corner's LSB
.param step = {vdd < 1.7 ? 12.5p : vdd < 1.9 ? 6.5p : 4.5p}
.param edge = 100p

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train

xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

* clock, reset, enable and test mode
vclk clk_src 0 pulse(0 {vdd_dig} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk_in 50
vrst rst_n_in 0 pwl(0 0 25n 0 {25n + edge} {vdd_dig})
ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 pwl(0 0 150n 0 {150n + edge} {vdd_dig} 250n {vdd_dig} {250n + edge} 0)

* Each burst is a pulse train with a second, equal train in series that cancels it from
* its last pulse on, so a burst holds an exact count of pulses. The stop train runs a little
* slower than the photon train, so the interval grows by the difference in period.

* five conversions, 2 to 18 ns, photons every 150.7 ns
vph_line photon_1 0 pulse(0 1 400n 20p 20p 200p 150.7n)
vph_line_end photon_2 photon_1 pulse(0 -1 {400n + 5 * 150.7n} 20p 20p 200p 150.7n)
vstop_line stop_1 0 pulse(0 {vdd_dig} 402n {edge} {edge} 5n 154.7n)
vstop_line_end stop_2 stop_1 pulse(0 {-vdd_dig} {402n + 5 * 154.7n} {edge} {edge} 5n 154.7n)

* sixteen conversions near 3 ns, the stop later by one step each time
vph_step photon_3 photon_2 pulse(0 1 1200n 20p 20p 200p 110.3n)
vph_step_end photon photon_3 pulse(0 -1 {1200n + 16 * 110.3n} 20p 20p 200p 110.3n)
vstop_step stop_3 stop_2 pulse(0 {vdd_dig} 1203n {edge} {edge} 5n {110.3n + step})
vstop_step_end stop_src stop_3 pulse(0 {-vdd_dig} {1203n + 16 * (110.3n + step)} {edge} {edge} 5n {110.3n + step})
rstop stop_src stop_in 50

.control
set num_threads=1
save v(photon) v(stop_src) v(vdd_dig)
tran 20p 3000n 0 100p

echo "lipari_window 80000"
let half = v(vdd_dig)[0] / 2
let k = 1
while k <= 21
  meas tran tphoton when v(photon)=0.5 rise=$&k
  meas tran tstop when v(stop_src)=$&half rise=$&k
  let photon_ps = tphoton * 1e12
  let stop_ps = tstop * 1e12
  if k <= 5
    echo "lipari_conv line $&photon_ps $&stop_ps"
  else
    echo "lipari_conv step $&photon_ps $&stop_ps"
  end
  let k = k + 1
end
.endc
.end
