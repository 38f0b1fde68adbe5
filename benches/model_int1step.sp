cavsd2 model: int1 through full DAC steps from a preset state, for OTA1's slew and settling
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Cal is low and the input toggles against the bit, as in the settle bench, so
* every p2 steps int1 by 0.6 V differential between -0.3 and +0.3 V. The preset
* holds start int1 at +0.3 V with its CMFB settled, so six cycles are enough.
.param period=244.140625n tclock=50n preset=0.3

.options klu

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

* BIT AND INPUT
vbit_s bit_s 0 pulse(0 {vdd} {tclock+20n} 200p 200p {period-200p} {2*period})
xbitbuf bit_s 0 0 bench bench d sky130_fd_sc_hd__buf_1
xbitinv d 0 0 bench bench db sky130_fd_sc_hd__inv_1
vinp_s inp_s 0 pulse(1.10 0.50 {tclock-period/4} 1n 1n {period-1n} {2*period})
vinn_s inn_s 0 pulse(0.50 1.10 {tclock-period/4} 1n 1n {period-1n} {2*period})
rinp inp_s vinp 50
rinn inn_s vinn 50

* TRIM AT 32, CAL LOW
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
rcal cal 0 1k

* INT1 WITH ITS DRIVERS
xclk clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd 0 cavsd2_clkgen
xbias ibias vbp vbpc vbnc vbn vdd 0 cavsd2_bias
xdacsw d db p1 p2 cal rp rpb rn rnb cp cpb en vdd 0 cavsd2_dacsw
xint1 vinp vinn out1p out1n vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb cp cpb en
+ trim0 trim1 trim2 trim3 trim4 trim5 vbp vbpc vbnc vbn vdd 0 cavsd2_int1

* LOAD
* int2's input and DAC switches and Cs2, far side at vcmi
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
* Bench switches hold cmc and the summing nodes at int1's steady state with
* int1 at +preset, and open 1 ns into the transient, as in the offset bench.
vrelease release 0 pwl(0 1 1n 1 2n 0)
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15
ecmc cmc_s 0 vol='v(out1p)/2 + v(out1n)/2 - v(vcm) + v(vbn)'
scmc cmc_s xint1.xcore.cmc release 0 hold
esump sump_s 0 vol='v(vcmi) + (v(out1p) - v(out1n) - preset)/2'
esumn sumn_s 0 vol='v(vcmi) - (v(out1p) - v(out1n) - preset)/2'
ssump sump_s xint1.xcore.sump release 0 hold
ssumn sumn_s xint1.xcore.sumn release 0 hold

.save v(p2) v(out1p) v(out1n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 1.52u 0 0.2n
let out1 = v(out1p) - v(out1n)
let p2 = v(p2)
wrdata int1step.dat out1 p2
.endc
.end
