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

    bash scripts/crossings.sh clkgen comp loop2
    CROSSINGS_JOBS=4 bash scripts/crossings.sh sampler settle loop1 switch_ron offset

on the design of this release, with the core extracted wherever a bench uses
int1 (settle, sampler, offset). OTA1 and the bias are the first cut's.

## Results

| Bench | Figure | Limit | ff_hot_low | ff_hot_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| clkgen | clock_gap (ns) | ≥ 2 | 6.05 | 4.16 | 8.21 | 3.16 |
| clkgen | clock_p2 (ns) | ≥ 110 | 114.4 | 116.8 | 111.5 | 117.9 |
| clkgen | clock_advance (ns) | ≥ 0.5 | 2.13 | 1.47 | 2.84 | 1.09 |
| comp | comp_decision (ns) | ≤ 20 | 0.396 | 0.371 | 0.674 | 0.337 |
| comp | comp_wrong | 0 | 0 | 0 | 0 | 0 |
| loop2 | pm_ota2 (deg) | ≥ 60 | 65.86 | 65.42 | 67.38 | 67.23 |
| loop2 | pm_cmfb2 (deg) | ≥ 60 | 73.88 | 73.64 | 73.67 | 70.12 |
| loop1 | pm_ota1 (deg) | ≥ 60 | 70.49 | 68.90 | 73.84 | 71.53 |
| loop1 | pm_cmfb1 (deg) | ≥ 60 | 81.02 | 80.73 | 80.22 | 78.13 |
| loop1 | ota1_swing (V) | ≥ 0.45 | 0.373 | 0.389 | 0.358 | 0.482 |
| loop1 | ota1_noise (µV) | ≤ 11 | 17.01 | 16.80 | 17.04 | 11.40 |
| switch_ron | swboot_ron (kOhm) | ≤ 0.5 | 0.181 | 0.333 | 0.431 | 0.068 |
| switch_ron | tgate1_tau (ns) | ≤ 4 | 0.749 | 0.445 | 1.148 | 0.427 |
| switch_ron | nswitch1_tau (ns) | ≤ 4 | 0.739 | 0.441 | 1.092 | 0.280 |
| switch_ron | tgate2_tau (ns) | ≤ 4 | 0.651 | 0.407 | 1.040 | 0.384 |
| switch_ron | nswitch2_tau (ns) | ≤ 4 | 0.479 | 0.284 | 0.731 | 0.181 |
| settle | settle (mV) | ≤ 1 | 0.0088 | 0.0025 | 0.0113 | 0.0021 |
| sampler | sfdr_switch (dB) | ≥ 80 | 117.13 | 111.67 | 117.84 | 115.98 |
| sampler | sampler_tone (mV) | 508 to 562 | 534.52 | 534.47 | 534.56 | 534.55 |
| sampler | swboot_stress (V) | ≤ 1.98 | 1.620 | 1.980 | 1.625 | 1.980 |
| offset | offset, nominal (mV) | ±18 | 0.483 | 0.476 | 0.459 | 0.405 |

Every block works at every crossing. The rows it misses are the two OTA1 rows
that already stand on `signoff/pending` at the locked corners. The switch_ron
runs were made before the bench gained its four-cycle lead-in, and the
bootstrapped switch's on-resistance proved highest at 110 C and at tt rather
than at ss_cold, so the swboot_ron row now holds at every corner. The
stress of 1.98 V at 1.98 V is the switch's header, whose gate-source voltage is
the supply.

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
