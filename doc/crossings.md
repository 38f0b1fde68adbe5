# Corner crossings

The locked corners pair slow transistors with a cold or hot die at 1.62 V and
fast ones with a cold die at 1.98 V. We ran each block's shortest bench at the
crossings that those four leave out, once and outside CI:

| Case | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 110 C | low |
| ff_hot_high | ff | 1.98 V | 110 C | low |
| ss_rc_low | ss | 1.62 V | 110 C | low |
| ff_rc_high | ff | 1.98 V | -40 C | high |

ss at -40 C and 1.62 V is the locked corner ss_cold, which every CI run covers.
The two temperature and supply crossings are the locked ff_cold with `--at`, and
the two passive crossings are corners of a scratch configuration that
`scripts/crossings.sh` writes under build/crossings. Every figure below was
printed by

    bash scripts/crossings.sh clkgen comp
    CROSSINGS_JOBS=4 bash scripts/crossings.sh switch_ron

on the previous release, whose OTA1 and bias were the first cut's (these
blocks have not changed since), and by

    CROSSINGS_JOBS=4 bash scripts/crossings.sh loop1 loop2 settle
    CROSSINGS_JOBS=4 bash scripts/crossings.sh sampler offset

on this release (commit 7a1eb84, the redesigned OTA1, its bias and OTA2), with
the core extracted wherever a bench uses int1 (settle, sampler, offset).

## Results

| Bench | Figure | Limit | ff_hot_low | ff_hot_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| clkgen | clock_gap (ns) | ≥ 2 | 6.05 | 4.16 | 8.21 | 3.16 |
| clkgen | clock_p2 (ns) | ≥ 110 | 114.4 | 116.8 | 111.5 | 117.9 |
| clkgen | clock_advance (ns) | ≥ 0.5 | 2.13 | 1.47 | 2.84 | 1.09 |
| comp | comp_decision (ns) | ≤ 20 | 0.396 | 0.371 | 0.674 | 0.337 |
| comp | comp_wrong | 0 | 0 | 0 | 0 | 0 |
| loop2 | pm_ota2 (deg) | ≥ 60 | 62.37 | 61.46 | 62.42 | 61.58 |
| loop2 | pm_cmfb2 (deg) | ≥ 60 | 81.38 | 80.86 | 81.09 | 77.72 |
| loop1 | pm_ota1 (deg) | ≥ 60 | 69.91 | 69.18 | 70.48 | 69.54 |
| loop1 | pm_cmfb1 (deg) | ≥ 60 | 86.57 | 86.37 | 85.48 | 84.25 |
| loop1 | ota1_swing (V) | ≥ 0.45 | 0.462 | 0.484 | 0.4575 | 0.560 |
| loop1 | ota1_noise (µV) | ≤ 11 | 11.67 | 11.80 | 11.31 | 8.04 |
| switch_ron | swboot_ron (kOhm) | ≤ 0.5 | 0.181 | 0.333 | 0.431 | 0.068 |
| switch_ron | tgate1_tau (ns) | ≤ 4 | 0.749 | 0.445 | 1.148 | 0.427 |
| switch_ron | nswitch1_tau (ns) | ≤ 4 | 0.739 | 0.441 | 1.092 | 0.280 |
| switch_ron | tgate2_tau (ns) | ≤ 4 | 0.651 | 0.407 | 1.040 | 0.384 |
| switch_ron | nswitch2_tau (ns) | ≤ 4 | 0.479 | 0.284 | 0.731 | 0.181 |
| settle | settle (mV) | ≤ 1 | 0.0115 | 0.0142 | 0.0037 | 0.0053 |
| sampler | sfdr_switch (dB) | ≥ 80 | 117.28 | 112.43 | 118.14 | 114.16 |
| sampler | sampler_tone (mV) | 508 to 562 | 534.52 | 534.48 | 534.56 | 534.55 |
| sampler | swboot_stress (V) | ≤ 1.98 | 1.620 | 1.980 | 1.625 | 1.980 |
| offset | offset, nominal (mV) | ±18 | 0.452 | 0.445 | 0.429 | 0.369 |

