loop1: OTA1 and CMFB1 loop gain, swing and noise in the p2 and p1 integrator configurations
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/cells/cavsd2_ota1.spice
.include $ROOT/cells/cavsd2_cmfb1.spice

* Loop gain by Tian's method: a series voltage source and a shunt current source
* at each break, driven in two ac runs. The differential break is between each
* summing node and its OTA gate, the common-mode break between CMFB1's cmc and
* the folding sink gates. Suffix 2 marks the p2 configuration, suffix 1 the p1 one,
* each with its own bias cell. The feedback network is the core's own: Cs1 and Ci1
* in 0.4 pF MIM units with their switches, gates held at the phase's levels.
*
* The CMFB capacitors leave cmc with no DC path in a static phase. A 1e12 H inductor
* holds it at the switched-capacitor steady state, v(cmc) = outcm - vcm + vbn, and a
* unity-gain servo holds the summing nodes at vcmi the same way. Inductors, not large
* resistors, because junction leakage on cmc drops volts across a teraohm. Both paths
* are noiseless and open above a few hertz. The servo adds v(offset) to the
* differential input, so stepping it walks the output across its swing.

* SUPPLY, REFERENCES, CLOCK LEVELS
Vdd vdd 0 {vdd}
Vvcm vcmsrc 0 0.8
Rvcm vcmsrc vcm 100
Vvcmi vcmisrc 0 0.45
Rvcmi vcmisrc vcmi 100
Vrefp refpsrc 0 1.10
Rrefp refpsrc vrefp 100
Vrefn refnsrc 0 0.50
Rrefn refnsrc vrefn 100
Vhi hisrc 0 {vdd}
Vlo losrc 0 0
Rhi hisrc hi 100
Rlo losrc lo 100
Voffset offset 0 dc 0 pwl(0 0 1 0) $ staircase set by the swing sweep

* P2 CONFIGURATION
Vdd_bias2 vdd vddb2 0
Vdd_ota2 vdd vdda2 0
Vdd_trim2 vdd vddt2 0
Iref2 vdd ibias2 10u
Xbias2 ibias2 vbp2 vbpc2 vbnc2 vbn2 vddb2 0 cavsd2_bias
Xamp2 gp2 gn2 outp2 outn2 cmcg2 foldp2 foldn2 vbp2 vbpc2 vbnc2 vdda2 0 cavsd2_ota1
Xtrim2 lo lo lo lo lo hi foldp2 foldn2 vbp2 vbpc2 vddt2 0 cavsd2_trimdac $ code 32
Xcmfb2 outp2 outn2 cmcfb2 vcm vbn2 lo hi hi lo vdd 0 cavsd2_cmfb1 $ p2 high: refresh caps on vcm and vbn

* Cs1 left plates on the references, cal and the other DAC gate open
xdacpp2 vrefp ap2 hi lo vdd 0 cavsd2_tgate1
xdacpn2 vrefn ap2 lo hi vdd 0 cavsd2_tgate1
xcalp2 vcm ap2 lo hi vdd 0 cavsd2_tgate1
xdacnp2 vrefn an2 hi lo vdd 0 cavsd2_tgate1
xdacnn2 vrefp an2 lo hi vdd 0 cavsd2_tgate1
xcaln2 vcm an2 lo hi vdd 0 cavsd2_tgate1
xcs2p_0 bp2 ap2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs2p_1 bp2 ap2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs2p_2 bp2 ap2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs2p_3 bp2 ap2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs2n_0 bn2 an2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs2n_1 bn2 an2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs2n_2 bn2 an2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs2n_3 bn2 an2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* Cs1 right plates on the summing nodes, Ci1 across
xholdp2 bp2 vcmi lo 0 cavsd2_nswitch1
xholdn2 bn2 vcmi lo 0 cavsd2_nswitch1
xsump2 bp2 sump2 hi 0 cavsd2_nswitch1
xsumn2 bn2 sumn2 hi 0 cavsd2_nswitch1
xci2p_0 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2p_1 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2p_2 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2p_3 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2p_4 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2p_5 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2p_6 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2p_7 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2n_0 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2n_1 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2n_2 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2n_3 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2n_4 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2n_5 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2n_6 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci2n_7 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* int2's input gates open, its Cs2 plates on the references
xin2p2 outp2 a2p2 lo hi vdd 0 cavsd2_tgate2
xin2n2 outn2 a2n2 lo hi vdd 0 cavsd2_tgate2
xref2p2 vrefp a2p2 hi lo vdd 0 cavsd2_tgate2
xref2n2 vrefn a2n2 hi lo vdd 0 cavsd2_tgate2

* wire loads of cavsd2_int1
Cwfp2 foldp2 0 20f
Cwfn2 foldn2 0 20f
Cwop2 outp2 0 60f
Cwon2 outn2 0 60f

