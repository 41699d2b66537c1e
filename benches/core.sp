lipari core: free-running period, stepped stop times, read A and read B
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* control sources with 100 ps edges, set for read B after reset and a free run
* (the sixteen conversions, the freeze and the float case are written into the same sources
* after the first run)
Vrst rst_src 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
Vrun run_src 0 pwl(0 0 2.1n 0 2.2n {vdd})
Vkeep keep_src 0 pwl(0 {vdd} 1n {vdd})
Vstb strobe_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.9n {vdd} 2.0n 0)
Vmask mask_src 0 pwl(0 {vdd} 1.9n {vdd} 2.0n 0)

Xbrst rst_src vss vss vdd vdd ring_rst sky130_fd_sc_hd__buf_2
Xbrun run_src vss vss vdd vdd run sky130_fd_sc_hd__buf_2
Xbkeep keep_src vss vss vdd vdd keep sky130_fd_sc_hd__buf_2
Xbstb strobe_src vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbmask mask_src vss vss vdd vdd mask sky130_fd_sc_hd__buf_2

Xcore run keep ring_rst strobe mask d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ eoc cp0 cp8 vdd vss lipari_core

* ctrl input gates on every output
Xl0 d0 vss vss vdd vdd o0 sky130_fd_sc_hd__buf_1
Xl1 d1 vss vss vdd vdd o1 sky130_fd_sc_hd__buf_1
Xl2 d2 vss vss vdd vdd o2 sky130_fd_sc_hd__buf_1
Xl3 d3 vss vss vdd vdd o3 sky130_fd_sc_hd__buf_1
Xl4 d4 vss vss vdd vdd o4 sky130_fd_sc_hd__buf_1
Xl5 d5 vss vss vdd vdd o5 sky130_fd_sc_hd__buf_1
Xl6 d6 vss vss vdd vdd o6 sky130_fd_sc_hd__buf_1
Xl7 d7 vss vss vdd vdd o7 sky130_fd_sc_hd__buf_1
Xl8 d8 vss vss vdd vdd o8 sky130_fd_sc_hd__buf_1
Xl9 d9 vss vss vdd vdd o9 sky130_fd_sc_hd__buf_1
Xl10 d10 vss vss vdd vdd o10 sky130_fd_sc_hd__buf_1
Xl11 d11 vss vss vdd vdd o11 sky130_fd_sc_hd__buf_1
Xl12 d12 vss vss vdd vdd o12 sky130_fd_sc_hd__buf_1
Xl13 d13 vss vss vdd vdd o13 sky130_fd_sc_hd__buf_1
Xl14 d14 vss vss vdd vdd o14 sky130_fd_sc_hd__buf_1
Xl15 d15 vss vss vdd vdd o15 sky130_fd_sc_hd__buf_1
Xle eoc vss vss vdd vdd oe sky130_fd_sc_hd__buf_1

* the transistor counter on the two counter clocks, with the clock wires of the channel;
* its reset is held except in the counting run
.include $ROOT/spice/lipari_cnt.spice
Vcrst crst_src 0 pwl(0 {vdd} 1n {vdd})
Xbcrst crst_src vss vss vdd vdd cnt_rst sky130_fd_sc_hd__buf_2
Xcnt cp0 cp8 cnt_rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 half vdd vss lipari_cnt
Ccp0 cp0 vss 3f
Ccp8 cp8 vss 3f

* mismatch switch, read in the control block
.csparam mismatch_draw = {MC_MM_SWITCH}

* a lone counter buffer on a slow ramp, for its static trip
* the extracted core comes without the buffer's subcircuit, so it is read in here; where the
* schematic has it already, ngspice keeps the first copy
.include $ROOT/spice/lipari_cbuf.spice
Vtrip trip_src 0 pwl(0 0 1n 0)
Rtrip trip_src trip_in 1k
Xtrip trip_in trip_out vss vdd vss lipari_cbuf
Xtl trip_out vss vss vdd vdd trip_q sky130_fd_sc_hd__inv_2

* schematic or extracted core, from the configuration
.csparam drawn_view = {core_drawn}

.control
set num_threads=1

* gating lines inside the core, named as the schematic or the extraction names them
let drawn = drawn_view
set drawn_v = $&drawn
if drawn > 0.5
  set run_n = xcore.xring_run_n
  set run_p = xcore.xring_run_p
