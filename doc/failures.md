# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Settle bench: int1 lost 0.27 V at the start of every p1

The bench bit changed 2 ns after clk rose, while p2 was still high, since the
clock generator's p2 falls some nanoseconds after clk. The DAC switches
flipped with Cs1 still on the summing node. The bench bit now changes 20 ns
after clk rises, as the latch's output does.

## Settle bench: the final value moved during the long p2

The bench bit kept toggling after the clock stopped, so the DAC switched
during the p2 that was meant to settle. The bit is gated by the same run
signal as the clock and stays low once the clock stops.

## Offset post script: too few reversed cycles

The script asked for twenty cycles of each input polarity, where the deck
gives fourteen after the reversal. With cal high the reversal does not disturb
int1, so the script now asks for the ten counted cycles and two more.

## CMFB start-up held the outputs at the rail

The folding sinks of OTA1 (320/4 each) put about 15 pF on cmc. With small
refresh capacitors the switched-capacitor CMFB took several microseconds to
pull cmc up, and the outputs sat at the rail meanwhile. The refresh capacitors
are 0.2 pF in CMFB1 and 0.08 pF in CMFB2, and the output common mode settles
within 20 mV of vcm by 6 to 7.5 us from the start of a 2 us supply ramp.

## Loop benches: a teraohm could not set cmc

A 1 TOhm resistor meant to give cmc a DC point in the ac decks dropped volts
through the junction leakage on cmc. The decks hold cmc at the CMFB's
switched-capacitor steady state through a 1e12 H inductor, which is open above
a few hertz.

## Bootstrapped switch: bot fell below ground at turn-on

With the bottom plate of the bootstrap capacitor released together with the
switch clock, bot fell to -0.45 V and overstressed the devices driven by the
clock (2.24 V at ff_cold). The bottom plate is now held at vss for 1.5 to
3.6 ns after the clock rises.

## Modulator at ss_cold read 7.1% FS

The first ss_cold run of the modulator bench decimated 0.429 for a 0.5 input.
Its dout changed 125 to 140 ns after clk rose in ten of 340 cycles, in p2,
where the DAC reads the bit. The integrators followed the ideal loop update to
within 1 mV, so the error came from the bits. A record of the comparator showed
its latch flipping within one 1.5 ns time step near the p1a edge, with p1 still
high, and a rerun of the same 5 us window with a 0.2 ns maximum step had no such
flip. ngspice had been allowed 5 ns steps. The modulator and offset decks now
take 0.5 ns at most, and the modulator at ss_cold then read 0.500 (error below
0.001% FS).

## Trim DAC: the mid-code step was a third of the others

The unit current sources sat in triode (0.14 to 0.23 V of vds at ss_cold)
under standard-threshold cascodes, so each bit's current depended on its own
cascode, and the MSB carried about 2% less current a unit than the lower bits.
The 31-to-32 step fell to 0.26 mV against 0.67 mV. The cascodes and steering
devices are now lvt and scaled with the bit, which gives 0.50 V of unit vds and
a mid-code step within 1.3% of the mean step.

## Offset deck: the first time step failed

The 1e12 H DC holds that preset cmc and the summing nodes stalled the first
transient step ("timestep too small" at vrefp), and 4 of 40 samples still
failed at 1e9 H. The holds are 1e6 H, which moves the output by less than
0.1 uV over the 3 us record.

## Trim bench: slow DC points

The trim bench was first a command that wrote its own deck, and its record
showed failed DC operating points in 24 of 40 ss_cold samples and code-32
drift offsets up to 36 mV. Run as a deck from the current files, all 40
ss_cold samples gave figures, and the drift offsets agreed with the offset
bench's within 5 uV, sample by sample, so that record was not reproduced. Its
step (0.623 mV) and range (-19.9 to +19.3 mV) also differ from today's 0.75 mV
and -24.0 to +23.3 mV, which suggests that it predates the trim DAC and hold
mends.

What was left was speed, at 47 s of CPU a sample. Every DC point failed Newton
and fell back to gmin stepping because of the cmc hold loop, even in a sweep of
a dummy source that changes nothing. The code sweep now holds cmc at its
code-32 operating point with the loop opened by alter, which moves the table
by 3 uV at most. Between 5 and 50 of the 64 points a sample still fall back to
gmin stepping. On int1 alone, with ideal phases and bias and every loop held,
they come from the bootstrapped switches: without them a 64-code sweep
converged at every point in 0.5 s, and so it did with vin at 0.81 V in place
of 0.8 V, which is egidl of the kit's nfet_01v8. On the whole bench a DC input
of 0.9 V did not help.

## Loop bench: the noise bandwidth included feedthrough

