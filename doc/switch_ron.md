# Switch on-resistance

Every switch of the two integrators was swept at ss_cold (ss, 1.62 V, -40 C), where the transmission gates are weakest. The plain switches of cavsd2_switch are lvt transmission gates, or lvt nmos alone on nodes at vcmi (0.45 V), and each is sized so that R·C with the capacitor it charges stays within 4 ns. That leaves at least five time constants in 20 ns.

The testbench holds each plain switch on with 1 mV across it and sweeps the common level from 0.3 to 1.3 V in DC. The bootstrapped input switch needs its clock to charge the bootstrap capacitor, so it runs as a transient at 4.096 MHz with vin stepped from 0.3 to 1.3 V in 0.1 V steps, and its current is read late in p1 of the second period at each step. The nmos-only switches are judged over vcmi ± 0.15 V (0.3 to 0.6 V). Over the full sweep they turn off, as expected of a switch that never sees a node above 0.6 V.

The table below comes from one run of `make switch-ron` (the switch_ron bench at ss_cold). The same figures are rows of the project's configuration at ss_cold, so every sign-off run repeats them.

| Switch | Capacitor | Worst Ron (kΩ) | At | R·C (ns) |
|---|---|---|---|---|
| cavsd2_swboot main switch | Cs1 1.6 pF | 0.111 | 1.3 V | 0.18 |
| cavsd2_tgate1 (16/0.15 n, 16/0.35 p) | Cs1 1.6 pF | 1.33 | 0.89 V | 2.13 |
| cavsd2_nswitch1 (4/0.15) | Cs1 1.6 pF | 0.483 | 0.6 V | 0.77 |
| cavsd2_tgate2 (4/0.15 n, 6/0.35 p) | Cs2 0.5 pF | 4.25 | 0.87 V | 2.13 |
| cavsd2_nswitch2 (2/0.15) | Cs2 0.5 pF | 1.07 | 0.6 V | 0.54 |

Over the input range of 0.5 to 1.1 V the bootstrapped switch has 59 to 98 Ω. Its gate sits at 0.88 to 0.91 vdd above vin, so what is left of the change is body effect on the main device.

The 10/10 lvt gate of the design review (2.1 kΩ, 3.4 ns on Cs1) would have met the limit with little margin, so tgate1 was widened to 16 µm a side. In p2 it is in series with the right-plate switch, which adds 0.5 kΩ. Each switch prints its worst Ron as NAME_ron_kohm and its R·C as NAME_tau_ns (for example tgate1_tau_ns), and switch_ron_dc.txt in the run folder holds the full DC sweep.
