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

The *sign-off run* is one `bash .ci/run` on a clean clone of commit 13e26ea
beside the shared folder, with an empty HOME, on 8 cores. Both configurations
read SIGNOFF PASS: the modulator's (40 of 40 rows, the lock compared, all four
of its planted faults caught) and the drawn core's (DRC, LVS, extraction, its
rows and its layout fault). Every figure in this README and in the datasheet
comes from that run unless it names another. It took 1279 s and 126.3
CPU-minutes, inside the CI budget of 30 minutes and 150 CPU-minutes on 8
cores. The clean-clone run of d3c70c4, which printed the same figures and whose
benches differ only in settle_macro's check of its steps, took 1504 s and
152.3 CPU-minutes, and earlier runs of the same benches less settle_macro took
154.2 (3ab5853) and 164.9 CPU-minutes (756a51b). The CPU time of the same work
moves by up to 26 CPU-minutes from run to run on this machine, so the
budget's CPU time is not assured and ci_budget stands on `signoff/pending`.

The model's SNDR from one record changes by up to 1.5 dB when a block
parameter moves by 1 nV of offset or 0.01% of gain, so each sndr figure
carries that spread (design failures notes). A longer step limit for the
modulator's transient saved 21 to 28% of its longest run but moved the common
modes by 1.7 to 8.0 mV, so it is not used.

The specification's rows are all met. Beside ci_budget, `signoff/pending` holds
the stretch row sndr_stretch (84 dB on the model), which gates nothing; the model
reads 80.71 to 82.49 dB over the corners, and quantization and kT/C noise alone
allow about 82 dB at -6 dBFS.

Changes in this release:

- OTA1's tail (110 uA) and folded branch carry 1.1 times their former current
  at the same densities, with every capacitor as before, so int1 is within
  0.33 mV of its final value 100 ns after a full DAC step at ss_hot inside the
  macro, and within 0.26 mV on the settle deck. The trim DAC's unit is
  5.2/11.2 in place of 4.64/11.2, which keeps the trim step at about 0.74 mV
  at ss_hot against the pair's 9% more gm. The drawn core carries the new
  sizes, and power at tt is 0.70 mW.
- The settle_macro bench (`benches/settle_macro.sp`) measures int1 inside
  cavsd2_top as it ships, with its wire loads and the extracted core, after a
  full DAC step each way, and gives the row settle_macro at every corner. It
  sets the bit by holding int2's outputs apart through 1 kohm, so the macro's
  own comparator, latch and DAC drive carry it.
- The datasheet says which step both settle rows use.
- loop1 and the settle deck were run again at the corner crossings on the new
  OTA1 (corner crossings notes).

The previous release added:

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
- OTA1's folded branch ran at 3/4 of its current with a second 0.4 pF load
  across the outputs, which brought its sampled noise under 11 uV at the 110 C
  crossings (the third of three recorded attempts, corner crossings notes). It
  is drawn into the core, and loop1's swing sweep runs at reltol 1e-6.
- The settle deck starts from the offset bench's preset state, six cycles
  before the step, and took 12 to 23 s a run in the clean-clone run of 6889abb.
- Two planted faults come with the new parts: ota1_narrow_cascode (a model
  figure, sndr) and cal_threshold_unscaled (the FSM, fsm_bench).
- `make layout` writes Magic's output to build/layout/magic.log.
- The trim DAC's unit sources were 52 um2 in place of 9.8 um2, which halved the
  spread of the mid-code step over the 40 samples (design failures notes).
- The model bench runs OTA1's deck beside its other three block simulations,
  and the modulator bench runs its block simulations beside the transistor
  transient, two single-threaded ngspice runs at a time; their copy of the
  trim deck lowers gmin by 10 a step for its operating points at ff_cold. The
  modulator bench's model runs at code 32, so its copy of the trim deck runs
  the drift transient alone, and the model stops on a trim code that a given
  offset table lacks.
- The trim deck takes its 64 codes from a transient of 0.25 s backward-Euler
  steps, each code solved from the one before, in about a quarter of the
  iterations of the dc sweep, which solved every code from the start by gmin
  stepping; the offsets agree within 18 nV (design failures notes). The drift
  transients of the offset and trim decks run at a 6 ns step limit in place
  of 2 ns; over the 160 samples of the sign-off run of 3ab5853 the offsets
  moved by a median of 0.6 uV and at most 16.2 uV, against limits of 1 mV and
  more. The swing sweeps of loop1 and of the model's OTA2 deck step the same way, in 3 to 10%
  of the iterations, with the same swing and A0.
