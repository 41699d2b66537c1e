lipari float: first conversions after reset, the stop stepped about the freeze of stage 0 in mid-edge, each with ctrl's float before the count is taken

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1

* slots of 350 ns, a multiple of the clock period so that every slot meets the clock alike:
* rst_n low for the first 25 ns, the photon at 200 ns, and the code out about 125 ns later,
* after ctrl's float of 20 to 30 ns between read A and the hold. So each conversion is the
* first after a reset, and the ring starts from its reset state.
.param slot = 350n
* The first count slots (at most ten) put their stops at shift, shift + step and on from the
* deck's guess of the interval that freezes stage 0 in mid-edge, where the code steps from
* 32 m to 32 m + 1. The two slots after them are the reference conversions ref1 and ref2.
.param count = 10
.param shift = 0
.param step = 1p
.param ref1 = 2n
.param ref2 = 9n
.csparam slots = {count + 2}
.csparam tran_end = {(count + 2) * slot}
* the guess at each supply; the bench moves it when the stepped runs find the point elsewhere
.param base = {vdd > 1.9 ? 4.980n : (vdd > 1.7 ? 2.996n : 4.210n)}

* supplies and the 100 MHz clock as in the other channel benches
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vclk clk_src 0 pulse(0 {vdd_dig} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk_in 50
vrst rst_n_in 0 pulse(0 {vdd_dig} 25n {edge} {edge} {slot - 25n - 2 * edge} {slot})

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train
xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 0

vph photon 0 pulse(0 1 200n 20p 20p 200p {slot})

* each stop's source is high for 5 ns, its mid-point the interval after the photon's
.param at = {200.01n - edge / 2}
.param s0 = {0 * slot + at + (0 < count ? base + shift + 0 * step : (0 < count + 1 ? ref1 : ref2))}
.param s1 = {1 * slot + at + (1 < count ? base + shift + 1 * step : (1 < count + 1 ? ref1 : ref2))}
.param s2 = {2 * slot + at + (2 < count ? base + shift + 2 * step : (2 < count + 1 ? ref1 : ref2))}
.param s3 = {3 * slot + at + (3 < count ? base + shift + 3 * step : (3 < count + 1 ? ref1 : ref2))}
.param s4 = {4 * slot + at + (4 < count ? base + shift + 4 * step : (4 < count + 1 ? ref1 : ref2))}
.param s5 = {5 * slot + at + (5 < count ? base + shift + 5 * step : (5 < count + 1 ? ref1 : ref2))}
.param s6 = {6 * slot + at + (6 < count ? base + shift + 6 * step : (6 < count + 1 ? ref1 : ref2))}
.param s7 = {7 * slot + at + (7 < count ? base + shift + 7 * step : (7 < count + 1 ? ref1 : ref2))}
.param s8 = {8 * slot + at + (8 < count ? base + shift + 8 * step : (8 < count + 1 ? ref1 : ref2))}
.param s9 = {9 * slot + at + (9 < count ? base + shift + 9 * step : (9 < count + 1 ? ref1 : ref2))}
.param s10 = {10 * slot + at + (10 < count ? base + shift + 10 * step : (10 < count + 1 ? ref1 : ref2))}
.param s11 = {11 * slot + at + (11 < count ? base + shift + 11 * step : (11 < count + 1 ? ref1 : ref2))}
vstop stop_src 0 pwl(0 0
+ {s0} 0 {s0 + edge} {vdd_dig} {s0 + 5n} {vdd_dig} {s0 + 5n + edge} 0
+ {s1} 0 {s1 + edge} {vdd_dig} {s1 + 5n} {vdd_dig} {s1 + 5n + edge} 0
+ {s2} 0 {s2 + edge} {vdd_dig} {s2 + 5n} {vdd_dig} {s2 + 5n + edge} 0
+ {s3} 0 {s3 + edge} {vdd_dig} {s3 + 5n} {vdd_dig} {s3 + 5n + edge} 0
+ {s4} 0 {s4 + edge} {vdd_dig} {s4 + 5n} {vdd_dig} {s4 + 5n + edge} 0
+ {s5} 0 {s5 + edge} {vdd_dig} {s5 + 5n} {vdd_dig} {s5 + 5n + edge} 0
+ {s6} 0 {s6 + edge} {vdd_dig} {s6 + 5n} {vdd_dig} {s6 + 5n + edge} 0
+ {s7} 0 {s7 + edge} {vdd_dig} {s7 + 5n} {vdd_dig} {s7 + 5n + edge} 0
+ {s8} 0 {s8 + edge} {vdd_dig} {s8 + 5n} {vdd_dig} {s8 + 5n + edge} 0
+ {s9} 0 {s9 + edge} {vdd_dig} {s9 + 5n} {vdd_dig} {s9 + 5n + edge} 0
+ {s10} 0 {s10 + edge} {vdd_dig} {s10 + 5n} {vdd_dig} {s10 + 5n + edge} 0
+ {s11} 0 {s11 + edge} {vdd_dig} {s11 + 5n} {vdd_dig} {s11 + 5n + edge} 0)
rstop stop_src stop_in 50

.control
set num_threads=1
save v(photon) v(stop_src) v(vdd_dig)
tran 20p $&tran_end 0 1n uic
let half = v(vdd_dig)[0] / 2
let k = 1
while k <= slots
  meas tran tphoton when v(photon)=0.5 rise=$&k
  meas tran tstop when v(stop_src)=$&half rise=$&k
  let photon_ps = tphoton * 1e12
  let stop_ps = tstop * 1e12
  let interval_ps = (tstop - tphoton) * 1e12
  if k > slots - 2
    echo "lipari_conv ref $&photon_ps $&stop_ps $&interval_ps"
  else
    echo "lipari_conv step $&photon_ps $&stop_ps $&interval_ps"
  end
  let k = k + 1
end
quit
.endc
.end
