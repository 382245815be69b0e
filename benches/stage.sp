metmdac stage bench: staircase through seven regions, over-range and recovery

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
* One level per conversion, changed in the middle of the previous hold. The
* last conversion sits exactly on the +50 mV threshold.
Vinp_source vinp_source 0 pwl(
+ 0n 0.3500 351n 0.3500 352n 0.3825 551n 0.3825 552n 0.4150 751n 0.4150 752n 0.4325 951n 0.4325 952n
+ 0.4500 1151n 0.4500 1152n 0.4675 1351n 0.4675 1352n 0.4825 1551n 0.4825 1552n 0.5000 1751n 0.5000
+ 1752n 0.5175 1951n 0.5175 1952n 0.5325 2151n 0.5325 2152n 0.5500 2351n 0.5500 2352n 0.5675 2551n
+ 0.5675 2552n 0.5825 2751n 0.5825 2752n 0.6000 2951n 0.6000 2952n 0.6175 3151n 0.6175 3152n 0.6325
+ 3351n 0.6325 3352n 0.6500 3551n 0.6500 3552n 0.6675 3751n 0.6675 3752n 0.6850 3951n 0.6850 3952n
+ 0.7175 4151n 0.7175 4152n 0.7500 4351n 0.7500 4352n 0.7750 4551n 0.7750 4552n 0.5500 4751n 0.5500
+ 4752n 0.5750
+ )
Vinn_source vinn_source 0 pwl(
+ 0n 0.7500 351n 0.7500 352n 0.7175 551n 0.7175 552n 0.6850 751n 0.6850 752n 0.6675 951n 0.6675 952n
+ 0.6500 1151n 0.6500 1152n 0.6325 1351n 0.6325 1352n 0.6175 1551n 0.6175 1552n 0.6000 1751n 0.6000
+ 1752n 0.5825 1951n 0.5825 1952n 0.5675 2151n 0.5675 2152n 0.5500 2351n 0.5500 2352n 0.5325 2551n
+ 0.5325 2552n 0.5175 2751n 0.5175 2752n 0.5000 2951n 0.5000 2952n 0.4825 3151n 0.4825 3152n 0.4675
+ 3351n 0.4675 3352n 0.4500 3551n 0.4500 3552n 0.4325 3751n 0.4325 3752n 0.4150 3951n 0.4150 3952n
+ 0.3825 4151n 0.3825 4152n 0.3500 4351n 0.3500 4352n 0.3250 4551n 0.3250 4552n 0.5500 4751n 0.5500
+ 4752n 0.5250
+ )
Rinp vinp_source vinp 50
Rinn vinn_source vinn 50

* CLOCK AND ENABLE
* The first rising clk edge comes just after enable, so the phases start on the
* second, at 201 ns.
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
save v(vinp) v(vinn) v(xdut.phi1a) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) vdd#branch
tran 2n 5005n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stage.txt v(vinp) v(vinn) v(xdut.phi1a) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) vdd#branch
.endc
.end
