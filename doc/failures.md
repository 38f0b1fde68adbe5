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
