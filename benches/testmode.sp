lipari testmode: the eight-clock test-mode window, read as one code

.include $ROOT/benches/spad.spice
.include $ROOT/benches/channel.spice
.include $ROOT/spice/lipari_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.options bypass=1
.include $ROOT/benches/rig.spice

xbias cathode 0 lipari_spad_bias vex=1.2
xspad cathode spad photon 0 lipari_spad_train
xchan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig 0 lipari_chan

ven en_src 0 {vdd_dig}
ren en_src en_in 50
vph photon 0 0
vstop stop_src 0 0
rstop stop_src stop_in 50

* tm rises before the first re-arm, so the channel goes straight to the window, and falls
* during it, so that no second window follows the read
vtm tm_in 0 pwl(0 0 140n 0 {140n + edge} {vdd_dig} 260n {vdd_dig} {260n + edge} 0)

.control
set num_threads=1
save v(vdd_dig)
tran 20p 480n 0 1n uic
echo "lipari_window 80000"
quit
.endc
.end
