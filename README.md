# cavsd2

cavsd2 is a self-calibrating second-order, 1-bit, fully differential
switched-capacitor delta-sigma modulator on SKY130 (sky130A) for voltage and
thermal telemetry in a power-management block. It samples a ±0.6 V
differential input at 4.096 MHz through bootstrapped switches and delivers a
bitstream whose 16 kHz band (OSR 128) is specified at 78 dB SNDR after a
one-time offset calibration, from 1.62 to 1.98 V and -40 to 110 C, at most
1 mW.

Every analog block is transistors (sky130_fd_pr devices, cap_mim_m3_1
capacitors), the whole modulator converts in ngspice, and the core of the first
integrator is drawn and extracted. A SystemVerilog real-number model of the
whole loop takes its parameters from block simulations at each corner and
gives the SNDR, and a calibration FSM on sky130_fd_sc_hd searches the offset
trim on that model with the trim transfer measured on the transistors. The
datasheet (`doc/datasheet.md`) gives every row at every corner.

## State of this release

RESULTS_STATE

Changes in this release:

- The real-number model (`model/cavsd2_model.sv`, real-number model notes in
  `doc/model.md`): two delaying integrators with the DC gain curve of each
  OTA against its output, slewing and linear settling in p2, kT/C noise of
  both sampling capacitors, OTA1's sampled white noise and its flicker noise
  (estimates from .noise), the 64-code offset table and the 1-bit DAC. The
  model bench simulates OTA1 (the loop1 deck), OTA2, a full DAC step of int1
  and the trim deck at the corner, calibrates with the FSM and converts a
  -6 dBFS tone at bin 37 of 65,536 points. The modulator bench, now a command
  bench, runs the same block simulations and the model on its half-scale
  input and prints the gap to the transistors.
- The model runs in Verilator for the 90,000-cycle tone record (8.7 s to build
  and 2.1 s to run against 39.2 s in Icarus, real-number model notes), and in
  Icarus for the 25,000-cycle calibration runs on ideal loop parameters, where
  its 0.01 s build wins.
- The calibration FSM (`rtl/cavsd2_cal.sv`, calibration notes in
  `doc/calibration.md`), its self-checking bench around the model with 121
  cases and the reset test on the RTL and the synthesised netlist
  (`measure/fsm.py`), and the stock OpenROAD flow on sky130hd with OpenSTA at
  the slow and fast Liberty and a 5% derate (`flow/run_flow.sh`).
- The trim bench's post script runs the FSM on the model with each sample's
  64-code table and prints the residual and the cycles.
- `measure/sndr.py` measures SNDR from a Hann-windowed FFT of the bitstream and
  refuses an empty or truncated stream, a tone in the wrong bin or of the
  wrong sign.
- OTA1's folded branch runs at 3/4 of its current with a second 0.4 pF load
  across the outputs, which brings its sampled noise under 11 uV at the 110 C
  crossings (the third of three recorded attempts, corner crossings notes). It
  is drawn into the core, and loop1's swing sweep runs at reltol 1e-6.
- The settle deck starts from the offset bench's preset state, six cycles
  before the step, and takes about 24 s a run.
- Two planted faults come with the new parts: ota1_narrow_cascode (a model
  figure, sndr) and cal_threshold_unscaled (the FSM, fsm_bench).
- `make layout` writes Magic's output to build/layout/magic.log.

## Block diagram

```
 vinp/vinn ─[swboot x2]─┐   cal: Cs1 input plates to vcm in p1
                        ├─ Cs1 1.6p ─┬─[OTA1 + CMFB1]─┬─ int1
 vrefp/vrefn ─[DAC]─────┘   Ci1 3.2p ─┘   ▲ trim DAC  │
                                           trim[5:0]  │
                          Cs2 0.5p ─┬─[OTA2 + CMFB2]─┬─ int2
                          Ci2 1.0p ─┘                │
                                        [comp]─[latch]─► dout, doutb
 clk ─[clkgen]─► p1 p1a p2 p2a        [dacsw]◄─┘  (DAC and cal drives)
 ibias ─[bias]─► vbp vbpc vbnc vbn
                                   dout ─► [cavsd2_cal, sky130_fd_sc_hd] ─► cal, trim[5:0], cal_done
                                   start, rst_n ─┘
```

