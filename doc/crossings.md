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
