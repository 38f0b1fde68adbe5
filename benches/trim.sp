cavsd2 trim: drift offset at code 32, then the DC offset at every trim code, on the same instances
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=244.140625n tclock=50n
.param preset=0.15

.include $ROOT/benches/int1_drift.spice

* INPUT AT VCM
rinp cm_s vinp 50
rinn cm_s vinn 50

* TRIM CODE, 32 IN THE TRANSIENT
* Each bit level follows the one code source, so a DC sweep of it steps through
* every code and starts each point from the last.
vcode code 0 32
bt0 t0 0 v = {vdd} * (floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
bt1 t1 0 v = {vdd} * (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bt2 t2 0 v = {vdd} * (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bt3 t3 0 v = {vdd} * (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bt4 t4 0 v = {vdd} * (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bt5 t5 0 v = {vdd} * (floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k

* PRESET
* Bench switches hold cmc at the CMFB's switched-capacitor steady state,
* v(cmc) = outcm - vcm + vbn, and the summing nodes at vcmi with int1 at
* +preset, as in the offset bench. They open 1 ns into the transient and are
* closed again in the DC code sweep, where the release source takes its time-zero
* level. 1e6 H inductor holds stalled the transient in 11 of 80 samples.
vrelease release 0 pwl(0 1 1n 1 2n 0)
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15
ecmc cmc_s 0 vol='v(out1p)/2 + v(out1n)/2 - v(vcm) + v(vbn)'
scmc cmc_s cmc_l release 0 hold
rcmcloop cmc_l xint1.xcore.cmc 1m
esump sump_s 0 vol='v(vcmi) + (v(out1p) - v(out1n) - preset)/2'
esumn sumn_s 0 vol='v(vcmi) - (v(out1p) - v(out1n) - preset)/2'
ssump sump_s xint1.xcore.sump release 0 hold
ssumn sumn_s xint1.xcore.sumn release 0 hold

* DC CMC HOLD
* Switched in for the code sweep in place of the cmc loop. Through the loop every
* DC point failed Newton and fell back to gmin stepping, even with the code
* unchanged, which cost 0.45 s a point.
vcmchold cmc_h 0 0
rcmchold cmc_h xint1.xcore.cmc 1e15

.save v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(out1p) v(out1n) v(code)
.save v(xint1.xcore.sump) v(xint1.xcore.sumn) v(xint1.xcore.cmc)

.control
* DRIFT AT CODE 32
tran 1n 3.11u 0 2n

* DC CONFIGURATION
* cmc is held where the transient's operating point put it, which is the code-32
* DC point of the loop, and the loop is opened.
alter vcmchold dc = v(xint1.xcore.cmc)[0]
alter rcmchold 1
alter rcmcloop 1e15

linearize v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(out1p) v(out1n)
let clk = v(clk)
let dout = v(d)
let out1 = v(out1p)-v(out1n)
let vref = v(refp_s)-v(refn_s)
let vsupply = v(supply)
wrdata offset.dat clk dout out1 vref vsupply

* DC POINT AT EVERY CODE
* The clock and bit sources sit low at DC, so each point is taken in p2 with the
* summing-node holds closing the differential loop.
* Nearly every point still misses Newton from the last one and is solved again
* by gmin stepping, so the direct attempt of the operating point is skipped and
* gmin falls by 100 a step. In nominal runs of commit e7d6798 the ss_cold
* sweep then took 14,900 iterations in place of 26,900, and no code's DC offset
* moved by more than 0.4 uV at ss_hot or ss_cold.
option noopiter gminfactor=100
dc vcode 0 63 1
let code = v(code)
let offset = v(xint1.xcore.sump) - v(xint1.xcore.sumn)
let out1 = v(out1p) - v(out1n)
let outcm = (v(out1p) + v(out1n))/2
wrdata trim.dat code offset out1 outcm
.endc
.end
