metmdac supply-ramp bench: supply up with enable low, then wake-up

.include $ROOT/spice/metmdac.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/flash.sp
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/benches/harness.sp

* SUPPLIES
* Both supplies ramp from 0 at 10 ns to the corner's vdd at 210 ns.
Vdd vdd 0 pwl(0 0 10n 0 210n {vdd})
Vbench vbench 0 pwl(0 0 10n 0 210n {vdd})

* REFERENCES
* The bench's references, each through 10 Ohm, ramp with the supply so that no
* junction is forward biased while vdd is low.
Vrefp_source vrefp_source 0 pwl(0 0 10n 0 210n 0.75)
Rrefp vrefp_source vrefp 10
Vrefm_source vrefm_source 0 pwl(0 0 10n 0 210n 0.35)
Rrefm vrefm_source vrefm 10
Vcm_source vcm_source 0 pwl(0 0 10n 0 210n 0.55)
Rcm vcm_source vcm 10

* BIAS CURRENT
Ibias 0 ibias pwl(0 0 10n 0 210n 10u)
Rbias ibias 0 1meg
Cbias ibias 0 2p

* INPUT
* 380 mV differential, so the first residue is 320 mV.
Vinp_source vinp_source 0 pwl(0 0 10n 0 210n 0.74)
Rinp vinp_source vinp 50
Vinn_source vinn_source 0 pwl(0 0 10n 0 210n 0.36)
Rinn vinn_source vinn 50

* CLOCK AND ENABLE
* clk runs through the ramp. enable rises at 470 ns, with clk high.
Vclk_source clk_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 99.8n 200n)
Xclk_buffer clk clk_source vbench 0 sg13g2_buf_1
Xstep_guide guide bench_step_guide fall=101n
Venable_source enable_source 0 pwl(0 0 470n 0 470.2n {vdd})
Xenable_buffer enable enable_source vbench 0 sg13g2_buf_1

* STAGE
Xdut vinp vinn vrefp vrefm vcm ibias clk enable ready resp resn d0 d1 d2 d3 d4 d5 ph2o ph2ao vdd 0 metmdac

* LOADS
Xnext resp resn ph2o ph2ao vbench bench_next_stage
Xcode_loads d0 d1 d2 d3 d4 d5 ready vbench bench_code_loads

.option method=gear reltol=1e-3 rshunt=1e10 klu
.control
set num_threads=1
save v(vdd) v(enable) v(ready) v(vinp) v(vinn) v(xdut.phi1a) v(ph2o) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 2n 2400n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake_ramp.txt v(vdd) v(enable) v(ready) v(vinp) v(vinn) v(xdut.phi1a) v(ph2o) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
