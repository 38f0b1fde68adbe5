cavsd2 modulator: half-scale DC input from a supply ramp, sinc2-decimated
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $ROOT/levels/cavsd2_int2.spice
.include $ROOT/levels/cavsd2_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Ramp over 2 us, clock from 3 us, then 340 cycles. The last 256 cycles are counted.
.param period=244.140625n tramp=2u tclock=3u
.param vinhalf=0.15
.include $ROOT/benches/pins.spice

* HALF-SCALE INPUT
vinp_s inp_s 0 pwl(0 0 {tramp} {0.80+vinhalf})
vinn_s inn_s 0 pwl(0 0 {tramp} {0.80-vinhalf})
rinp inp_s vinp 50
rinn inn_s vinn 50

* TRIM AT 32, CAL LOW
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 vdd 1k
rcal cal 0 1k

.save v(clk) v(dout) v(supply) i(vsupply) v(inp_s) v(inn_s) v(refp_s) v(refn_s) v(cm_s)
+ v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)

.control
tran 1n 86u 0 0.5n

* POWER OVER THE COUNTED CYCLES
meas tran supply_a avg i(vsupply) from=23.5u to=86u
meas tran supply_v avg v(supply) from=23.5u to=86u
let power_mw = -supply_a*supply_v*1e3
echo "power_mw = $&power_mw"

* RECORD FOR THE POST SCRIPT
linearize v(clk) v(dout) v(supply) v(inp_s) v(inn_s) v(refp_s) v(refn_s) v(cm_s) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
let clk = v(clk)
let dout = v(dout)
let cm1 = (v(xdut.out1p)+v(xdut.out1n))/2
let cm2 = (v(xdut.out2p)+v(xdut.out2n))/2
let vin = v(inp_s)-v(inn_s)
let vref = v(refp_s)-v(refn_s)
let vcm = v(cm_s)
let vsupply = v(supply)
wrdata modulator.dat clk dout cm1 cm2 vin vref vcm vsupply
.endc
.end
