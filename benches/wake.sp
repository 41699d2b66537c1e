lipari wake: photons at set delays after en rises from standby, at VEX = 0.8 V

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

xbias cathode 0 lipari_spad_bias vex=0.8
xspad cathode spad photon 0 lipari_spad_train

xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

vclk clk_src 0 pulse(0 {vdd_dig} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk_in 50
vrst rst_n_in 0 pwl(0 0 25n 0 {25n + edge} {vdd_dig})
vtm tm_in 0 0

* Wake cycles every 160.7 ns from 300 ns. en rises at the start of a cycle and falls 110 ns
* later. The photon follows en by 1, 2, 3, 4, 5 and 8 ns, and the stop follows the photon by
* 5 ns. Cycle 7 is the reference, with en high long before its photon.
* Cycle 8 drops en 3 ns after the photon with no stop, and cycle 9 converts normally after it.
ven en_in 0 pwl(0 0
+ 300n 0 {300n + edge} {vdd_dig} 410n {vdd_dig} {410n + edge} 0
+ 460.7n 0 {460.7n + edge} {vdd_dig} 570.7n {vdd_dig} {570.7n + edge} 0
+ 621.4n 0 {621.4n + edge} {vdd_dig} 731.4n {vdd_dig} {731.4n + edge} 0
+ 782.1n 0 {782.1n + edge} {vdd_dig} 892.1n {vdd_dig} {892.1n + edge} 0
+ 942.8n 0 {942.8n + edge} {vdd_dig} 1052.8n {vdd_dig} {1052.8n + edge} 0
+ 1103.5n 0 {1103.5n + edge} {vdd_dig} 1213.5n {vdd_dig} {1213.5n + edge} 0
+ 1264.2n 0 {1264.2n + edge} {vdd_dig}
+ 1479.9n {vdd_dig} {1479.9n + edge} 0
+ 1520n 0 {1520n + edge} {vdd_dig})

vph photon 0 pwl(0 0
+ 301n 0 301.02n 1 301.2n 1 301.22n 0
+ 462.7n 0 462.72n 1 462.9n 1 462.92n 0
+ 624.4n 0 624.42n 1 624.6n 1 624.62n 0
+ 786.1n 0 786.12n 1 786.3n 1 786.32n 0
+ 947.8n 0 947.82n 1 948n 1 948.02n 0
+ 1111.5n 0 1111.52n 1 1111.7n 1 1111.72n 0
+ 1400n 0 1400.02n 1 1400.2n 1 1400.22n 0
+ 1476.9n 0 1476.92n 1 1477.1n 1 1477.12n 0
+ 1600n 0 1600.02n 1 1600.2n 1 1600.22n 0)

vstop stop_src 0 pwl(0 0
+ 306n 0 {306n + edge} {vdd_dig} 311n {vdd_dig} {311n + edge} 0
+ 467.7n 0 {467.7n + edge} {vdd_dig} 472.7n {vdd_dig} {472.7n + edge} 0
+ 629.4n 0 {629.4n + edge} {vdd_dig} 634.4n {vdd_dig} {634.4n + edge} 0
+ 791.1n 0 {791.1n + edge} {vdd_dig} 796.1n {vdd_dig} {796.1n + edge} 0
+ 952.8n 0 {952.8n + edge} {vdd_dig} 957.8n {vdd_dig} {957.8n + edge} 0
+ 1116.5n 0 {1116.5n + edge} {vdd_dig} 1121.5n {vdd_dig} {1121.5n + edge} 0
+ 1405n 0 {1405n + edge} {vdd_dig} 1410n {vdd_dig} {1410n + edge} 0
+ 1605n 0 {1605n + edge} {vdd_dig} 1610n {vdd_dig} {1610n + edge} 0)
rstop stop_src stop_in 50

.control
set num_threads=1
save v(photon) v(stop_src) v(en_in) v(vdd_dig)
tran 20p 1720n 0 100p

let half = v(vdd_dig)[0] / 2
let k = 1
while k <= 8
  meas tran ten when v(en_in)=$&half rise=$&k
  let en_ps = ten * 1e12
  echo "lipari_en $&en_ps"
  let k = k + 1
end

* en falling in cycle 8 ends that conversion in place of a stop
meas tran tfall when v(en_in)=$&half fall=7
let k = 1
let s = 1
while k <= 9
  meas tran tphoton when v(photon)=0.5 rise=$&k
  let photon_ps = tphoton * 1e12
  if k = 8
    let stop_ps = tfall * 1e12
    echo "lipari_conv enfall $&photon_ps $&stop_ps"
  else
    meas tran tstop when v(stop_src)=$&half rise=$&s
    let stop_ps = tstop * 1e12
    if k = 7
      echo "lipari_conv ref $&photon_ps $&stop_ps"
    else
      if k = 9
        echo "lipari_conv after $&photon_ps $&stop_ps"
      else
        echo "lipari_conv wake $&photon_ps $&stop_ps"
      end
    end
    let s = s + 1
  end
  let k = k + 1
end
.endc
.end