else
  set run_n = xcore.xring.run_n
  set run_p = xcore.xring.run_p
end
save eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cp0 cp8 trip_in trip_out
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 half
+ $run_n $run_p xcore.p0 xcore.p1 xcore.p2 xcore.p3 xcore.p4 xcore.p5 xcore.p6 xcore.p7 xcore.p8 xcore.p9 xcore.p10 xcore.p11 xcore.p12 xcore.p13 xcore.p14 xcore.p15
let vd = @vdd[dc]
set vd_v = $&vd
* the float case runs on the nominal draw of the schematic at the highest supply (ff_hot),
* where the frozen nodes drift fastest
let nominal = (mismatch_draw lt 0.5) * (vd gt 1.9) * (drawn lt 0.5)
set nominal_v = $&nominal

* free-running period, and read B straight after reset (f = 0)
* a 5 ps step, because 50 ps steps put the pair crossings 20 ps off and tau 4% long; the drawn
* ring runs to 11 ns, because at the slow corners its third crossing comes after 7.6 ns
if $drawn_v > 0.5
  tran 5p 11n 0 5p
else
  tran 5p 7.6n 0 5p
end
let vh = $vd_v / 2
let phase = v(xcore.p0) - v(xcore.p8)
meas tran c2 when phase=0 rise=2
meas tran c3 when phase=0 rise=3
let tau = (c3 - c2) / 16
set tau_v = $&tau

* the sixteen stage delays of that period, between zero crossings of the output pairs
* (pk - pk+8 crosses rising for k = 0 to 7, then falling, then rising again at c3)
let tprev = c2
let stage_max = 0
let stage_min = 1
foreach edge rise fall
  foreach k 0 1 2 3 4 5 6 7
    let j = $k + 8
    let pair = v(xcore.p$k) - v(xcore.p$&j)
    let t_pair = tprev
    if (tprev > c2) | ($k > 0)
      meas tran t_pair when pair=0 $edge=1 td=$&tprev
    end
    if t_pair > tprev
      let step = t_pair - tprev
      let stage_max = (stage_max gt step) * stage_max + (stage_max le step) * step
      let stage_min = (stage_min lt step) * stage_min + (stage_min ge step) * step
      let tprev = t_pair
    end
  end
end
let step = c3 - tprev
let stage_max = (stage_max gt step) * stage_max + (stage_max le step) * step
let stage_min = (stage_min lt step) * stage_min + (stage_min ge step) * step
let core_stage_max_ps = stage_max * 1e12
let core_stage_min_ps = stage_min * 1e12
set smax_v = $&core_stage_max_ps
set smin_v = $&core_stage_min_ps
let nset = 0
foreach k 0 2 4 6 8 10 12 14
  meas tran b find v(d$k) at=1.85n
  let nset = nset + (b gt vh)
end
meas tran e find v(eoc) at=1.85n
let readb_errors = ((nset gt 0) + (e lt vh)) gt 0
set rb_v = $&readb_errors

* sixteen conversions in one run, the stop stepped by a quarter LSB over two stage delays
* each is a 1 ns reset (done by the op for the first), run, freeze, read A strobed 200 ps
* later, hold and read B
* read B is strobed 2 ns into the hold, because the odd strobe line takes about 0.7 ns to
* reset its sixteen cells at ss_cold and ctrl gives at least one 10 ns clock period
* each read is sampled 2 ns after its strobe (the decision limit), and a low eoc at either
* sample counts as an error
let vd = $vd_v
let tau = $tau_v
let t = 0
let i = 0
set rst = ( 0 $&vd )
set run = ( 0 0 )
set keep = ( 0 $&vd )
set stb = ( 0 0 )
set mask = ( 0 0 )
repeat 16
  let t1 = t + 0.1e-9
  let t2 = t + 1.1e-9
  let t3 = t + 1.2e-9
  if i > 0
    set rst = ( $rst $&t 0 $&t1 $&vd )
    set stb = ( $stb $&t1 $&vd $&t2 0 )
    set mask = ( $mask $&t1 $&vd $&t2 0 )
  else
    let t2 = t + 0.2e-9
    let t3 = t + 0.3e-9
  end
  set rst = ( $rst $&t2 $&vd $&t3 0 )
  let t4 = t3 + 0.1e-9
  let t5 = t3 + 0.2e-9
  let ts = t5 + 5 * tau + i * tau / 8
  let ts1 = ts + 0.1e-9
  set run = ( $run $&t4 0 $&t5 $&vd $&ts $&vd $&ts1 0 )
  let ta0 = ts + 0.2e-9
  let ta1 = ta0 + 0.1e-9
  let t_a = ta0 + 2e-9
  let th0 = t_a + 0.05e-9
  let th1 = th0 + 0.1e-9
  set keep = ( $keep $&ts $&vd $&ts1 0 $&th0 0 $&th1 $&vd )
  let tb0 = th0 + 2e-9
  let tb1 = tb0 + 0.1e-9
  let t_b = tb0 + 2e-9
  set stb = ( $stb $&ta0 0 $&ta1 $&vd $&th0 $&vd $&th1 0 $&tb0 0 $&tb1 $&vd )
  set mask = ( $mask $&th0 0 $&th1 $&vd )
  let t = t_b + 0.05e-9
  let i = i + 1
