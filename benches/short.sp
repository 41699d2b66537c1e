lipari short: intervals below the range and a stop that meets the start, against two references

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1
.include $ROOT/benches/rig.spice

* a missed stop leaves the ring running until the abort, so cycles are 240 ns long
.param period = 240n

* With probe = 1 the stops step down from 100 ps by 20 ps, and the run ends at the first one
* that is missed. race is the last interval caught in that run or, at a locked corner, the last
* stepped stop caught there before (lipari_meas/short.py). The two parts share out the
* references (5 and 2 ns, part 0), the coarse intervals 0.5 to 0 ns and a stop 0.5 ns before
* the photon, and step the stop by 2 ps down from race + 10 ps (each part 4 ps, part 1 2 ps
* below part 0), so from at least 10 ps above the point where the stop is first missed.
* A part ends 10 ns after the photon of its first stepped stop that is missed if the ring still
* runs there: each stop further down comes earlier still before the start, and a missed stop
* costs the running ring up to ctrl's abort, which the coarse stops already take through to
* their flagged codes.
.param probe = 0
.param part = 0
.param race = 0
.param fixed = {part > 0.5 ? 3 : 5}
.param fixed0 = {part > 0.5 ? 0.2n : 5n}
.param fixed1 = {part > 0.5 ? 0.05n : 2n}
.param fixed2 = {part > 0.5 ? 0 : 0.5n}
.param fixed3 = 0.1n
.param fixed4 = -0.5n
.param race_top = {race + 10p - 2p * part}
.csparam first_race = {fixed + 1}
.csparam refs = {part > 0.5 ? 0 : 2}
vmode mode 0 {probe}

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train
xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

ven en_src 0 {vdd_dig}
ren en_src en_in 50
vtm tm_in 0 0

* twenty photons, the first at 200 ns; each stop is high for 5 ns
vph_line photon_1 0 pulse(0 1 200n 20p 20p 200p {period})
vph_line_end photon photon_1 pulse(0 -1 {200n + 20 * period} 20p 20p 200p {period})

.param at = {200n + 10p - edge / 2}
.param s0 = {at + (probe > 0.5 ? 100p : (0 < fixed ? fixed0 : race_top - 4p * (0 - fixed)))}
.param s1 = {at + 1 * period + (probe > 0.5 ? 80p : (1 < fixed ? fixed1 : race_top - 4p * (1 - fixed)))}
.param s2 = {at + 2 * period + (probe > 0.5 ? 60p : (2 < fixed ? fixed2 : race_top - 4p * (2 - fixed)))}
.param s3 = {at + 3 * period + (probe > 0.5 ? 40p : (3 < fixed ? fixed3 : race_top - 4p * (3 - fixed)))}
.param s4 = {at + 4 * period + (probe > 0.5 ? 20p : (4 < fixed ? fixed4 : race_top - 4p * (4 - fixed)))}
.param s5 = {at + 5 * period + (probe > 0.5 ? 0p : race_top - 4p * (5 - fixed))}
.param s6 = {at + 6 * period + (probe > 0.5 ? -20p : race_top - 4p * (6 - fixed))}
.param s7 = {at + 7 * period + (probe > 0.5 ? -40p : race_top - 4p * (7 - fixed))}
.param s8 = {at + 8 * period + (probe > 0.5 ? -60p : race_top - 4p * (8 - fixed))}
.param s9 = {at + 9 * period + (probe > 0.5 ? -80p : race_top - 4p * (9 - fixed))}
.param s10 = {at + 10 * period + (probe > 0.5 ? -100p : race_top - 4p * (10 - fixed))}
.param s11 = {at + 11 * period + (probe > 0.5 ? -120p : race_top - 4p * (11 - fixed))}
.param s12 = {at + 12 * period + (probe > 0.5 ? -140p : race_top - 4p * (12 - fixed))}
.param s13 = {at + 13 * period + (probe > 0.5 ? -160p : race_top - 4p * (13 - fixed))}
.param s14 = {at + 14 * period + (probe > 0.5 ? -180p : race_top - 4p * (14 - fixed))}
.param s15 = {at + 15 * period + (probe > 0.5 ? -200p : race_top - 4p * (15 - fixed))}
.param s16 = {at + 16 * period + (probe > 0.5 ? -220p : race_top - 4p * (16 - fixed))}
.param s17 = {at + 17 * period + (probe > 0.5 ? -240p : race_top - 4p * (17 - fixed))}
.param s18 = {at + 18 * period + (probe > 0.5 ? -260p : race_top - 4p * (18 - fixed))}
.param s19 = {at + 19 * period + (probe > 0.5 ? -280p : race_top - 4p * (19 - fixed))}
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
+ {s11} 0 {s11 + edge} {vdd_dig} {s11 + 5n} {vdd_dig} {s11 + 5n + edge} 0
+ {s12} 0 {s12 + edge} {vdd_dig} {s12 + 5n} {vdd_dig} {s12 + 5n + edge} 0
+ {s13} 0 {s13 + edge} {vdd_dig} {s13 + 5n} {vdd_dig} {s13 + 5n + edge} 0
+ {s14} 0 {s14 + edge} {vdd_dig} {s14 + 5n} {vdd_dig} {s14 + 5n + edge} 0
+ {s15} 0 {s15 + edge} {vdd_dig} {s15 + 5n} {vdd_dig} {s15 + 5n + edge} 0
+ {s16} 0 {s16 + edge} {vdd_dig} {s16 + 5n} {vdd_dig} {s16 + 5n + edge} 0
+ {s17} 0 {s17 + edge} {vdd_dig} {s17 + 5n} {vdd_dig} {s17 + 5n + edge} 0
+ {s18} 0 {s18 + edge} {vdd_dig} {s18 + 5n} {vdd_dig} {s18 + 5n + edge} 0
+ {s19} 0 {s19 + edge} {vdd_dig} {s19 + 5n} {vdd_dig} {s19 + 5n + edge} 0)
rstop stop_src stop_in 50