Every block works at every crossing. With the redesigned OTA1, ota1_noise
misses at the three 110 C crossings (11.31 to 11.80 uV against 11 uV), where
the white density is 27.7 to 28.4 nV/rtHz and, with the capacitors low or the
transistors fast, the noise bandwidth 21.4 to 22.4 MHz against 19.4 MHz at
ss_hot. This stands on `signoff/pending` as ota1_noise_crossings. The
first-cut OTA1 missed ota1_swing and ota1_noise at these crossings as at the
locked corners. The switch_ron runs were made before the bench gained its
four-cycle lead-in, and the bootstrapped switch's on-resistance proved highest
at 110 C and at tt rather than at ss_cold, so the swboot_ron row now holds at
every corner. The stress of 1.98 V at 1.98 V is the switch's header, whose
gate-source voltage is the supply.

## OTA1 noise at the hot crossings

We made three attempts to bring OTA1's sampled noise under 11 uV at the three
110 C crossings. The third holds and is the OTA1 of this release, drawn into
the core, once loop1's swing sweep runs at a tighter tolerance (see Outcome).

### Where the noise comes from

A .noise run of the loop1 deck at ff_hot_high (commit 3b3fd3a), with ngspice's
per-device summary at 3 MHz, splits the output noise power of the p2
configuration as follows:

| Devices | Share of noise power |
|---|---|
| Folding sinks | 75.1% |
| Top sources | 12.4% |
| Input pair | 10.3% |
| Trim DAC | 1.6% |
| All others | 0.6% |

At that operating point the two sinks of a side have 2.27 mS of gm against
0.72 mS for the pair's side, and the model gives them about 2.3 times the
pair's current noise per unit of gm. Their gm/I can only fall with a higher
overdrive, that is, another density at the same cmc. Because cmc settles at
outcm - vcm + vbn, and vbn also sets int2's output common mode through CMFB2,
that would move the common mode of int1 or of int2. We therefore kept every
density (so vbp, vbpc, vbnc and cmc stay where they are) and changed only the
currents and the load:

| Attempt | Change |
|---|---|
| 1 | A second 0.4 pF MIM across the outputs (Xloadd2), 2.0 pF a side in differential mode against 1.2 pF |
| 2 | The folded branch at three quarters of its current: top sources 245/3, PMOS cascodes 4 x 375/1, NMOS cascodes 300/1, folding sinks 2 x 572/3 |
| 3 | Attempts 1 and 2 together |

### Results

Each attempt was run on commit 3b3fd3a with its own OTA1 by

    CROSSINGS_JOBS=2 bash scripts/crossings.sh loop1
    signoff sim signoff/cavsd2.toml loop1 --corner tt,ss_hot,ss_cold,ff_cold -j 2
    signoff sim signoff/cavsd2.toml settle --schematic -j 2

and the reference is the same commands on the unchanged OTA1.

| Crossing | Attempt | Sampled noise (uV) | White density (nV/rtHz) | Noise bandwidth (MHz) |
|---|---|---|---|---|
| ff_hot_low | reference | 11.67 | 28.45 | 21.53 |
| ff_hot_low | 1 | 10.74 | 28.45 | 18.24 |
| ff_hot_low | 2 | 11.28 | 26.57 | 23.08 |
| ff_hot_low | 3 | 10.32 | 26.57 | 19.32 |
| ff_hot_high | reference | 11.80 | 28.20 | 22.43 |
| ff_hot_high | 1 | 10.84 | 28.20 | 18.92 |
| ff_hot_high | 2 | 11.39 | 26.33 | 23.97 |
| ff_hot_high | 3 | 10.40 | 26.33 | 19.99 |
| ss_rc_low | reference | 11.31 | 27.67 | 21.37 |
| ss_rc_low | 1 | 10.44 | 27.67 | 18.21 |
| ss_rc_low | 2 | 10.97 | 25.83 | 23.07 |
| ss_rc_low | 3 | 10.06 | 25.83 | 19.41 |