The measured loop gain levels out at 0.02 to 0.05 above about 1 GHz, which is
feedthrough, not loop gain, and its integral added 5 to 25 MHz of noise
bandwidth. The integral now stops at the lowest loop gain above the crossing,
and the script fails unless the closed loop is 20 dB down there.

## OTA1 candidates for swing and noise

Widening the triode devices that set the cascode bias raised the ss_hot swing
to 0.41 V but cut A0 to 64.6 dB, because the sinks then sit 0.05 V into
saturation. Longer cascodes restored A0 to 67.5 dB and dropped pm_ota1 to 55
to 57 degrees, which a 0.8 pF output load a side brought back to 67. A
pfet_01v8_lvt of w = 1120 has no model bin ("could not find a valid
modelname"), so wide devices must be split into repeated instances. None of
these candidates is in the design yet.

## Bootstrapped switch: edge kicks over the supply

At ff_cold the release NAND's inner node floated to -0.14 V while its output
was at vdd, the bottom plate dipped to -0.13 V when the gate node was pulled
down through the still-on top device, and the long-channel delay inverter's
gate-drain capacitance kicked ckd 87 mV under ground. Swapping the NAND
inputs, a short delay pull-down, stronger release pull-ups, a wider
bottom-plate switch and larger delay capacitors took the worst pair from
2.121 to 2.021 V. The rest was edge kicks throughout the gating logic: an
inverter driven by a 0.6 ns edge overshot its rail by 8.8 mV even with 50 fF
of load, so no sizing keeps a full-swing gate within 1.98 V at a 1.98 V
supply. The switch now runs its logic from its own rails, vddlow 50 to 90 mV
under vdd through a header and vsshigh about 0.1 V over vss for the input
inverters, and the worst pair at ff_cold is the header's own gate-source
voltage, which is vdd.

## Bootstrapped switch: a second state of the local rails

With the header's gate on vsshigh the two local rails formed a loop that
could settle with vddlow near 0.3 V and vsshigh near 1 V. The operating point
failed and the tt sampler run stayed in that state for 13 cycles (SFDR 29 dB).
The header's gate is on vss.

## Bootstrapped switch: turn-off led by the bottom plate

When rel rose ahead of ckb, xmbot pulled the bottom plate down before xmoff
had turned the gate node off, the gate fell with it by vin, and the turn-off
charge followed vin (SFDR 80.6 dB at tt, all third harmonic). rel now rises
through a narrow pull-up until ckd falls, so the gate node is off first.

## Bootstrapped switch: on-resistance highest at tt

The switch_ron row was judged at ss_cold alone, where the first cut was
weakest. The crossings run read 0.43 kOhm at ss with low passives at 110 C,
and the switch on its own rails reads 0.39 kOhm at tt against 0.14 kOhm at
ss_cold, worst at vin = 0.3 V, and at ss_hot its worst is at 0.8 V. The row
now holds at every corner. The bench also waits four cycles before its first
reading, since it read the first cycles of the rails' charging as resistance.

## Loop bench: the first operating point failed on a slower OTA

With OTA1's cascodes ten times longer (the planted fault ota1_long_cascode)
dynamic and true gmin stepping and source stepping all failed on loop1's
first operating point, ngspice printed errors, and signoff counted the run as
a crash, so the fault went uncaught. Even the design as drawn needed true
gmin stepping. loop1 and loop2 now give Newton a .nodeset at the levels the
loops settle to (outputs at vcm, summing nodes at vcmi, cmc near vbn). At tt
no operating point of either bench then needs more than dynamic gmin stepping.

## Sampler bench on the core: the DC holds stopped the transient

The first sampler deck on the extracted core held the summing nodes and cmc
with 1e6 H inductors, as the offset bench does. Under the sampler's
reltol of 1e-6 and abstol of 1e-14 the inductor currents were a stiff state,
and the transient stopped at 6.7 us with a time step of 4e-22 s. Bench
switches that close for the operating point and open 1 ns into the record
hold those nodes instead.

## Layout: two bars of a narrow device on one side

The switch's new local rails gave single-finger devices of w = 0.42 (the
bleed and the slow release pull-up) both their source and drain on the inner
channel, which the script refused. Allowing both bars on one side for a
single finger passed LVS, but metal2 spacing failed (10 KLayout and 80 Magic
errors) where a metal2 drop to a far track passed the landing pad of a
near one a gate length away. The rails' tracks now lie nearest the row, so
the drops that land on them pass no pad.

## Trim and offset benches: inductor holds on the switch with its own rails

