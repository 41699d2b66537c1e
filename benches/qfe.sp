qfe bench, spad at the lowest, default and highest excess bias
.include $ROOT/benches/spad.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tph1=16n tph2=28n vexhigh={min(1.5, vdd - 0.1)}

vvdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vsupply_low vdd vdd_low 0
vsupply_mid vdd vdd_mid 0
vsupply_high vdd vdd_high 0
vsupply_hold vdd vdd_hold 0

* en and arm through kit buffers
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd_dig})
varm arm_source 0 {vdd_dig}
ren en_source en_in 1k
rarm arm_source arm_in 1k
xen_buffer en_in 0 0 vdd_dig vdd_dig en sky130_fd_sc_hd__buf_2
xarm_buffer arm_in 0 0 vdd_dig vdd_dig arm sky130_fd_sc_hd__buf_2
* wire, 40 um
cen en 0 6f
carm arm 0 6f

* excess bias 0.8 V
xbias_low cathode_low 0 lipari_spad_bias vex=0.8
xspad_low cathode_low spad_low lipari_spad tph={tph1} tph2={tph2}
xqfe_low spad_low en arm det_low vdd_low 0 lipari_qfe
xload_low det_low 0 0 vdd vdd load_low sky130_fd_sc_hd__inv_1
* wire, 30 um
cdet_low det_low 0 4f

* excess bias 1.2 V, the default
xbias_mid cathode_mid 0 lipari_spad_bias vex=1.2
xspad_mid cathode_mid spad_mid lipari_spad tph={tph1} tph2={tph2}
xqfe_mid spad_mid en arm det_mid vdd_mid 0 lipari_qfe
xload_mid det_mid 0 0 vdd vdd load_mid sky130_fd_sc_hd__inv_1
* wire, 30 um
cdet_mid det_mid 0 4f

* excess bias at its upper limit
xbias_high cathode_high 0 lipari_spad_bias vex={vexhigh}
xspad_high cathode_high spad_high lipari_spad tph={tph1} tph2={tph2}
xqfe_high spad_high en arm det_high vdd_high 0 lipari_qfe
xload_high det_high 0 0 vdd vdd load_high sky130_fd_sc_hd__inv_1
* wire, 30 um
cdet_high det_high 0 4f

* anode forced to 0.2 V for the hold current, then ramped at 1 mV/ns for the trip
* a faster ramp reads high at ss_cold, where the sense device carries under
* 1 uA near the trip
vanode anode_hold 0 pwl(0 0.2 20n 0.2 20.1n 0.3 340n 0.62)
xqfe_hold anode_hold en arm det_hold vdd_hold 0 lipari_qfe
xload_hold det_hold 0 0 vdd vdd load_hold sky130_fd_sc_hd__inv_1
* wire, 30 um
cdet_hold det_hold 0 4f

* arming
.meas tran en_rise when v(en)='vdd/2' rise=1
.meas tran armed_low when v(spad_low)=0.1 fall=1
.meas tran armed_high when v(spad_high)=0.1 fall=1
.meas tran ready when v(xqfe_low.recharge)='vdd/2' fall=1

* detection and retrigger
.meas tran det_low when v(det_low)='vdd/2' rise=1
.meas tran det_mid when v(det_mid)='vdd/2' rise=1
.meas tran det_high when v(det_high)='vdd/2' rise=1
.meas tran anode_low find v(spad_low) when v(det_low)='vdd/2' rise=1
.meas tran anode_high find v(spad_high) when v(det_high)='vdd/2' rise=1
.meas tran holdoff_low trig v(det_low) val='vdd/2' rise=1 targ v(det_low) val='vdd/2' fall=1
.meas tran holdoff_high trig v(det_high) val='vdd/2' rise=1 targ v(det_high) val='vdd/2' fall=1
.meas tran gap_low max v(det_low) from='tph2 - 1n' to='tph2'
.meas tran gap_high max v(det_high) from='tph2 - 1n' to='tph2'
.meas tran again_low max v(det_low) from='tph2' to='tph2 + 3n'
.meas tran again_high max v(det_high) from='tph2' to='tph2 + 3n'

* trip, hold and supply
.meas tran trip find v(anode_hold) when v(det_hold)='vdd/2' rise=1
.meas tran hold_current avg i(vanode) from=15n to=20n
.meas tran standby_low avg i(vsupply_low) from=3n to=9n
.meas tran standby_high avg i(vsupply_high) from=3n to=9n
.meas tran idle_low avg i(vsupply_low) from=100n to=340n
.meas tran event_charge integ i(vsupply_low) from='tph1' to='tph2'

.meas tran qfe_trip_v param='trip'
.meas tran qfe_trip_margin_v param='0.8 - 0.2 - trip'
.meas tran qfe_det_margin_v param='min(0.8 - 0.2 - anode_low, vexhigh - 0.2 - anode_high)'
.meas tran qfe_det_ps param='(max(det_low, max(det_mid, det_high)) - tph1) * 1e12'
.meas tran qfe_det_low_ps param='(det_low - tph1) * 1e12'
.meas tran qfe_det_mid_ps param='(det_mid - tph1) * 1e12'
.meas tran qfe_det_high_ps param='(det_high - tph1) * 1e12'
.meas tran qfe_det_offset_ps param='(det_low - det_mid) * 1e12'
.meas tran qfe_arm_ns param='(max(armed_low, armed_high) - en_rise) * 1e9'
.meas tran qfe_ready_ns param='(ready - en_rise) * 1e9'
.meas tran qfe_holdoff_ns param='min(holdoff_low, holdoff_high) * 1e9'
.meas tran qfe_retrigger param='(gap_low < vdd/2) * (gap_high < vdd/2) * (again_low > vdd/2) * (again_high > vdd/2)'
.meas tran qfe_hold_ua param='-hold_current * 1e6'
.meas tran qfe_standby_na param='max(standby_low, standby_high) * 1e9'
.meas tran qfe_idle_na param='idle_low * 1e9'
.meas tran qfe_event_pj param='(event_charge - idle_low * (tph2 - tph1)) * vdd * 1e12'

.control
set num_threads=1
save v(en) v(spad_low) v(spad_high) v(det_low) v(det_mid) v(det_high) v(det_hold) v(anode_hold) v(xqfe_low.recharge)
+ i(vanode) i(vsupply_low) i(vsupply_high)
tran 20p 340n 0 100p
quit
.endc
.end
