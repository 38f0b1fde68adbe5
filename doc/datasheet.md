# cavsd2 datasheet

cavsd2 is a second-order, 1-bit, fully differential switched-capacitor
delta-sigma modulator on SKY130 (sky130A) for voltage and thermal telemetry in
a power-management block. It samples a ±0.6 V differential input at 4.096 MHz
through bootstrapped switches and delivers a bitstream whose 16 kHz band (OSR
128) reaches 78 dB SNDR at -6 dBFS after a one-time offset calibration, from
1.62 to 1.98 V and -40 to 110 C, within 1 mW.

The macro has two parts. The analog modulator (cavsd2_top) is transistor level
on sky130_fd_pr devices with cap_mim_m3_1 capacitors, and its first
integrator is drawn. The calibration logic (cavsd2_cal) is synthesisable
SystemVerilog for sky130_fd_sc_hd. The integrator places both and connects
dout to the logic and the logic's cal and trim[5:0] to the modulator.

## Function

Both integrators are delaying Boser-Wooley stages with gains of 0.5, so the
noise transfer function is (1 - z^-1)^2. In p1 (clk high) the first
integrator samples the input while the second samples the first; in p2 both
integrate, with the sampling capacitors' input plates on vrefp or vrefn by the
bit. The comparator decides on the rising edge of clk, and dout holds the bit
from just after that edge until the next one. A one on dout means the input
exceeded the feedback, so the mean of the ±1 stream is vin / 0.6 V. A sinc2 or
higher-order decimator by 128 follows outside the macro.

Calibration runs once after power-up. A start pulse to cavsd2_cal holds cal
high, which replaces the input by vcm on the first integrator's sampling
capacitors while the loop runs on, and the logic searches trim[5:0] by six
successive-approximation steps, each weighting 4096 bits by a symmetric
triangle. cal_done rises 24,800 clock cycles (6.05 ms) after the start, with
the code held and cal low. Until then the output is not the input's. The
calibration notes give the sequence, and the real-number model notes give the
model that the calibration and SNDR figures come from.

## Pins

| Pin | Block | Direction | Level | Function |
|---|---|---|---|---|
| vdd, vss | modulator | supply | 1.62 to 1.98 V | single supply |
| clk | both | in | CMOS, 4.096 MHz, 50% | master clock |
| vinp, vinn | modulator | in | vcm ± 0.3 V | input, ±0.6 V differential full scale |
| vrefp, vrefn | modulator | in | 1.10 V, 0.50 V | DAC references |
| vcm | modulator | in | 0.80 V | output common mode, cal short level |
| vcmi | modulator | in | 0.45 V | OTA input common mode |
| ibias | modulator | in | 10 µA into the pin | master bias |
| trim0 to trim5 | modulator | in | CMOS | offset trim code, from cavsd2_cal |
| cal | modulator | in | CMOS | input replaced by vcm in p1, from cavsd2_cal |
| dout, doutb | modulator | out | CMOS | bitstream, changes after clk rises, stable at clk fall |
| rst_n | cavsd2_cal | in | CMOS | asynchronous reset, active low: trim 32, cal and cal_done low |
| start | cavsd2_cal | in | CMOS, sampled on clk rise | starts a search when idle or done |
| cal_done | cavsd2_cal | out | CMOS | high from the end of a search to the next start |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 110 | C |
| Clock frequency, 50% duty | | 4.096 | | MHz |
| Differential input | -0.6 | | 0.6 | V |
| Input common mode | | 0.80 | | V |
| vrefp, vrefn | | 1.10, 0.50 | | V |
| vcm, vcmi | | 0.80, 0.45 | | V |
| ibias, into the pin | | 10 | | µA |
| Source impedance of vinp, vinn, vrefp, vrefn, vcm and vcmi, each pin | | | 50 | Ω |

## Electrical characteristics