| Corner | Attempt | pm_ota1 (deg) | pm_cmfb1 (deg) | ota1_swing (V) | ota1_noise (uV) | i_ota1_ua |
|---|---|---|---|---|---|---|
| tt | reference | 70.40 | 84.88 | 0.5237 | 9.707 | 233.9 |
| tt | 1 | 72.78 | 84.88 | 0.5237 | 8.906 | 233.9 |
| tt | 2 | 67.49 | 82.20 | 0.5219 | 9.357 | 200.7 |
| tt | 3 | 70.25 | 82.20 | 0.5219 | 8.536 | 200.7 |
| ss_hot | reference | 72.08 | 82.83 | 0.4575 | 10.161 | 238.5 |
| ss_hot | 1 | 74.17 | 82.83 | 0.4575 | 9.311 | 238.5 |
| ss_hot | 2 | 69.29 | 80.44 | 0.4469 | 9.784 | 204.3 |
| ss_hot | 3 | 71.78 | 80.44 | 0.4469 | 8.916 | 204.3 |
| ss_cold | reference | 72.58 | 80.77 | 0.5373 | 7.801 | 224.1 |
| ss_cold | 1 | 74.74 | 80.77 | 0.5373 | 7.143 | 224.1 |
| ss_cold | 2 | 69.65 | 78.09 | 0.5389 | 7.508 | 192.5 |
| ss_cold | 3 | 72.26 | 78.09 | 0.5389 | 6.837 | 192.5 |
| ff_cold | reference | 67.96 | 86.85 | 0.5603 | 8.989 | 228.9 |
| ff_cold | 1 | 70.58 | 86.85 | 0.5603 | 8.253 | 228.9 |
| ff_cold | 2 | 64.82 | 83.84 | 0.5588 | 8.683 | 197.0 |
| ff_cold | 3 | 67.84 | 83.84 | 0.5588 | 7.924 | 197.0 |

Settling error 100 ns after a full DAC step (mV). The schematic columns use
the schematic core. The extracted column is `signoff sim signoff/cavsd2.toml
settle --corner ss_hot`, for attempt 3 on a copy of the tree whose layout
script carries the attempt.

| Attempt | tt | ss_hot | ss_cold | ff_cold | ss_hot, extracted |
|---|---|---|---|---|---|
| reference | 0.0108 | 0.1175 | 0.0086 | 0.0007 | 0.2964 |
| 1 | 0.1466 | 1.3684 | 0.2374 | 0.0009 | not run |
| 2 | 0.0066 | 0.1007 | 0.0176 | 0.0023 | not run |
| 3 | 0.0405 | 0.2452 | 0.0346 | 0.0011 | 0.9015 |

### Outcome

- Attempt 1 brings the noise under the limit at every crossing, but the
  schematic core then misses the settle row at ss_hot (1.37 mV).
- Attempt 2 lowers the white density by 6.6%, but the phase margin falls by
  about 3 degrees (the folding nodes' pole moves down with the cascodes'
  current), which widens the noise bandwidth by 7 to 8%. The noise stays
  over the limit at ff_hot_low and ff_hot_high.
- Attempt 3 meets the noise limit at all three crossings with 0.6 uV to spare,
  keeps pm_ota1 at 67.84 degrees or more and takes 32 to 34 uA off OTA1.
  Its ota1_swing read 0.4469 V at ss_hot and ss_rc_low with the sweep as it
  was, which the tighter sweep below shows to be a numerical error.

The low reading of attempts 2 and 3 comes from the swing bench's DC sweep, not
from the amplifier. We ran the ss_hot deck of attempt 3 again with reltol=1e-6
and vntol=1e-10 in place of 1e-5 and 1e-9. It reads 0.4595 V on both sides
(the reference deck reads 0.4579 V that way). Against that run, the point of
the sweep at -0.929 V of differential output has its differential input 5.6 uV
off, close to reltol times the 0.45 V summing nodes, where the median point is
0.5 uV off. The gain taken from that point dips under half of A0 one step
early on the low side. At the tighter tolerance, attempt 3 reads 0.5219,
0.4595, 0.5394 and 0.5582 V at tt, ss_hot, ss_cold and ff_cold, and 0.4595 to
0.4814 V at the hot crossings. Before ota1_swing can judge a change of this
size, the sweep needs the tighter tolerance.

