# Offset calibration

The calibration FSM (`rtl/cavsd2_cal.sv`, module cavsd2_cal) trims int1's
offset once after start-up. It holds cal high, so Cs1 samples vcm in p1 and
the modulator converts its own offset, and it searches the 6-bit trim code by
successive approximation from code 32. Each bit is decided from a weighted
count of dout. The measured trim transfer rises with the code (about -22 mV at
code 0 and +22 mV at code 63, 0.7 mV a step), so a count above the threshold
clears the trial bit and any other count keeps it.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 4.096 MHz master clock, every register but one on its rising edge |
| rst_n | in | asynchronous reset, active low |
| start | in | sampled on the rising edge, starts a search from IDLE or DONE |
| dout | in | modulator bit, registered on the falling edge of clk |
| cal | out | high for the whole search |
| trim[5:0] | out | trim code, 32 at reset and at every start |
| cal_done | out | high from the end of a search until the next start |

## Sequence

- A start in IDLE or DONE sets trim to 32, raises cal and clears cal_done.
- The FSM waits 128 cycles, so the loop is past its start-up before the
  first count.
- Six steps follow, MSB first. Each waits 16 cycles for the new code to
  settle through the loop, then counts 4096 cycles.
- At the last count of a step the bit is decided and the next trial bit is
  set. After bit 0 the code is held, cal falls and cal_done rises.

From the edge that samples start to the edge that raises cal_done there are
exactly 128 + 6 x (16 + 4096) = 24,800 cycles. A start during a search is
ignored. A start after cal_done repeats the whole search from code 32. Reset
returns trim to 32 with cal and cal_done low from any state.

## Window and threshold

Each counted bit adds or subtracts its weight, which runs 1, 2, ..., 2048,
2048, ..., 2, 1 over the 4096 cycles of a step. The weights total
2048 x 2049 = 4,196,352. A window that falls to zero at both ends removes
int1's state at the start and end of the count to first order. A running
count (weights 4096 down to 1) lets int1's starting state through as 4x/4096
of full scale (0.47 mV for x = 0.8 FS). The ideal-loop run of `make
window-check` shows both for a 0.8 mV offset:

| int1 at start | plain count | running count | symmetric triangle |
|---|---|---|---|
| -0.8 FS | -0.214 mV | -0.469 mV | -0.0004 mV |
| 0 | +0.079 mV | -0.001 mV | -0.0002 mV |
| +0.8 FS | +0.079 mV | +0.468 mV | +0.0007 mV |

The weighted sum is compared against 0.38 mV / 0.6 V x 4,196,352 = 2658. A
sum above 2658 means an offset above +0.38 mV at the trial code. On a
monotonic transfer the search ends on the highest code whose offset is at or
below 0.38 mV, so the residual lies between 0.38 mV less one step and
0.38 mV.

## Registers

| Register | Width | Function |
|---|---|---|
| state | 3 | IDLE, SETTLE, WAIT, COUNT, DONE |
| position | 12 | cycle within SETTLE (0 to 127), WAIT (0 to 15) or COUNT (0 to 4095) |
| bit_index | 3 | trial bit, 5 down to 0 |
| sum | 24, signed | weighted sum of the step |
| trim | 6 | code, trial bit included |
| cal, cal_done | 1 each | outputs, registered |
| dout_fall | 1 | dout taken on the falling edge of clk |

The weight is formed from position alone: position + 1 below 2048 and
4096 - position from 2048 up. The sum's largest magnitude is 4,196,352,
within 24 signed bits. The last bit of a step is added and the decision
taken on the same edge, from the sum's next value, which keeps the step at
exactly 4112 cycles. Every register is cleared by rst_n.

## Cal mode on the transistors

cal replaces only the p1 input connection of Cs1 with a switch to vcm and
holds both bootstrapped switches off. p2 and the DAC run as usual. The offset
bench runs this mode with a half-scale input of each polarity, and the row
cal_isolation requires the two offsets to agree within 0.1 mV.

## Verification

The fsm bench (`signoff sim signoff/cavsd2.toml fsm`, script `measure/fsm.py`)
runs the FSM around the real-number model in Icarus, one calibration a case,
through `measure/calsearch.py`. A case passes when its residual (the table's
offset at the final code) is within one mean step of the table, the search
took at most 25,000 cycles and no output was X or Z. Its cases are:

- the 80 measured trim tables of the trim bench, 40 samples each at ss_cold
  and ss_hot (`tests/cases/trim_tables`);
- linear tables of 0.7 mV a step whose trial code at one of the six
  decisions reads 0.38 mV plus or minus half a step, for trial codes 32, 16,
  8, 4, 2, 1 and 48, 40, 36, 34, 33, each of which must end on its own
  expected code;
- zero offset at code 0 and at code 63, and one and a half steps beyond
  each end on a linear and on a measured table;
- int1 started at +0.8 FS and -0.8 FS (int1_init = +-0.48 V) with start on
  the first edge, the window case above (0.8 mV at code 32, int1 at -0.8, 0
  and +0.8 FS), and a start from the model's power-up state;
- a live 0.3 V input during the search, a start in the middle of a search
  and on its last cycle (both ignored), and a second search after cal_done;
- one measured table on the gate netlist that Yosys maps to sky130_fd_sc_hd.

Beyond either end of the trim range no code reaches one step, so those cases
are judged by the end code alone (0 below the range, 63 above it).

The reset test in the same bench runs `benches/cal_reset_tb.sv` on the RTL
and on the gate netlist (tt Liberty, the kit's functional cell models). The
registers power up as X with reset low, and in later trials they hold a state
reached under seeded random inputs when reset falls at a random instant. With
start and dout random and partly X while reset is low, it checks the reset
values and counts every X or Z output bit over the 300 cycles after each
release.

The flow bench (`flow/run_flow.sh`) places and routes the FSM with the stock
ORFS flow on sky130hd and reports setup and hold slack at ss_100C_1v60 and
ff_n40C_1v95 with a 5% early and late derate, one corner a session, and the
routing DRC and antenna violations.
