# cavsd2

cavsd2 is a self-calibrating second-order, 1-bit, fully differential
switched-capacitor delta-sigma modulator on SKY130 (sky130A) for voltage and
thermal telemetry in a power-management block. It samples a ±0.6 V
differential input at 4.096 MHz through bootstrapped switches and delivers a
bitstream whose 16 kHz band (OSR 128) is specified at 78 dB SNDR after a
one-time offset calibration, from 1.62 to 1.98 V and -40 to 110 C, at most
1 mW.

This release is the first cut: every analog block is transistors
(sky130_fd_pr devices, cap_mim_m3_1 capacitors), the whole modulator converts
in ngspice, and each transistor row of the specification has its bench. The
real-number model, the calibration FSM, its flow and the drawn first
integrator are not built yet; they stand on `signoff/pending`.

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

All figures below are schematic simulations (tag *schematic*): transistors
with junction areas and estimated wire loads, no layout yet. Each comes from
one run of `bash .ci/run` on a clean clone of commit 57b4286, 2026-12-23 (the
*sign-off run*), except where the run column names another. A second `bash
.ci/run` on a clean clone of commit f7836ad, beside the shared lock, gave the
same figures, met sampler_tone at every corner and took 2529 s. Offsets are the
worst of 40 fixed-seed mismatch samples.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Tag | Run |
|---|---|---|---|---|---|---|---|
| dc_error_tt, dc_error (%FS) | ≤ 1 at tt, ≤ 2 | 0.024 | 0.012 | 0.000 | 0.000 | schematic | sign-off run, modulator |
| power (mW) | ≤ 1.0 at tt | 0.709 | 0.637 | 0.615 | 0.784 | schematic | sign-off run, modulator |
| startup (µs) | ≤ 20 | 8.25 | 8.25 | 8.25 | 8.25 | schematic | sign-off run, modulator |
| offset_pre (mV), 40 samples | ±18 | -2.52 to 1.93 | | -2.71 to 1.91 | | schematic | sign-off run, offset |
| pm_ota1 (deg) | ≥ 60 | 71.5 | 72.9 | 72.3 | 69.1 | schematic | sign-off run, loop1 |
| pm_cmfb1 (deg) | ≥ 60 | 79.8 | 77.4 | 75.1 | 81.5 | schematic | sign-off run, loop1 |
| pm_ota2 (deg) | ≥ 60 | 69.4 | 71.3 | 72.9 | 66.6 | schematic | sign-off run, loop2 |
| pm_cmfb2 (deg) | ≥ 60 | 74.0 | 72.6 | 70.9 | 75.1 | schematic | sign-off run, loop2 |
| settle (mV), extracted row | ≤ 1 | 0.0085 | 0.0164 | 0.0139 | 0.0008 | schematic | sign-off run, settle |
| sfdr_switch (dB), extracted row | ≥ 80 | 114.6 | 107.2 | 100.4 | 100.7 | schematic | sign-off run, sampler |
| sndr, sndr_stretch, model_agree | | | | | | | not built (model) |
| offset_cal, cal_steps, cal_cycles | | | | | | | not built (FSM) |
| fsm and flow rows | | | | | | | not built (FSM) |

Figures that the specification has no row for, from the same run (some are
rows of the project's own configuration). At ss_cold and ff_cold the
half-scale input settles into the loop's exact four-cycle pattern, so the
decimated error there is below 1e-9 %FS.

| Figure | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| OTA1 in-band input noise, .noise 1 Hz to 16 kHz, flicker included (µV rms) | ≤ 13 at ss_hot | 10.1 | 10.3 | 9.5 | 9.5 |
| OTA2 in-band input noise (µV rms) | | 17.1 | 17.6 | 16.1 | 16.1 |
| OTA1 tail drain-source headroom, vds - vdsat (mV) | > 0 | 759 | 618 | 391 | 919 |
| OTA1 DC gain (dB) | ≥ 65 | 67.9 | 67.6 | 68.7 | 67.8 |
| cal_isolation, offset change with the input reversed in cal mode (mV) | ≤ 0.1 at tt | 0.0014 | | | |
| sampler held tone, differential peak (mV); row sampler_tone, met in the second run | 508 to 562 | 534.1 | 534.2 | 534.3 | 533.9 |
| clock non-overlap (ns) | ≥ 2 | 5.03 | 8.21 | 7.26 | 3.16 |
| p2 high time (ns) | ≥ 110 | 115.5 | 111.5 | 112.7 | 117.9 |
| comparator decision, 1 mV (ns) | < 20 | 0.48 | 0.67 | 1.13 | 0.34 |

The noise figures come from .noise, since ngspice's devices are silent in a
transient. The switch on-resistance sweep at ss_cold is in the switch notes
(`make switch-ron`), and every switch settles its capacitor with R·C of 2.13 ns
or less. Both planted faults (ota1_long_cascode, swboot_ignores_cal) were
caught in the sign-off run.

### Run time

Wall time of each run in the sign-off run, from its run folder, with up to
eight ngspice runs (one thread each) at a time on an 8-core machine. The whole
of `.ci/run` took 2421 s.

| Bench | Runs | Seconds a run | CPU minutes |
|---|---|---|---|
| offset | 81 (40 samples at tt and ss_cold, one nominal) | 113 to 117 | 154 |
| modulator | 4 | 664 to 1073 (ff_cold) | 52 |
| sampler | 4 | 71 to 79 | 5 |
| settle | 4 | 42 to 115 | 4 |
| comp | 4 | 52 to 57 | 4 |
| clkgen | 4 | 15 to 16 | 1 |
| loop1, loop2 | 8 | 3 or less | 0.2 |
| switch_ron | 1 | 4 | 0.1 |
| planted faults | 5 | 118 s for both | 2 |

## Running it

Two commands do all set-up on a fresh machine (as root, so that missing
Debian packages can be installed) and need ngspice, the sky130A kit under
`$PDK_ROOT` and `signoff` on the machine:

    bash make.sh conversion    # typical-corner conversion of a half-scale DC input, prints its figures
    bash make.sh test          # unit tests, then signoff run on signoff/cavsd2.toml, then the pending list

`signoff` is the project's sign-off tool and must be installed. Only a run
whose last line is `SIGNOFF PASS` is signed off. While rows stand on
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Other targets: `make switch-ron` (switch on-resistance at ss_cold), `make
window-check` (calibration window on the ideal loop), and `signoff sim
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
| cells | the eleven leaf blocks, one SPICE subcircuit each |
| levels | switches, cavsd2_int1, cavsd2_int2 and cavsd2_top, as plain subcircuits with estimated wire loads |
| benches | ngspice testbenches |
| measure | post scripts that turn bench records into figures |
| signoff | configuration, locked limits and the pending list |
| tests | unit tests, planted faults and test inputs |
| doc | design review, calibration notes, switch sweep, design failures |
