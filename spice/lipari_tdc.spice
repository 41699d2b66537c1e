.subckt lipari_tdc spad stop en arm fe_arm hold read arb_rst ring_rst cnt_rst tm_gate abort
+ busy eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 half vdd_qfe vdd_engen vdd_core vdd_cnt vss

xqfe spad en fe_arm det vdd_qfe vss lipari_qfe
xengen det stop en arm hold read arb_rst tm_gate abort run keep strobe mask busy vdd_engen vss lipari_engen
xcore run keep ring_rst strobe mask
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 eoc cp0 cp8 vdd_core vss lipari_core
xcnt cp0 cp8 cnt_rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 half vdd_cnt vss lipari_cnt

* wires between blocks, about 0.1 fF/um on met2
cdet det vss 3f
crun run vss 6f
ckeep keep vss 6f
cstrobe strobe vss 6f
cmask mask vss 4f
ccp0 cp0 vss 3f
ccp8 cp8 vss 3f

* wires to the macro pins
cspad spad vss 2f
cstop stop vss 4f
cen en vss 6f
carm arm vss 4f
cfe_arm fe_arm vss 4f
chold hold vss 4f
cread read vss 4f
carb_rst arb_rst vss 4f
cring_rst ring_rst vss 4f
ccnt_rst cnt_rst vss 4f
ctm_gate tm_gate vss 4f
cabort abort vss 4f
cbusy busy vss 4f
ceoc eoc vss 4f
cd0 d0 vss 4f
cd1 d1 vss 4f
cd2 d2 vss 4f
cd3 d3 vss 4f
cd4 d4 vss 4f
cd5 d5 vss 4f
cd6 d6 vss 4f
cd7 d7 vss 4f
cd8 d8 vss 4f
cd9 d9 vss 4f
cd10 d10 vss 4f
cd11 d11 vss 4f
cd12 d12 vss 4f
cd13 d13 vss 4f
cd14 d14 vss 4f
cd15 d15 vss 4f
cq0 q0 vss 4f
cq1 q1 vss 4f
cq2 q2 vss 4f
cq3 q3 vss 4f
cq4 q4 vss 4f
cq5 q5 vss 4f
cq6 q6 vss 4f
cq7 q7 vss 4f
cq8 q8 vss 4f
cq9 q9 vss 4f
chalf half vss 4f
.ends
