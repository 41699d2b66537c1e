.subckt lipari_ring_stage inp inn outp outn run run_n keep keep_n rst rst_n vdd vss
* main inverters, gated at the rail
* each stack is one diffusion strip (rail, gating gate, inner node, data gate, output, data gate,
* inner node, gating gate, rail), so the inner node is an uncontacted 0.21 um gap
Xmpa outp inn upa vdd sky130_fd_pr__pfet_01v8 w=5.52 l=0.15 nf=2 ad=0.8004 pd=6.1 as=0.5796 ps=5.94 $ small, its drain and gate are the ring node
Xgpa upa run_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.28 l=0.15 nf=2 ad=0.8694 pd=8.7 as=2.401 ps=17.72 $ one and a half times the data device, wider leaves enough charge on the inner node to move the output after a freeze
Xgna dna run vss vss sky130_fd_pr__nfet_01v8 w=3.64 l=0.15 nf=2 ad=0.3822 pd=4.06 as=1.056 ps=8.44
Xmna outp inn dna vss sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 nf=2 ad=0.3523 pd=3.01 as=0.2551 ps=2.85
Xmpb outn inp upb vdd sky130_fd_pr__pfet_01v8 w=5.52 l=0.15 nf=2 ad=0.8004 pd=6.1 as=0.5796 ps=5.94
Xgpb upb run_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.28 l=0.15 nf=2 ad=0.8694 pd=8.7 as=2.401 ps=17.72
Xgnb dnb run vss vss sky130_fd_pr__nfet_01v8 w=3.64 l=0.15 nf=2 ad=0.3822 pd=4.06 as=1.056 ps=8.44
Xmnb outn inp dnb vss sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 nf=2 ad=0.3523 pd=3.01 as=0.2551 ps=2.85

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
Xrbp run_b run_a vdd vdd sky130_fd_pr__pfet_01v8 w=12.7 l=0.2 ad=3.689 as=3.689 pd=26.02 ps=26.02 $ pmos off in standby, so 0.2 um long
Xrbn run_b run_a vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.15 ad=1.844 as=1.844 pd=13.3 ps=13.3
Xrcp run_n run_b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ strong pull-up, so run_n rises with run_p
Xrcn run_n run_b vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xrdp run_p run_a vdd vdd sky130_fd_pr__pfet_01v8 w=15.6 l=0.2 ad=4.524 as=4.524 pd=31.78 ps=31.78 $ weak pull-down waits for the longer run_n path
Xrdn run_p run_a vss vss sky130_fd_pr__nfet_01v8 w=3.24 l=0.15 ad=0.9396 as=0.9396 pd=7.06 ps=7.06
* wires along the stages, 150 um each
Crn run_n vss 15f
Crp run_p vss 15f

* keep and reset drivers
Xkap keep_n keep vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the keeper gates are small
Xkan keep_n keep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkbp keep_p keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xkbn keep_p keep_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqap rst_n ring_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqan rst_n ring_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqbp rst_p rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqbn rst_p rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wires along the stages, 150 um each
Ckeep_n keep_n vss 15f
Ckeep_p keep_p vss 15f
Crst_n rst_n vss 15f
Crst_p rst_p vss 15f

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
