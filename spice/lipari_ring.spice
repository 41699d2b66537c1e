.subckt lipari_ring_stage inp inn outp outn run run_n keep keep_n rst rst_n vdd vss
* main inverters
Xmpa upa inn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 110 ps at both slow corners
Xgpa outp run_n upa vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ gate next to the output
Xgna outp run dna vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
Xmna dna inn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ wider costs energy, narrower slows ss_hot
Xmpb upb inp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xgpb outn run_n upb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xgnb outn run dnb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
Xmnb dnb inp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* keepers
Xkpa kupa outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.2 um long pmos leak 400 times less at ff_hot
Xhpa outp keep_n kupa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the keeper is weak
Xhna outp keep kdna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkna kdna outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkpb kupb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhpb outn keep_n kupb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhnb outn keep kdnb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xknb kdnb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset, each with an idle twin on the other output for equal loading
Xrn outp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, still beats the keepers
Xrp outn rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, so both outputs settle within 1 ns at ss
Xtn outn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp outp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt lipari_ring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 run keep ring_rst vdd vss
* run drivers, skewed so that pull-ups and pull-downs are cut together at a freeze
* (within 15 ps at every corner), 115 to 205 ps after run falls
Xrap run_a run vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ small load on the run input
Xran run_a run vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrbp run_b run_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pmos off in standby, so 0.2 um long
Xrbn run_b run_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrcp run_n run_b vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ strong pull-up, so run_n rises with run_p
Xrcn run_n run_b vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xrdp run_p run_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ weak pull-down waits for the longer run_n path
Xrdn run_p run_a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* keep and reset drivers
Xkap keep_n keep vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the keeper gates are small
Xkan keep_n keep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkbp keep_p keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xkbn keep_p keep_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqap rst_n ring_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqan rst_n ring_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqbp rst_p rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqbn rst_p rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stages, the loop twisted at stage 0
Xs0 p15 p7 p0 p8 run_p run_n keep_p keep_n rst_p rst_n vdd vss lipari_ring_stage
Xs1 p0 p8 p1 p9 run_p run_n keep_p keep_n rst_p rst_n vdd vss lipari_ring_stage
Xs2 p1 p9 p2 p10 run_p run_n keep_p keep_n rst_p rst_n vdd vss lipari_ring_stage
Xs3 p2 p10 p3 p11 run_p run_n keep_p keep_n rst_p rst_n vdd vss lipari_ring_stage
Xs4 p3 p11 p4 p12 run_p run_n keep_p keep_n rst_p rst_n vdd vss lipari_ring_stage
Xs5 p4 p12 p5 p13 run_p run_n keep_p keep_n rst_p rst_n vdd vss lipari_ring_stage
Xs6 p5 p13 p6 p14 run_p run_n keep_p keep_n rst_p rst_n vdd vss lipari_ring_stage
Xs7 p6 p14 p7 p15 run_p run_n keep_p keep_n rst_p rst_n vdd vss lipari_ring_stage
.ends