* the race is a matter of a few picoseconds: ticks every 50 ps from 0.2 ns before each photon
* to 1.8 ns after it keep the time step short there, and leave it long between
vtick0 tick0 0 pulse(0 1 {200n - 200p} 20p 20p 10p 50p 40)
vtick1 tick1 tick0 pulse(0 1 {200n + 1 * period - 200p} 20p 20p 10p 50p 40)
vtick2 tick2 tick1 pulse(0 1 {200n + 2 * period - 200p} 20p 20p 10p 50p 40)
vtick3 tick3 tick2 pulse(0 1 {200n + 3 * period - 200p} 20p 20p 10p 50p 40)
vtick4 tick4 tick3 pulse(0 1 {200n + 4 * period - 200p} 20p 20p 10p 50p 40)
vtick5 tick5 tick4 pulse(0 1 {200n + 5 * period - 200p} 20p 20p 10p 50p 40)
vtick6 tick6 tick5 pulse(0 1 {200n + 6 * period - 200p} 20p 20p 10p 50p 40)
vtick7 tick7 tick6 pulse(0 1 {200n + 7 * period - 200p} 20p 20p 10p 50p 40)
vtick8 tick8 tick7 pulse(0 1 {200n + 8 * period - 200p} 20p 20p 10p 50p 40)
vtick9 tick9 tick8 pulse(0 1 {200n + 9 * period - 200p} 20p 20p 10p 50p 40)
vtick10 tick10 tick9 pulse(0 1 {200n + 10 * period - 200p} 20p 20p 10p 50p 40)
vtick11 tick11 tick10 pulse(0 1 {200n + 11 * period - 200p} 20p 20p 10p 50p 40)
vtick12 tick12 tick11 pulse(0 1 {200n + 12 * period - 200p} 20p 20p 10p 50p 40)
vtick13 tick13 tick12 pulse(0 1 {200n + 13 * period - 200p} 20p 20p 10p 50p 40)
vtick14 tick14 tick13 pulse(0 1 {200n + 14 * period - 200p} 20p 20p 10p 50p 40)
vtick15 tick15 tick14 pulse(0 1 {200n + 15 * period - 200p} 20p 20p 10p 50p 40)
vtick16 tick16 tick15 pulse(0 1 {200n + 16 * period - 200p} 20p 20p 10p 50p 40)
vtick17 tick17 tick16 pulse(0 1 {200n + 17 * period - 200p} 20p 20p 10p 50p 40)
vtick18 tick18 tick17 pulse(0 1 {200n + 18 * period - 200p} 20p 20p 10p 50p 40)
vtick19 tick19 tick18 pulse(0 1 {200n + 19 * period - 200p} 20p 20p 10p 50p 40)

.control
set num_threads=1
save v(photon) v(stop_src) v(vdd_dig) v(mode) v(xchan.xtdc.run)
stop when time > 207n
tran 20p 5000n 0 1n uic
let half = v(vdd_dig)[0] / 2

if v(mode)[0] > 0.5
* probe: is the ring still running 3 ns after each photon
  let k = 1
  while k <= 20
    let tcheck = 200n + (k - 1) * 240n + 3n
    delete all
    stop when time > $&tcheck
    resume
    let last = length(time) - 1
    let running = v(xchan.xtdc.run)[last] gt half
    meas tran tphoton when v(photon)=0.5 rise=$&k
    meas tran tstop when v(stop_src)=$&half rise=$&k
    let interval_ps = (tstop - tphoton) * 1e12
    echo "lipari_probe $&interval_ps $&running"
    if running
      quit
    end
    let k = k + 1
  end
  quit
end

* parts: each stepped stop is looked at 3 ns after its photon, and one that has left the ring
* running again at 10 ns. The run ends there if the ring still runs, and a ring that stopped
* late takes the run on to the next stepped stop.
let last = 20
let ended = 0
let k = first_race
while k <= 20
  let tcheck = 200n + (k - 1) * 240n + 3n
  delete all
  stop when time > $&tcheck
  resume
  let now = length(time) - 1
  let running = v(xchan.xtdc.run)[now] gt half
  if running
    let tcheck = tcheck + 7n
    delete all
    stop when time > $&tcheck
    resume
    let now = length(time) - 1
    let running = v(xchan.xtdc.run)[now] gt half
    if running
      let last = k
      let ended = 1
      let k = 20
    else
      echo "short: the ring stopped between 3 and 10 ns after photon $&k"
    end
  end
  let k = k + 1
end
delete all
if ended < 0.5
  resume
end
let k = 1
while k <= last
  meas tran tphoton when v(photon)=0.5 rise=$&k
  meas tran tstop when v(stop_src)=$&half rise=$&k
  let photon_ps = tphoton * 1e12
  let stop_ps = tstop * 1e12
  let interval_ps = (tstop - tphoton) * 1e12
  if k <= refs
    echo "lipari_conv ref $&photon_ps $&stop_ps $&interval_ps"
  else
    if k >= first_race
      echo "lipari_conv race $&photon_ps $&stop_ps $&interval_ps"
    else
      echo "lipari_conv short $&photon_ps $&stop_ps $&interval_ps"
    end
  end
  let k = k + 1
end
quit
.endc
.end