end
alter @vrst[pwl] = [ $rst ]
alter @vrun[pwl] = [ $run ]
alter @vkeep[pwl] = [ $keep ]
alter @vstb[pwl] = [ $stb ]
alter @vmask[pwl] = [ $mask ]
let t_end = t
tran 20p $&t_end 0 50p

let vh = $vd_v / 2
let tau = $tau_v
let readb_errors = $rb_v
let order_errors = 0
let fprev = -1
let t = 0
let i = 0
repeat 16
  let ts = t + 1.4e-9 + 5 * tau + i * tau / 8
  if i < 1
    let ts = t + 0.5e-9 + 5 * tau
  end
  let t_a = ts + 2.2e-9
  let t_b = t_a + 4.05e-9
  let t = t_b + 0.05e-9
  let i = i + 1

  * read A
  meas tran e find v(eoc) at=$&t_a
  let pc = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran b find v(d$k) at=$&t_a
    let bit$k = b gt vh
    let pc = pc + bit$k
  end
  let fa = pc
  if bit15 > 0
    let fa = 32 - pc
  end
  let bad = e lt vh
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = $k lt fa
    if fa > 16
      let want = $k ge (fa - 16)
    end
    let bad = bad + (bit$k ne want)
  end

  * read B after the hold: even bits only, an even code next to read A
  meas tran e find v(eoc) at=$&t_b
  let badb = e lt vh
  let pe = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran b find v(d$k) at=$&t_b
    let bitb$k = b gt vh
  end
  foreach k 1 3 5 7 9 11 13 15
    let badb = badb + bitb$k
  end
  foreach k 0 2 4 6 8 10 12 14
    let pe = pe + bitb$k
  end
  let fb = 2 * pe
  if bitb14 > 0
    let fb = 32 - 2 * pe
  end
  if fb > 31
    let fb = fb - 32
  end
  let gap = fb - fa
  if gap < -16
    let gap = gap + 32
  end
  if gap > 16
    let gap = gap - 32
  end
  if (gap > 1) | (gap < -1)
    let badb = badb + 1
  end
  let readb_errors = readb_errors + (badb gt 0)

  * codes rise by at most one between neighbouring stops
  if fprev > -1
    let rise = fa - fprev
    if rise < 0
      let rise = rise + 32
    end
    if rise > 1
      let bad = bad + 1
    end
  end
  let fprev = fa
  let order_errors = order_errors + (bad gt 0)
  echo "stop $&ts read A $&fa read B $&fb"
end

let core_tau_ps = tau * 1e12
set tau_ps_v = $&core_tau_ps
set order_v = $&order_errors
set readb_v = $&readb_errors

