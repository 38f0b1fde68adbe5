trimstep: OTA1 input-referred offset and trim DAC headroom against the trim code
.include $ROOT/cells/cavsd2_ota1.spice
.include $ROOT/cells/cavsd2_cmfb1.spice

* OTA1 sits in unity-gain differential feedback at DC, so the differential output
* equals its input-referred offset to within 1/A0. cmc is held at the CMFB's
* switched-capacitor steady state, v(cmc) = outcm - vcm + vbn, because the CMFB
* capacitors carry no DC. This is a design deck on one OTA1 and trim DAC of its
* own. The trim bench takes the same transfer on int1 itself.

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vvcm vcmsrc 0 0.8
Rvcm vcmsrc vcm 100
Vvcmi vcmisrc 0 0.45
Rvcmi vcmisrc vcmi 100
Iref vdd ibias 10u

* BIAS, OTA1, TRIM DAC
Xbias ibias vbp vbpc vbnc vbn vdd 0 cavsd2_bias
Xamp gp gn outp outn cmc foldp foldn vbp vbpc vbnc vdd 0 cavsd2_ota1
Xtrim t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc vdd 0 cavsd2_trimdac

* TRIM CODE
vcode code 0 32
bt0 t0src 0 v = {vdd} * (floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
bt1 t1src 0 v = {vdd} * (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bt2 t2src 0 v = {vdd} * (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bt3 t3src 0 v = {vdd} * (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bt4 t4src 0 v = {vdd} * (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bt5 t5src 0 v = {vdd} * (floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
Rt0 t0src t0 100
Rt1 t1src t1 100
Rt2 t2src t2 100
Rt3 t3src t3 100
Rt4 t4src t4 100
Rt5 t5src t5 100

* FEEDBACK AND LOAD
Ep fbp 0 vol='v(vcmi) - (v(outp) - v(outn))/2'
En fbn 0 vol='v(vcmi) + (v(outp) - v(outn))/2'
Rp fbp gp 100
Rn fbn gn 100
Ecm cmcsrc 0 vol='v(outp)/2 + v(outn)/2 - v(vcm) + v(vbn)'
Rcm cmcsrc cmc 100
Clp outp 0 1p $ stands for Ci1, CMFB1 and wiring
Cln outn 0 1p

.control
* HEADROOM AT CODE 32
op
let unit_vds_mv = 1000 * (v(vdd) - v(xtrim.src5))
let cascode_vds_mv = 1000 * (v(xtrim.src5) - v(xtrim.mid5))
echo "unit_vds_mv = $&unit_vds_mv"
echo "cascode_vds_mv = $&cascode_vds_mv"

* TRANSFER
dc vcode 0 63 1
let os = 1000 * (v(gn) - v(gp))
let trim_mean_step_mv = (os[63] - os[0]) / 63
let trim_mid_step_mv = os[32] - os[31]
let trim_range_up_mv = os[63] - os[32]
let trim_range_down_mv = os[0] - os[32]
let offset32_mv = os[32]
echo "offset32_mv = $&offset32_mv"
echo "trim_mean_step_mv = $&trim_mean_step_mv"
echo "trim_mid_step_mv = $&trim_mid_step_mv"
echo "trim_range_up_mv = $&trim_range_up_mv"
echo "trim_range_down_mv = $&trim_range_down_mv"
.endc
.end
