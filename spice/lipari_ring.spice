.subckt lipari_ring_stage inp inn outp outn run run_n keep keep_n rst rst_n vdd vss
* main inverters
* each stack is one diffusion strip (rail, data gate, gating gate, output, gating gate, data gate,
* rail), so the node between data and gating device is an uncontacted 0.21 um gap
Xmpa upa inn vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=2 ad=0.966 as=2.668 pd=9.62 ps=19.56 $ 115 ps loaded at both slow corners
Xgpa outp run_n upa vdd sky130_fd_pr__pfet_01v8 w=6.95 l=0.15 nf=2 ad=1.008 as=0.7298 pd=7.53 ps=7.37 $ gate next to the output, narrower than the data device because its channel loads the output
Xgna outp run dna vss sky130_fd_pr__nfet_01v8 w=3.05 l=0.15 nf=2 ad=0.4422 as=0.3202 pd=3.63 ps=3.47
Xmna dna inn vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=0.15 nf=2 ad=0.4252 as=1.174 pd=4.47 ps=9.26
Xmpb upb inp vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=2 ad=0.966 as=2.668 pd=9.62 ps=19.56
Xgpb outn run_n upb vdd sky130_fd_pr__pfet_01v8 w=6.95 l=0.15 nf=2 ad=1.008 as=0.7298 pd=7.53 ps=7.37
Xgnb outn run dnb vss sky130_fd_pr__nfet_01v8 w=3.05 l=0.15 nf=2 ad=0.4422 as=0.3202 pd=3.63 ps=3.47
Xmnb dnb inp vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=0.15 nf=2 ad=0.4252 as=1.174 pd=4.47 ps=9.26

* keepers, minimum devices except the pmos that is off in standby (0.2 um long for leakage)
Xkpa kupa outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhpa outp keep_n kupa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhna outp keep kdna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkna kdna outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkpb kupb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhpb outn keep_n kupb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhnb outn keep kdnb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xknb kdnb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset, each with an idle twin on the other output for equal loading
* the reset nmos on one output also cuts the keeper that holds the other one low, so a
* minimum reset pmos settles both outputs
Xrn outp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrp outn rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn outn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp outp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt lipari_ring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 run keep ring_rst vdd vss
* run drivers, skewed so that pull-ups and pull-downs are cut together at a freeze
Xrap run_a run vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ small load on the run input
Xran run_a run vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xrbp run_b run_a vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=0.2 ad=3.074 as=3.074 pd=21.78 ps=21.78 $ pmos off in standby, so 0.2 um long
Xrbn run_b run_a vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
Xrcp run_n run_b vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ strong pull-up, so run_n rises with run_p
Xrcn run_n run_b vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xrdp run_p run_a vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.2 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ weak pull-down waits for the longer run_n path
Xrdn run_p run_a vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=6.58 ps=6.58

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