Both integrators are delaying Boser-Wooley stages with gains of 0.5, so the
noise transfer function is (1 - z^-1)^2. In p1 int1 samples the input while
int2 samples int1; in p2 both integrate with the Cs plates on vrefp or vrefn
by the bit. The comparator fires on the rising edge of p1 and the latch holds
the bit through p2. The calibration FSM is a separate digital block that the integrator
places beside the modulator; it drives cal and the trim pins (calibration
notes).

## Results

Every row of the sign-off run at every corner, made from its
spec/values.csv by `python3 scripts/results_table.py` (generated; rows with
samples show the range of their samples). *extracted core* marks benches that
instantiate int1 and so simulate the merged extraction of the drawn core;
*schematic* marks benches of blocks that stay schematic or include a cell
alone. Rows marked not measured stand on `signoff/pending`. settle at ss_hot
reads 0.301 mV with the redesigned OTA1 and its output loads, against 0.0178
mV before, and trim_mid_step has 0.0036 of a step of margin in its worst
sample (ss_cold).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Tag |
|---|---|---|---|---|---|---|
| sndr (dB) | ≥ 78 |  |  |  |  | not measured |
| sndr_stretch (dB) | ≥ 84 |  |  |  |  | not measured |
| offset_pre (mV), 40 samples | -18 to 18 at tt, ss_cold | -1.504 to 2.195 |  | -1.554 to 2.144 |  | extracted core |
| offset_cal (mV), 40 samples | -1 to 1 at ss_hot, ss_cold |  |  |  |  | not measured |
| cal_steps (steps), 40 samples | ≤ 1 at ss_hot, ss_cold |  |  |  |  | not measured |
| cal_cycles (cycles), 40 samples | ≤ 25000 at ss_hot, ss_cold |  |  |  |  | not measured |
| settle (mV) | ≤ 1 | 0.0037 | 0.301 | 0.0056 | 0.0003 | extracted core |
| sfdr_switch (dB) | ≥ 80 | 125.6 | 119.1 | 121.3 | 115.2 | extracted core |
| pm_ota1 (deg) | ≥ 60 | 70.4 | 72.08 | 72.58 | 67.96 | schematic |
| pm_cmfb1 (deg) | ≥ 60 | 84.88 | 82.83 | 80.77 | 86.85 | schematic |
| pm_ota2 (deg) | ≥ 60 | 62.67 | 63.5 | 63.94 | 60.38 | schematic |
| pm_cmfb2 (deg) | ≥ 60 | 79.41 | 78.07 | 76.98 | 80.89 | schematic |
| power (mW) | ≤ 1 at tt | 0.7279 |  |  |  | extracted core |
| dc_error_tt (%FS) | ≤ 1 at tt | 5.633e-10 |  |  |  | extracted core |
| dc_error (%FS) | ≤ 2 | 5.633e-10 | 0.04883 | 0.03662 | 0.03662 | extracted core |
| model_agree (%FS) | ≤ 1 |  |  |  |  | not measured |
| startup (us) | ≤ 20 | 8.006 | 8.005 | 8.738 | 8.737 | extracted core |
| fsm_bench (failures) | ≤ 0 at tt |  |  |  |  | not measured |
| fsm_reset (bits) | ≤ 0 at tt |  |  |  |  | not measured |
| flow_violations (violations) | ≤ 0 at tt |  |  |  |  | not measured |
| flow_setup (ns) | ≥ 0 at tt |  |  |  |  | not measured |
| flow_hold (ns) | ≥ 0 at tt |  |  |  |  | not measured |
| cal_isolation (mV) | ≤ 0.1 at tt | 0.0056 |  |  |  | extracted core |
| trim_monotonic (mV), 40 samples | ≥ 0 at ss_hot, ss_cold |  | 0.5087 to 0.8056 | 0.3566 to 0.6858 |  | extracted core |
| trim_mid_step (steps), 40 samples | -0.5 to 0.5 at ss_hot, ss_cold |  | -0.383 to 0.3416 | -0.4964 to 0.4442 |  | extracted core |
| trim_range (mV), 40 samples | ≥ 0 at ss_hot, ss_cold |  | 23.96 to 25.9 | 20.22 to 22.28 |  | extracted core |
| sampler_tone (mV) | 508 to 562 | 534.5 | 534.6 | 534.6 | 534.5 | extracted core |
| ota1_swing (V) | ≥ 0.45 | 0.5237 | 0.4575 | 0.5373 | 0.5603 | schematic |
| ota1_noise (uV) | ≤ 11 | 9.707 | 10.16 | 7.801 | 8.989 | schematic |
| swboot_stress (V) | ≤ 1.98 | 1.8 | 1.625 | 1.655 | 1.98 | extracted core |
| swboot_ron (kOhm) | ≤ 0.5 | 0.3883 | 0.316 | 0.1448 | 0.06013 | schematic |
| tgate1_tau (ns) | ≤ 4 at ss_cold |  |  | 2.128 |  | schematic |
| nswitch1_tau (ns) | ≤ 4 at ss_cold |  |  | 0.7735 |  | schematic |
| tgate2_tau (ns) | ≤ 4 at ss_cold |  |  | 2.127 |  | schematic |
| nswitch2_tau (ns) | ≤ 4 at ss_cold |  |  | 0.5353 |  | schematic |
| clock_gap (ns) | ≥ 2 | 5.031 | 8.205 | 7.264 | 3.159 | schematic |
| clock_p2 (ns) | ≥ 110 | 115.5 | 111.5 | 112.7 | 117.9 | schematic |
| clock_advance (ns) | ≥ 0.5 | 1.733 | 2.839 | 2.255 | 1.091 | schematic |
| comp_decision (ns) | ≤ 20 | 0.4765 | 0.6737 | 1.134 | 0.3368 | schematic |
| comp_wrong (decisions) | ≤ 0 | 0 | 0 | 0 | 0 | schematic |