Every row of the specification, and the project's own rows, at each corner
that the row is judged at, from the sign-off run: one clean-clone `bash
.ci/run` of commit 13e26ea on 8 cores, beside the shared folder with an empty
HOME, which read SIGNOFF PASS for both the modulator's and the drawn core's
configurations. The table is made by
`python3 scripts/datasheet_table.py "sign-off run of 13e26ea"
build/signoff/cavsd2` from that run's spec/values.csv (generated). A single
run gives the typical figure; rows over mismatch samples give the lowest and
highest of their 40 samples. The margin is the worst distance inside the
limit, in the row's unit; a negative margin misses it. The corners are tt
(typical devices, 27 C, 1.8 V), ss_hot (slow devices, high resistors and
capacitors, 110 C, 1.62 V), ss_cold (the same at -40 C) and ff_cold (fast
devices, low resistors and capacitors, -40 C, 1.98 V). The specification
states power at tt alone, offset before trim at tt and ss_cold, and the trim
and calibration rows at the slow corners. The figures hold with each of vinp,
vinn, vrefp, vrefn, vcm and vcmi driven through 50 Ω and no decoupling
capacitor, as the settle, settle_macro and modulator benches drive them.

Both settle rows use the same step: a full DAC step against a full-scale input
of the opposite sign (0.6 V on int1), read 100 ns after p2 rises through
vdd/2. settle measures int1 with the bench's own clock gate and DAC drive,
against its value 1.65 us after the step. settle_macro measures int1 inside
cavsd2_top with the macro's wire loads, the bit set ahead of the comparator
by holding int2's outputs apart, against its mean 0.9 to 1.0 us after the
step, and takes the larger error of a falling and a rising step.

Sources: *extracted* is a bench that simulates the merged extraction of the
drawn first-integrator core with the other blocks as schematics; *schematic* a
bench of blocks that are not drawn; *model* the real-number model, with
parameters from block simulations at the same corner in the same run (the
noise in it is an estimate from .noise, since ngspice has no periodic noise
analysis); *extracted + model* the calibration FSM run on the model with each
sample's 64-code trim table measured on the extracted core; *RTL and netlist*
the reset test of the FSM in Icarus; *routed layout* the FSM's stock OpenROAD
flow on sky130hd with OpenSTA at the slow and fast Liberty and a 5% derate.

sndr_stretch is the specification's stretch goal, which gates nothing; the
model reads 1.51 to 3.29 dB under it. Quantization and kT/C noise alone allow
about 82 dB at -6 dBFS.

