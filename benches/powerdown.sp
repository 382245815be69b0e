metmdac power-down bench: enable low, clock and bias off

.include $ROOT/spice/metmdac.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/flash.sp
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/benches/harness.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCES AND INPUT
Xreferences vrefp vrefm vcm bench_references
Vinp_source vinp_source 0 0.55
Rinp vinp_source vinp 50
Vinn_source vinn_source 0 0.55
Rinn vinn_source vinn 50

* BIAS SOURCE OFF
Ibias 0 ibias 0
Rbias ibias 0 1meg
Cbias ibias 0 2p

* CLOCK STOPPED, ENABLE LOW
Vclk_source clk_source 0 0
Xclk_buffer clk clk_source vbench 0 sg13g2_buf_1
Venable_source enable_source 0 0
Xenable_buffer enable enable_source vbench 0 sg13g2_buf_1

* STAGE AND LOADS
Xdut vinp vinn vrefp vrefm vcm ibias clk enable ready resp resn d0 d1 d2 d3 d4 d5 ph2o ph2ao vdd 0 metmdac
Xnext resp resn ph2o ph2ao vbench bench_next_stage
Xcode_loads d0 d1 d2 d3 d4 d5 ready vbench bench_code_loads

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save vdd#branch v(ready)
tran 1n 1200n
meas tran idd_avg avg i(Vdd) from=200n to=1200n
meas tran ready_max max v(ready) from=200n to=1200n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "ready_in_powerdown_v = $&ready_max"
.endc
.end
