cavsd2 trim: drift offset at code 32, then the DC offset at every trim code, on the same instances
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=244.140625n tclock=50n
.param preset=0.15

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cboard vdd 0 1n
vbench bench 0 {vdd}
vrefp_s refp_s 0 1.10
vrefn_s refn_s 0 0.50
vcm_s cm_s 0 0.80
vcmi_s cmi_s 0 0.45
rrefp refp_s vrefp 50
rrefn refn_s vrefn 50
rcm cm_s vcm 50
rcmi cmi_s vcmi 50
ibias vdd ibias 10u
rbias vdd ibias 10meg

* CLOCK
vclock_s clock_s 0 pulse(0 {vdd} {tclock} 200p 200p {period/2-200p} {period})
xclockbuf clock_s 0 0 bench bench clk sky130_fd_sc_hd__buf_4

* BIT
* d rises 20 ns after the first clock edge and toggles every cycle, as the latch
* would, so int1 steps down and up by half of vref in alternate p2 phases
vbit_s bit_s 0 pulse(0 {vdd} {tclock+20n} 200p 200p {period-200p} {2*period})
xbitbuf bit_s 0 0 bench bench d sky130_fd_sc_hd__buf_1
xbitinv d 0 0 bench bench db sky130_fd_sc_hd__inv_1

* INPUT AT VCM, CAL HIGH
rinp cm_s vinp 50
rinn cm_s vinn 50
rcal cal bench 1k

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

* INT1 WITH ITS DRIVERS
xclk clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd 0 cavsd2_clkgen
xbias ibias vbp vbpc vbnc vbn vdd 0 cavsd2_bias
xdacsw d db p1 p2 cal rp rpb rn rnb cp cpb en vdd 0 cavsd2_dacsw
xint1 vinp vinn out1p out1n vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb cp cpb en
+ trim0 trim1 trim2 trim3 trim4 trim5 vbp vbpc vbnc vbn vdd 0 cavsd2_int1

* LOAD
* int2's input and DAC switches and Cs2, with Cs2's far side at vcmi in place of
* int2's summing node
xin2p out1p a2p p1 p1b vdd 0 cavsd2_tgate2
xin2n out1n a2n p1 p1b vdd 0 cavsd2_tgate2
xref2pp vrefp a2p rp rpb vdd 0 cavsd2_tgate2
xref2pn vrefn a2p rn rnb vdd 0 cavsd2_tgate2
xref2np vrefn a2n rp rpb vdd 0 cavsd2_tgate2
xref2nn vrefp a2n rn rnb vdd 0 cavsd2_tgate2
xcs2p b2p a2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs2n b2n a2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xhold2p b2p vcmi p1a 0 cavsd2_nswitch2
xhold2n b2n vcmi p1a 0 cavsd2_nswitch2
xsum2p b2p vcmi p2a 0 cavsd2_nswitch2
xsum2n b2n vcmi p2a 0 cavsd2_nswitch2
cwa2p a2p 0 20f
cwa2n a2n 0 20f
cwb2p b2p 0 10f
cwb2n b2n 0 10f

* PRESET
* As in the offset bench, 1e6 H holds preset cmc at the CMFB's switched-capacitor
* steady state, v(cmc) = outcm - vcm + vbn, and the summing nodes at vcmi with
* int1 at +preset. They are open in the transient.
ecmc cmc_s 0 vol='v(out1p)/2 + v(out1n)/2 - v(vcm) + v(vbn)'
lcmc cmc_s cmc_l 1e6
rcmcloop cmc_l xint1.xcore.cmc 1m
esump sump_s 0 vol='v(vcmi) + (v(out1p) - v(out1n) - preset)/2'
esumn sumn_s 0 vol='v(vcmi) - (v(out1p) - v(out1n) - preset)/2'
lsump sump_s xint1.xcore.sump 1e6
lsumn sumn_s xint1.xcore.sumn 1e6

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
dc vcode 0 63 1
let code = v(code)
let offset = v(xint1.xcore.sump) - v(xint1.xcore.sumn)
let out1 = v(out1p) - v(out1n)
let outcm = (v(out1p) + v(out1n))/2
wrdata trim.dat code offset out1 outcm
.endc
.end
