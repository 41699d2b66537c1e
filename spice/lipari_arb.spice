.subckt lipari_arb_cell inp inn strobe_n d decided vdd vss
* strobe
* the nmos preamp starts one inverter after the latch tail, because a latch released
* before its tail is on decides on its own and gets high common modes wrong
Xstp st strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pmos devices that are off in reset are 0.2 um long, for leakage
Xstn st strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos preamp
Xn1 xa inp tn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ lvt, on at mid-rail, two 0.42 um fingers for a common-centroid pair
Xn2 xb inn tn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xnk1 fna st xa vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ cascode, keeps the kick off the ring
Xnk2 fnb st xb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xnt tn st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limits the current at high common mode
Xnh tn strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the sources in reset, so paired phases do not couple
Xnc1 fna st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum precharge
Xnc2 fnb st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos preamp
Xp1 ya inp tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ covers 0.2 to 0.4 vdd, two fingers like the nmos pair
Xp2 yb inn tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xpk1 fpa strobe_n ya vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ cascode
Xpk2 fpb strobe_n yb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xpt tp strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, the pmos pair is weak at ss_cold
Xph tp st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc1 fpa strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc2 fpb strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgap gpa fpa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low trip, small load on the preamp
Xgan gpa fpa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgbp gpb fpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgbn gpb fpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch
Xlap oa ob lt vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wide, so a freeze near balance still decides within 2 ns at ss_cold
Xlan oa ob vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xlbp ob oa lt vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xlbn ob oa vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xlt lt strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ tail, off in reset

* release: each output is held low until either preamp lets it go
Xha1 oa fnb ha vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the output against the latch
Xha2 ha gpa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhb1 ob fna hb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhb2 hb gpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs
Xiap ia oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ high trip, so a balanced latch reads undecided
Xian ia oa vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xibp ib ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xibn ib ob vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdap dx ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twin of the d driver, keeps the latch balanced
Xdan dx ia vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdbp d ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdbn d ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca decided ia vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ decided once either output is high
Xcb decided ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xcc decided ia cn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcd cn ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt lipari_arb_dummy inp inn strobe_n vdd vss
* strobe
Xstp st strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xstn st strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos preamp
Xn1 xa inp tn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xn2 xb inn tn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xnk1 fna st xa vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xnk2 fnb st xb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xnt tn st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnh tn strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnc1 fna st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnc2 fnb st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos preamp
Xp1 ya inp tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xp2 yb inn tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xpk1 fpa strobe_n ya vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xpk2 fpb strobe_n yb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xpt tp strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xph tp st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc1 fpa strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc2 fpb strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate loads of the release stage, drains on the rails
Xgap vdd fpa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgan vss fpa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgbp vdd fpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgbn vss fpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xha1 vss fnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhb1 vss fna vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlt vdd strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ latch tail gate, keeps the odd strobe in step
.ends

.subckt lipari_arb p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 strobe mask d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 eoc vdd vss
* strobe split
Xmkp mask_n mask vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmkn mask_n mask vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsep1 strobe_even_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsep2 strobe_even_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tied input keeps even and odd strobes in step
Xsen1 strobe_even_n strobe se_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsen2 se_m vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsop1 strobe_odd_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sixteen cells, twice the even driver
Xsop2 strobe_odd_n mask_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xson1 strobe_odd_n strobe so_m vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xson2 so_m mask_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wires, 60 and 120 um
Cse strobe_even_n vss 6f
Cso strobe_odd_n vss 12f

* even arbiters
Xa0 p0 p8 strobe_even_n d0 dec0 vdd vss lipari_arb_cell
Xa2 p1 p9 strobe_even_n d2 dec2 vdd vss lipari_arb_cell
Xa4 p2 p10 strobe_even_n d4 dec4 vdd vss lipari_arb_cell
Xa6 p3 p11 strobe_even_n d6 dec6 vdd vss lipari_arb_cell
Xa8 p4 p12 strobe_even_n d8 dec8 vdd vss lipari_arb_cell
Xa10 p5 p13 strobe_even_n d10 dec10 vdd vss lipari_arb_cell
Xa12 p6 p14 strobe_even_n d12 dec12 vdd vss lipari_arb_cell
Xa14 p7 p15 strobe_even_n d14 dec14 vdd vss lipari_arb_cell

