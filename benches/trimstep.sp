trimstep: OTA1 input-referred offset against the trim code

* OTA1 sits in unity-gain differential feedback at DC, so the differential output
* equals its input-referred offset to within 1/A0. cmc is held at the CMFB's
* switched-capacitor steady state, v(cmc) = outcm - vcm + vbn, because the CMFB
* capacitors carry no DC.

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
Vt0 t0src 0 0
Vt1 t1src 0 0
Vt2 t2src 0 0
Vt3 t3src 0 0
Vt4 t4src 0 0
Vt5 t5src 0 0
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
op
let high = v(vdd)
set high = "$&high"

* CODE 32
alter vt5 dc = $high
op
let os32 = 1000 * (v(gn) - v(gp))
set os32 = "$&os32"

* CODE 33
alter vt0 dc = $high
op
let os33 = 1000 * (v(gn) - v(gp))
set os33 = "$&os33"

* CODE 63
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = $high
alter vt4 dc = $high
op
let os63 = 1000 * (v(gn) - v(gp))
set os63 = "$&os63"

* CODE 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
op
let os0 = 1000 * (v(gn) - v(gp))
set os0 = "$&os0"

* offsets are kept as variables, since every op starts a new plot
let trim_step_mv = $os33 - $os32
let trim_mean_step_mv = ($os63 - $os0) / 63
let trim_range_up_mv = $os63 - $os32
let offset32_mv = $os32
echo "offset32_mv = $&offset32_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_mean_step_mv = $&trim_mean_step_mv"
echo "trim_range_up_mv = $&trim_range_up_mv"
.endc
.end
