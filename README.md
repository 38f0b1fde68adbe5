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
integrator is drawn and extracted. The real-number model, the calibration FSM,
its flow and the datasheet are not built yet; they stand on `signoff/pending`.

## State of this release

The first integrator's core (cavsd2_int1core: both bootstrapped switches, the
cal, DAC and right-plate switches, the Cs1/Ci1 array, OTA1 and CMFB1) is drawn
by one Magic script, `layout/cavsd2_int1core.tcl` (`make layout`), and passes
DRC, LVS and extraction in `signoff/cavsd2_int1.toml`. Every bench that
instantiates int1 in `signoff/cavsd2.toml` simulates the extracted core, with
each multi-finger device merged into one instance by `layout/merge.py` (`make
extracted`), which cut a settle run from 82 to 57 s and moved its figure by
0.1 uV. The trim DAC stays schematic. The picture is made by `make layout-png`.

![drawn core of the first integrator](doc/int1core_layout.png)

Changes in this release:

- The bootstrapped switch runs its logic from its own rails, 50 to 90 mV under
  vdd and about 0.1 V over vss, which holds every device within 1.98 V at
  ff_cold (swboot_stress). Its on-resistance is now judged at every corner.
- The sampler bench runs on the extracted core with p2 held low, so
  sfdr_switch, sampler_tone and swboot_stress are extracted figures.
- loop2 is built on int2's MIM units and switches with the comparator as its
  load, and both loop benches start Newton near their settled levels, so the
  planted fault ota1_long_cascode reads a phase margin (-1.03 degrees at tt).
- The trim bench runs its 40 samples at ss_hot and ss_cold, writes each
  sample's 64-code table and carries the rows trim_monotonic, trim_mid_step
  and trim_range.
- The planted fault swboot_ignores_cal patches the layout table with the
  schematic, since a schematic patch alone never reached the extracted core.
- The block crossings and the mismatch sweeps are in `doc/crossings.md`.

