# Offset calibration

The calibration logic is not built yet. This note holds the rules that it must
follow, so that the FSM, its bench and the trim bench are written against them.

## Sequence

- cal is asserted and the FSM waits 128 cycles, so the modulator is past its
  start-up before the first count.
- It runs a 6-step successive-approximation search on trim[5:0] from code 32.
  Each step waits 16 cycles, then weights dout (+1 or -1) over 4096 cycles.
- Each bit is decided against a fixed threshold. The code is then held, cal is
  released and cal_done is raised, 128 + 6 x (16 + 4096) = 24,800 cycles after
  the start.
- dout is registered on the falling edge of clk.

## Window

The weights run 1, 2, ..., 2048, 2048, ..., 2, 1 over the 4096 cycles of a step,
a symmetric triangle whose total is 2048 x 2049. A window that falls to zero at
both ends removes int1's state at the start and end of the count to first
order. An accumulated running count is not acceptable: it weights the bits
4096 down to 1, and int1's starting state then enters the result as 4x/4096 of
full scale (0.47 mV for x = 0.8 FS). The ideal-loop run of `make
window-check` shows both:

| int1 at start | plain count | running count | symmetric triangle |
|---|---|---|---|
| -0.8 FS | -0.214 mV | -0.469 mV | -0.0004 mV |
| 0 | +0.079 mV | -0.001 mV | -0.0002 mV |
| +0.8 FS | +0.079 mV | +0.468 mV | +0.0007 mV |

The decision threshold of 0.38 mV is scaled to the window's total weight: the
weighted sum is compared against 0.38 mV / 0.6 V x 2048 x 2049 (about 2,658).

## Cal mode on the transistors

cal replaces only the p1 input connection of Cs1 with a switch to vcm, and holds
both bootstrapped switches off; p2 and the DAC run as usual. The offset bench
runs this mode with a half-scale input of each polarity and the row
cal_isolation requires the two offsets to agree within 0.1 mV.
