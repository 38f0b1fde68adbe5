# cavsd2 datasheet

cavsd2 is a second-order, 1-bit, fully differential switched-capacitor
delta-sigma modulator on SKY130 (sky130A) for voltage and thermal telemetry in
a power-management block. It samples a ±0.6 V differential input at 4.096 MHz
through bootstrapped switches and delivers a bitstream whose 16 kHz band (OSR
128) reaches 78 dB SNDR at -6 dBFS after a one-time offset calibration, from
1.62 to 1.98 V and -40 to 110 C, within 1 mW.

The macro has two parts. The analog modulator (cavsd2_top) is transistor level
on sky130_fd_pr devices with cap_mim_m3_1 capacitors, and its first
integrator is drawn. The calibration logic (cavsd2_cal) is synthesisable
SystemVerilog for sky130_fd_sc_hd. The integrator places both and connects
dout to the logic and the logic's cal and trim[5:0] to the modulator.

## Function

Both integrators are delaying Boser-Wooley stages with gains of 0.5, so the
noise transfer function is (1 - z^-1)^2. In p1 (clk high) the first
integrator samples the input while the second samples the first; in p2 both
integrate, with the sampling capacitors' input plates on vrefp or vrefn by the
bit. The comparator decides on the rising edge of clk, and dout holds the bit
from just after that edge until the next one. A one on dout means the input
exceeded the feedback, so the mean of the ±1 stream is vin / 0.6 V. A sinc2 or
higher-order decimator by 128 follows outside the macro.

Calibration runs once after power-up. A start pulse to cavsd2_cal holds cal
high, which replaces the input by vcm on the first integrator's sampling
capacitors while the loop runs on, and the logic searches trim[5:0] by six
successive-approximation steps, each weighting 4096 bits by a symmetric
triangle. cal_done rises 24,800 clock cycles (6.05 ms) after the start, with
the code held and cal low. Until then the output is not the input's. The
calibration notes give the sequence, and the real-number model notes give the
model that the calibration and SNDR figures come from.

## Pins

| Pin | Block | Direction | Level | Function |
|---|---|---|---|---|
| vdd, vss | modulator | supply | 1.62 to 1.98 V | single supply |
| clk | both | in | CMOS, 4.096 MHz, 50% | master clock |
| vinp, vinn | modulator | in | vcm ± 0.3 V | input, ±0.6 V differential full scale |
| vrefp, vrefn | modulator | in | 1.10 V, 0.50 V | DAC references |
| vcm | modulator | in | 0.80 V | output common mode, cal short level |
| vcmi | modulator | in | 0.45 V | OTA input common mode |
| ibias | modulator | in | 10 µA into the pin | master bias |
| trim0 to trim5 | modulator | in | CMOS | offset trim code, from cavsd2_cal |
| cal | modulator | in | CMOS | input replaced by vcm in p1, from cavsd2_cal |
| dout, doutb | modulator | out | CMOS | bitstream, changes after clk rises, stable at clk fall |
| rst_n | cavsd2_cal | in | CMOS | asynchronous reset, active low: trim 32, cal and cal_done low |
| start | cavsd2_cal | in | CMOS, sampled on clk rise | starts a search when idle or done |
| cal_done | cavsd2_cal | out | CMOS | high from the end of a search to the next start |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 110 | C |
| Clock frequency, 50% duty | | 4.096 | | MHz |
| Differential input | -0.6 | | 0.6 | V |
| Input common mode | | 0.80 | | V |
| vrefp, vrefn | | 1.10, 0.50 | | V |
| vcm, vcmi | | 0.80, 0.45 | | V |
| ibias, into the pin | | 10 | | µA |

## Electrical characteristics

TABLE

## Plots

PLOTS
