lipari startup: supply ramp, reset, read B after ring_rst, two conversions

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1

* both supplies ramp from zero in 200 ns; reset is held until 300 ns
vdd vdd 0 pwl(0 0 200n {vdd})
vdig vdd_dig 0 pwl(0 0 200n {vdd_dig})

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train

xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

vclk clk_src 0 pulse(0 {vdd_dig} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk_in 50
vrst rst_n_in 0 pwl(0 0 300n 0 {300n + edge} {vdd_dig})
ven en_src 0 pwl(0 0 200n {vdd_dig})
ren en_src en_in 50
vtm tm_in 0 0

vph photon 0 pwl(0 0 500n 0 500.02n 1 500.2n 1 500.22n 0 720n 0 720.02n 1 720.2n 1 720.22n 0)
vstop stop_src 0 pwl(0 0 502n 0 {502n + edge} {vdd_dig} 507n {vdd_dig} {507n + edge} 0
+ 726n 0 {726n + edge} {vdd_dig} 731n {vdd_dig} {731n + edge} 0)
rstop stop_src stop_in 50

.control
set num_threads=1
save v(photon) v(stop_src) v(vdd_dig) v(xchan.eoc)
+ v(xchan.d0) v(xchan.d1) v(xchan.d2) v(xchan.d3) v(xchan.d4) v(xchan.d5) v(xchan.d6) v(xchan.d7)
+ v(xchan.d8) v(xchan.d9) v(xchan.d10) v(xchan.d11) v(xchan.d12) v(xchan.d13) v(xchan.d14) v(xchan.d15)
tran 20p 870n 0 1n uic
let half = v(vdd_dig)[length(v(vdd_dig)) - 1] / 2
let k = 1
while k <= 2
  meas tran tphoton when v(photon)=0.5 rise=$&k
  meas tran tstop when v(stop_src)=$&half rise=$&k
  let photon_ps = tphoton * 1e12
  let stop_ps = tstop * 1e12
  echo "lipari_conv line $&photon_ps $&stop_ps"
  let k = k + 1
end

* every arbiter word after reset, taken 1 ns after eoc rises; the rises are counted first so
* that no meas runs past the last one
let high = v(xchan.eoc) gt half
let late = time gt 300e-9
let n = length(high)
let reads = floor(mean((high[1,n-1] gt high[0,n-2]) * late[1,n-1]) * (n - 1) + 0.5)
let k = 1
while k <= reads
  meas tran teoc when v(xchan.eoc)=$&half rise=$&k td=300n
  let tword = teoc + 1n
  let word = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(xchan.d$bit) at=$&tword
    let word = word + weight * (level gt half)
    let weight = weight * 2
  end
  let word_ps = tword * 1e12
  echo "lipari_word $&word_ps $&word"
  let k = k + 1
end
quit
.endc
.end
