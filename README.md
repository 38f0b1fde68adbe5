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

RESULTS_RUN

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

RESULTS_TABLE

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