Vdp2 gp2 sump2 dc 0 ac 0
Vdn2 gn2 sumn2 dc 0 ac 0
Idp2 0 gp2 dc 0 ac 0
Idn2 0 gn2 dc 0 ac 0
Vcb2 cmcg2 cmcfb2 dc 0 ac 0
Icb2 0 cmcg2 dc 0 ac 0

Ecm2 cmop2 0 vol='v(outp2)/2 + v(outn2)/2 - v(vcm) + v(vbn2)'
Lcm2 cmop2 cmcfb2 1e12
Esp2 spop2 0 vol='v(vcmi) - (v(outp2) - v(outn2))/2 + v(offset)/2'
Esn2 snop2 0 vol='v(vcmi) + (v(outp2) - v(outn2))/2 - v(offset)/2'
Lsp2 spop2 sump2 1e12
Lsn2 snop2 sumn2 1e12

* P1 CONFIGURATION
Iref1 vdd ibias1 10u
Xbias1 ibias1 vbp1 vbpc1 vbnc1 vbn1 vdd 0 cavsd2_bias
Xamp1 gp1 gn1 outp1 outn1 cmcg1 foldp1 foldn1 vbp1 vbpc1 vbnc1 vdd 0 cavsd2_ota1
Xtrim1 lo lo lo lo lo hi foldp1 foldn1 vbp1 vbpc1 vdd 0 cavsd2_trimdac $ code 32
Xcmfb1 outp1 outn1 cmcfb1 vcm vbn1 hi lo lo hi vdd 0 cavsd2_cmfb1 $ p1 high: refresh caps shared

* Cs1 on vcm and vcmi in cal mode, its p2a switch open on the summing node
xdacpp1 vrefp ap1 lo hi vdd 0 cavsd2_tgate1
xdacpn1 vrefn ap1 lo hi vdd 0 cavsd2_tgate1
xcalp1 vcm ap1 hi lo vdd 0 cavsd2_tgate1
xdacnp1 vrefn an1 lo hi vdd 0 cavsd2_tgate1
xdacnn1 vrefp an1 lo hi vdd 0 cavsd2_tgate1
xcaln1 vcm an1 hi lo vdd 0 cavsd2_tgate1
xcs1p_0 bp1 ap1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs1p_1 bp1 ap1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs1p_2 bp1 ap1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs1p_3 bp1 ap1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs1n_0 bn1 an1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs1n_1 bn1 an1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs1n_2 bn1 an1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcs1n_3 bn1 an1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xholdp1 bp1 vcmi hi 0 cavsd2_nswitch1
xholdn1 bn1 vcmi hi 0 cavsd2_nswitch1
xsump1 bp1 sump1 lo 0 cavsd2_nswitch1
xsumn1 bn1 sumn1 lo 0 cavsd2_nswitch1
xci1p_0 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1p_1 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1p_2 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1p_3 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1p_4 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1p_5 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1p_6 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1p_7 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1n_0 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1n_1 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1n_2 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1n_3 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1n_4 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1n_5 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1n_6 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xci1n_7 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* LOAD, INT2 SAMPLING INT1
* Cs2's p2a switch is open, so its far side is tied to vcmi in place of int2's summing node.
xin2p1 outp1 a2p1 hi lo vdd 0 cavsd2_tgate2
xin2n1 outn1 a2n1 hi lo vdd 0 cavsd2_tgate2
xref2pp1 vrefp a2p1 lo hi vdd 0 cavsd2_tgate2
xref2pn1 vrefn a2p1 lo hi vdd 0 cavsd2_tgate2
xref2np1 vrefn a2n1 lo hi vdd 0 cavsd2_tgate2
xref2nn1 vrefp a2n1 lo hi vdd 0 cavsd2_tgate2
xcsint2p1 b2p1 a2p1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsint2n1 b2n1 a2n1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xhold2p1 b2p1 vcmi hi 0 cavsd2_nswitch2
xhold2n1 b2n1 vcmi hi 0 cavsd2_nswitch2
xsum2p1 b2p1 vcmi lo 0 cavsd2_nswitch2
xsum2n1 b2n1 vcmi lo 0 cavsd2_nswitch2

* wire loads of cavsd2_int1 and cavsd2_int2
Cwfp1 foldp1 0 20f
Cwfn1 foldn1 0 20f
Cwop1 outp1 0 60f
Cwon1 outn1 0 60f
Cwap1 a2p1 0 20f
Cwan1 a2n1 0 20f
Cwbp1 b2p1 0 10f
Cwbn1 b2n1 0 10f

