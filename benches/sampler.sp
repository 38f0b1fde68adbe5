cavsd2 int1 sampling path, -1 dBFS tone, sampled SFDR

.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/cells/cavsd2_swboot.spice

.param period = 244.140625n
.param nsamples = 257      $ prime, so every sample lands on its own phase
.param ncycles = 1         $ tone periods in the record, 15.94 kHz
.param fin = {ncycles / (nsamples * period)}
.param amp = 0.2674       $ a side, -1 dBFS is 0.535 V differential peak

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcmisrc vcmisrc 0 0.45
rcmi vcmisrc vcmi 50
vensrc ensrc 0 {vdd}
ren ensrc en 100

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

* SAMPLING PATH
xswp vinp leftp p1 p1b en vdd 0 cavsd2_swboot
xswn vinn leftn p1 p1b en vdd 0 cavsd2_swboot
xcsp leftp rightp sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13
xcsn leftn rightn sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13
xrsp rightp vcmi p1a 0 cavsd2_nswitch1
xrsn rightn vcmi p1a 0 cavsd2_nswitch1

* estimated wiring and Cs1 plate parasitics
cwlp leftp 0 20f
cwln leftn 0 20f
cwrp rightp 0 20f
cwrn rightn 0 20f

* Spurs sit 100 dB under the tone, so the default tolerances would set the floor.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.save v(leftp) v(leftn) v(rightp) v(rightn) i(vdd) v(vinp) v(vinn) v(p1) v(p1b) v(en) v(vdd)
.save v(xswp.enb) v(xswp.ck) v(xswp.cks) v(xswp.ckb) v(xswp.ckd) v(xswp.rel) v(xswp.rels)
.save v(xswp.top) v(xswp.bot) v(xswp.gate) v(xswp.ctl) v(xswp.mid)

.control
* One sample a cycle at 180 ns, in the hold after p1 has opened, after 8
* cycles of start-up. measure.sfdr takes a coherent FFT with no window.
let t_first = 8 * 244.140625e-9 + 180e-9
let t_last = t_first + 256 * 244.140625e-9 + 1e-9
tran 244.140625n $&t_last $&t_first 1n
set wr_singlescale
set wr_vecnames

* DEVICE STRESS RECORD
* Every node of the p-side switch under the names of its subcircuit, on the
* simulator's own time points, so that sub-nanosecond edge peaks are kept. Over
* the record's one tone period it sees the whole input range, as the n side does.
let vin = v(vinp)
let vout = v(leftp)
let clk = v(p1)
let clkb = v(p1b)
let vss = 0 * v(vdd)
foreach node enb ck cks ckb ckd rel rels top bot gate ctl mid
  let $node = v(xswp.$node)
end
wrdata swboot_p.dat vin vout clk clkb en vdd vss enb ck cks ckb ckd rel rels top bot gate ctl mid

let vheld = v(leftp) - v(rightp) - v(leftn) + v(rightn)
let idd = -i(vdd)
meas tran idd_avg avg idd
let swboot_ua = idd_avg * 1e6 / 2
echo "swboot_ua = $&swboot_ua"
linearize vheld
wrdata sampler_samples.txt vheld
.endc

.end
