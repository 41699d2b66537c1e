lipari engen bench

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt enable_load near far vss
* wire, 200 um in four pieces
r1 near n1 40
r2 n1 n2 40
r3 n2 n3 40
r4 n3 far 40
c1 n1 vss 5f
c2 n2 vss 5f
c3 n3 vss 5f
c4 far vss 5f
* 16 gated ring devices
xg1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xg2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xg3 vss n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xg4 vss far vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
.ends

.subckt arbiter_load near far vdd vss
* wire, 200 um in four pieces
r1 near n1 40
r2 n1 n2 40
r3 n2 n3 40
r4 n3 far 40
c1 n1 vss 5f
c2 n2 vss 5f
c3 n3 vss 5f
c4 far vss 5f
* 16 arbiter strobe inputs, one nfet and one pfet each
xn1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xn2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xn3 vss n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xn4 vss far vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xp1 vdd n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xp2 vdd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xp3 vdd n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xp4 vdd far vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
.ends

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vss vss 0 0

* control sources, 100 ps edges into kit buffers
varm arm_src 0 pwl(0 0 2n 0 2.1n {vdd_dig} 30n {vdd_dig} 30.1n 0 34n 0
+ 34.1n {vdd_dig} 44n {vdd_dig} 44.1n 0 46n 0 46.1n {vdd_dig} 54n {vdd_dig}
+ 54.1n 0 56n 0 56.1n {vdd_dig} 62n {vdd_dig} 62.1n 0 64n 0
+ 64.1n {vdd_dig} 70n {vdd_dig} 70.1n 0 74n 0 74.1n {vdd_dig} 92n {vdd_dig}
+ 92.1n 0)
vhold hold_src 0 pwl(0 0 18n 0 18.1n {vdd_dig} 32n {vdd_dig} 32.1n 0)
vread read_src 0 pwl(0 0 22n 0 22.1n {vdd_dig} 28n {vdd_dig} 28.1n 0 96n 0
+ 96.1n {vdd_dig} 100n {vdd_dig} 100.1n 0)
varb arb_rst_src 0 pwl(0 0 20n 0 20.1n {vdd_dig} 24n {vdd_dig} 24.1n 0 26n 0
+ 26.1n {vdd_dig} 32n {vdd_dig} 32.1n 0 98n 0 98.1n {vdd_dig} 100n {vdd_dig}
+ 100.1n 0)
vtm tm_gate_src 0 pwl(0 0 48n 0 48.1n {vdd_dig} 52n {vdd_dig} 52.1n 0)
vabort abort_src 0 pwl(0 0 60n 0 60.1n {vdd_dig} 62n {vdd_dig} 62.1n 0 76n 0
+ 76.1n {vdd_dig} 78n {vdd_dig} 78.1n 0)
ven en_src 0 pwl(0 {vdd_dig} 68n {vdd_dig} 68.1n 0 72n 0 72.1n {vdd_dig} 80n {vdd_dig}
+ 80.1n 0 82n 0 82.1n {vdd_dig})
vstop stop_src 0 pwl(0 0 12n 0 12.1n {vdd_dig} 14n {vdd_dig} 14.1n 0 15n 0
+ 15.1n {vdd_dig} 16n {vdd_dig} 16.1n 0 36n 0 36.1n {vdd_dig} 40n {vdd_dig}
+ 40.1n 0 42n 0 42.1n {vdd_dig} 43n {vdd_dig} 43.1n 0 84n 0
+ 84.1n {vdd_dig} 88n {vdd_dig} 88.1n 0 90n 0 90.1n {vdd_dig} 91n {vdd_dig}
+ 91.1n 0)

xbarm arm_src vss vss vdd_dig vdd_dig arm sky130_fd_sc_hd__buf_2
xbhold hold_src vss vss vdd_dig vdd_dig hold sky130_fd_sc_hd__buf_2
xbread read_src vss vss vdd_dig vdd_dig read sky130_fd_sc_hd__buf_2
xbarb arb_rst_src vss vss vdd_dig vdd_dig arb_rst sky130_fd_sc_hd__buf_2
xbtm tm_gate_src vss vss vdd_dig vdd_dig tm_gate sky130_fd_sc_hd__buf_2
xbabort abort_src vss vss vdd_dig vdd_dig abort sky130_fd_sc_hd__buf_2
xben en_src vss vss vdd_dig vdd_dig en sky130_fd_sc_hd__buf_2
xbstop stop_src vss vss vdd_dig vdd_dig stop sky130_fd_sc_hd__buf_2

* det pulses as from the front end, 1 kohm output
vdet det_src 0 pwl(0 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 9n 0
+ 9.1n {vdd} 11n {vdd} 11.1n 0 38n 0 38.1n {vdd} 40n {vdd}
+ 40.1n 0 58n 0 58.1n {vdd} 60n {vdd} 60.1n 0 66n 0
+ 66.1n {vdd} 68n {vdd} 68.1n 0 86n 0 86.1n {vdd} 88n {vdd}
+ 88.1n 0 94n 0 94.1n {vdd} 96n {vdd} 96.1n 0)
rdet det_src det 1k

xdut det stop en arm hold read arb_rst tm_gate abort run keep strobe mask busy vdd vss lipari_engen

