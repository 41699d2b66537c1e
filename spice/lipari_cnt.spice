.subckt lipari_cnt cp0 cp8 cnt_rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 half vdd vss

* reset buffer
Xreset_n reset_n cnt_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twenty-two nand inputs
Xreset_p reset_n cnt_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twenty-two nand inputs
* wire, 60 um
Cwire_reset_n reset_n vss 6f

* loop count, ripple from cp0
Xbit0 cp0 reset_n q0 carry0 vdd vss lipari_cnt_toggle
Xbit1 carry0 reset_n q1 carry1 vdd vss lipari_cnt_toggle
Xbit2 carry1 reset_n q2 carry2 vdd vss lipari_cnt_toggle
Xbit3 carry2 reset_n q3 carry3 vdd vss lipari_cnt_toggle
Xbit4 carry3 reset_n q4 carry4 vdd vss lipari_cnt_toggle
Xbit5 carry4 reset_n q5 carry5 vdd vss lipari_cnt_toggle
Xbit6 carry5 reset_n q6 carry6 vdd vss lipari_cnt_toggle
Xbit7 carry6 reset_n q7 carry7 vdd vss lipari_cnt_toggle
Xbit8 carry7 reset_n q8 carry8 vdd vss lipari_cnt_toggle
Xbit9 carry8 reset_n q9 carry9 vdd vss lipari_cnt_toggle

* ripple wires, 10 um each
Cwire_carry0 carry0 vss 1f
Cwire_carry1 carry1 vss 1f
Cwire_carry2 carry2 vss 1f
Cwire_carry3 carry3 vss 1f
Cwire_carry4 carry4 vss 1f
Cwire_carry5 carry5 vss 1f
Cwire_carry6 carry6 vss 1f
Cwire_carry7 carry7 vss 1f
Cwire_carry8 carry8 vss 1f

* half-period bit from cp8
Xhalf cp8 reset_n half carry_half vdd vss lipari_cnt_toggle
.ends lipari_cnt

* toggle stage on the rising clock edge, reset clears q and sets carry
.subckt lipari_cnt_toggle clock reset_n q carry vdd vss

* clock phases
Xclock_n_n clock_n clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xclock_n_p clock_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ five gates at 2.5 GHz
Xclock_p_n clock_p clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xclock_p_p clock_p clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four gates at 2.5 GHz

* master, open while the clock is low
Xpass1_n master clock_n slave_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpass1_p master clock_p slave_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xmaster_n1 master_n master master_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, 2.5 GHz loop
Xmaster_n2 master_mid reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, 2.5 GHz loop
Xmaster_p1 master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xmaster_p2 master_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xmhold_p1 mhold_p master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xmhold_p2 master clock_n mhold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xmhold_n2 master clock_p mhold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmhold_n1 mhold_n master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_out_n master_out master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_out_p master_out master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave through pass2

* slave, open while the clock is high
Xpass2_n slave clock_p master_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpass2_p slave clock_n master_out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xslave_n1 slave_n slave slave_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, 2.5 GHz loop
Xslave_n2 slave_mid reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, 2.5 GHz loop
Xslave_p1 slave_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xslave_p2 slave_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xshold_p1 shold_p slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xshold_p2 slave clock_p shold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xshold_n2 slave clock_n shold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xshold_n1 shold_n slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* outputs
Xstate_n state slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xstate_p state slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.18 for leakage
Xcarry_n carry state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xcarry_p carry state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ next clock and q
Xq_n q carry vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xq_p q carry vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit gate and wire
.ends lipari_cnt_toggle
