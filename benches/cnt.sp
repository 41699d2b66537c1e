cnt bench, a burst of 171 ring periods
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 2.5 GHz covers the fastest ring (0.4 ns at ff_cold). At 1.62 V the ring runs
* near 0.6 GHz and neither the counter nor the kit clock buffer reaches 2.5 GHz,
* so the slow corners use 1.25 GHz.
.param period={vdd > 1.7 ? 0.4n : 0.8n}

* 171 is binary 0010101011, so q ends at 0x0ab and half at 1
.param pulses=171 start=3.1n
.param stop={start + pulses * period}
.param check={stop + 3n}
.param clear={check + 1n}
.param idle={clear + 4n}

vvdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vsupply vdd vdd_cnt 0

* phases from the core, through kit clock buffers on vdd
vphase0 phase0_source 0 pulse(0 {vdd} {start} 100p 100p {period / 2 - 100p} {period} {pulses})
vphase8 phase8_source 0 pulse(0 {vdd} {start + period / 2} 100p 100p {period / 2 - 100p} {period} {pulses})
rphase0 phase0_source phase0 1k
rphase8 phase8_source phase8 1k
xdriver0 phase0 0 0 vdd vdd cp0 sky130_fd_sc_hd__clkbuf_4
xdriver8 phase8 0 0 vdd vdd cp8 sky130_fd_sc_hd__clkbuf_4
* wire, 40 um
ccp0 cp0 0 6f
ccp8 cp8 0 6f

* reset from ctrl through a kit buffer
vreset reset_source 0 pwl(0 {vdd_dig} 2n {vdd_dig} 2.1n 0 {clear} 0 {clear + 0.1n} {vdd_dig} {clear + 2n} {vdd_dig} {clear + 2.1n} 0)
rreset reset_source reset_in 1k
xreset_buffer reset_in 0 0 vdd_dig vdd_dig cnt_rst sky130_fd_sc_hd__buf_2
* wire, 40 um
creset cnt_rst 0 6f

xcnt cp0 cp8 cnt_rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 half vdd_cnt 0 lipari_cnt

* outputs into ctrl
xload0 q0 0 0 vdd_dig vdd_dig load0 sky130_fd_sc_hd__buf_1
xload1 q1 0 0 vdd_dig vdd_dig load1 sky130_fd_sc_hd__buf_1
xload2 q2 0 0 vdd_dig vdd_dig load2 sky130_fd_sc_hd__buf_1
xload3 q3 0 0 vdd_dig vdd_dig load3 sky130_fd_sc_hd__buf_1
xload4 q4 0 0 vdd_dig vdd_dig load4 sky130_fd_sc_hd__buf_1
xload5 q5 0 0 vdd_dig vdd_dig load5 sky130_fd_sc_hd__buf_1
xload6 q6 0 0 vdd_dig vdd_dig load6 sky130_fd_sc_hd__buf_1
xload7 q7 0 0 vdd_dig vdd_dig load7 sky130_fd_sc_hd__buf_1
xload8 q8 0 0 vdd_dig vdd_dig load8 sky130_fd_sc_hd__buf_1
xload9 q9 0 0 vdd_dig vdd_dig load9 sky130_fd_sc_hd__buf_1
xload_half half 0 0 vdd_dig vdd_dig load_half sky130_fd_sc_hd__buf_1
* wire, 50 um each
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
chalf half 0 5f

* count after the burst
.meas tran count0 find v(q0) at='check'
.meas tran count1 find v(q1) at='check'
.meas tran count2 find v(q2) at='check'
.meas tran count3 find v(q3) at='check'
.meas tran count4 find v(q4) at='check'
.meas tran count5 find v(q5) at='check'
.meas tran count6 find v(q6) at='check'
.meas tran count7 find v(q7) at='check'
.meas tran count8 find v(q8) at='check'
.meas tran count9 find v(q9) at='check'
.meas tran count_half find v(half) at='check'

* cleared
.meas tran clear0 find v(q0) at='idle'
.meas tran clear1 find v(q1) at='idle'
.meas tran clear2 find v(q2) at='idle'
.meas tran clear3 find v(q3) at='idle'
.meas tran clear4 find v(q4) at='idle'
.meas tran clear5 find v(q5) at='idle'
.meas tran clear6 find v(q6) at='idle'
.meas tran clear7 find v(q7) at='idle'
.meas tran clear8 find v(q8) at='idle'
.meas tran clear9 find v(q9) at='idle'
.meas tran clear_half find v(half) at='idle'

* supply, twenty periods in mid-burst and the idle counter
.meas tran burst_charge integ i(vsupply) from='start + 10 * period' to='start + 30 * period'
.meas tran standby avg i(vsupply) from='idle + 20n' to='idle + 30n'

.meas tran cnt_errors param='(count0 < vdd/2) + (count1 < vdd/2) + (count2 > vdd/2) + (count3 < vdd/2) + (count4 > vdd/2)
+ + (count5 < vdd/2) + (count6 > vdd/2) + (count7 < vdd/2) + (count8 > vdd/2) + (count9 > vdd/2) + (count_half < vdd/2)
+ + (clear0 > vdd/2) + (clear1 > vdd/2) + (clear2 > vdd/2) + (clear3 > vdd/2) + (clear4 > vdd/2) + (clear5 > vdd/2)
+ + (clear6 > vdd/2) + (clear7 > vdd/2) + (clear8 > vdd/2) + (clear9 > vdd/2) + (clear_half > vdd/2)'
.meas tran cnt_standby_na param='standby * 1e9'
.meas tran cnt_cycle_fj param='(burst_charge - standby * 20 * period) * vdd / 20 * 1e15'

* the run covers the slow corners, where the standby window ends near 178 ns
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(half) i(vsupply)
tran 20p 180n 0 100p
quit
.endc
.end
