metmdac wake bench: wake-up from the DC power-down state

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
* Off in the DC state, on from 20 ns and left on through the later power-downs.
Ibias 0 ibias pwl(0 0 20n 0 21n 10u)
Rbias ibias 0 1meg
Cbias ibias 0 2p

* INPUT
* 380 mV differential, so every residue is 320 mV.
Vinp_source vinp_source 0 0.74
Rinp vinp_source vinp 50
Vinn_source vinn_source 0 0.36
Rinn vinn_source vinn 50

* ENABLE
* Wake with clk running, high at enable (60 ns); power-down with clk stopped
* high (1.87 us); wake with clk stopped high (1.95 us); power-down before ready
* with clk stopped low (2.1 us); wake with clk stopped low (2.15 us).
Venable_source enable_source 0 pwl(0 0 60n 0 60.2n {vdd} 1870n {vdd} 1870.2n 0 1950n 0 1950.2n {vdd}
+ 2100n {vdd} 2100.2n 0 2150n 0 2150.2n {vdd})
Xenable_buffer enable enable_source vbench 0 sg13g2_buf_1

* CLOCK
Vclk_source clk_source 0 pwl(
+ 0n 0 50n 0 50.2n {vdd} 150n {vdd} 150.2n 0 250n 0 250.2n {vdd} 350n {vdd} 350.2n 0 450n 0 450.2n {vdd}
+ 550n {vdd} 550.2n 0 650n 0 650.2n {vdd} 750n {vdd} 750.2n 0 850n 0 850.2n {vdd} 950n {vdd} 950.2n 0
+ 1050n 0 1050.2n {vdd} 1150n {vdd} 1150.2n 0 1250n 0 1250.2n {vdd} 1350n {vdd} 1350.2n 0 1450n 0
+ 1450.2n {vdd} 1550n {vdd} 1550.2n 0 1650n 0 1650.2n {vdd} 1750n {vdd} 1750.2n 0 1850n 0 1850.2n {vdd}
+ 2050n {vdd} 2050.2n 0 2250n 0 2250.2n {vdd} 2350n {vdd} 2350.2n 0 2450n 0 2450.2n {vdd} 2550n {vdd}
+ 2550.2n 0 2650n 0 2650.2n {vdd} 2750n {vdd} 2750.2n 0 2850n 0 2850.2n {vdd} 2950n {vdd} 2950.2n 0
+ 3050n 0 3050.2n {vdd} 3150n {vdd} 3150.2n 0 3250n 0 3250.2n {vdd} 3350n {vdd} 3350.2n 0 3450n 0
+ 3450.2n {vdd} 3550n {vdd} 3550.2n 0 3650n 0 3650.2n {vdd} 3750n {vdd} 3750.2n 0 3850n 0 3850.2n {vdd}
+ )
Xclk_buffer clk clk_source vbench 0 sg13g2_buf_1
Xstep_guide guide bench_step_guide fall=150n

* STAGE
Xdut vinp vinn vrefp vrefm vcm ibias clk enable ready resp resn d0 d1 d2 d3 d4 d5 ph2o ph2ao vdd 0 metmdac

* LOADS
Xnext resp resn ph2o ph2ao vbench bench_next_stage
Xcode_loads d0 d1 d2 d3 d4 d5 ready vbench bench_code_loads

.option method=gear reltol=1e-3 rshunt=1e10 klu
.control
set num_threads=1
save v(enable) v(ready) v(vinp) v(vinn) v(xdut.phi1a) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 2n 3860n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(enable) v(ready) v(vinp) v(vinn) v(xdut.phi1a) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