| Parameter | Corner | Min | Typ | Max | Limit | Margin | Source | Run |
|---|---|---|---|---|---|---|---|---|
| sndr (dB) | tt | | 82.05 | | ≥ 78 | 4.05 | model | sign-off run of 13e26ea |
| sndr (dB) | ss_hot | | 80.71 | | ≥ 78 | 2.71 | model | sign-off run of 13e26ea |
| sndr (dB) | ss_cold | | 82.49 | | ≥ 78 | 4.49 | model | sign-off run of 13e26ea |
| sndr (dB) | ff_cold | | 81.84 | | ≥ 78 | 3.84 | model | sign-off run of 13e26ea |
| sndr_stretch (dB), stretch | tt | | 82.05 | | ≥ 84 | -1.95 | model | sign-off run of 13e26ea |
| sndr_stretch (dB), stretch | ss_hot | | 80.71 | | ≥ 84 | -3.29 | model | sign-off run of 13e26ea |
| sndr_stretch (dB), stretch | ss_cold | | 82.49 | | ≥ 84 | -1.51 | model | sign-off run of 13e26ea |
| sndr_stretch (dB), stretch | ff_cold | | 81.84 | | ≥ 84 | -2.16 | model | sign-off run of 13e26ea |
| offset_pre (mV) | tt | -1.733 | | 1.842 | -18 to 18 at tt, ss_cold | 16.16 | extracted | sign-off run of 13e26ea |
| offset_pre (mV) | ss_cold | -1.768 | | 1.81 | -18 to 18 at tt, ss_cold | 16.19 | extracted | sign-off run of 13e26ea |
| offset_cal (mV) | ss_hot | -0.3598 | | 0.3777 | -1 to 1 at ss_hot, ss_cold | 0.6223 | extracted + model | sign-off run of 13e26ea |
| offset_cal (mV) | ss_cold | -0.2775 | | 0.3753 | -1 to 1 at ss_hot, ss_cold | 0.6247 | extracted + model | sign-off run of 13e26ea |
| cal_steps (steps) | ss_hot | 0.0044 | | 0.5084 | ≤ 1 at ss_hot, ss_cold | 0.4916 | extracted + model | sign-off run of 13e26ea |
| cal_steps (steps) | ss_cold | 0.0027 | | 0.5737 | ≤ 1 at ss_hot, ss_cold | 0.4263 | extracted + model | sign-off run of 13e26ea |
| cal_cycles (cycles) | ss_hot | 24800 | | 24800 | ≤ 25000 at ss_hot, ss_cold | 200 | extracted + model | sign-off run of 13e26ea |
| cal_cycles (cycles) | ss_cold | 24800 | | 24800 | ≤ 25000 at ss_hot, ss_cold | 200 | extracted + model | sign-off run of 13e26ea |
| settle (mV) | tt | | 0.0389 | | ≤ 1 | 0.9611 | extracted | sign-off run of 13e26ea |
| settle (mV) | ss_hot | | 0.2584 | | ≤ 1 | 0.7416 | extracted | sign-off run of 13e26ea |
| settle (mV) | ss_cold | | 0.0453 | | ≤ 1 | 0.9547 | extracted | sign-off run of 13e26ea |
| settle (mV) | ff_cold | | 0.0002 | | ≤ 1 | 0.9998 | extracted | sign-off run of 13e26ea |
| sfdr_switch (dB) | tt | | 125.6 | | ≥ 80 | 45.56 | extracted | sign-off run of 13e26ea |
| sfdr_switch (dB) | ss_hot | | 119.1 | | ≥ 80 | 39.07 | extracted | sign-off run of 13e26ea |
| sfdr_switch (dB) | ss_cold | | 121.4 | | ≥ 80 | 41.4 | extracted | sign-off run of 13e26ea |
| sfdr_switch (dB) | ff_cold | | 114.8 | | ≥ 80 | 34.8 | extracted | sign-off run of 13e26ea |
| pm_ota1 (deg) | tt | | 69.31 | | ≥ 60 | 9.31 | schematic | sign-off run of 13e26ea |
| pm_ota1 (deg) | ss_hot | | 70.89 | | ≥ 60 | 10.89 | schematic | sign-off run of 13e26ea |
| pm_ota1 (deg) | ss_cold | | 71.09 | | ≥ 60 | 11.09 | schematic | sign-off run of 13e26ea |
| pm_ota1 (deg) | ff_cold | | 66.77 | | ≥ 60 | 6.77 | schematic | sign-off run of 13e26ea |
| pm_cmfb1 (deg) | tt | | 82.41 | | ≥ 60 | 22.41 | schematic | sign-off run of 13e26ea |
| pm_cmfb1 (deg) | ss_hot | | 80.66 | | ≥ 60 | 20.66 | schematic | sign-off run of 13e26ea |
| pm_cmfb1 (deg) | ss_cold | | 78.26 | | ≥ 60 | 18.26 | schematic | sign-off run of 13e26ea |
| pm_cmfb1 (deg) | ff_cold | | 83.98 | | ≥ 60 | 23.98 | schematic | sign-off run of 13e26ea |
| pm_ota2 (deg) | tt | | 62.67 | | ≥ 60 | 2.67 | schematic | sign-off run of 13e26ea |
| pm_ota2 (deg) | ss_hot | | 63.5 | | ≥ 60 | 3.5 | schematic | sign-off run of 13e26ea |
| pm_ota2 (deg) | ss_cold | | 63.94 | | ≥ 60 | 3.94 | schematic | sign-off run of 13e26ea |
| pm_ota2 (deg) | ff_cold | | 60.38 | | ≥ 60 | 0.38 | schematic | sign-off run of 13e26ea |
| pm_cmfb2 (deg) | tt | | 79.41 | | ≥ 60 | 19.41 | schematic | sign-off run of 13e26ea |
| pm_cmfb2 (deg) | ss_hot | | 78.07 | | ≥ 60 | 18.07 | schematic | sign-off run of 13e26ea |
| pm_cmfb2 (deg) | ss_cold | | 76.98 | | ≥ 60 | 16.98 | schematic | sign-off run of 13e26ea |
| pm_cmfb2 (deg) | ff_cold | | 80.89 | | ≥ 60 | 20.89 | schematic | sign-off run of 13e26ea |
| power (mW) | tt | | 0.7029 | | ≤ 1 at tt | 0.2971 | extracted | sign-off run of 13e26ea |
| dc_error_tt (%FS) | tt | | 3.796e-10 | | ≤ 1 at tt | 1 | extracted | sign-off run of 13e26ea |
| dc_error (%FS) | tt | | 3.796e-10 | | ≤ 2 | 2 | extracted | sign-off run of 13e26ea |
| dc_error (%FS) | ss_hot | | 0.03662 | | ≤ 2 | 1.963 | extracted | sign-off run of 13e26ea |
| dc_error (%FS) | ss_cold | | 0.03662 | | ≤ 2 | 1.963 | extracted | sign-off run of 13e26ea |
| dc_error (%FS) | ff_cold | | 0.03662 | | ≤ 2 | 1.963 | extracted | sign-off run of 13e26ea |
| model_agree (%FS) | tt | | 0.04883 | | ≤ 1 | 0.9512 | extracted vs model | sign-off run of 13e26ea |
| model_agree (%FS) | ss_hot | | 0 | | ≤ 1 | 1 | extracted vs model | sign-off run of 13e26ea |
| model_agree (%FS) | ss_cold | | 0 | | ≤ 1 | 1 | extracted vs model | sign-off run of 13e26ea |
| model_agree (%FS) | ff_cold | | 0.01221 | | ≤ 1 | 0.9878 | extracted vs model | sign-off run of 13e26ea |
| startup (us) | tt | | 8.738 | | ≤ 20 | 11.26 | extracted | sign-off run of 13e26ea |
| startup (us) | ss_hot | | 8.493 | | ≤ 20 | 11.51 | extracted | sign-off run of 13e26ea |
| startup (us) | ss_cold | | 9.47 | | ≤ 20 | 10.53 | extracted | sign-off run of 13e26ea |
| startup (us) | ff_cold | | 8.982 | | ≤ 20 | 11.02 | extracted | sign-off run of 13e26ea |
| fsm_bench (failures) | logic, one corner | | 0 | | ≤ 0 at tt | 0 | model | sign-off run of 13e26ea |
| fsm_reset (bits) | logic, one corner | | 0 | | ≤ 0 at tt | 0 | RTL and netlist | sign-off run of 13e26ea |
| flow_violations (violations) | ss 100 C 1.60 V and ff -40 C 1.95 V Liberty | | 0 | | ≤ 0 at tt | 0 | routed layout | sign-off run of 13e26ea |
| flow_setup (ns) | ss 100 C 1.60 V and ff -40 C 1.95 V Liberty | | 71.7 | | ≥ 0 at tt | 71.7 | routed layout | sign-off run of 13e26ea |
| flow_hold (ns) | ss 100 C 1.60 V and ff -40 C 1.95 V Liberty | | 0.2294 | | ≥ 0 at tt | 0.2294 | routed layout | sign-off run of 13e26ea |
| settle_macro (mV) | tt | | 0.0401 | | ≤ 1 | 0.9599 | extracted | sign-off run of 13e26ea |
| settle_macro (mV) | ss_hot | | 0.3295 | | ≤ 1 | 0.6705 | extracted | sign-off run of 13e26ea |
| settle_macro (mV) | ss_cold | | 0.0408 | | ≤ 1 | 0.9592 | extracted | sign-off run of 13e26ea |
| settle_macro (mV) | ff_cold | | 0.0015 | | ≤ 1 | 0.9985 | extracted | sign-off run of 13e26ea |
| cal_isolation (mV) | tt | | 0.0055 | | ≤ 0.1 at tt | 0.0945 | extracted | sign-off run of 13e26ea |
| trim_monotonic (mV) | ss_hot | 0.5983 | | 0.7323 | ≥ 0 at ss_hot, ss_cold | 0.5983 | extracted | sign-off run of 13e26ea |
| trim_monotonic (mV) | ss_cold | 0.4865 | | 0.6407 | ≥ 0 at ss_hot, ss_cold | 0.4865 | extracted | sign-off run of 13e26ea |
| trim_mid_step (steps) | ss_hot | -0.198 | | 0.1348 | -0.5 to 0.5 at ss_hot, ss_cold | 0.302 | extracted | sign-off run of 13e26ea |
| trim_mid_step (steps) | ss_cold | -0.2589 | | 0.1765 | -0.5 to 0.5 at ss_hot, ss_cold | 0.2411 | extracted | sign-off run of 13e26ea |
| trim_range (mV) | ss_hot | 21.21 | | 23.5 | ≥ 0 at ss_hot, ss_cold | 21.21 | extracted | sign-off run of 13e26ea |
| trim_range (mV) | ss_cold | 18.37 | | 20.65 | ≥ 0 at ss_hot, ss_cold | 18.37 | extracted | sign-off run of 13e26ea |
| sampler_tone (mV) | tt | | 534.5 | | 508 to 562 | 26.54 | extracted | sign-off run of 13e26ea |
| sampler_tone (mV) | ss_hot | | 534.6 | | 508 to 562 | 26.58 | extracted | sign-off run of 13e26ea |
| sampler_tone (mV) | ss_cold | | 534.6 | | 508 to 562 | 26.61 | extracted | sign-off run of 13e26ea |
| sampler_tone (mV) | ff_cold | | 534.5 | | 508 to 562 | 26.5 | extracted | sign-off run of 13e26ea |
| ota1_swing (V) | tt | | 0.5214 | | ≥ 0.45 | 0.0714 | schematic | sign-off run of 13e26ea |
| ota1_swing (V) | ss_hot | | 0.4589 | | ≥ 0.45 | 0.0089 | schematic | sign-off run of 13e26ea |
| ota1_swing (V) | ss_cold | | 0.5387 | | ≥ 0.45 | 0.0887 | schematic | sign-off run of 13e26ea |
| ota1_swing (V) | ff_cold | | 0.5584 | | ≥ 0.45 | 0.1084 | schematic | sign-off run of 13e26ea |
| ota1_noise (uV) | tt | | 8.483 | | ≤ 11 | 2.517 | schematic | sign-off run of 13e26ea |
| ota1_noise (uV) | ss_hot | | 8.866 | | ≤ 11 | 2.134 | schematic | sign-off run of 13e26ea |
| ota1_noise (uV) | ss_cold | | 6.794 | | ≤ 11 | 4.206 | schematic | sign-off run of 13e26ea |
| ota1_noise (uV) | ff_cold | | 7.872 | | ≤ 11 | 3.128 | schematic | sign-off run of 13e26ea |
| swboot_stress (V) | tt | | 1.8 | | ≤ 1.98 | 0.18 | extracted | sign-off run of 13e26ea |
| swboot_stress (V) | ss_hot | | 1.625 | | ≤ 1.98 | 0.3552 | extracted | sign-off run of 13e26ea |
| swboot_stress (V) | ss_cold | | 1.655 | | ≤ 1.98 | 0.3248 | extracted | sign-off run of 13e26ea |
| swboot_stress (V) | ff_cold | | 1.98 | | ≤ 1.98 | 0 | extracted | sign-off run of 13e26ea |
| swboot_ron (kOhm) | tt | | 0.3883 | | ≤ 0.5 | 0.1117 | schematic | sign-off run of 13e26ea |
| swboot_ron (kOhm) | ss_hot | | 0.316 | | ≤ 0.5 | 0.184 | schematic | sign-off run of 13e26ea |
| swboot_ron (kOhm) | ss_cold | | 0.1448 | | ≤ 0.5 | 0.3552 | schematic | sign-off run of 13e26ea |
| swboot_ron (kOhm) | ff_cold | | 0.06013 | | ≤ 0.5 | 0.4399 | schematic | sign-off run of 13e26ea |
| tgate1_tau (ns) | ss_cold | | 2.128 | | ≤ 4 at ss_cold | 1.872 | schematic | sign-off run of 13e26ea |
| nswitch1_tau (ns) | ss_cold | | 0.7735 | | ≤ 4 at ss_cold | 3.226 | schematic | sign-off run of 13e26ea |
| tgate2_tau (ns) | ss_cold | | 2.127 | | ≤ 4 at ss_cold | 1.873 | schematic | sign-off run of 13e26ea |
| nswitch2_tau (ns) | ss_cold | | 0.5353 | | ≤ 4 at ss_cold | 3.465 | schematic | sign-off run of 13e26ea |
| clock_gap (ns) | tt | | 5.031 | | ≥ 2 | 3.031 | schematic | sign-off run of 13e26ea |
| clock_gap (ns) | ss_hot | | 8.205 | | ≥ 2 | 6.205 | schematic | sign-off run of 13e26ea |
| clock_gap (ns) | ss_cold | | 7.264 | | ≥ 2 | 5.264 | schematic | sign-off run of 13e26ea |
| clock_gap (ns) | ff_cold | | 3.159 | | ≥ 2 | 1.159 | schematic | sign-off run of 13e26ea |
| clock_p2 (ns) | tt | | 115.5 | | ≥ 110 | 5.504 | schematic | sign-off run of 13e26ea |
| clock_p2 (ns) | ss_hot | | 111.5 | | ≥ 110 | 1.532 | schematic | sign-off run of 13e26ea |
| clock_p2 (ns) | ss_cold | | 112.7 | | ≥ 110 | 2.679 | schematic | sign-off run of 13e26ea |
| clock_p2 (ns) | ff_cold | | 117.9 | | ≥ 110 | 7.898 | schematic | sign-off run of 13e26ea |
| clock_advance (ns) | tt | | 1.733 | | ≥ 0.5 | 1.233 | schematic | sign-off run of 13e26ea |
| clock_advance (ns) | ss_hot | | 2.839 | | ≥ 0.5 | 2.339 | schematic | sign-off run of 13e26ea |
| clock_advance (ns) | ss_cold | | 2.255 | | ≥ 0.5 | 1.755 | schematic | sign-off run of 13e26ea |
| clock_advance (ns) | ff_cold | | 1.091 | | ≥ 0.5 | 0.5915 | schematic | sign-off run of 13e26ea |
| comp_decision (ns) | tt | | 0.4765 | | ≤ 20 | 19.52 | schematic | sign-off run of 13e26ea |
| comp_decision (ns) | ss_hot | | 0.6737 | | ≤ 20 | 19.33 | schematic | sign-off run of 13e26ea |
| comp_decision (ns) | ss_cold | | 1.134 | | ≤ 20 | 18.87 | schematic | sign-off run of 13e26ea |
| comp_decision (ns) | ff_cold | | 0.3368 | | ≤ 20 | 19.66 | schematic | sign-off run of 13e26ea |
| comp_wrong (decisions) | tt | | 0 | | ≤ 0 | 0 | schematic | sign-off run of 13e26ea |
| comp_wrong (decisions) | ss_hot | | 0 | | ≤ 0 | 0 | schematic | sign-off run of 13e26ea |
| comp_wrong (decisions) | ss_cold | | 0 | | ≤ 0 | 0 | schematic | sign-off run of 13e26ea |
| comp_wrong (decisions) | ff_cold | | 0 | | ≤ 0 | 0 | schematic | sign-off run of 13e26ea |