if $nominal_v > 0
  * the same free run frozen at 8 ns: p0's second rising crossing after run, and the freeze
  * as the gating lines give it at the stages
  let vd = $vd_v
  alter @vrst[pwl] = [ 0 $&vd 0.1e-9 $&vd 0.2e-9 0 ]
  alter @vrun[pwl] = [ 0 0 2.1e-9 0 2.2e-9 $&vd 8e-9 $&vd 8.1e-9 0 ]
  alter @vkeep[pwl] = [ 0 $&vd 8e-9 $&vd 8.1e-9 0 ]
  alter @vstb[pwl] = [ 0 0 0.2e-9 0 0.3e-9 $&vd 1.9e-9 $&vd 2e-9 0 ]
  alter @vmask[pwl] = [ 0 $&vd 1.9e-9 $&vd 2e-9 0 ]
  tran 5p 8.4n 0 5p
  let vh = vd / 2
  let t_p0 = 0
  let t_rn = 0
  let t_rp = 0
  meas tran t_p0 when v(xcore.p0)=$&vh rise=2
  meas tran t_rn when v($run_n)=$&vh rise=1 td=8n
  meas tran t_rp when v($run_p)=$&vh fall=1 td=8n
  let p0_rel = t_p0 - 2.1e-9
  set p0_rel_v = $&p0_rel
  let freeze_delay = (t_rn + t_rp) / 2 - 8e-9
  set freeze_v = $&freeze_delay
  let freeze_found = (t_p0 gt 2.1e-9) * (t_rn gt 8e-9) * (t_rp gt 8e-9)
  set freeze_found_v = $&freeze_found

  * float: the ring frozen on p0's rising edge and left with its keepers off for 25 ns before
  * the hold, as ctrl leaves it between read A and the hold, the stop stepped by 3 ps across
  * the time at which p0 reaches the counter buffer's trip, which the lone buffer gives from
  * its input ramp over the whole run. Stage 0 is then in mid-edge, so p8 falls through the
  * trip of its own buffer at the same time.
  let vd = $vd_v
  let p0_rel = $p0_rel_v
  let freeze_delay = $freeze_v
  let t = 0
  let k = 0
  set rst = ( 0 $&vd )
  set run = ( 0 0 )
  set keep = ( 0 $&vd )
  set stb = ( 0 0 )
  set mask = ( 0 0 )
  repeat 14
    let t1 = t + 0.1e-9
    let t2 = t + 1.1e-9
    let t3 = t + 1.2e-9
    let t4 = t3 + 0.5e-9
    let t5 = t4 + 0.1e-9
    let ts = t4 + p0_rel - freeze_delay + (k - 4) * 3e-12
    let ts1 = ts + 0.1e-9
    let ta0 = ts + 0.2e-9
    let ta1 = ta0 + 0.1e-9
    let th0 = ta0 + 25e-9
    let th1 = th0 + 0.1e-9
    let tr0 = th0 + 1e-9
    let tr1 = tr0 + 0.1e-9
    if k > 0
      set rst = ( $rst $&t 0 $&t1 $&vd )
    end
    set rst = ( $rst $&t2 $&vd $&t3 0 )
    set stb = ( $stb $&ta0 0 $&ta1 $&vd $&tr0 $&vd $&tr1 0 )
    set run = ( $run $&t4 0 $&t5 $&vd $&ts $&vd $&ts1 0 )
    set keep = ( $keep $&ts $&vd $&ts1 0 $&th0 0 $&th1 $&vd )
    let t = th0 + 1.5e-9
    let k = k + 1
  end
  alter @vrst[pwl] = [ $rst ]
  alter @vrun[pwl] = [ $run ]
  alter @vkeep[pwl] = [ $keep ]
  alter @vstb[pwl] = [ $stb ]
  alter @vmask[pwl] = [ $mask ]
  let t_end = t
  alter @vtrip[pwl] = [ 0 0 $&t_end $&vd ]
  tran 20p $&t_end 0 200p

  * a float moves a counter clock when, 1 ns after the freeze and until the hold, cp0 or cp8
  * swings by a quarter of the supply or ends between the rails, or when either gives a runt
  * in that first nanosecond (a swing of a quarter supply past its states at the freeze and
  * 1 ns later that does not reach the rail)
  let vd = $vd_v
  let vh = vd / 2
  let p0_rel = $p0_rel_v
  let freeze_delay = $freeze_v
  let t_trip = -1
  let trip = 0
  meas tran t_trip when v(trip_out)=$&vh rise=1
  meas tran trip find v(trip_in) at=$&t_trip
  let float_clocks = 0
  let float_cases = 0
  let missing = (t_trip lt 0) + ($freeze_found_v lt 1)
  let t = 0
  let k = 0
  repeat 14
    let t4 = t + 1.7e-9
    let ts = t4 + p0_rel - freeze_delay + (k - 4) * 3e-12
    let th0 = ts + 25.2e-9
    let t = th0 + 1.5e-9
    let k = k + 1

    let t_frz = -1
    meas tran t_frz when v($run_p)=$&vh fall=1 td=$&ts
    let missing = missing + (t_frz lt ts)
    let t_w = t_frz + 1e-9
    meas tran p0_frozen find v(xcore.p0) at=$&t_w
    meas tran p8_frozen find v(xcore.p8) at=$&t_w
    meas tran p0_end find v(xcore.p0) at=$&th0
    meas tran p8_end find v(xcore.p8) at=$&th0
    let moved = 0
    foreach line cp0 cp8
      meas tran c_freeze find v($line) at=$&t_frz
      meas tran c_start find v($line) at=$&t_w
      meas tran c_peak max v($line) from=$&t_frz to=$&t_w
      meas tran c_dip min v($line) from=$&t_frz to=$&t_w
      meas tran c_end find v($line) at=$&th0
      meas tran c_hi max v($line) from=$&t_w to=$&th0
      meas tran c_lo min v($line) from=$&t_w to=$&th0
      let moved = moved + ((c_hi - c_lo) gt vd / 4)
      let moved = moved + (c_end gt 0.1 * vd) * (c_end lt 0.9 * vd)
      let upper = (c_freeze gt c_start) * c_freeze + (c_freeze le c_start) * c_start
      let lower = (c_freeze lt c_start) * c_freeze + (c_freeze ge c_start) * c_start
      let moved = moved + ((c_peak - upper) gt vd / 4) * (c_peak lt 0.9 * vd)
      let moved = moved + ((lower - c_dip) gt vd / 4) * (c_dip gt 0.1 * vd)
      echo "float stop $&ts $line $&c_start to $&c_end, range $&c_lo to $&c_hi"
    end
    let float_clocks = float_clocks + (moved gt 0)
    let float_cases = float_cases + (p0_frozen lt trip) * (p0_frozen gt trip - 0.14)
    echo "float stop $&ts p0 frozen $&p0_frozen end $&p0_end p8 frozen $&p8_frozen end $&p8_end moved $&moved"
  end
  echo "float: counter buffer trip $&trip V"
  if missing > 0
    echo "core: $&missing float crossings not found"
    let float_clocks = 99
  end
  set clocks_v = $&float_clocks
  set cases_v = $&float_cases