- `scripts/signoff.sh` gives the modulator's configuration half as many run
  slots again as cores, and the modulator bench raises its own priority, so
  that its four transients, which signoff starts behind most other runs, keep a
  core each. The drawn core's configuration runs beside it at lower priority;
  `.ci/run` prints the CPU time of all that it ran.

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
samples show the range of their samples). *extracted* marks benches that
instantiate int1 and so simulate the merged extraction of the drawn core;
*schematic* marks benches of blocks that stay schematic or include a cell
alone; *model* marks the real-number model with parameters from the block
simulations of the same corner in the same run, *extracted + model* the
calibration search on the model with each sample's 64-code trim table from
the extracted core, and *routed layout* the FSM's OpenROAD flow. The
smallest margins are ota1_swing at ss_hot (0.4589 V against 0.45 V) and
pm_ota2 at ff_cold (60.38 degrees against 60).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Tag |
|---|---|---|---|---|---|---|
| sndr (dB) | ≥ 78 | 82.05 | 80.71 | 82.49 | 81.84 | model |
| sndr_stretch (dB) | ≥ 84 | 82.05 | 80.71 | 82.49 | 81.84 | model |
| offset_pre (mV), 40 samples | -18 to 18 at tt, ss_cold | -1.733 to 1.842 |  | -1.768 to 1.81 |  | extracted |
| offset_cal (mV), 40 samples | -1 to 1 at ss_hot, ss_cold |  | -0.3598 to 0.3777 | -0.2775 to 0.3753 |  | extracted + model |
| cal_steps (steps), 40 samples | ≤ 1 at ss_hot, ss_cold |  | 0.0044 to 0.5084 | 0.0027 to 0.5737 |  | extracted + model |
| cal_cycles (cycles), 40 samples | ≤ 25000 at ss_hot, ss_cold |  | 24800 to 24800 | 24800 to 24800 |  | extracted + model |
| settle (mV) | ≤ 1 | 0.0389 | 0.2584 | 0.0453 | 0.0002 | extracted |
| sfdr_switch (dB) | ≥ 80 | 125.6 | 119.1 | 121.4 | 114.8 | extracted |
| pm_ota1 (deg) | ≥ 60 | 69.31 | 70.89 | 71.09 | 66.77 | schematic |
| pm_cmfb1 (deg) | ≥ 60 | 82.41 | 80.66 | 78.26 | 83.98 | schematic |
| pm_ota2 (deg) | ≥ 60 | 62.67 | 63.5 | 63.94 | 60.38 | schematic |
| pm_cmfb2 (deg) | ≥ 60 | 79.41 | 78.07 | 76.98 | 80.89 | schematic |
| power (mW) | ≤ 1 at tt | 0.7029 |  |  |  | extracted |
| dc_error_tt (%FS) | ≤ 1 at tt | 3.796e-10 |  |  |  | extracted |
| dc_error (%FS) | ≤ 2 | 3.796e-10 | 0.03662 | 0.03662 | 0.03662 | extracted |
| model_agree (%FS) | ≤ 1 | 0.04883 | 0 | 0 | 0.01221 | extracted vs model |
| startup (us) | ≤ 20 | 8.738 | 8.493 | 9.47 | 8.982 | extracted |
| fsm_bench (failures) | ≤ 0 at tt | 0 |  |  |  | model |
| fsm_reset (bits) | ≤ 0 at tt | 0 |  |  |  | RTL and netlist |
| flow_violations (violations) | ≤ 0 at tt | 0 |  |  |  | routed layout |
| flow_setup (ns) | ≥ 0 at tt | 71.7 |  |  |  | routed layout |
| flow_hold (ns) | ≥ 0 at tt | 0.2294 |  |  |  | routed layout |
| settle_macro (mV) | ≤ 1 | 0.0401 | 0.3295 | 0.0408 | 0.0015 | extracted |
| cal_isolation (mV) | ≤ 0.1 at tt | 0.0055 |  |  |  | extracted |
| trim_monotonic (mV), 40 samples | ≥ 0 at ss_hot, ss_cold |  | 0.5983 to 0.7323 | 0.4865 to 0.6407 |  | extracted |
| trim_mid_step (steps), 40 samples | -0.5 to 0.5 at ss_hot, ss_cold |  | -0.198 to 0.1348 | -0.2589 to 0.1765 |  | extracted |
| trim_range (mV), 40 samples | ≥ 0 at ss_hot, ss_cold |  | 21.21 to 23.5 | 18.37 to 20.65 |  | extracted |
| sampler_tone (mV) | 508 to 562 | 534.5 | 534.6 | 534.6 | 534.5 | extracted |
| ota1_swing (V) | ≥ 0.45 | 0.5214 | 0.4589 | 0.5387 | 0.5584 | schematic |
| ota1_noise (uV) | ≤ 11 | 8.483 | 8.866 | 6.794 | 7.872 | schematic |
| swboot_stress (V) | ≤ 1.98 | 1.8 | 1.625 | 1.655 | 1.98 | extracted |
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

