cavsd2 offset: int1 drift in cal mode under a fixed alternating bit
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=244.140625n tclock=50n
.param preset=0.15

.include $ROOT/benches/int1_drift.spice
.include $ROOT/benches/int1_preset.spice

* INPUT AT VCM
rinp cm_s vinp 50
rinn cm_s vinn 50

.save v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(out1p) v(out1n)

.control
* The step limit binds only on the settled stretches, since truncation error
* sets the steps at the clock edges. At 6 ns in place of 2 ns a run takes about
* a fifth fewer iterations, and the 80 samples' offsets moved by up to 12 uV. At
* 10 ns and above single cycles moved by several uV.
tran 1n 3.11u 0 6n
linearize v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(out1p) v(out1n)
let clk = v(clk)
let dout = v(d)
let out1 = v(out1p)-v(out1n)
let vref = v(refp_s)-v(refn_s)
let vsupply = v(supply)
wrdata offset.dat clk dout out1 vref vsupply
.endc
.end
