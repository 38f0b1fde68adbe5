# Real-number model

The model (`model/cavsd2_model.sv`) is a cycle-based SystemVerilog description of
the whole modulator with real-valued states. It follows the usual behavioural
forms of a switched-capacitor delta-sigma loop (reference thesis "Design of 16-Bit
Sigma-Delta Modulator in 0.35 um CMOS Process", sections 2.1 to 2.3 and
appendix A), and every figure in it comes from a transistor simulation of the
block at the corner of the run.

## Equations

At each rising clock edge the comparator reads int2 plus its offset and the bit
appears on dout 1 ns later. At each falling edge (the end of p1) int1 samples

    u1 = vin + offset[trim] + n_ktc1 + n_white + n_flicker

with vin replaced by zero while cal is high, and int2 samples u2 = int1 + n_ktc2.
In the following p2 both integrators take the DAC level d = +vref for a one and
-vref for a zero. With g = Cs/Ci and the OTA's DC gain A(v) at output level v,
the charge into Ci sets the target

    out * (1 + (1 + g) / A(out)) = previous * (1 + 1 / A(previous)) + g * (u - d)

which is solved by four fixed-point passes. The output then moves towards the
target over the p2 time T. A step larger than SR * tau slews for
t0 = |step| / SR - tau and then settles with the error SR * tau * exp(-(T - t0) / tau).
A smaller step settles linearly with the error step * exp(-T / tau).

Noise is drawn once a cycle from one seeded generator:

- kT/C of each sampling capacitor, both phases and both sides, sqrt(4 k T / Cs).
- OTA1 white noise sampled once a cycle, white * sqrt(nbw), where nbw is the noise
  bandwidth of the p2 loop.
- OTA1 flicker noise K/f, as the sum of five first-order sections with poles at
  10 Hz to 100 kHz, one a decade, each of variance 2.30 K. The sum stays within
  1 dB of K/f between the first and last pole.

The noise figures are estimates from .noise, because ngspice has no periodic
noise analysis.

## Parameter file

The model reads its parameters at time zero from the file given by
`+params=PATH`. Each line holds a key and its value in SI units, and `#` starts a
comment. A missing plusarg, a file that cannot be opened, an unknown key or a
line that cannot be read stops the run with `$fatal`. Every default is the ideal
loop.

| Key | Meaning | Default |
|---|---|---|
| `vref` | differential DAC reference, V | 0.6 |
| `offset CODE VOLTS` | input-referred offset at trim code CODE; once one code is given, a run at a code not given stops with `$fatal` | 0 |
| `int1_init`, `int2_init` | differential integrator outputs at time zero, V | 0 |
| `seed` | seed of every noise source | 1 |
| `period` | clock period for the flicker sections, s | 244.140625e-9 |
| `settle_time` | p2 time that each OTA has to settle, s | 122.07e-9 |
| `temperature_k` | temperature of the kT/C noise, K | 0 (noiseless) |
| `cs1`, `ci1`, `cs2`, `ci2` | capacitors, F | 1.6p, 3.2p, 0.5p, 1.0p |
| `ota1_gain LEVEL GAIN`, `ota2_gain LEVEL GAIN` | DC gain at a differential output level, up to 64 rising levels, held beyond the ends | 1e9 at every level |
| `ota1_tau`, `ota2_tau` | linear settling time constant, s | 0 (settled) |
| `ota1_slew`, `ota2_slew` | differential slew rate, V/s | 0 (no limit) |
| `ota1_white` | OTA1 input-referred white density, V/rtHz | 0 |
| `ota1_nbw` | noise bandwidth of the p2 loop, Hz | 0 |
| `ota1_flicker` | K of the flicker density K/f, V^2 | 0 |
| `comp_offset` | comparator offset at int2, V | 0 |

An unknown trim or cal level (X) at a clock edge makes dout X and holds the
integrators, so a testbench that leaves the FSM out of reset sees it.