Attempt 3 also went into a copy of the layout script (sink {1144 3 48}, casn
{300 1 16}, top {245 3 16}, casp {1500 1 76} and a fourth load MIM, xloadd2,
beside xloadd). `make layout extracted` and `signoff run
signoff/cavsd2_int1.toml --only drc,lvs` passed DRC and LVS, and the core
grows from 108,930 to 109,120 um2 (Magic's cell size). On the extracted core,
settle at ss_hot reads 0.90 mV against 0.30 mV, which leaves 0.1 mV of margin,
so the extra load is about as much as the settle row allows. With the NMOS
cascodes 10 um long (the ota1_long_cascode fault), loop1 at tt reads 24.68
degrees of phase margin on attempt 3's OTA1 against 19.84 degrees on the
previous one, so pm_ota1 catches the fault either way.

Attempt 3 is adopted. loop1's swing sweep now runs at reltol=1e-6 and
vntol=1e-10, and the layout script carries the attempt's sizes and xloadd2.
On the adopted tree, `signoff run signoff/cavsd2_int1.toml --only drc,lvs`
passed, and

    signoff sim signoff/cavsd2.toml loop1 -j 4
    signoff sim signoff/cavsd2.toml settle -j 3
    signoff sim signoff/cavsd2.toml model --corner ss_hot

read ota1_swing 0.5219, 0.4592, 0.5389 and 0.5588 V, pm_ota1 67.84 degrees or
more, ota1_noise 6.84 to 8.92 uV at the four locked corners, settle on the
extracted core 0.0219, 0.9015, 0.0524 and 0.0067 mV at tt, ss_hot, ss_cold and
ff_cold, and sndr 80.62 dB on the model at ss_hot (80.02 dB with the previous
OTA1). The sign-off run of the README gives every row of this release.

### Model at the worst crossing

The model bench and loop1 were run once at ff, 110 C and 1.98 V (ff_hot_high,
the locked ff_cold with the temperature moved, as `scripts/crossings.sh` runs
it) on the adopted OTA1:

    signoff sim signoff/cavsd2.toml model loop1 --corner ff_cold --at temp=110 -j 2

| Crossing | ota1_noise (uV) | White density (nV/rtHz) | Noise bandwidth (MHz) | sndr on the model (dB) |
|---|---|---|---|---|
| ff_hot_high | 10.40 | 26.33 | 19.99 | 80.55 |

The model took OTA1's A0 of 66.82 dB, a slew rate of 22.7 V/us and a settling
time constant of 9.47 ns from the same run, and calibrated to code 31.

## OTA1 at 1.1 times its current

OTA1's tail and folded branch now carry 1.1 times the current of the attempt
above, at the same densities, for the settle rows at ss_hot. loop1 and the
settle deck were run again at the four crossings on commit c221ba7 by

    CROSSINGS_JOBS=2 bash scripts/crossings.sh loop1 settle

| Bench | Figure | Limit | ff_hot_low | ff_hot_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| loop1 | pm_ota1 (deg) | ≥ 60 | 68.74 | 68.15 | 69.01 | 68.70 |
| loop1 | pm_cmfb1 (deg) | ≥ 60 | 84.09 | 83.87 | 83.17 | 81.59 |
| loop1 | ota1_swing (V) | ≥ 0.45 | 0.4631 | 0.4814 | 0.4589 | 0.5584 |
| loop1 | ota1_noise (uV) | ≤ 11 | 10.25 | 10.342 | 9.987 | 6.964 |
| settle | settle (mV) | ≤ 1 | 0.0648 | 0.0461 | 0.0665 | 0.0200 |

Every row holds at every crossing. The sampler and offset crossings above,
which also simulate the core, were not run again on this OTA1; the other
blocks' cells did not change.

## Mismatch

Eight fixed-seed samples, with the scratch rows of `scripts/crossings.sh`
(`bash scripts/crossings.sh --mismatch`; the comparator's samples were run
with the same command line that it gives):

| Bench | Corner | Figure | Limit | Samples | Range |
|---|---|---|---|---|---|
| comp | tt | comp_decision (ns) | ≤ 20 | 8 | 0.369 to 0.608 |
| comp | tt | comp_wrong | 0 | 8 | 0 to 2, nonzero in 7 |
| sampler | ss_cold | sfdr_switch (dB) | ≥ 80 | 8 | 116.68 to 127.79 |

The comparator bench decides ±1 mV inputs, and the comparator's own offset is
about 10 mV sigma in an earlier three-sample run, so most samples decide some of them wrongly. Inside the
loop that offset is divided by both integrators' gains, so it is not gated and
comp_wrong stays a nominal row. The decision time keeps a margin of 30 under
mismatch and is not gated either.

Side-to-side mismatch of the two bootstrapped switches puts the largest spur
at the second harmonic in some samples, against the third at nominal
(125.29 dB). The worst sample keeps 36 dB of margin, and eight samples on the
extracted core and the nominal run took about 20 minutes three at a time
(about 50 CPU-minutes), so the sampler is not gated with
samples in CI.