Vdp1 gp1 sump1 dc 0 ac 0
Vdn1 gn1 sumn1 dc 0 ac 0
Idp1 0 gp1 dc 0 ac 0
Idn1 0 gn1 dc 0 ac 0
Vcb1 cmcg1 cmcfb1 dc 0 ac 0
Icb1 0 cmcg1 dc 0 ac 0

Ecm1 cmop1 0 vol='v(outp1)/2 + v(outn1)/2 - v(vcm) + v(vbn1)'
Lcm1 cmop1 cmcfb1 1e12
Esp1 spop1 0 vol='v(vcmi) - (v(outp1) - v(outn1))/2'
Esn1 snop1 0 vol='v(vcmi) + (v(outp1) - v(outn1))/2'
Lsp1 spop1 sump1 1e12
Lsn1 snop1 sumn1 1e12
* STARTING POINT
* Newton's first guess at the operating point, near the levels the loop settles to,
* because gmin stepping alone fails on the CMFB hold and servo loops.
.nodeset v(outp2)=0.8 v(outn2)=0.8 v(outp1)=0.8 v(outn1)=0.8
.nodeset v(sump2)=0.45 v(sumn2)=0.45 v(sump1)=0.45 v(sumn1)=0.45
.nodeset v(cmcg2)=0.65 v(cmcfb2)=0.65 v(cmcg1)=0.65 v(cmcfb1)=0.65
.nodeset v(foldp2)=0.21 v(foldn2)=0.21 v(foldp1)=0.21 v(foldn1)=0.21

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* OPERATING POINT
op
let tail_vds = v(vdda2) - v(xamp2.tail)
let tail_vdsat = @m.xamp2.xtail.msky130_fd_pr__pfet_01v8[vdsat]
let tail_headroom_mv = 1000 * (tail_vds - abs(tail_vdsat))
let i_ota_ua = 1e6 * i(vdd_ota2)
let i_trim_ua = 1e6 * i(vdd_trim2)
let i_bias_ua = 1e6 * i(vdd_bias2) + 10
let outcm_mv = 1000 * (v(outp2) + v(outn2)) / 2
let cmc_mv = 1000 * v(cmcg2)
let vbn_mv = 1000 * v(vbn2)
let fold_mv = 1000 * v(foldp2)
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "i_ota1_ua = $&i_ota_ua"
echo "i_trimdac_ua = $&i_trim_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "outcm_mv = $&outcm_mv"
echo "cmc_mv = $&cmc_mv"
echo "vbn_mv = $&vbn_mv"
echo "fold_mv = $&fold_mv"

* DIFFERENTIAL LOOP, VOLTAGE RUN
alter vdp2 acmag = 0.5
alter vdn2 acmag = 0.5
alter vdn2 acphase = 180
alter vdp1 acmag = 0.5
alter vdn1 acmag = 0.5
alter vdn1 acphase = 180
ac dec 20 1 10g
let dv2 = v(gp2) - v(gn2)
let di2 = i(vdp2) - i(vdn2)
let dv1 = v(gp1) - v(gn1)
let di1 = i(vdp1) - i(vdn1)
let gain = (v(outp2) - v(outn2)) / (v(gp2) - v(gn2))
let a0_db = db(gain[0])
let gain1 = (v(outp1) - v(outn1)) / (v(gp1) - v(gn1))
echo "a0_db = $&a0_db"

* DIFFERENTIAL LOOP, CURRENT RUN
alter vdp2 acmag = 0
alter vdn2 acmag = 0
alter vdp1 acmag = 0
alter vdn1 acmag = 0
alter idp2 acmag = 0.5
alter idn2 acmag = 0.5
alter idn2 acphase = 180
alter idp1 acmag = 0.5
alter idn1 acmag = 0.5
alter idn1 acphase = 180
ac dec 20 1 10g
let dv2 = v(gp2) - v(gn2)
let di2 = i(vdp2) - i(vdn2)
let dv1 = v(gp1) - v(gn1)
let di1 = i(vdp1) - i(vdn1)
let t2 = -1 / (1 - 1 / (2 * (ac1.di2 * dv2 - ac1.dv2 * di2) + ac1.dv2 + di2))
let t1 = -1 / (1 - 1 / (2 * (ac1.di1 * dv1 - ac1.dv1 * di1) + ac1.dv1 + di1))

* feedback factor, loop gain over the loaded OTA gain
let beta2 = abs(t2 / ac1.gain)
let beta1 = abs(t1 / ac1.gain1)
meas ac beta2_at find beta2 at=1e6
meas ac beta1_at find beta1 at=1e6
echo "beta_p2 = $&beta2_at"
echo "beta_p1 = $&beta1_at"

let tr = real(t2)
let ti = imag(t2)
wrdata loop1_dm_p2.dat tr ti
let tr = real(t1)
let ti = imag(t1)
wrdata loop1_dm_p1.dat tr ti