end

if $drawn_v > 0.5
  * counting runs on the drawn core. The first repeats the reset and start of the free run
  * above and leaves the ring running to 19.2 ns, six periods or more at every corner, to find
  * p0's rising crossings. The second is the same run with the counter released before run and
  * the ring frozen a quarter period after the last rising crossing of p0 but one, with the
  * keepers on, so that every phase comes to a rail. strobe stays low, as engen holds it while
  * the ring runs, so the latches follow. 5 ns after the freeze the counter must hold the number
  * of p0 rising edges and the half bit the parity of the p8 rising edges, and cp0 and cp8 must
  * cross half supply upward once for each rising edge of their phase. The figure is the sum of
  * the differences, and 99 where the phases do not end at a rail or p0 rises fewer than six
  * times.
  let vd = $vd_v
  alter @vrst[pwl] = [ 0 $&vd 0.1e-9 $&vd 0.2e-9 0 ]
  alter @vrun[pwl] = [ 0 0 2.1e-9 0 2.2e-9 $&vd ]
  alter @vkeep[pwl] = [ 0 $&vd 1e-9 $&vd ]
  alter @vstb[pwl] = [ 0 0 0.2e-9 0 0.3e-9 $&vd 1.9e-9 $&vd 2e-9 0 ]
  alter @vmask[pwl] = [ 0 $&vd 1.9e-9 $&vd 2e-9 0 ]
  alter @vcrst[pwl] = [ 0 $&vd 1.5e-9 $&vd 1.6e-9 0 ]
  tran 20p 19.2n 0 20p
  let vd = $vd_v
  let vh = vd / 2
  let t_last = 0
  let t_prev = 0
  let t_x = 2.1e-9
  let more = 1
  repeat 40
    if more > 0
      let t_next = t_x
      meas tran t_next when v(xcore.p0)=$&vh rise=1 td=$&t_x
      let more = t_next gt t_x
      if more > 0
        let t_prev = t_last
        let t_last = t_next
        let t_x = t_next + 1e-12
      end
    end
  end
  let t_frz = t_prev + (t_last - t_prev) / 4
  let periods = (t_prev - 2.2e-9) / (t_last - t_prev)
  set periods_v = $&periods
  let t_frz1 = t_frz + 0.1e-9
  let t_read = t_frz + 5e-9
  let t_stop = t_read + 0.2e-9
  set t_read_v = $&t_read
  set t_frz_v = $&t_frz
  alter @vrun[pwl] = [ 0 0 2.1e-9 0 2.2e-9 $&vd $&t_frz $&vd $&t_frz1 0 ]
  tran 20p $&t_stop 0 20p

  let vd = $vd_v
  let vh = vd / 2
  let t_frz = $t_frz_v
  let t_read = $t_read_v
  set edge_list = ( )
  foreach line xcore.p0 xcore.p8 cp0 cp8
    let edges = 0
    let t_x = 1.6e-9
    let more = 1
    repeat 40
      if more > 0
        let t_next = t_x
        meas tran t_next when v($line)=$&vh rise=1 td=$&t_x
        let more = t_next gt t_x
        if more > 0
          let edges = edges + 1
          let t_x = t_next + 1e-12
        end
      end
    end
    set edge_list = ( $edge_list $&edges )
  end
  let n_p0 = $edge_list[1]
  let n_p8 = $edge_list[2]
  let n_cp0 = $edge_list[3]
  let n_cp8 = $edge_list[4]
  let unread = 0
  let count = 0
  let weight = 1
  foreach k 0 1 2 3 4 5 6 7 8 9
    let b = -100
    meas tran b find v(q$k) at=$&t_read
    let unread = unread + (b lt -50)
    let count = count + weight * (b gt vh)
    let weight = 2 * weight
  end
  let b = -100
  meas tran b find v(half) at=$&t_read
  let unread = unread + (b lt -50)
  let half_bit = b gt vh
  let p0_end = -100
  let p8_end = -100
  meas tran p0_end find v(xcore.p0) at=$&t_read
  meas tran p8_end find v(xcore.p8) at=$&t_read
  let rail0 = (p0_end gt 0.9 * vd) + (p0_end lt 0.1 * vd)
  let rail8 = (p8_end gt 0.9 * vd) + (p8_end lt 0.1 * vd)
  let settled = rail0 * rail8
  let d_cp0 = -1
  let d_cp8 = -1
  meas tran d_cp0 trig v(xcore.p0) val=$&vh rise=3 targ v(cp0) val=$&vh rise=3
  meas tran d_cp8 trig v(xcore.p8) val=$&vh rise=3 targ v(cp8) val=$&vh rise=3
  if (d_cp0 > 0) & (d_cp8 > 0)
    let d_cp0_ps = d_cp0 * 1e12
    let d_cp8_ps = d_cp8 * 1e12
    echo "count: cp0 rises $&d_cp0_ps ps after p0, cp8 $&d_cp8_ps ps after p8 (third rising edges)"
  else
    echo "count: cp0 or cp8 gives no third rising edge"
  end
  let missed = 99
  let missed = abs(n_p0 - count) + abs(n_p0 - n_cp0) + abs(n_p8 - n_cp8) + (half_bit ne (n_p8 - 2 * floor(n_p8 / 2)))
  echo "count: $periods_v periods before the freeze, p0 edges $&n_p0 counted $&count cp0 $&n_cp0, p8 edges $&n_p8 cp8 $&n_cp8 half $&half_bit"
  if (n_p0 < 6) | (unread > 0) | (settled < 1)
    echo "core: counting run with $&n_p0 p0 edges, $&unread counter bits unread, phases settled $&settled"
    let missed = 99
  end
  set missed_v = $&missed
end

let core_tau_ps = $tau_ps_v
let core_order_errors = $order_v
let core_readb_errors = $readb_v
let core_stage_max_ps = $smax_v
let core_stage_min_ps = $smin_v
print core_tau_ps core_order_errors core_readb_errors core_stage_max_ps core_stage_min_ps
if $nominal_v > 0
  let core_float_clocks = $clocks_v
  let core_float_cases = $cases_v
  print core_float_clocks core_float_cases
end
if $drawn_v > 0.5
  let core_count_missed = $missed_v
  print core_count_missed
end
.endc
.end
