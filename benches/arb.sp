lipari arbiter decision at 1 mV across the input common mode, and on the frozen core's low pairs
.include $ROOT/spice/lipari_arb.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* lift moves the pair in volts, so that a pair can sit at a fixed level above ground or below vdd
.param cm=0.5 lift=0 dv=1m polarity=1 spread=0 masked=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* a frozen phase, its level through 100k and the ring node's own capacitance
.subckt held_phase n level vss
R1 level n 100k
C1 n vss 30f
.ends

* p0 and p8 under test, the rest far apart with p1 = p7 and p9 = p15, so that p0 and p8
* see the same kick from their other arbiters
Vt0 t0 0 {cm*vdd + lift + polarity*(dv + spread*vdd)/2}
Vt8 t8 0 {cm*vdd + lift - polarity*(dv + spread*vdd)/2}
Vlo lo 0 0
Vhi hi 0 {vdd}
Xh0 p0 t0 vss held_phase
Xh8 p8 t8 vss held_phase
Xh1 p1 lo vss held_phase
Xh2 p2 lo vss held_phase
Xh3 p3 lo vss held_phase
Xh4 p4 lo vss held_phase
Xh5 p5 lo vss held_phase
Xh6 p6 lo vss held_phase
Xh7 p7 lo vss held_phase
Xh9 p9 hi vss held_phase
Xh10 p10 hi vss held_phase
Xh11 p11 hi vss held_phase
Xh12 p12 hi vss held_phase
Xh13 p13 hi vss held_phase
Xh14 p14 hi vss held_phase
Xh15 p15 hi vss held_phase

* mismatch switch, read in the control block
.csparam mismatch_draw = {MC_MM_SWITCH}

* strobe and mask through kit buffers
Vstb stb 0 pulse(0 {vdd} 0.5n 100p 100p 10n 20n)
Vmsk msk 0 {masked*vdd}
Xbs stb vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbm msk vss vss vdd vdd mask sky130_fd_sc_hd__buf_2

Xdut p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 strobe mask
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 eoc vdd vss lipari_arb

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

.control
set num_threads=1
save strobe eoc p0 p8 t0 t8 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
let worst = 0
let wrong = 0
let kick = 0

* 1 mV across the common mode, then the pairs that a frozen core leaves on its odd arbiters:
* both inputs 0.07 to 0.42 V above ground (cm 0) or as far below vdd (cm 1), where one
* preamp is hard on and the other off
foreach place 0.2 0.35 0.5 0.65 0.8 0 1
  set mids = 0
  set gaps = 1m
  if $place = 0
    set mids = ( 0.18 0.315 )
    set gaps = ( 1m 0.07 0.22 )
  end
  if $place = 1
    set mids = ( -0.18 -0.315 )
    set gaps = ( 1m 0.07 0.22 )
  end
  foreach mid $mids
  foreach gap $gaps
  foreach sign 1 -1
    alterparam cm = $place
    alterparam lift = $mid
    alterparam dv = $gap
    alterparam polarity = $sign
    reset
    tran 10p 3.5n
    let vh = v(vdd)[0] / 2
    meas tran t_strobe when v(strobe)=$&vh rise=1
    meas tran eoc_end find v(eoc) at=3.4n
    let high = v(eoc) gt vh
    let n = length(high)
    let rises = mean(high[1,n-1] gt high[0,n-2]) * (n - 1)
    let decide = 1
    if eoc_end > vh
      meas tran t_eoc when v(eoc)=$&vh rise=1
      let decide = t_eoc - t_strobe
    end
    if decide > worst
      let worst = decide
    end
    if rises > 1
      let wrong = wrong + 1
    end
    let expect = $sign gt 0
    meas tran x find v(d0) at=3.4n
    let bad = (x gt vh) ne expect
    let wrong = wrong + bad
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran x find v(d$k) at=3.4n
      let wrong = wrong + (x gt vh)
    end
    let t_kick = t_strobe + 1n
    let moved0 = abs(v(p0) - v(t0))
    let moved8 = abs(v(p8) - v(t8))
    meas tran kick0 max moved0 from=$&t_strobe to=$&t_kick
    meas tran kick8 max moved8 from=$&t_strobe to=$&t_kick
    if kick0 > kick
      let kick = kick0
    end
    if kick8 > kick
      let kick = kick8
    end
    echo "cm $place lift $mid dv $gap sign $sign strobe to eoc $&decide s, bad bits so far $&wrong"
  end
  end
  end
end
let arb_kick_mv = kick * 1e3
print arb_kick_mv

* read with mask on the reset state, where the odd pair across the wavefront sees equal rails
alterparam cm = 0.5
alterparam lift = 0
alterparam polarity = -1
alterparam dv = 0
alterparam spread = 1
alterparam masked = 1
reset
tran 10p 3.5n
let vh = v(vdd)[0] / 2
meas tran eoc_end find v(eoc) at=3.4n
if eoc_end < vh
  let wrong = wrong + 1
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran x find v(d$k) at=3.4n
  let wrong = wrong + (x gt vh)
end

let arb_decide_ns = worst * 1e9
let arb_wrong = wrong
print arb_decide_ns arb_wrong

* input offset of the p0/p8 arbiter at the common modes where even and odd pairs cross: the
* difference at which d0 flips, by bisection over +-240 mV to 0.94 mV. An offset that ends
* within two steps of the bound is printed as the bound, so that it can only fail the row.
* The search runs only on a mismatch draw, since the matched pair has no offset to find.
if mismatch_draw < 0.5
  echo "no mismatch draw: input offset not searched"
  quit
end
alterparam masked = 0
alterparam spread = 0
alterparam polarity = 1
set bound = 0.24
set offset_worst = 0
foreach level 0.25 0.5 0.75
  alterparam cm = $level
  set lo = -$bound
  set hi = $bound
  repeat 9
    let mid = ($lo + $hi) / 2
    set mid_v = $&mid
    alterparam dv = $mid_v
    reset
    tran 10p 3.5n
    let vh = v(vdd)[0] / 2
    meas tran x find v(d0) at=3.4n
    if x > vh
      set hi = $mid_v
    else
      set lo = $mid_v
    end
  end
  let offset = abs($lo + $hi) / 2
  if offset > $bound * (1 - 4 / 512)
    let offset = $bound
    echo "cm $level input offset beyond the search bound of $bound V"
  else
    echo "cm $level input offset $&offset V"
  end
  if offset > $offset_worst
    set offset_worst = $&offset
  end
end
let arb_offset_mv = $offset_worst * 1e3
print arb_offset_mv
.endc
.end