The drawn core's own configuration (the extracted core with wire resistance
left out, DRC and LVS clean, 110,996 um2) judges settle on the core alone: in
the same sign-off run it reads 0.0371, 0.268 and 0.0004 mV at tt, ss_hot and
ff_cold against 1 mV (extracted).

## Plots

Made by `make datasheet` (`python3 scripts/plots.py build/signoff/cavsd2
doc/plots`) from the run folders of the sign-off run of commit 13e26ea; the
layout picture is `make layout-png`.

![Model output spectrum at tt](plots/spectrum_tt.png)

The model's output at tt: a -6 dBFS tone at bin 37 of a 65,536-point record
after calibration, Hann window. SNDR 82.05 dB in the 16 kHz band.

![Model output spectrum at the corner of lowest SNDR](plots/spectrum_lowest.png)

The same at ss_hot, the corner of lowest SNDR (80.71 dB).

![Offsets before and after calibration](plots/offsets.png)

Input offset of the 40 mismatch samples at ss_hot and ss_cold, at code 32
before calibration (extracted core) and at the code that the calibration FSM
found on the model with each sample's trim table.

![int1 settling after a full DAC step](plots/settle.png)

int1's output after a full DAC step against a full-scale input of the opposite
sign (0.6 V on int1), on the extracted core at the four corners, and its
distance from the final value; the settle row reads it 100 ns after p2 rises.

![Sampler output spectrum](plots/sampler.png)

Spectrum of the bootstrapped input sampler on the extracted core at tt. The
bench's sfdr_switch reads 125.56 dB, and the plot's own FFT of the same 257
samples 125.6 dB.

![Layout of the first integrator's core](plots/int1core_layout.png)

The drawn core of the first integrator: OTA1, CMFB1, the bootstrapped
switches, the switch array and the capacitor array (110,996 um2).