* COMMON-MODE LOOP, VOLTAGE RUN
alter idp2 acmag = 0
alter idn2 acmag = 0
alter idp1 acmag = 0
alter idn1 acmag = 0
alter vcb2 acmag = 1
alter vcb1 acmag = 1
ac dec 20 1 10g
let cv2 = v(cmcg2)
let ci2 = i(vcb2)
let cv1 = v(cmcg1)
let ci1 = i(vcb1)

* COMMON-MODE LOOP, CURRENT RUN
alter vcb2 acmag = 0
alter vcb1 acmag = 0
alter icb2 acmag = 1
alter icb1 acmag = 1
ac dec 20 1 10g
let cv2 = v(cmcg2)
let ci2 = i(vcb2)
let cv1 = v(cmcg1)
let ci1 = i(vcb1)
let t2 = -1 / (1 - 1 / (2 * (ac3.ci2 * cv2 - ac3.cv2 * ci2) + ac3.cv2 + ci2))
let t1 = -1 / (1 - 1 / (2 * (ac3.ci1 * cv1 - ac3.cv1 * ci1) + ac3.cv1 + ci1))
let tr = real(t2)
let ti = imag(t2)
wrdata loop1_cm_p2.dat tr ti
let tr = real(t1)
let ti = imag(t1)
wrdata loop1_cm_p1.dat tr ti

* INPUT NOISE, P2 CONFIGURATION
alter icb2 acmag = 0
alter icb1 acmag = 0
alter vdp2 acmag = 1
noise v(outp2, outn2) vdp2 dec 10 1 16k
let noise_uv = 1e6 * inoise_total
echo "noise_uv = $&noise_uv"

* WHITE NOISE, P2 CONFIGURATION
noise v(outp2, outn2) vdp2 lin 91 1meg 10meg
setplot previous
wrdata loop1_noise_p2.dat inoise_spectrum

* SWING, P2 CONFIGURATION
* The input is the difference of two nodes near 0.45 V at 1/A0 of the output, so
* the tolerance is tightened for its derivative. At reltol 1e-5 single points of
* vid lay up to 5.6 uV off, enough to put the half-gain point one step early.
* A dc sweep solved every point from the start, as the trim deck's did, and all
* 81 points went to gmin stepping (145,000 iterations at ss_cold). The offset is
* stepped instead through a transient, one value a second in steps of 0.25 s, so
* that Newton starts each point from the one before, and the last point on each
* value is taken as its DC point. Backward Euler is used because trapezoidal
* steps this long ring, and trtol is raised so that the truncation check does
* not cut the steps back to the circuit's settling. On the decks of the
* clean-clone run of 05a639e every point lay within 0.11 uV of the dc sweep's
* at tt, ss_hot, ss_cold and ff_cold, in 3 to 10% of its iterations.
alter vdp2 acmag = 0
option reltol=1e-6 vntol=1e-10

* HOLDS AS SHORTS
* At 1e12 H the holds would keep their currents through the transient, so they are
* cut to 1 uH, which holds the same DC node voltages at these steps.
alter lcm2 = 1u
alter lsp2 = 1u
alter lsn2 = 1u
alter lcm1 = 1u
alter lsp1 = 1u
alter lsn1 = 1u

* OFFSET STAIRCASE, -1.2 V TO 1.2 V IN 30 MV STEPS
set stairs = ( 0 -1.2 0.75 -1.2 )
let k = 1
while k < 81
  let level = (3*k - 120)/100
  let hold = k + 0.75
  set stairs = ( $stairs $&k $&level $&hold $&level )
  let k = k + 1
end
alter @voffset[pwl] = [ $stairs ]
option noopiter gminfactor=100 method=gear maxord=1 trtol=1e9
tran 0.25 80.75 0 0.25

* LAST POINT ON EVERY VALUE
let points = vector(81) * 0
let offsets = vector(81)
let inputs = vector(81)
let outputs = vector(81)
let i = 0
while i < length(time)
  let k = floor((v(offset)[i] + 1.2)/0.03 + 0.5)
  if abs(v(offset)[i] - (3*k - 120)/100) < 1e-9
    let points[k] = points[k] + 1
    let offsets[k] = v(offset)[i]
    let inputs[k] = v(gp2)[i] - v(gn2)[i]
    let outputs[k] = v(outp2)[i] - v(outn2)[i]
  end
  let i = i + 1
end

if vecmin(points) < 3
  echo "Error: a swing value has fewer than three time points, loop1_swing_p2.dat is not written"
else
  set sweep = $curplot
  setplot new
  let voffset = {$sweep}.offsets
  let vid = {$sweep}.inputs
  let vod = {$sweep}.outputs
  wrdata loop1_swing_p2.dat vid vod
end
.endc
.end