## Running it

Two commands do all set-up on a fresh machine (as root, so that missing
Debian packages can be installed) and need ngspice, Icarus Verilog, Verilator,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, KLayout,
the sky130A kit under `$PDK_ROOT` and `signoff` on the machine:

    bash make.sh conversion    # typical-corner conversion of a half-scale DC input, prints its figures
    bash make.sh test          # unit tests, the layout, then signoff run on both configurations, then the pending list

The conversion runs the modulator bench at tt and prints its progress every
5 us of simulated time, then the decimated value, its error, the power, the
start-up time and the model's value on the same input. CONVERSION_RUN It exits 0
only when the record was converted and measured.

`signoff` is the project's sign-off tool and must be installed. Only a run
whose last line is `SIGNOFF PASS` is signed off. While rows stand on
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Other targets: `make spectrum` (the model bench at tt alone and its output
spectrum in doc/plots/spectrum_tt.png, a few minutes), `make fsm` and `make
flow` (the calibration logic's bench and its OpenROAD flow), `make datasheet`
(the datasheet's plots from a sign-off run in build/signoff/cavsd2), `make
layout`, `make extracted` and `make layout-png` (the drawn core, its merged
extraction and its picture), `make switch-ron` (switch on-resistance at
ss_cold), `make window-check` (calibration window on the ideal loop), `bash
scripts/crossings.sh` (the corner crossings and, with `--mismatch`, the
mismatch sweeps, outside CI), and `signoff sim signoff/cavsd2.toml BENCH
--corner CORNER` for one bench at one corner.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| clk | in | CMOS, 4.096 MHz, 50% | master clock |
| vinp, vinn | in | vcm ± 0.3 V | input, ±0.6 V differential full scale |
| vrefp, vrefn | in | 1.10 V, 0.50 V | DAC references |
| vcm | in | 0.80 V | output common mode, cal short level |
| vcmi | in | 0.45 V | OTA input common mode |
| ibias | in | 10 µA into the pin | master bias |
| trim0 to trim5 | in | CMOS | offset trim code, from the calibration FSM (32 at reset) |
| cal | in | CMOS | Cs1 input plates to vcm in p1, input switches off, from the calibration FSM |
| dout, doutb | out | CMOS | bitstream, changes after clk rises, stable at clk fall |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the leaf blocks, one SPICE subcircuit each |
| levels | switches, cavsd2_int1, cavsd2_int2 and cavsd2_top, as plain subcircuits with estimated wire loads |
| layout | the Magic script of the drawn core, its PNG generator and the device merge of its extraction |
| benches | ngspice testbenches |
| measure | post scripts and bench scripts that turn records into figures, the SNDR measurement, the calibration driver |
| model | the real-number model, its testbenches and the model and modulator bench scripts |
| rtl | the calibration FSM |
| flow | the OpenROAD flow script of the FSM, its configuration, constraints and timing report |
| scripts | conversion, sign-off, results, CPU and datasheet tables, plots, crossings |
| signoff | configuration, locked limits and the pending list |
| tests | unit tests, planted faults and test inputs |
| doc | datasheet and its plots, design review, calibration and model notes, switch sweep, crossings, design failures |
