cavsd2 int1 sampling path on the core, -1 dBFS tone, sampled SFDR

.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $ROOT/cells/cavsd2_bias.spice
.include $ROOT/cells/cavsd2_trimdac.spice

.param period = 244.140625n
.param nsamples = 257      $ prime, so every sample lands on its own phase
.param ncycles = 1         $ tone periods in the record, 15.94 kHz
.param fin = {ncycles / (nsamples * period)}
.param amp = 0.2674       $ a side, -1 dBFS is 0.535 V differential peak

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefpsrc vrefpsrc 0 1.10
rrefp vrefpsrc vrefp 50
vrefnsrc vrefnsrc 0 0.50
rrefn vrefnsrc vrefn 50
vcmsrc vcmsrc 0 0.80
rcm vcmsrc vcm 50
vcmisrc vcmisrc 0 0.45
rcmi vcmisrc vcmi 50
vensrc ensrc 0 {vdd}
ren ensrc en 100
ibias vdd ibias 10u
rbias vdd ibias 10meg

* CLOCKS
* Edges of 0.6 ns, which give the 0.49 ns 10-90% edge of the clock generator's
* outputs at ff_cold (clkgen bench), the fastest corner. p1a opens 1.5 ns
* before p1, and p1 leaves about 4 ns to the next p2 phase of the full loop,
* which this bench does not drive.
vp1 p1src 0 pulse(0 {vdd} 2n 600p 600p 117.1n {period})
rp1 p1src p1 100
vp1b p1bsrc 0 pulse({vdd} 0 2n 600p 600p 117.1n {period})
rp1b p1bsrc p1b 100
vp1a p1asrc 0 pulse(0 {vdd} 2n 600p 600p 115.6n {period})
rp1a p1asrc p1a 100

* INPUT, 50 OHM A SIDE
vinp inpsrc 0 sin(0.8 {amp} {fin} 0 0 0)
rinp inpsrc vinp 50
vinn innsrc 0 sin(0.8 {-amp} {fin} 0 0 0)
rinn innsrc vinn 50

* P2, DAC AND CAL HELD OFF
vlo lo 0 0
vhi hi 0 {vdd}

* INT1, TRIM AT 32
xbias ibias vbp vbpc vbnc vbn vdd 0 cavsd2_bias
xint1 vinp vinn out1p out1n vrefp vrefn vcm vcmi
+ p1 p1b p1a hi lo hi lo hi lo hi lo hi lo hi en
+ lo lo lo lo lo hi vbp vbpc vbnc vbn vdd 0 cavsd2_int1

* OTA1 PRESET
* With p2 low the summing nodes have no DC path. Bench switches hold them and cmc
* at a settled operating point and open 1 ns into the record.
vrelease release 0 pwl(0 1 1n 1 2n 0)
ecmc cmc_s 0 vol='v(out1p)/2 + v(out1n)/2 - v(vcm) + v(vbn)'
scmc cmc_s xint1.xcore.cmc release 0 hold
ssump vcmi xint1.xcore.sump release 0 hold
ssumn vcmi xint1.xcore.sumn release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15

* Spurs sit 95 dB under the tone, so the default tolerances would set the floor.
* At tt reltol 1e-5 reads within 0.2 dB of 1e-6 in 0.63 of the time.
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.save v(xint1.xcore.ap) v(xint1.xcore.an) v(xint1.xcore.bp) v(xint1.xcore.bn)
.save v(vinp) v(vinn) v(p1) v(p1b) v(en) v(vdd)
.save v(xint1.xcore.xbootp_enb) v(xint1.xcore.xbootp_ck) v(xint1.xcore.xbootp_cks)
.save v(xint1.xcore.xbootp_ckb) v(xint1.xcore.xbootp_ckd) v(xint1.xcore.xbootp_rel)
.save v(xint1.xcore.xbootp_rels) v(xint1.xcore.xbootp_top) v(xint1.xcore.xbootp_bot)
.save v(xint1.xcore.xbootp_gate) v(xint1.xcore.xbootp_ctl) v(xint1.xcore.xbootp_mid)
.save v(xint1.xcore.xbootp_vddlow) v(xint1.xcore.xbootp_vsshigh) v(xint1.xcore.xbootp_clkinv)
.save v(xint1.xcore.xbootp_starve)

.control
* One sample a cycle at 180 ns, in the hold after p1 has opened, after 8
* cycles of start-up. measure.sfdr takes a coherent FFT with no window.
let t_first = 8 * 244.140625e-9 + 180e-9
let t_last = t_first + 256 * 244.140625e-9 + 1e-9
* A 4 ns step limit reads the same stress and an SFDR within 3 dB of a 1 ns one
* (121.0 against 123.7 dB at tt, 112.2 against 113.8 dB at ff_cold).
tran 244.140625n $&t_last $&t_first 4n
set wr_singlescale
set wr_vecnames

* DEVICE STRESS RECORD
* Every node of the p-side switch under the names of its subcircuit, from the
* labelled nets of the extracted core (xbootp_top for xbootp.top), on the
* simulator's own time points, so that sub-nanosecond edge peaks are kept. Over
* the record's one tone period it sees the whole input range, as the n side does.
let vin = v(vinp)
let vout = v(xint1.xcore.ap)
let clk = v(p1)
let clkb = v(p1b)
let vss = 0 * v(vdd)
foreach node enb ck cks ckb ckd rel rels top bot gate ctl mid vddlow vsshigh clkinv starve
  let $node = v(xint1.xcore.xbootp_$node)
end
wrdata swboot_p.dat vin vout clk clkb en vdd vss enb ck cks ckb ckd rel rels top bot gate ctl mid vddlow vsshigh clkinv starve

let vheld = v(xint1.xcore.ap) - v(xint1.xcore.bp) - v(xint1.xcore.an) + v(xint1.xcore.bn)
linearize vheld
wrdata sampler_samples.txt vheld
.endc

.end
