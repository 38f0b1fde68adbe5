* Trim code 32 and the preset of int1 alone, shared by the offset and isolation
* decks. The including deck sets preset.

* TRIM AT 32
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

* PRESET
* The operating point is taken with bench switches that open 1 ns into the
* transient and hold
* cmc at the CMFB's switched-capacitor steady state, v(cmc) = outcm - vcm + vbn,
* and the summing nodes at vcmi with int1 at +preset, so the first p2 starts
* from a settled CMFB and int1 then swings symmetrically about zero. The CMFB
* would otherwise take about 80 cycles to charge the 15 pF on cmc. Inductor
* holds of 1e6 H stalled the first time step in 6 of 80 samples.
vrelease release 0 pwl(0 1 1n 1 2n 0)
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15
ecmc cmc_s 0 vol='v(out1p)/2 + v(out1n)/2 - v(vcm) + v(vbn)'
scmc cmc_s xint1.xcore.cmc release 0 hold
esump sump_s 0 vol='v(vcmi) + (v(out1p) - v(out1n) - preset)/2'
esumn sumn_s 0 vol='v(vcmi) - (v(out1p) - v(out1n) - preset)/2'
ssump sump_s xint1.xcore.sump release 0 hold
ssumn sumn_s xint1.xcore.sumn release 0 hold

