* spad bench model and cathode bias
* piecewise avalanche i-v after Cheng, CMOS Based Single Photon Avalanche Diode
* and Time-to-Digital Converter towards PET Imaging Applications, section 2.2
* and Table 2-1 (breakdown 11.42 V at 27 C, 6.325e-4 per C, active area 82 um2)

* photons from a waveform, a photon while v(photon, vss) is above 0.5 V
.subckt lipari_spad_train cathode anode photon vss
.param vbd0=11.42 beta=6.325e-4 rseries=1k ilatch=20u vnorm=10m

* junction and anode stray
cjunction cathode anode 100f
cstray anode vss 20f

* avalanche state, 0 or 1
* a photon sets it within a few ps, but only above breakdown. It decays over
* 200 ps once the avalanche current is below the latching current, because a
* faster decay rings under trapezoidal integration at 100 ps steps.
cstate state vss 1p
rstate state vss 1t
bstate vss state i = 0.5 * 0.5 * (1 + tanh((v(photon, vss) - 0.5) / 50m)) * 0.5 * (1 + tanh((v(cathode, anode) - v(breakdown, vss)) / 5m)) * (1 - v(state, vss))
+ - 5m * 0.5 * (1 + tanh((ilatch - v(state, vss) * v(drive, vss) / rseries) / 1u)) * v(state, vss)

* breakdown source and series resistance, pseudo-max of the excess
bbreakdown breakdown vss v = vbd0 * (1 + beta * (temper - 27))
bdrive drive vss v = vnorm * ln(1 + exp((v(cathode, anode) - v(breakdown, vss)) / vnorm))
bavalanche cathode anode i = v(state, vss) * v(drive, vss) / rseries
.ends lipari_spad_train

* photons at set times, 10 ps each
* a photon time of 1 s lies beyond any run, so it never fires
.subckt lipari_spad cathode anode tph=1 tph2=1
vphoton1 photon1 0 pulse(0 1 {tph} 2p 2p 10p 10)
vphoton2 photon photon1 pulse(0 1 {tph2} 2p 2p 10p 10)
xdiode cathode anode photon 0 lipari_spad_train
.ends lipari_spad

* cathode at VBD(T) + vex
.subckt lipari_spad_bias cathode vss vex=1.2
bbias cathode vss v = 11.42 * (1 + 6.325e-4 * (temper - 27)) + vex
.ends lipari_spad_bias