With the bootstrapped switch on its own rails, the 1e6 H holds that preset
cmc and the summing nodes stalled the transient again: 6 of 80 offset samples
at the first step and 11 of 80 trim samples at various times ("timestep too
small"), and 12 more trim samples lost int1's operating point in the 64-code DC
sweep (int1 at 0.13 to 0.53 V, or its common mode at the rail). Both benches
now hold those nodes with bench switches that open 1 ns into the transient.
In the DC sweep the release source takes its time-zero level, so the switches
close the loops again. Every one of the 80 trim samples and the failed offset
samples then gave figures.

## Planted fault: a schematic patch did not reach the drawn core

swboot_ignores_cal patched only the switch's schematic, while every bench that
uses int1 simulates the core extracted from the unpatched layout. LVS then
failed, the extracted netlist kept only its labelled names, and the offset
bench's holds on cmc landed on a new floating node, which moved the offset by
12.9 mV. The fault read as caught for that reason alone. The patch now changes
the layout table too and the fault rebuilds the layout, so LVS matches and the
switch really ignores cal (+112.11 and -111.67 mV at tt). cmc and the
switch's inner nets that the sampler records are labelled, so they keep their
names under any fault.

## Sampler bench driven by the clock generator

Driving the sampler's phases from the clock generator took 575,000 time
points and 200 MB records for one run. The bench drives its phases from
sources with 0.6 ns edges instead, which give the clock generator's 0.49 ns
10-90% edge at ff_cold.

## Modulator bench: the record ended before the counted cycles

With OTA1's folding sinks at 1280/3 a side, three times the gate area of the
earlier 320/4, int1's output common mode stayed at the rail until about 9 us
at tt (clock from 3 us), because CMFB1 moved the larger gate capacitance on
cmc by under 1% of its error a cycle through its 0.2 pF refresh capacitors.
int1 came within 20 mV of vcm at 12.16 us, which left 253 clock cycles in the
74 us record where the post script needs 257. An 83 us record converted
(0.50037 at tt, 15 min 36 s on one core). The refresh capacitors are now
0.4 pF, the size of the sense capacitors, and int1 is within 20 mV of vcm by
about 8 us in a 20 us run at tt, so the record is back to 74 us. pm_cmfb1
stays at 80.8 degrees or more over the corners (loop1, each corner run once).

## Modulator bench: a 1 ns step read the wrong bit

A 1 ns step limit at tt read 0.68542 against 0.50037 at 0.5 ns. int1's steps
in that run followed a correct 3-to-1 pattern, but in some cycles the latch
flipped at the end of p1: one 0.6 ns step across the comparator's reset edge
landed on the other state of the StrongARM, and the trapezoidal rule then rang
about zero on setp, resetn and dout. The DAC used the flipped bit in p2 while
the post script had read the bit before it at clk fall. The step limit stays
at 0.5 ns, and the post script now checks each counted bit against the DAC
drive (rp or rn) in the p2 that follows, so an upset of this kind fails the
run instead of moving its value.

## Modulator bench: over 15 minutes a run

With the trapezoidal rule, a 0.5 ns step limit and the default solver, one
run a corner of commit 6a7ef4f took 931 to 976 s at tt, ss_hot and ss_cold and
1234 s at ff_cold, eight runs at a time. Each setting below was run once at
each corner on the same commit and compared with those runs, on the decimated
value, the start-up and the mean common modes of int1 and int2 after 20 us.

| Setting | Seconds a run | Decimated value | Common modes | Kept |
|---|---|---|---|---|
| default solver (reference) | 931 to 1234 | 0.5, 0.50049, 0.50024, 0.50037 | | |
| KLU | 721 to 989 | same, except 0.50037 at ss_cold | within 0.1 mV | yes |
| KLU and device bypass | 556 to 693 | 0 to 3 steps away | 0.8 to 3.1 mV lower, start-up 11.06 against 8.74 us at ff_cold | no |
| KLU, gear, 2 ns limit | 588 to 763 | 1 or 2 steps away at three corners | up to 3.0 mV away (int2 at ff_cold) | no |

The values are listed tt, ss_hot, ss_cold, ff_cold, and one step of the
decimated value is 0.0122% FS. Because the loop is chaotic, any change in the
arithmetic gives another bitstream, so a step either way is expected of
rounding alone. The common modes show whether the charge is kept. Bypass
skips devices whose terminal voltages moved less than the tolerances, and
over the slow CMFB settling this shifted the levels, so it is not used. A
clock from 2 us in place of 3 us was tried only together with bypass (start-up
10.55 us at ff_cold, too late for the record), so the clock still starts at
3 us.

## OTA1 sampled noise at the hot crossings

The redesigned OTA1 meets ota1_noise at the four locked corners (10.16 uV at
ss_hot), but loop1 at the 110 C crossings read 11.31 to 11.80 uV. At ss with
the capacitors low, and at ff with either supply, the noise bandwidth is 21.4
to 22.4 MHz against 19.4 MHz at ss_hot, over the same white density of about
28 nV/rtHz. More output load would narrow it, but settle at ss_hot already
reads 0.301 mV of its 1 mV, and a single-pole estimate from that figure puts
the 13% less bandwidth needed at about 0.8 mV. Not mended yet, so it stands on
the pending list.

## Trim post script: a missing log passed the source-stepping check

The check that fails a trim run whose operating point came from source
stepping returned quietly when the run folder held no ngspice log, so a run
whose log went missing would have been measured as if it had been checked.
It now fails on a missing or empty log, and the unit tests write a log of
their own.

## CI: the ff_cold modulator run over 15 minutes

In the clean-clone run of c18332c the modulator at ff_cold took 921 s against
the 15 minutes a single run may take, where the run of 7a1eb84 on the same
circuit took 787 s. ff_cold costs about 40% more than tt because its time
points take 4.2 Newton iterations against 3.3 (ngspice rusage, 12 us probes),
and the runs beside it set the rest. The solver study above left nothing
faster that keeps the common modes, so it is not mended yet and stands on the
pending list.

## Layout: generated devices and the array

- magic::gencell refuses a second device with the same parameters, because it
  regenerates the same hashed cell, so each call gets its own tag.
- MIM spacing to unrelated metal3 is 1.34 um (capm.11, 979 errors), so the
  array's column gaps are 3.6 um.
- Folding-sink fingers of 40 um left diffusion more than 15 um from the tap
  ring (LU.2), so no finger is wider than 27 um (the sinks of 1280/3 have 48
  fingers a side).
- Metal3 pads under the metal4 and metal5 stacks were under the 0.24 um2
  minimum area (m3.6) and are 0.5 x 0.5 um.
- Finger widths off the 5 nm grid gave a gate via that did not connect, which
  LVS showed as a split gate net, so finger widths are rounded to 10 nm.
- With the pair at L = 1 its gate drops repeat every 5.16 um, and one sump
  drop passed 0.43 um from the array's sumn landing on C0, under the metal2
  spacing. The sumn track now lies above the sump track, so the sump drops
  stop short of it, and the sumn drops pass the array's sump landings 3.5 um
  away.

## Offset and trim benches: a longer step limit moved the sample offsets

A 5 ns step limit in place of 2 ns took 17 to 23% fewer Newton iterations
and moved the nominal offsets by 0.3 uV at tt and 0.4 uV at ss_cold, but the
eight offset samples at ss_cold moved by 1.0 to 5.0 uV, and the trim bench's
nominal offset at ss_cold by 3.8 uV (3.6 and 3.5 uV at 3 and 4 ns). The drift
over the ten counted cycles carries a few microvolts of step-placement noise
at ss_cold, so the benches keep 2 ns and take their speed from the KLU solver,
which gives the same drifts to 1 nV. One lead-in cycle fewer saved 7% of the
iterations and moved the nominal offsets by 0.7 to 0.9 uV, and was left out
for the same reason.

## Trim bench: every DC point solved again from zero

In the 64-code sweep, 46 to 64 points a run missed Newton from the last point
and fell back to dynamic gmin stepping, which starts again from zero node
voltages, and a point cost 290 iterations at ss_hot and 420 at ss_cold. A
sweep of the clock generator and the DAC switch logic alone, at 110 C with
ideal inputs, missed Newton at every point with nothing changing and converged
with a pivot threshold of 1e-2 in place of 1e-3. On the whole bench that
threshold did not help, and with ideal phases, DAC drive and bias the ss_cold
points still missed. At ss_hot the same code solved twice gave output common
modes 0.5 mV apart, since with cmc held only the output stage's currents set
it. The spice3 gmin ladder and source stepping, which start from other states,
ended on DC points up to 1.8 mV away in offset, so the sweep keeps dynamic
stepping and the post script fails a run whose log shows source stepping. The
sweep now skips the direct attempt and lowers gmin by 100 a step, which took
the nominal ss_cold sweep from 26,900 to 14,900 iterations on KLU and kept
every code of the nominal sweeps at ss_hot and ss_cold within 0.4 uV of the
sweep before.

## OTA1 noise, attempt 1: more load missed settle

A second 0.4 pF MIM across OTA1's outputs brought the sampled noise at the
110 C crossings to 10.44 to 10.84 uV, but the schematic core's settle row read
1.37 mV at ss_hot against 0.12 mV before. In that run's record the error fell
by 2.5 times from 100 to 110 ns after the step, against 4.5 times before, a
time constant of 11 ns against 6.7 ns. That is more than the added capacitance
accounts for, and we have not found the cause. The load was taken out again.

## OTA1 noise, attempt 2: less branch current kept the noise

The folded branch at three quarters of its current (top sources, cascodes and
sinks scaled at their densities) lowered the white density by 6.6% at the hot
crossings. The phase margin fell by about 3 degrees and the noise bandwidth
grew by 7 to 8%, so the noise stayed at 10.97 to 11.39 uV. The sizes were put
back.

## OTA1 noise, attempt 3: the swing sweep read low

Attempts 1 and 2 together met the noise limit at the hot crossings (10.06 to
10.40 uV) and every other loop1 and settle row, but ota1_swing read 0.4469 V
at ss_hot. One point of loop1's DC sweep had its differential input 5.6 uV
off the same point solved with reltol=1e-6, and the derived gain crossed half
of A0 one step early. At the tighter tolerance the same deck read 0.4595 V.
loop1's swing sweep now runs at reltol=1e-6 and vntol=1e-10, and the attempt
is the OTA1 of this release. Its extracted core leaves 0.1 mV of settle margin
at ss_hot (0.90 mV against 1 mV).

## Trim DAC: the mid-code step past half a step in one sample

The clean-clone sign-off run of commit ad7e7e0 read trim_mid_step -0.5243 of a
step at ss_cold sample 17, the 31-to-32 step 0.338 mV against a mean step of
0.710 mV. The 40 samples at ss_cold spread by 0.20 of a step about a mean of
-0.03, against 0.20 about -0.05 on commit 9f35de9, where the worst sample read
-0.4964. The shape of the spread had not moved: the new OTA1 added and resized
devices, so the same seeds drew other mismatch, and a spread of 0.20 reaches
0.5 in 80 samples more often than not. The mid-code step rests on the random
mismatch of the 63 unit sources, 9.8 um2 each. At 52 um2 (w 4.64, l 11.2) the
trim bench at both slow corners with 40 samples (`signoff sim
signoff/cavsd2.toml trim --corner ss_cold,ss_hot --samples 40`) read -0.27 to
0.18 at ss_cold and -0.21 to 0.14 at ss_hot, a spread of 0.10. At l 11.2 the
first width tried (w 3.5, the same W/L as before) carried 25% less current, and
the trim range margin fell from 20.2 to 15.2 mV; at w 4.64 the unit carries 8%
less than before, the mean step at ss_cold is 0.655 mV and the least range
margin is 19.0 mV. The trim DAC is outside the drawn core, so the layout is
unchanged.

## Model bench: the trim deck at ff_cold fell back to source stepping

The model and modulator benches run the trim deck at every corner for the
model's offset table. In the same run both failed at ff_cold: three to four
codes of the 64-code sweep missed dynamic and true gmin stepping with gmin
falling by 100 a step and were solved by source stepping, which the post script
refuses (trim bench: every DC point solved again from zero, above). The OTA1 of
this release had been checked in the model bench at ss_hot alone. With gmin
falling by 10 a step the ff_cold sweep solved every code in 86 s, and the
ss_cold sweep gave the same 64 offsets in 23 s against 20 s. The benches' copy
of the deck now steps by 10 at every corner; the trim bench itself keeps 100,
since its 80 runs at the slow corners solve every code that way.

## loop1: the swing sweep solves every point from gmin stepping

The swing sweep of loop1 (81 points) is the longest part of the loop1 deck and
of the model's OTA1 simulation, and so of the two faults on OTA1: at ss_cold
it took 125 s of the deck's 132 s, run alone with signoff's start-up file. Every
point missed Newton from the point before and dynamic gmin stepping, and true
gmin stepping solved it (308 gmin notes in the log); at ss_hot about a third of
the points did. Each setting below was run once on the ss_cold deck of the
sign-off run of commit ad7e7e0, sweep alone after the operating point:

| Setting | Seconds | Result |
|---|---|---|
| reltol 1e-6, vntol 1e-10 (as built) | 125 | reference |
| reltol 1e-5, 3e-6 or 2e-6 | 138 to 145 | every point still from gmin stepping |
| abstol 1e-9, 1e-10 or 1e-11; vntol 1e-9 | 122 to 136 | the same |
| gmin 1e-11 or 1e-10 | 151, 159 | the same, and vid moved by up to 2.6 uV |
| pivrel 1e-2 | 144 | the same |
| itl2 10 or 500 | 113, 375 | the same |
| sweep step 10 mV in place of 30 mV | 370 | every point from gmin stepping |
| rshunt 1e12 | 121 | the same |
| rshunt 1e15 or 1e18; gminsteps 4 or 10 | | ngspice stopped with exit 1 and no message |

Without ngbehavior=hsa the sweep took 4 s, but without that mode the kit's
devices are not scaled and the circuit is not the kit's. With the trim DAC
copies taken out it took 51 s, and the operating point moved by 0.4 mV. None
is used. The sweep stays as built, and the model bench runs OTA1's deck beside
its other three block simulations.

## CI: the same benches over the budget in one run of three

Three clean-clone runs of `.ci/run` with the same benches read the same figure
in every row and took 1589 s and 144.4 CPU-minutes (commit 6889abb), 1602 s
and 147.7 (5ebbffd) and 1892 s and 176.7 (c10648b), against 30 minutes and 150
CPU-minutes. In the last, every run's own CPU time was about a fifth longer
(the modulator runs 800 to 1146 s of CPU against 623 to 961 s), and one loop1
run repeated alone afterwards took 30.5 s against 28.3 s earlier in the day, so
the machine ran slower; the work itself had not changed. With a margin of 2 to
6 CPU-minutes the budget does not hold on this machine, and ci_budget stays on
the pending list. The cuts still open are the largest costs: the modulator's
transient (about 48 CPU-minutes, where the solver study above kept KLU alone),
loop1's swing sweep (above) and the 80 trim runs (about 25 CPU-minutes).
A later clean-clone run of commit d1b395c, with the same benches and the same
figure in every row, took 2203 s and 203.7 CPU-minutes.

## Modulator bench: a longer step limit moved the common modes

The modulator's transient at ff_cold is the longest run and sets the CI's wall
time. Its time points sit at the 0.5 ns step limit for all but the first 10 ns
after each clock edge (a 14 us probe of the ff_cold deck: 610 points a cycle,
about 420 of them at the limit). Each setting below was run once on the
ff_cold deck of the clean-clone run of commit c10648b, three at a time, and the
deck as built alone, on one thread each; the common modes are the means of int1
and int2 less vcm after 20 us.

| Setting | Seconds | Decimated value | Start-up (us) | Common modes (mV) |
|---|---|---|---|---|
| trapezoidal, 0.5 ns (as built, alone) | 871 | 0.500122 | 9.2255 | 3.25, 3.46 |
| trapezoidal, 1 ns | 663 | 0.500122 | 9.7145 | 4.92, 11.46 |
| trapezoidal, xmu 0.45, 1 ns | 684 | 0.5 | 9.2255 | 5.57, 10.45 |
| trapezoidal, xmu 0.45, 2 ns | 630 | 0.500488 | 9.2255 | 5.22, 7.20 |

Each took 21 to 28% less time than the deck as built, which ran alone while
they ran three at a time, and every counted bit matched the DAC drive. But the
common modes moved by 1.7 to 8.0 mV, as far as or further than the settings
refused in the solver study above (0.8 to 3.1 mV). No run at a shorter limit
than 0.5 ns was made, so which record is nearer the converged answer was not
established. The longer step limit is not used, and the CI budget stays on the
pending list.

## Trim bench: the dc sweep solved every code from the start

Each of the 64 DC points of the trim deck's code sweep fell back to gmin
stepping, even with the code unchanged from the point before. In ngspice 45 a
dc sweep costs as many iterations at each point as a separate op (a one-point
sweep cost exactly an op, and itl2 of 300 or 1000 gave the same total), so no
point starts from the one before, and from the junction defaults Newton does not
converge on this circuit within itl1. gmin, rshunt, abstol, the Sparse solver
in place of KLU and resistors in place of the hold switches changed nothing.
A .nodeset on every node but the trim DAC's at the code-32 levels solved every
code directly, but those levels are known only at run time.

The codes are now stepped through a transient of 0.25 s backward-Euler steps
at one code a second, with the clock and bit sources held at their time-zero
levels, and the last point of each code is its DC point. The bits are taken from
the code rounded to an integer, because the earlier floor() form changed the
bits up to 0.03 of a code apart and a ramp point between them read as code 31.
On the decks of the clean-clone run of 05a639e (ss_cold sample 6, ss_hot
sample 17, the model bench's copy at ff_cold), each run once, one or two at a
time:

| Deck | Iterations, op and sweep, dc | Transient sweep | Largest offset difference |
|---|---|---|---|
| ss_cold sample 6 | 16,408 | 3,612 | 0.015 nV |
| ss_hot sample 17 | 15,043 | 3,694 | 0.013 nV |
| ff_cold, model copy | 85,583 | 20,834 | 18 nV |

At ss_cold and ss_hot the post script's table and calibration were identical
to the dc sweep's. Steps of 50 s or more stalled Newton at ff_cold, and with two
points a code the offsets were up to 0.14 uV off.

## Drift transients: a longer step limit

The drift transient of the offset and trim decks (3.11 us, KLU) ran at a 2 ns
step limit. Each setting below was run once on three offset decks of the
clean-clone run of 05a639e (tt samples 4 and 21, ss_cold sample 9), two at a
time; the differences are against the as-built records.

| Setting | Iterations against 2 ns | offset_mv | int1 at the counted edges |
|---|---|---|---|
| 6 ns | -20 to -23% | within 0.31 uV | within 3.5 uV |
| 8 ns | -23 to -25% | within 0.45 uV | within 5.4 uV |
| 10 to 24 ns (tt sample 4) | -25 to -26% | up to 4.4 uV | up to 48 uV |
| 1 ns (tt sample 4) | +34% | 11.6 uV | 56 uV |
| trtol 8 at 8 ns | -27 to -34% | up to 6.9 uV | up to 39 uV |
| trtol 3.5 to 14 (tt sample 4), trtol 8 at 12 ns | | up to 5.8 uV | |
| gear, or xmu 0.40 to 0.495 | +77%, or up to -9% | up to 3.8 uV | up to 20 uV |
| chgtol 3e-14 or 1e-13 | | 4.0, 7.2 uV | 32, 78 uV |
| 500 ps bench edges | -3% | 2.3 uV | |

The errors of the longer limits and of trtol build up over the counted cycles,
and the as-built record is itself about 12 uV from the 1 ns one at tt sample 4,
so every offset here carries a few microvolts of step error, against limits of
a millivolt or more. The decks now run at 6 ns. Checked afterwards, the trim
deck's drift at ss_hot sample 17 moved by 0.2 uV, and the model bench's copy at
ff_cold (nominal, the netlist of the same run) by 9.8 uV, from 0.3215 to
0.3313 mV, in 45 s against 46 s, so at ff_cold the longer limit saves nothing
and moves the offset most. In the sign-off run of 3ab5853, against the
clean-clone run of 05a639e at 2 ns, the 160 drift offsets of the offset and trim
benches moved by a median of 0.6 uV, by more than 2 uV in 54 samples and by at
most 16.2 uV (trim, ss_hot sample 20; 12.2 uV in the offset bench at tt sample
30), so the three samples of the study above were not the worst. The operating point by a
.nodeset cut its iterations from 343 to 22 but moved int1 at every edge by up to
54 uV, and is not used.

## loop1: what makes the swing sweep's points fail

The swing sweeps of loop1 and of the model's OTA2 deck now step the offset
through a transient of 0.25 s backward-Euler steps, as the trim deck steps its
codes, with the 1e12 H holds cut to 1 uH for it. On the decks of the
clean-clone run of 05a639e every point of loop1 lay within 0.11 uV of the dc
sweep's, with the same swing_v and A0 to their printed digits, at 3 to 10% of
its iterations (3,958 against 144,824 at ss_cold); OTA2's agreed within
0.025 uV. Before that cure was found, the trigger of the failing points was
looked for as below.

A cut-down loop1 deck of the bias, OTA1, the servo and the common-mode hold
solved every sweep point directly; adding CMFB1 or the trim DAC brought the
failure back. Within CMFB1 the trigger is the off share transmission gate on
OTA1's output when its far side is held at a fixed level, while a 1e13 Ohm
resistor in its place converges. Tolerances from reltol 1e-2 down, abstol 1e-9
to 1e-3, itl2 200 or 400, inductor holds replaced by 0 V sources and the servos
by linear sources all left every point failing; pivrel 0.9 saved 9% at ss_cold
and 12% at ss_hot with the same swing and A0 and is not used. KLU failed the
first point. Each was run once on the ss_cold and ss_hot decks of the
clean-clone run of 05a639e.

## Modulator: device bypass moved the record

`option bypass=1` on the modulator deck at ff_cold of the clean-clone run of
05a639e, stopped at 8 us, took 73.6 s against 90.8 s, both runs side by side.
But the records parted: the clock differed by up to 0.31 V at an edge, int1's
common mode by up to 0.23 V, and the bits by whole levels. It is not used.

## Model: the SNDR of one record spreads by a decibel

In the sign-off run of 3ab5853 the model's sndr read 81.86, 81.14, 82.34 and
81.35 dB at tt, ss_hot, ss_cold and ff_cold, against 80.84, 80.71, 81.42 and
81.34 dB in the clean-clone run of 05a639e. At tt the two parameter files
differ only in the gain tables (by up to 0.15%) and the offsets (by up to
0.09 uV), and each reproduces its own figure exactly. The tone record of the
05a639e file at tt, run again with one change each, read:

| Change | sndr (dB) |
|---|---|
| none | 80.84 |
| offset at code 32 +1 nV, -1 nV | 81.22, 81.35 |
| offset at code 32 +10 nV, -10 nV | 80.89, 82.29 |
| OTA1 gain x(1 + 1e-4), x(1 - 1e-4) | 81.64, 82.06 |
| OTA1 gain x(1 + 1e-3), x(1 - 1e-3) | 80.99, 81.81 |

The bitstream is chaotic, so any change of a parameter gives another record,
and one 65,536-point record reads the SNDR within about 1.5 dB. The sndr row
keeps 2.7 dB or more of margin in both runs. The figure of one corner is not
comparable between runs to better than that spread.

## CI: the CPU budget still missed after the solver cuts

With the transient code and swing sweeps, the 6 ns drift step, the modulator
bench's trim copy without its sweep and 12 run slots with the modulator runs at
higher priority, the clean-clone run of 3ab5853 (beside the shared folder)
took 1624 s and 154.2 CPU-minutes, and the clean-clone run of 756a51b, with the
same figure in every row, 1649 s and 164.9 CPU-minutes. The wall time now holds
with 150 s or more to spare, because the modulator's four transients start
6 to 7 minutes into the run in place of 10 to 13. The CPU time misses by 4 to
15 CPU-minutes and moves by 10 CPU-minutes between two runs of nearly the same
work, so the budget stays on the pending list. The four modulator transients
(about 56 to 60 CPU-minutes) and the 160 drift transients (about 35) are the
largest costs left, and whether 12 slots cost CPU time against 8 was not
measured.

## Settle macro bench: the bias source resistance hid the miss

The first version of the settle_macro bench read 0.978 mV at ss_hot (`signoff
sim`, one corner), inside the 1 mV limit that an earlier measurement of the whole
macro had missed. Its bias pin took the 10 uA source and, like the other decks,
a 10 Mohm source resistance to vdd beside it, which adds about 1% to the bias.
Near 100 ns int1's error falls about e-fold every 10 ns, so that 1% moved the
reading by a tenth. The bench now drives exactly 10 uA into the pin and reads
1.0604 mV at ss_hot on commit 7cbc0c8 (`signoff sim`, one corner).

## OTA1 settle at ss_hot in the modulator

settle at ss_hot read 0.8989 mV on the extracted core (sign-off run of
3ab5853, and `signoff sim` on 54a4f27), and a copy of the settle deck with
cavsd2_top's wire loads on the phase, DAC-drive and bias lines and 100 ohm
sources read 0.98 mV on 54a4f27, so inside the modulator the row had no
margin left. The error 100 ns after the step is mostly the end of slewing:
each output slews on half the tail, 50 uA at ss_hot, into its 2.0 pF load,
Ci1 and about 0.66 pF of extracted wiring, and with the folded branch at
0.52 of the tail the slewing side's NMOS cascode keeps about 10 uA. On copies
of the deck with the extracted OTA1's widths scaled, the tail 1.2 times wider
read 0.14 mV, the folded branch 1.2 times wider alone 1.41 mV (its devices
load the outputs), and with the tail and the branch 1.1 times wider, 0.26 mV
with the pair as it is and 0.30 mV with the pair widened too, whose gate
loads the summing nodes.

The tail and the folded branch now carry 1.1 times their current at the same
densities, the pair is unchanged, and the trim DAC's unit is 5.2 um wide in
place of 4.64, so that the step holds against the pair's 9% more gm. On
bfe528d, one bench at one corner, settle reads 0.0389, 0.2584, 0.0453 and
0.0002 mV at tt, ss_hot, ss_cold and ff_cold, and the deck with the top's
loads 0.30 mV at ss_hot. pm_ota1 reads 66.77 degrees at ff_cold (67.86
before), ota1_swing 0.4589 V and ota1_noise 8.866 uV at ss_hot (0.459 V and
8.884 uV), sndr on the model 80.71 dB at ss_hot, and the trim bench's mean
step at ss_hot 0.742 to 0.745 mV over two samples (0.735 to 0.745 mV over 40
before). OTA1 and the trim DAC draw 21.6 uA more at tt in loop1. In the
sign-off run of d3c70c4, int1 inside the whole macro (settle_macro) reads
0.0401, 0.3295, 0.0408 and 0.0015 mV at tt, ss_hot, ss_cold and ff_cold, and
power at tt 0.7029 mW.

## Settle macro bench: a bench driver fighting the latch stalled ngspice

The settle_macro bench first set the bit with sky130_fd_sc_hd drivers on the
latch's inputs, against the comparator's output inverters. In the clean-clone
CI run of fdaeebf its runs at ss_cold and ff_cold had not finished after 30
minutes, and the run at ss_hot took 259 s alone, where the same deck on the
core before took 98 s: the transient needed 8 to 17 Newton iterations a time
point, with the bench's nodes, the clock generator's and the DAC drive's
zigzagging from step to step. A run that drove the latch's outputs instead was
stopped unfinished after 3.5 minutes at ss_cold, while the same deck with no
driver ran in 95 s. The bench now sets the bit ahead of the comparator,
holding int2's outputs 0.3 V apart through 1 kohm against OTA2's high output
impedance, so no cell fights a driver. With that change it read 0.0401 and
0.0015 mV at tt and ff_cold in about 100 and 200 s (`signoff sim` on the deck
as committed), and 0.3295 and 0.0408 mV at ss_hot and ss_cold in 92 and 98 s
(the CI run's decks with the change, run by ngspice), against 0.3309 mV at
ss_hot with the latch drivers. On the core before (7cbc0c8's decks, changed
alike) it read 1.0583 mV at ss_hot against 1.0604 mV.
