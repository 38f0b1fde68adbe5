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
extracted`). The trim DAC stays schematic. The picture is made by `make
layout-png`.

![drawn core of the first integrator](doc/int1core_layout.png)

Changes in this release:

- OTA1 is redesigned for output swing and sampled noise: a 2 x 280/1 pair a
  side, folding sinks of 2 x 640/3, PMOS cascodes of 4 x 500/1 and three
  0.4 pF MIM output loads, with the bias and OTA2's sinks and cascodes at the
  same densities. It holds its gain above A0/2 over 0.4575 V a side at ss_hot
  (ota1_swing) and samples 10.16 uV in band there (ota1_noise), and it is
  drawn into the core (109,000 um2).
- CMFB1's refresh capacitors are 0.4 pF, so int1's common mode settles by
  8.0 to 8.7 us over the corners with the larger sinks.
- The modulator bench runs on KLU and counts the 256 cycles after start-up in
  a 74 us record. It also checks each counted bit against the DAC drive in
  the following p2, which catches a latch upset that a coarser step produced
  in simulation.
- The offset, isolation and trim benches run on KLU, and the trim bench's
  64-code DC sweep steps gmin faster. The trim post script fails a run whose
  operating point came from source stepping.
- `scripts/cpu_table.py` tables each bench's runs and times from a run folder.

The *sign-off run* is one `bash .ci/run` on a clean clone of commit c18332c
(`git clone -q . /tmp/cavsd2-ci`), which exited 0 in 1657 s on 8 cores. The
modulator's configuration read SIGNOFF OPEN, with the rows of the model, the
calibration FSM, its flow and the trim search open on `signoff/pending`, and
caught both of its planted faults (ota1_long_cascode, swboot_ignores_cal).
The drawn core's configuration read SIGNOFF PASS and caught its layout fault.
The two ran at the same time with 7 and 1 jobs. That clone had no shared
folder beside it, so the lock was not compared; the run before it, on commit
7a1eb84 beside the shared folder, passed the lock with the same figures in
every row. Beside the parts still to build, `signoff/pending` holds the
modulator's run time at ff_cold, the spread of the int1-alone offset bench
against the whole-modulator deck, and OTA1's sampled noise at the 110 C
crossings (`doc/crossings.md`), 11.31 to 11.80 uV against 11 uV.

CPU time of the sign-off run, made from its run folders by `python3
scripts/cpu_table.py build/signoff/cavsd2` and `... build/signoff/cavsd2_int1`
(generated). A run's seconds are the wall time of one single-threaded ngspice
run with the other runs beside it.

| Configuration | Bench | Runs | Seconds a run | Slowest run | CPU minutes |
|---|---|---|---|---|---|
| cavsd2 | modulator | 4 | 646 to 921 | ff_cold | 48.8 |
| cavsd2 | trim | 80 | 14 to 26 | ss_cold_sample_32 | 26.8 |
| cavsd2 | sampler | 4 | 242 to 283 | ss_cold | 17.4 |
| cavsd2 | offset | 80 | 8 to 11 | ss_cold_sample_34 | 12.2 |
| cavsd2 | settle | 4 | 61 to 156 | ff_cold | 5.9 |
| cavsd2 | comp | 4 | 59 to 66 | tt | 4.2 |
| cavsd2 | loop1 | 4 | 33 to 66 | ff_cold | 3.2 |
| cavsd2 | clkgen | 4 | 16 to 21 | tt | 1.2 |
| cavsd2 | switch_ron | 4 | 7 to 9 | ff_cold | 0.5 |
| cavsd2 | isolation | 1 | 16 to 16 | tt | 0.3 |
| cavsd2 | loop2 | 4 | 1 to 1 | ff_cold | 0.0 |
| cavsd2 | loop1 (fault reruns) | 4 | 44 to 71 | ota1_long_cascode ff_cold | 3.7 |
| cavsd2 | isolation (fault reruns) | 1 | 18 to 18 | swboot_ignores_cal tt | 0.3 |
| cavsd2 | total | | | | 124.6 |
| cavsd2_int1 | settle | 3 | 121 to 586 | ff_cold | 16.8 |
| cavsd2_int1 | total | | | | 16.8 |

The extraction, DRC, LVS and layout fault of the drawn core took about 2
minutes more (37, 30, 38 and 15 s). The whole run is about 143 CPU-minutes
against the budget of 150 and 1657 s of wall time against 1800. The modulator
run at ff_cold took 921 s, over the 15 minutes that a single run may take; in
the run of 7a1eb84 it took 787 s and the whole run about 129 CPU-minutes, so
the load of the other runs moves it by about a sixth. This stands on
`signoff/pending` as ci_budget. The other modulator runs took 646 to 695 s,
over the 10-minute aim, which stays there as modulator_time.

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
Debian packages can be installed) and need ngspice, the sky130A kit under
`$PDK_ROOT` and `signoff` on the machine:

    bash make.sh conversion    # typical-corner conversion of a half-scale DC input, prints its figures
    bash make.sh test          # unit tests, the layout, then signoff run on both configurations, then the pending list

The conversion runs the modulator bench at tt and prints its progress every
5 us of simulated time, then the decimated value, its error, the power and
the start-up time. On a clean clone of commit 7a1eb84 with an empty HOME it
took 561 s after set-up on one core of a lightly loaded 8-core machine,
printed 0.5 of full scale (ideal 0.5), 0.7279 mW and 8.006 us, and exited 0.
It exits 0 only when the record was converted and measured.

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