One `bash .ci/run` on a clean clone of commit 1e144c1 beside the shared folder,
with an empty HOME (the *sign-off run*), exited 0 in 1930 s on 8 cores. The
modulator's configuration read SIGNOFF OPEN, with every miss on
`signoff/pending`, and caught both of its planted faults (ota1_long_cascode,
swboot_ignores_cal); the drawn core's read SIGNOFF PASS and caught its layout
fault. Its four modulator runs, seven runs at a time, took about 13 to 14
minutes each. CPU minutes bench by bench were not tabled in this run.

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
```

Both integrators are delaying Boser-Wooley stages with gains of 0.5, so the
noise transfer function is (1 - z^-1)^2. In p1 int1 samples the input while
int2 samples int1; in p2 both integrate with the Cs plates on vrefp or vrefn
by the bit. The comparator fires on the rising edge of p1 and the latch holds
the bit through p2.

## Results

Every row of the sign-off run at every corner, made from its
spec/values.csv by `python3 scripts/results_table.py` (generated; rows with
samples show the range of their samples). *extracted core* marks benches that
instantiate int1 and so simulate the merged extraction of the drawn core;
*schematic* marks benches of blocks that stay schematic or include a cell
alone. Rows marked not measured stand on `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Tag |
|---|---|---|---|---|---|---|
| sndr (dB) | ≥ 78 |  |  |  |  | not measured |
| sndr_stretch (dB) | ≥ 84 |  |  |  |  | not measured |
| offset_pre (mV), 40 samples | -18 to 18 at tt, ss_cold | -1.68 to 2.807 |  | -1.738 to 2.78 |  | extracted core |
| offset_cal (mV), 40 samples | -1 to 1 at ss_hot, ss_cold |  |  |  |  | not measured |
| cal_steps (steps), 40 samples | ≤ 1 at ss_hot, ss_cold |  |  |  |  | not measured |
| cal_cycles (cycles), 40 samples | ≤ 25000 at ss_hot, ss_cold |  |  |  |  | not measured |
| settle (mV) | ≤ 1 | 0.009 | 0.0178 | 0.0146 | 0.0019 | extracted core |
| sfdr_switch (dB) | ≥ 80 | 124.5 | 120.1 | 125.2 | 114.1 | extracted core |
| pm_ota1 (deg) | ≥ 60 | 72.69 | 77.52 | 79.44 | 68.53 | schematic |
| pm_cmfb1 (deg) | ≥ 60 | 79.17 | 78.52 | 77.61 | 80.09 | schematic |
| pm_ota2 (deg) | ≥ 60 | 67.87 | 69.87 | 71.36 | 64.98 | schematic |
| pm_cmfb2 (deg) | ≥ 60 | 71.99 | 70.67 | 68.92 | 73.04 | schematic |
| power (mW) | ≤ 1 at tt | 0.7404 |  |  |  | extracted core |
| dc_error_tt (%FS) | ≤ 1 at tt | 0.03662 |  |  |  | extracted core |
| dc_error (%FS) | ≤ 2 | 0.03662 | 0.04883 | 0.06104 | 0.03662 | extracted core |
| model_agree (%FS) | ≤ 1 |  |  |  |  | not measured |
| startup (us) | ≤ 20 | 8.25 | 8.25 | 8.25 | 9.715 | extracted core |
| fsm_bench (failures) | ≤ 0 at tt |  |  |  |  | not measured |
| fsm_reset (bits) | ≤ 0 at tt |  |  |  |  | not measured |
| flow_violations (violations) | ≤ 0 at tt |  |  |  |  | not measured |
| flow_setup (ns) | ≥ 0 at tt |  |  |  |  | not measured |
| flow_hold (ns) | ≥ 0 at tt |  |  |  |  | not measured |
| cal_isolation (mV) | ≤ 0.1 at tt | 0.0072 |  |  |  | extracted core |
| trim_monotonic (mV), 40 samples | ≥ 0 at ss_hot, ss_cold |  |  |  |  | not measured |
| trim_mid_step (steps), 40 samples | -0.5 to 0.5 at ss_hot, ss_cold |  |  |  |  | not measured |
| trim_range (mV), 40 samples | ≥ 0 at ss_hot, ss_cold |  |  |  |  | not measured |
| sampler_tone (mV) | 508 to 562 | 534.5 | 534.6 | 534.6 | 534.5 | extracted core |
| ota1_swing (V) | ≥ 0.45 | 0.4299 | 0.3576 | 0.4485 | 0.4821 | schematic |
| ota1_noise (uV) | ≤ 11 | 14.14 | 15.52 | 11.84 | 12.73 | schematic |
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
Debian packages can be installed) and need ngspice, the sky130A kit under
`$PDK_ROOT` and `signoff` on the machine:

    bash make.sh conversion    # typical-corner conversion of a half-scale DC input, prints its figures
    bash make.sh test          # unit tests, the layout, then signoff run on both configurations, then the pending list

The conversion runs the modulator bench at tt and prints its progress every
5 us of simulated time, then the decimated value, its error, the power and
the start-up time. It took 15 min 27 s on one core of a lightly loaded 8-core
machine (commit bebe554), and exits 0 only when the record was converted and
measured.

`signoff` is the project's sign-off tool and must be installed. Only a run
whose last line is `SIGNOFF PASS` is signed off. While rows stand on
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Other targets: `make layout`, `make extracted` and `make layout-png` (the
drawn core, its merged extraction and its picture), `make switch-ron` (switch
on-resistance at ss_cold), `make window-check` (calibration window on the ideal
loop), `bash scripts/crossings.sh` (the corner crossings and, with
`--mismatch`, the mismatch sweeps, outside CI), and `signoff sim
signoff/cavsd2.toml BENCH --corner CORNER` for one bench at one corner.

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
| trim0 to trim5 | in | CMOS | offset trim code, 32 at reset |
| cal | in | CMOS | Cs1 input plates to vcm in p1, input switches off |
| dout, doutb | out | CMOS | bitstream, changes after clk rises, stable at clk fall |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the leaf blocks, one SPICE subcircuit each |
| levels | switches, cavsd2_int1, cavsd2_int2 and cavsd2_top, as plain subcircuits with estimated wire loads |
| layout | the Magic script of the drawn core, its PNG generator and the device merge of its extraction |
| benches | ngspice testbenches |
| measure | post scripts that turn bench records into figures |
| signoff | configuration, locked limits and the pending list |
| tests | unit tests, planted faults and test inputs |
| doc | design review, calibration notes, switch sweep, crossings, design failures |
