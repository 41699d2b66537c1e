lipari wake: photons at set delays after en rises from standby, at VEX = 0.8 V

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1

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
* later. The photon follows en by 2, 3.5 and 5 ns, and the stop follows the photon by 2 ns.
* Cycle 4 is the reference, with en high long before its photon. In cycle 5 en drops 3 ns
* after the photon with no stop, and cycle 6 converts normally after it.
ven en_src 0 pwl(0 0
+ 300n 0 {300n + edge} {vdd_dig} 410n {vdd_dig} {410n + edge} 0
+ 460.7n 0 {460.7n + edge} {vdd_dig} 570.7n {vdd_dig} {570.7n + edge} 0
+ 621.4n 0 {621.4n + edge} {vdd_dig} 731.4n {vdd_dig} {731.4n + edge} 0
+ 782.1n 0 {782.1n + edge} {vdd_dig}
+ 1033n {vdd_dig} {1033n + edge} 0
+ 1080n 0 {1080n + edge} {vdd_dig})
ren en_src en_in 50

vph photon 0 pwl(0 0
+ 302n 0 302.02n 1 302.2n 1 302.22n 0
+ 464.2n 0 464.22n 1 464.4n 1 464.42n 0
+ 626.4n 0 626.42n 1 626.6n 1 626.62n 0
+ 860n 0 860.02n 1 860.2n 1 860.22n 0
+ 1030n 0 1030.02n 1 1030.2n 1 1030.22n 0
+ 1160n 0 1160.02n 1 1160.2n 1 1160.22n 0)

vstop stop_src 0 pwl(0 0
+ 304n 0 {304n + edge} {vdd_dig} 309n {vdd_dig} {309n + edge} 0
+ 466.2n 0 {466.2n + edge} {vdd_dig} 471.2n {vdd_dig} {471.2n + edge} 0
+ 628.4n 0 {628.4n + edge} {vdd_dig} 633.4n {vdd_dig} {633.4n + edge} 0
+ 862n 0 {862n + edge} {vdd_dig} 867n {vdd_dig} {867n + edge} 0
+ 1162n 0 {1162n + edge} {vdd_dig} 1167n {vdd_dig} {1167n + edge} 0)
rstop stop_src stop_in 50

.control
set num_threads=1
save v(photon) v(stop_src) v(en_src) v(vdd_dig)
tran 20p 1320n 0 1n uic

let half = v(vdd_dig)[0] / 2
let k = 1
while k <= 5
  meas tran ten when v(en_src)=$&half rise=$&k
  let en_ps = ten * 1e12
  echo "lipari_en $&en_ps"
  let k = k + 1
end

* en falling in cycle 5 ends that conversion in place of a stop
meas tran tfall when v(en_src)=$&half fall=4
let k = 1
let s = 1
while k <= 6
  meas tran tphoton when v(photon)=0.5 rise=$&k
  let photon_ps = tphoton * 1e12
  if k = 5
    let stop_ps = tfall * 1e12
    echo "lipari_conv enfall $&photon_ps $&stop_ps"
  else
    meas tran tstop when v(stop_src)=$&half rise=$&s
    let stop_ps = tstop * 1e12
    if k = 4
      echo "lipari_conv ref $&photon_ps $&stop_ps"
    else
      if k = 6
        echo "lipari_conv after $&photon_ps $&stop_ps"
      else
        echo "lipari_conv wake $&photon_ps $&stop_ps"
      end
    end
    let s = s + 1
  end
  let k = k + 1
end
quit
.endc
.end
