Design review
=============

The plan was reviewed before design by reviewers who had only the specification
and the plan, and a second time from the plan alone (N1 and N2). Each row below
is a case that broke the plan, the fix we carry, and the bench, row or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - At ss, -40 C and 1.62 V a standard-threshold transmission gate passing
       0.9 V has about 100 kOhm, so int2's input, the CMFB refresh and the cal
       short stop settling.
     - serious
     - Every switch on a node between 0.5 and 1.2 V is an lvt transmission
       gate, sized from a Ron sweep at ss_cold. Only the input switches are
       bootstrapped.
     - ``make switch-ron`` (results in the switch on-resistance notes) and the
       rows swboot_ron and tgate1_tau to nswitch2_tau at ss_cold; rows
       dc_error and startup at ss_cold (modulator bench).
   * - R2
     - pfet_01v8 input pairs reach abs(Vth) = 1.1 V at ss_cold, which starves the
       tail at vcmi = 0.45 V.
     - serious
     - Both input pairs are pfet_01v8_lvt with the well on the common source.
     - loop1 and loop2 print tail_headroom_mv at every corner (no row); pm rows
       at ss_cold.
   * - R3
     - A plain 4096-cycle count errs by up to 3.2 LSB because int1 spans about
       0.8 FS near zero input.
     - serious
     - The count is weighted by a window that falls to zero at both ends (see
       N1, which replaces the running-count form of this fix).
     - trim rows offset_cal and cal_steps at both slow corners (the FSM on
       the model with each sample's 64-code table); fsm bench cases half a
       step either side of each decision threshold; planted fault
       cal_threshold_unscaled.
   * - R4
     - The noise budget had quantization at 6 uV and left out flicker noise, so
       sndr fails at ss_hot.
     - serious
     - OTA1 sized for flicker (folding sinks about 300 um2, pair and top sources
       about 100 um2), in-band noise at most 13 uV at ss_hot. The stretch row is
       expected to stay unmet.
     - loop1 prints noise_uv from .noise at every corner (no row); row sndr
       on the model at every corner, with OTA1's white and flicker noise
       from .noise at the corner.
   * - R5
     - CI needs about 230 CPU-minutes, over the 30-minute aim.
     - serious
     - Faults sit on short benches, offset_pre runs at tt and ss_cold only.
     - ``.ci/run`` prints its wall time; the README lists each bench's CPU time.
   * - R6
     - Loop benches covered p2 only; in p1 the feedback factor is 0.92 and the
       margin falls.
     - minor
     - loop1 and loop2 run both configurations with their own loads and print
       the lower margin.
     - rows pm_ota1, pm_cmfb1, pm_ota2, pm_cmfb2; planted fault
       ota1_long_cascode.
   * - R7
     - cal shorting the Cs1 input plates in both phases removes the DAC charge,
       so the search ends at code 0 or 63.
     - minor
     - cal replaces only the p1 input connection with a switch to vcm; p2 and
       the DAC run as usual.
     - offset bench (runs in cal mode with the loop closed); row cal_isolation.
   * - R8
     - From code 32 the trim reaches 18.4 mV at ss_cold, just above the 18 mV
       that offset_pre allows.
     - minor
     - No change; the range is printed and a sample outside it fails
       offset_cal visibly.
     - trim bench rows trim_range and offset_cal, 40 samples at ss_hot and
       ss_cold; fsm bench cases at both ends of the trim range and beyond.
   * - R9
     - Calibration started at power-up counts start-up cycles into the MSB
       decision.
     - minor
     - The FSM waits 128 cycles before the first count.
     - fsm bench case with calibration started from the model's power-up
       state; row cal_cycles (24,800 cycles from start to cal_done).
   * - R10
     - Slewing was budgeted at half its charge, and 50 uA folds leave the
       slewing side's cascode without current.
     - minor
     - Folds carry 0.7 of the tail or more; time margin taken as 2.
     - row settle (schematic until int1 is drawn); row power.
   * - N1
     - The accumulated running count weights the bits 4096 down to 1, a ramp,
       so int1's state at the window start enters the result to first order.
       On the ideal loop with a 0.8 mV offset and int1 starting at -0.8 and
       +0.8 FS the ramp errs by -0.47 and +0.47 mV, against 0.001 mV for a
       symmetric triangle (``make window-check``).
     - serious
     - The FSM weights the bits 1 to 2048 and back down to 1 over the same
       4096 cycles, and its decision threshold is scaled to that window's
       total weight (see the calibration notes).
     - fsm bench cases with int1 started at +0.8 and -0.8 FS; rows
       offset_cal and cal_steps.
   * - N2
     - No transistor bench asserted cal with a live input, so a swboot enable
       that ignored cal would pass every row while the die calibrates against
       its input.
     - serious
     - The offset bench runs with cal high and a half-scale input, reverses
       the input once and requires the same offset.
     - offset bench; row cal_isolation (at most 0.1 mV change, tt); planted
       fault swboot_ignores_cal.

Review of the first cut
-----------------------

The first cut was read as a whole and one clean-clone CI run was repeated
(D1 to D4); a second reviewer worked cases through the revised plan with kit
simulations of its own (V1 to V4).
The figures given for the fixes come from the sign-off run of the README
(commit c18332c) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - CI took 2515 s and 214 CPU-minutes on 8 cores, 154 of them in 81
       whole-modulator offset runs of 115 s; a 2-core machine would need
       about 110 minutes.
     - serious
     - The offset bench runs int1 alone with int2's input network as its
       load, a bench bit from standard cells and cal high, from bench
       switches that preset cmc and the summing nodes (8 to 11 s a run in
       the sign-off run). The input reversal has its own one-run bench. The
       trim bench takes its 64 DC points from a transient of long
       backward-Euler steps, each code from the one before, where a dc sweep
       solved every point from the start by gmin stepping. The modulator counts the 256 cycles after start-up
       in a 74 us record and runs on KLU (10.8 to 15.4 minutes a run). The
       two configurations run at the same time. The sign-off run took 1657 s
       of wall time and about 143 CPU-minutes.
     - ``.ci/run`` wall time and the README's CPU table; row offset_pre.
       The limits on a single run and the 10% spread comparison that were
       pending here are retired (E2, E3).
   * - D2
     - loop1 and loop2 built the feedback network from ideal capacitors and
       resistors.
     - minor
     - loop1 uses int1's MIM units and the project's switch subcircuits with
       held gates, loop2 int2's with the comparator as its output load;
       ideal elements remain in the loop break and the DC hold.
     - rows pm_ota1, pm_cmfb1, pm_ota2 and pm_cmfb2; loop1 and loop2 print
       beta_p2 and beta_p1 at every corner.
   * - D3
     - OTA1 keeps its gain above A0/2 over 0.36 V a side at ss_hot against
       the 0.41 V that int1 needs.
     - serious
     - OTA1 was redesigned: pair 2 x 280/1 a side, folding sinks 2 x 640/3,
       NMOS cascodes 400/1, top sources 326/3, PMOS cascodes 4 x 500/1 and
       three 0.4 pF MIM output loads, with the bias's cascode densities and
       triode devices to match and OTA2's sinks at 340/2 with cascodes at the
       same densities. It is drawn into the core (pair, sinks and top
       sources common-centroid with end dummies) and passes DRC and LVS. The
       three times larger sink gate slowed CMFB1's start-up to 12.2 us at tt,
       so the refresh capacitors went from 0.2 to 0.4 pF, which brought it
       to 8.0 to 8.7 us over the corners. In the sign-off run loop1 reads
       0.4575 V at ss_hot and 0.52 to 0.56 V at the other corners, with A0
       65.4 to 66.1 dB.
     - project row ota1_swing (loop1 swing sweep), every corner.
   * - D4
     - At ff_cold the bootstrap's edges put 2.12 V across the release gate
       and 2.09 V gate to drain on the bottom-plate switch.
     - serious
     - Sizing alone stopped at 2.021 V after three attempts (2.121, 2.072
       and 2.021 V), because a full-swing gate kicks its neighbours past the
       rails at a 1.98 V supply. The switch now runs its logic from its own
       rails, vddlow 50 to 90 mV under vdd and vsshigh about 0.1 V over vss
       for the input inverters. The worst pair is then the header's own
       gate-source voltage, which equals the supply. The gate counts the
       gate-source, gate-drain and drain-source voltage of every MOSFET and
       the plate voltage of the capacitor; body junctions are printed apart.
     - project row swboot_stress, sampler bench on the extracted core at
       every corner; the crossings notes.
   * - V1
     - The trim DAC's 31-to-32 step averaged 0.27 mV against 0.69 mV at
       ss_cold, with one non-monotonic sample.
     - serious
     - The unit sources sat in triode under standard-threshold cascodes, so
       the MSB carried about 2% less current a unit. lvt cascodes and
       steering devices scaled with the bit give the mid-code step within
       1.3% of the mean step (trimstep deck, nominal, all four corners).
     - project rows trim_monotonic, trim_mid_step and trim_range on the trim
       bench, 40 samples at ss_hot and ss_cold; rows offset_cal, cal_steps
       and cal_cycles from the same run's 64-code table, searched by the FSM
       on the model.
   * - V2
     - At the first cut's packing the revised plan needs about 45 minutes of
       wall time on 8 cores.
     - serious
     - As D1. The sign-off run took 1657 s on 8 cores.
     - ``.ci/run`` wall time; the README's CPU table.
   * - V3
     - .noise over 1 Hz to 16 kHz misses the wideband thermal noise that the
       integrator samples; at ss_hot 24 nV/rtHz over a 53 MHz noise
       bandwidth puts 15.5 uV in band.
     - serious
     - loop1 prints the white density, the p2 loop's noise bandwidth and the
       sampled in-band noise. The OTA1 of D3 lowers the sinks' and top
       sources' gm against the pair, and its output load narrows the noise
       bandwidth. In the sign-off run it reads 26.1 nV/rtHz over 19.4 MHz
       at ss_hot, 10.16 uV in band, and 7.8 to 9.7 uV at the other corners.
     - project row ota1_noise, every corner; row sndr on the model, which
       injects the sampled white noise once a cycle from the white density
       and noise bandwidth at the corner and flicker as a separate source.
   * - V4
     - A kind-analog configuration cannot include the locked limits, whose
       kind is models.
     - minor
     - Every locked row stays in the models configuration, which simulates
       the extracted core. signoff/cavsd2_int1.toml carries DRC, LVS,
       extraction and the project row settle, and says that its limits are
       its own.
     - signoff/cavsd2_int1.toml in CI, with the planted layout fault
       int1core_ci1_unit_swapped.

Review of the corners and the drawn core
----------------------------------------

The second step was read as a whole (netlists of OTA1 and the core, the layout
script, the trim, settle, sampler and modulator decks, the crossings and
failure notes, the pending list) with one clean-clone CI run of commit
9f35de9 (E1 to E5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - E1
     - CI spent about 143 of its 150 CPU-minutes before the model, the FSM
       bench, the flow and the trim search, and the settle deck spent 8 of
       its 11.8 us on start-up before the one step it measures (5.9
       CPU-minutes in the modulator's configuration, 16.8 in the drawn
       core's).
     - serious
     - The settle deck starts from the offset bench's preset state (cmc and
       the summing nodes held, released 1 ns in), runs six cycles and 1.6 us
       after the last step. With the OTA1 of the second step it read 0.0052,
       0.2964, 0.0008 and 0.0000 mV at tt, ss_hot, ss_cold and ff_cold in the
       modulator's configuration (0.0037, 0.301, 0.0056 and 0.0003 mV
       before) and 0.0041, 0.3041 and 0.0000 mV at tt, ss_hot and ff_cold in
       the drawn core's (0.0025, 0.3087 and 0.0003 mV before), within 0.05
       mV of the deck it replaces, in about 24 s a run against 61 to 586 s.
       The first clean-clone run with the model, the FSM bench, the flow and
       the trim search (commit ad7e7e0) still took 2800 s: the modulator runs
       start after the 180 runs of the rows before them, and the model
       bench's block simulations ran in turn, in it, in the modulator bench
       and in the fault reruns. The model bench now runs OTA1's deck beside
       its other three block simulations, the modulator bench runs them
       beside its transient, and the modulator's configuration has every
       core with the drawn core's beside it at lower priority. The sign-off
       run of commit 6889abb took 1589 s and 144.4 CPU-minutes; settle there
       reads 0.0208, 0.8989, 0.0492 and 0.0068 mV in the modulator's
       configuration and 0.0249, 0.9152 and 0.0066 mV in the drawn core's,
       with the OTA1 of this release (E4). Later clean-clone runs of the
       same benches took 1602 s and 147.7 CPU-minutes (5ebbffd) and 1892 s
       and 176.7 CPU-minutes (c10648b, on a slower machine state), so the
       budget is not held in every run and stays on the pending list. The
       trim deck's codes and the swing sweeps now run as transients of long
       steps, the drift transients at a 6 ns step limit, and the modulator
       runs start sooner and ahead of the rest; the sign-off run of commit
       3ab5853 took 1624 s and 154.2 CPU-minutes, so the wall time holds and
       the CPU time misses by 4.2 CPU-minutes.
     - row settle in both configurations; ``.ci/run`` wall and CPU time
       (it prints both) and the README's CPU table.
   * - E2
     - The 15-minute limit on a single run and the 10-minute aim for a
       modulator run cannot be met by the modulator at ff_cold, which also
       carries the model's block simulations.
     - minor
     - Both are retired. The budget is 150 CPU-minutes for the whole CI and
       30 minutes of wall time on 8 cores; the longest run only has to fit
       inside that wall time. In the sign-off run of commit 6889abb the
       longest run, the modulator at ff_cold, took 942 s.
     - ``.ci/run`` wall time; the README's CPU table.
   * - E3
     - The 10% comparison of the int1-alone offset bench's 40-sample spread
       against the whole-modulator deck's cannot be resolved with 40 samples
       of each.
     - minor
     - Retired. The like-for-like check is the nominal offset (0.4362
       against 0.4251 mV), and offset_pre is judged over the lock's 40
       samples.
     - row offset_pre at tt and ss_cold.
   * - E4
     - OTA1's sampled noise read 11.31 to 11.80 uV at the three 110 C
       crossings against the 11 uV of ota1_noise.
     - minor
     - Three recorded attempts (crossings notes): a second output load
       alone missed settle (1.37 mV at ss_hot on the schematic core), the
       folded branch at 3/4 of its current alone kept the noise at up to
       11.39 uV, and both together read 10.06 to 10.40 uV at the crossings
       and meet every row. The third is adopted and drawn, and loop1's
       swing sweep runs at reltol 1e-6, since at 1e-5 a single point's
       numerical error read the swing 12 mV low. Extracted settle at ss_hot
       is then 0.90 mV against 1 mV. The model at ff, 110 C, 1.98 V reads
       80.55 dB beside 10.40 uV of sampled noise.
     - row ota1_noise at the locked corners; crossings notes (loop1 and the
       model at the hot crossings, outside CI).
   * - E5
     - pm_ota2 has 0.38 degrees of margin at ff_cold, so any change of the
       bias or OTA2's load moves it under the limit.
     - minor
     - No change: the adopted OTA1 keeps every density, so vbp, vbpc, vbnc
       and vbn and the bias cell stay as they were, and OTA2 is untouched.
     - row pm_ota2 at every corner.
   * - E6
     - int1 inside cavsd2_top, with its wire loads, read 1.06 mV at ss_hot
       after a full DAC step.
     - serious
     - OTA1's tail and folded branch carry 1.1 times their current at the
       same densities.
     - row settle_macro at every corner.