## Block simulations

`model/blocks.py` runs these at the corner of the bench. Both the model bench and
the modulator bench call it, and each simulation runs in its own folder under the
run folder.

| Block | Deck | Figures taken |
|---|---|---|
| OTA1 | `benches/loop1.sp`, schematic OTA1 and CMFB1 | gain against output from the p2 swing sweep, white density over 1 to 10 MHz, noise bandwidth of T/(1+T), flicker K fitted to the density below 16 kHz |
| OTA2 | `benches/loop2.sp` with an offset in its p2 servo and a swing sweep added | gain against output, tau = 1/(2 pi f_c) at the p2 loop crossover |
| int1 | `benches/model_int1step.sp`, extracted core | slew rate, tau and p2 time from the last full 0.6 V DAC step |
| trim | `benches/trim.sp` with `measure.trim`, extracted core | offset at each of the 64 codes; in the modulator bench the drift transient alone, which gives the offset at code 32 |

The gain table is floored at a gain of 1, because past the rails the swept gain
falls into numerical noise about zero.

## Benches

- `model` runs the block simulations, writes `model_params.txt`, calibrates the
  model through `rtl/cavsd2_cal.sv`, lets the loop settle for 512 cycles and
  records 65,536 bits of a 0.3 V tone at bin 37 in `model_bits.txt`. It prints
  the block figures, `final_code`, `cal_cycles` and the `sndr_db` of
  `measure.sndr`.
- `modulator` runs the transistor deck `benches/modulator.sp` as before, with
  the block simulations beside it, then the model at trim 32 without calibration on the same
  0.3 V input over the same 256 counted cycles, and prints
  `model_gap_pct` = |model - transistors| x 100 of the sinc2 values.
- `make spectrum` runs the model bench at tt and plots its spectrum in
  `doc/plots/spectrum_tt.png`.

## Simulator

We build the model with Verilator. For the 90,000 cycles of the tone bench
(calibration and record) with the tt parameter file, on one core of the shared
machine:

| Simulator | Build | Run | Total |
|---|---|---|---|
| Icarus 13, `iverilog -g2012` then `vvp -n` | 0.01 s | 39.2 s | 39.2 s |
| Verilator 5.046, `--binary --timing -j 1 -CFLAGS -O0` | 8.7 s | 2.1 s | 10.8 s |

The default C++ optimisation built in 9.2 s and ran in 0.14 s on a smaller
parameter file, so -O0 is the shorter total. The two simulators draw different
random numbers from `$random`, so their SNDR differs within the noise (81.82 dB
in Icarus against 81.28 dB in Verilator on the same file).

Two hazards of Verilator shaped the source. It may run declaration initializers
after the initial block, so every default is set in a task called from the
initial block. Its `$sscanf` returns -1 when a line holds fewer fields than the
format, so the fields are counted before each line is scanned.

## Results

| Corner | sndr_db | ota1_a0_db | ota2_a0_db | white_nv | nbw_mhz | flicker corner (Hz) | ota1_tau_ns | slew (V/us) | offset_mv | final_code | Bench seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 81.28 | 65.75 | 63.78 | 22.67 | 23.47 | 7402 | 8.79 | 26.1 | 0.409 | 31 | 97 |
| ss_hot | 80.02 | 66.10 | 64.21 | 26.11 | 19.39 | 5614 | 10.67 | 28.4 | 0.425 | 31 | 95 |
| ss_cold | 82.29 | 65.68 | 63.72 | 17.55 | 25.29 | 10030 | 8.71 | 21.8 | 0.368 | 32 | 148 |
| ff_cold | 81.80 | 65.38 | 63.21 | 18.54 | 30.10 | 10160 | 6.95 | 30.7 | 0.363 | 32 | 240 |

