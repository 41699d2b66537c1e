lipari lin: five of the ten intervals 1 to 20 ns, a second avalanche in the longest

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1
.include $ROOT/benches/rig.spice

* part 0 takes the even intervals 1, 5.2, 9.4, 13.7 and 17.9 ns, part 1 the odd ones
* 3.1, 7.3, 11.6, 15.8 and 20 ns, so that the two halves run side by side
.param part = 0
.param period = 171.3n
.param step = {19n / 9}

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train
xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 0

* The stop train is slower than the photon train by two interval steps, and a second
* train in series cancels each train after its fifth pulse.
vph_line photon_2 0 pulse(0 1 200n 20p 20p 200p {period})
vph_line_end photon_3 photon_2 pulse(0 -1 {200n + 5 * period} 20p 20p 200p {period})
vstop_line stop_2 0 pulse(0 {vdd_dig} {201n + part * step} {edge} {edge} 5n {period + 2 * step})
vstop_line_end stop_src stop_2 pulse(0 {-vdd_dig} {201n + part * step + 5 * (period + 2 * step)}
+ {edge} {edge} 5n {period + 2 * step})
rstop stop_src stop_in 50

* a second avalanche 8 ns after the first in the conversions longer than 10 ns
vph_second photon_4 photon_3 pulse(0 1 {208n + (3 - part) * period} 20p 20p 200p {period})
vph_second_end photon photon_4 pulse(0 -1 {208n + 5 * period} 20p 20p 200p {period})

.control
set num_threads=1
save v(photon_3) v(stop_src) v(vdd_dig)
tran 20p 1050n 0 1n uic

let half = v(vdd_dig)[0] / 2
let k = 1
while k <= 5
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