xlrun run run_far vss enable_load
xlkeep keep keep_far vss enable_load
xlstrobe strobe strobe_far vdd vss arbiter_load
xlmask mask mask_far vdd vss arbiter_load
xbbusy busy vss vss vdd_dig vdd_dig busy_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save vdd det stop tm_gate run_far keep_far strobe_far mask_far busy
tran 10p 102n 0 20p

* sample on a 10 ps grid
set tran_plot = $curplot
linearize vdd run_far keep_far strobe_far mask_far busy
let vh = v(vdd)[0]/2

* expected levels: time, run, keep, strobe, mask, busy
compose table values 3.8n 0 1 0 0 0
+ 6.8n 1 1 0 0 1
+ 10.8n 1 1 0 0 1
+ 13.8n 0 0 1 0 1
+ 16.8n 0 0 1 0 1
+ 19.8n 0 1 1 0 1
+ 21.8n 0 1 0 0 1
+ 23.8n 0 1 0 1 1
+ 25.8n 0 1 1 1 1
+ 27.8n 0 1 0 1 1
+ 29.8n 0 1 0 0 1
+ 31.8n 0 1 0 0 0
+ 33.8n 0 1 0 0 0
+ 35.8n 0 1 0 0 0
+ 37.8n 0 1 0 0 0
+ 39.8n 1 1 0 0 1
+ 41.8n 1 1 0 0 1
+ 43.8n 0 0 1 0 1
+ 45.8n 0 1 0 0 0
+ 47.8n 0 1 0 0 0
+ 49.8n 1 1 0 0 1
+ 51.8n 1 1 0 0 1
+ 53.8n 0 0 1 0 1
+ 55.8n 0 1 0 0 0
+ 57.8n 0 1 0 0 0
+ 59.8n 1 1 0 0 1
+ 61.8n 0 0 1 0 1
+ 63.8n 0 1 0 0 0
+ 67.8n 1 1 0 0 1
+ 69.8n 0 0 1 0 1
+ 71.8n 0 1 0 0 0
+ 73.8n 0 1 0 0 0
+ 75.8n 0 1 0 0 0
+ 77.8n 0 1 0 0 0
+ 81.8n 0 1 0 0 0
+ 85.8n 0 1 0 0 0
+ 87.8n 1 1 0 0 1
+ 89.8n 1 1 0 0 1
+ 91.8n 0 0 1 0 1
+ 93.8n 0 1 0 0 0
+ 95.8n 0 1 0 0 0
+ 97.8n 0 1 1 1 0
+ 99.8n 0 1 0 1 0
+ 101.8n 0 1 0 0 0

let errors = 0
let k = 0
while k < length(table)
  let n = floor(table[k]/10p + 0.5)
  let got = (v(run_far)[n] gt vh) + 2*(v(keep_far)[n] gt vh) + 4*(v(strobe_far)[n] gt vh)
  let got = got + 8*(v(mask_far)[n] gt vh) + 16*(v(busy)[n] gt vh)
  let want = table[k+1] + 2*table[k+2] + 4*table[k+3] + 8*table[k+4] + 16*table[k+5]
  if got ne want
    let t = table[k]
    echo engen check at $&t reads $&got, expected $&want
    let errors = errors + 1
  end
  let k = k + 6
end

* no run glitch when arm falls, no strobe while read rises under arb_rst
compose glitch_from values 30n 44n 54n 62n 70n 92n
let k = 0
while k < length(glitch_from)
  let n1 = floor(glitch_from[k]/10p)
  let n2 = n1 + 180
  if vecmax(v(run_far)[n1,n2]) gt 0.2*vh
    let t = glitch_from[k]
    echo engen run glitch after $&t
    let errors = errors + 1
  end
  let k = k + 1
end
if vecmax(v(strobe_far)[2200,2380]) gt 0.2*vh
  echo engen strobe glitch while read rises
  let errors = errors + 1
end

set level_errors = $&errors
setplot $tran_plot
let vh = v(vdd)[0]/2
let errors = $level_errors

* start, stop, skew and strobe timing of the first conversion
meas tran t_det when v(det)=$&vh rise=1 td=4n
meas tran t_run_rise when v(run_far)=$&vh rise=1 td=4n
meas tran t_stop when v(stop)=$&vh rise=1 td=11n
meas tran t_run_fall when v(run_far)=$&vh fall=1 td=11n
meas tran t_keep_fall when v(keep_far)=$&vh fall=1 td=11n
meas tran t_strobe when v(strobe_far)=$&vh rise=1 td=11n

* test gate window against its own start
meas tran t_tm_rise when v(tm_gate)=$&vh rise=1 td=47n
meas tran t_tm_run_rise when v(run_far)=$&vh rise=1 td=47n
meas tran t_tm_fall when v(tm_gate)=$&vh fall=1 td=47n
meas tran t_tm_run_fall when v(run_far)=$&vh fall=1 td=47n

let engen_start_ps = (t_run_rise - t_det)*1e12
let engen_stop_ps = (t_run_fall - t_stop)*1e12
let engen_skew_ps = abs(t_keep_fall - t_run_fall)*1e12
let engen_strobe_ps = (t_strobe - t_run_fall)*1e12
let engen_window_ps = abs((t_tm_run_fall - t_tm_fall) - (t_tm_run_rise - t_tm_rise))*1e12

let engen_errors = errors

print engen_errors engen_start_ps engen_stop_ps engen_skew_ps engen_strobe_ps engen_window_ps
.endc

.end