Each row is one run of `signoff sim signoff/cavsd2.toml model --corner CORNER` on
commit 66741d4, with the previous OTA1 (folded branch at its full current and
1.2 pF of load a side; the README gives the sign-off run of this release), with `rtl/cavsd2_cal.sv` and `measure/sndr.py` taken from their
own branches (commits 2087deb and e168b79), which were not merged yet. The
calibration took 24,802 cycles from the start pulse at every corner, and the
tone read -6.03 dBFS. The seconds are wall time on the shared machine with one
other simulation beside each run.

| Block simulation | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| OTA1 (loop1 deck) | 35 s | 33 s | 52 s | 67 s |
| OTA2 (loop2 deck with sweep) | 6 s | 12 s | 34 s | 19 s |
| int1 step | 22 s | 19 s | 27 s | 31 s |
| trim | 23 s | 20 s | 24 s | 111 s |
| Verilator build and tone | 12 s | 10 s | 11 s | 13 s |

The trim deck at ff_cold took 111 s in this run against 20 to 24 s at the other
corners. We have not found the reason, so the model bench at ff_cold stays over
the aim of 3 minutes a corner.

### Model against transistors

The modulator bench at tt gave these figures for the half-scale input and for
0.3127 of full scale, an input off the limit cycle. The second run is a record
made outside CI.

| Input | Command | Transistors | Model | model_gap_pct |
|---|---|---|---|---|
| 0.5 FS | `bash make.sh conversion` on commit f50dce6 | 0.5 | 0.500488 | 0.04883 |
| 0.3127 FS | `signoff sim signoff/cavsd2.toml modulator --corner tt --at vinhalf=0.09381` on commit baa5cff | 0.313232 | 0.313232 | 0 |

The gap at half scale (0.049% of full scale) is of the size of the offset at
trim 32 that the model adds, 0.409 mV or 0.068% of full scale. Half scale is a
limit cycle of the loop, and the transistors read exactly 0.5 there. The
transistor transient took 687 and 691 s and the block simulations about 90 s.

## Planted fault

`tests/faults/ota1_narrow_cascode.patch` narrows OTA1's NMOS cascodes from 330 to
35 um in the schematic and in the layout table, so its fault entry rebuilds the
extracted core first. We ran the model bench at ss_hot on commit bfe528d (the
OTA1 of this release, tail at 110 uA), with and without the patch and `make
extracted` run:

| Figure | Without the patch | With the patch |
|---|---|---|
| ota1_a0_db | 67.33 | 40.09 |
| white_nv | 23.47 | 45.43 |
| sndr_db | 80.71 | 75.89 |

The model is not sensitive to one flaw of OTA1 alone. On the previous OTA1
(tail at 100 uA, cascodes of 300 um), cascodes of 40 um read 79.57 dB
(44.63 dB of gain), folding sinks of length 0.3 um in place of 3 um read
79.70 dB (a flicker corner of 40.8 kHz), an input
pair of 28 um in place of 280 um read 80.11 dB and PMOS cascodes of a tenth
of their width read 80.42 dB. Cascodes of 30 um stop OTA1 from completing a
full DAC step, so the model bench refuses to fit its settling and fails
without a figure, which is no catch. With an earlier OTA1 (commit 66741d4,
cascodes 400 um at the full current), 40 um read 74.14 dB, and the gain table
of the ss_hot run divided by 10 read 80.43 dB and divided by 30 read 76.20 dB.

## Limits of the model

- The comparator offset is a parameter, but no bench measures it, so the benches
  leave it at zero. It acts after two integrators and is shaped by them.
- OTA2 has no slew limit, and its tau comes from the AC crossover of the p2 loop,
  not from a transient.
- int2 samples int1 as int1 stood at the end of p2. The further settling of int1
  in p1 is not modelled.
- OTA2's noise is not modelled, since the first integrator's gain suppresses it.
- The OTA1 figures come from the schematic OTA1 in `benches/loop1.sp`, while the
  slew rate, tau and trim table come from the extracted core.
