* Bench side of the modulator's pins, shared by the modulator and offset decks.
* The including deck sets tramp (supply ramp), tclock (first clock edge) and
* period, and drives vinp, vinn, cal and the trim pins itself.

* SUPPLY
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 0.5
cboard vdd 0 1n
* bench logic has its own supply, so the modulator's power is read alone
vbench bench 0 pwl(0 0 {tramp} {vdd})

* REFERENCES
* Bench references rise with the supply and reach the pins through 50 ohm.
vrefp_s refp_s 0 pwl(0 0 {tramp} 1.10)
vrefn_s refn_s 0 pwl(0 0 {tramp} 0.50)
vcm_s cm_s 0 pwl(0 0 {tramp} 0.80)
vcmi_s cmi_s 0 pwl(0 0 {tramp} 0.45)
rrefp refp_s vrefp 50
rrefn refn_s vrefn 50
rcm cm_s vcm 50
rcmi cmi_s vcmi 50

* MASTER BIAS
* 10 uA into the pin with 10 Mohm source resistance
ibias vdd ibias pwl(0 0 {tramp} 10u)
rbias vdd ibias 10meg

* CLOCK
vclock_s clock_s 0 pulse(0 {vdd} {tclock} 200p 200p {period/2-200p} {period})
xclockbuf clock_s 0 0 bench bench clk sky130_fd_sc_hd__buf_4

* DUT
xdut vdd 0 clk vinp vinn vrefp vrefn vcm vcmi ibias
+ trim0 trim1 trim2 trim3 trim4 trim5 cal dout doutb cavsd2_top

* OUTPUT LOADS
* the calibration logic registers dout on the falling clock edge
xclockinv clk 0 0 bench bench clkn sky130_fd_sc_hd__inv_1
xregister clkn dout 0 0 bench bench q sky130_fd_sc_hd__dfxtp_1
xdoutbload doutb 0 0 bench bench doutbn sky130_fd_sc_hd__inv_1
