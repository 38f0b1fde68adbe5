cavsd2 isolation: int1 drift in cal mode with a live input of each polarity
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=244.140625n tclock=50n
.param preset=0.15
.param vinhalf=0.15 tflip={tclock+11.75*period}

.include $ROOT/benches/int1_drift.spice
.include $ROOT/benches/int1_preset.spice

* HALF-SCALE INPUT, REVERSED ONCE
* The input is reversed in p2 of cycle 12, and the post script counts the last
* 10 cycles of each polarity. With cal high the input must not reach Cs1.
vinp_s inp_s 0 pwl(0 {0.80+vinhalf} {tflip} {0.80+vinhalf} {tflip+20n} {0.80-vinhalf})
vinn_s inn_s 0 pwl(0 {0.80-vinhalf} {tflip} {0.80-vinhalf} {tflip+20n} {0.80+vinhalf})
rinp inp_s vinp 50
rinn inn_s vinn 50

.save v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(inp_s) v(inn_s) v(out1p) v(out1n)

.control
tran 1n 5.8u 0 2n
linearize v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(inp_s) v(inn_s) v(out1p) v(out1n)
let clk = v(clk)
let dout = v(d)
let out1 = v(out1p)-v(out1n)
let vref = v(refp_s)-v(refn_s)
let vin = v(inp_s)-v(inn_s)
let vsupply = v(supply)
wrdata isolation.dat clk dout out1 vref vin vsupply
.endc
.end
