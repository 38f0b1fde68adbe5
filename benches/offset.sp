cavsd2 offset: int1 drift in cal mode, with a live input of each polarity
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $ROOT/levels/cavsd2_int2.spice
.include $ROOT/levels/cavsd2_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The input is reversed in p2 of cycle 40, and the post script counts the last
* 10 cycles of each polarity. With cal high the input must not reach Cs1.
.param period=244.140625n tramp=1u tclock=1.5u
.param vinhalf=0.15 tflip={tclock+39.75*period}
.include $ROOT/benches/pins.spice

* HALF-SCALE INPUT, REVERSED ONCE
vinp_s inp_s 0 pwl(0 0 {tramp} {0.80+vinhalf} {tflip} {0.80+vinhalf} {tflip+20n} {0.80-vinhalf})
vinn_s inn_s 0 pwl(0 0 {tramp} {0.80-vinhalf} {tflip} {0.80-vinhalf} {tflip+20n} {0.80+vinhalf})
rinp inp_s vinp 50
rinn inn_s vinn 50

* TRIM AT 32, CAL HIGH
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 vdd 1k
rcal cal vdd 1k

.save v(clk) v(dout) v(supply) v(inp_s) v(inn_s) v(refp_s) v(refn_s) v(xdut.out1p) v(xdut.out1n)

.control
tran 1n 14.7u 0 0.5n
linearize v(clk) v(dout) v(supply) v(inp_s) v(inn_s) v(refp_s) v(refn_s) v(xdut.out1p) v(xdut.out1n)
let clk = v(clk)
let dout = v(dout)
let out1 = v(xdut.out1p)-v(xdut.out1n)
let vref = v(refp_s)-v(refn_s)
let vin = v(inp_s)-v(inn_s)
let vsupply = v(supply)
wrdata offset.dat clk dout out1 vref vin vsupply
.endc
.end