CPU time by bench of the sign-off run (commit 13e26ea), made from its
run folders by `python3 scripts/cpu_table.py build/signoff/cavsd2` and `...
build/signoff/cavsd2_int1` (generated). A run's seconds are its wall time beside
the other runs, or, for the model and modulator benches, which run two ngspice
processes at a time, and the flow, which runs its tools on two cores, the CPU
time of their processes (cpu_seconds in the run's log). With 12 run slots on 8
cores and the modulator runs ahead of the rest, a deck's span is longer than
its CPU time (settle_macro took 92 to 200 s alone at one corner against 186 to
274 s here), and the drawn core's configuration runs at lower priority, so its
settle runs' spans are longer still. The table is therefore an upper bound;
`.ci/run` printed 126.3 CPU-minutes for the whole run, pytest, the layout and
its extraction included, and 1279 s of wall time.

| Configuration | Bench | Runs | Seconds a run | Slowest run | CPU minutes |
|---|---|---|---|---|---|
| cavsd2 | modulator | 4 | 618 to 898 | ff_cold | 46.5 |
| cavsd2 | sampler | 4 | 516 to 551 | ff_cold | 35.7 |
| cavsd2 | trim | 80 | 14 to 21 | ss_cold_sample_18 | 22.7 |
| cavsd2 | offset | 80 | 8 to 20 | tt_sample_3 | 17.6 |
| cavsd2 | settle_macro | 4 | 186 to 274 | ff_cold | 14.8 |
| cavsd2 | comp | 4 | 83 to 93 | tt | 5.8 |
| cavsd2 | model | 4 | 53 to 106 | ff_cold | 4.6 |
| cavsd2 | fsm | 1 | 257 to 257 | tt | 4.3 |
| cavsd2 | flow | 1 | 216 to 216 | tt | 3.6 |
| cavsd2 | settle | 4 | 21 to 88 | ff_cold | 2.5 |
| cavsd2 | loop1 | 4 | 20 to 62 | ss_cold | 2.4 |
| cavsd2 | clkgen | 4 | 32 to 37 | tt | 2.3 |
| cavsd2 | switch_ron | 4 | 15 to 19 | ff_cold | 1.2 |
| cavsd2 | isolation | 1 | 39 to 39 | tt | 0.7 |
| cavsd2 | loop2 | 4 | 1 to 2 | ff_cold | 0.1 |
| cavsd2 | model (fault reruns) | 4 | 46 to 88 | ota1_narrow_cascode ff_cold | 3.9 |
| cavsd2 | fsm (fault reruns) | 1 | 109 to 109 | cal_threshold_unscaled tt | 1.8 |
| cavsd2 | loop1 (fault reruns) | 4 | 12 to 16 | ota1_long_cascode ss_cold | 0.9 |
| cavsd2 | isolation (fault reruns) | 1 | 19 to 19 | swboot_ignores_cal tt | 0.3 |
| cavsd2 | total | | | | 171.7 |
| cavsd2_int1 | settle | 3 | 92 to 706 | tt | 24.6 |
| cavsd2_int1 | total | | | | 24.6 |

## Running it

Two commands do all set-up on a fresh machine (as root, so that missing
Debian packages can be installed) and need ngspice, Icarus Verilog, Verilator,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, KLayout,
the sky130A kit under `$PDK_ROOT` and `signoff` on the machine:

    bash make.sh conversion    # typical-corner conversion of a half-scale DC input, prints its figures
    bash make.sh test          # unit tests, the layout, then signoff run on both configurations, then the pending list

The conversion runs the modulator bench at tt and prints its progress every
5 us of simulated time, then the decimated value, its error, the power, the
start-up time and the model's value on the same input. On a clean clone of
commit 6889abb with an empty HOME it took 552 s and printed 0.500366 of full
scale (ideal 0.5), an error of 0.0366% FS, 0.6637 mW, a start-up of 8.738 us
and 0.01221% FS between the model and the transistors. It exits 0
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

The calibration FSM (cavsd2_cal) has the inputs clk, rst_n, start and dout and
the outputs cal, trim[5:0] and cal_done; the datasheet's pin table gives both
blocks.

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
