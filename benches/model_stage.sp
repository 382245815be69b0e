model comparison run: the whole stage, one conversion in each region

.include $ROOT/spice/metmdac.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/flash.sp
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/benches/harness.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCES
Xreferences vrefp vrefm vcm bench_references

* BIAS CURRENT
Ibias 0 ibias 10u
Rbias ibias 0 1meg
Cbias ibias 0 2p

* INPUT
* The levels are written by the model bench into the run folder, one for each
* conversion after a first one at mid-scale that is not compared.
.include stimulus.sp
Rinp vinp_source vinp 50
Rinn vinn_source vinn 50

* CLOCK AND ENABLE
Vclk_source clk_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 99.8n 200n)
Xclk_buffer clk clk_source vbench 0 sg13g2_buf_1
Xstep_guide guide bench_step_guide fall=101n
Venable_source enable_source 0 pwl(0 0 0.5n 0 0.7n {vdd})
Xenable_buffer enable enable_source vbench 0 sg13g2_buf_1

* STAGE
Xdut vinp vinn vrefp vrefm vcm ibias clk enable ready resp resn d0 d1 d2 d3 d4 d5 ph2o ph2ao vdd 0 metmdac

* LOADS
Xnext resp resn ph2o ph2ao vbench bench_next_stage
Xcode_loads d0 d1 d2 d3 d4 d5 ready vbench bench_code_loads

.option method=gear reltol=1e-3 rshunt=1e10 klu
.control
set num_threads=1
save v(clk) v(enable) v(vinp_source) v(vinn_source) v(vinp) v(vinn) v(xdut.phi1a) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) vdd#branch
tran 2n 1805n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stage.txt v(clk) v(enable) v(vinp_source) v(vinn_source) v(vinp) v(vinn) v(xdut.phi1a) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) vdd#branch
.endc
.end