* odd arbiters
Xa1 p1 p8 strobe_odd_n d1 dec1 vdd vss lipari_arb_cell
Xa3 p2 p9 strobe_odd_n d3 dec3 vdd vss lipari_arb_cell
Xa5 p3 p10 strobe_odd_n d5 dec5 vdd vss lipari_arb_cell
Xa7 p4 p11 strobe_odd_n d7 dec7 vdd vss lipari_arb_cell
Xa9 p5 p12 strobe_odd_n d9 dec9 vdd vss lipari_arb_cell
Xa11 p6 p13 strobe_odd_n d11 dec11 vdd vss lipari_arb_cell
Xa13 p7 p14 strobe_odd_n d13 dec13 vdd vss lipari_arb_cell
Xa15 p8 p15 strobe_odd_n d15 dec15 vdd vss lipari_arb_cell

* spare odd inputs on the other pairing, strobed with the odd set so that every phase
* carries three strobed inputs and sees the same kick; only the preamps are there
Xb0 p0 p9 strobe_odd_n vdd vss lipari_arb_dummy
Xb1 p1 p10 strobe_odd_n vdd vss lipari_arb_dummy
Xb2 p2 p11 strobe_odd_n vdd vss lipari_arb_dummy
Xb3 p3 p12 strobe_odd_n vdd vss lipari_arb_dummy
Xb4 p4 p13 strobe_odd_n vdd vss lipari_arb_dummy
Xb5 p5 p14 strobe_odd_n vdd vss lipari_arb_dummy
Xb6 p6 p15 strobe_odd_n vdd vss lipari_arb_dummy
Xb7 p7 p0 strobe_odd_n vdd vss lipari_arb_dummy

* decided lines to the tree, 40 um each
Cdec0 dec0 vss 4f
Cdec1 dec1 vss 4f
Cdec2 dec2 vss 4f
Cdec3 dec3 vss 4f
Cdec4 dec4 vss 4f
Cdec5 dec5 vss 4f
Cdec6 dec6 vss 4f
Cdec7 dec7 vss 4f
Cdec8 dec8 vss 4f
Cdec9 dec9 vss 4f
Cdec10 dec10 vss 4f
Cdec11 dec11 vss 4f
Cdec12 dec12 vss 4f
Cdec13 dec13 vss 4f
Cdec14 dec14 vss 4f
Cdec15 dec15 vss 4f

* end of conversion: all decided in each group of four
Xge0p0 even_lo dec0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xge0p1 even_lo dec2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xge0p2 even_lo dec4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xge0p3 even_lo dec6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xge0n0 even_lo dec0 ge0_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of four
Xge0n1 ge0_0 dec2 ge0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xge0n2 ge0_1 dec4 ge0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xge0n3 ge0_2 dec6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xge1p0 even_hi dec8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xge1p1 even_hi dec10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xge1p2 even_hi dec12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xge1p3 even_hi dec14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xge1n0 even_hi dec8 ge1_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xge1n1 ge1_0 dec10 ge1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xge1n2 ge1_1 dec12 ge1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xge1n3 ge1_2 dec14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo0p0 odd_lo dec1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo0p1 odd_lo dec3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo0p2 odd_lo dec5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo0p3 odd_lo dec7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo0n0 odd_lo dec1 go0_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo0n1 go0_0 dec3 go0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo0n2 go0_1 dec5 go0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo0n3 go0_2 dec7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo1p0 odd_hi dec9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo1p1 odd_hi dec11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo1p2 odd_hi dec13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo1p3 odd_hi dec15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgo1n0 odd_hi dec9 go1_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo1n1 go1_0 dec11 go1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo1n2 go1_1 dec13 go1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgo1n3 go1_2 dec15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* odd set, ignored under mask
Xgxp1 gx_m odd_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgxp2 odd_done odd_hi gx_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgxn1 odd_done odd_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgxn2 odd_done odd_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgmp1 gm_m mask vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgmp2 odd_wait odd_done gm_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgmn1 odd_wait mask vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgmn2 odd_wait odd_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* eoc rises once, when every strobed arbiter has decided
Xgep1 ge_m1 even_lo vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three drives the eoc output
Xgep2 ge_m2 even_hi ge_m1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgep3 eoc odd_wait ge_m2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgen1 eoc even_lo vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xgen2 eoc even_hi vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xgen3 eoc odd_wait vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends
