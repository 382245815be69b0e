model block run: the MDAC alone, its codes forced by sources

.include $ROOT/spice/mdac.sp
.include $ROOT/spice/flash.sp
.include $ROOT/benches/harness.sp

* INPUT LEVELS AND CODES
* Written by the model bench into the run folder: the input sources and the
* twelve decision sources (q0 to q5, qb0 to qb5), one level and one code for
* each conversion.
.include stimulus.sp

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
Rinp vinp_source vinp 50
Rinn vinn_source vinn 50

* CLOCK
Vclk_source clk_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 99.8n 200n)
Xclk_buffer clk clk_source vbench 0 sg13g2_buf_1
Xstep_guide guide bench_step_guide fall=101n

* SEQUENCER LINES
* Timed as the sequencer gives them with enable rising at 0.5 ns: the bias
* starts at once, and the phases start and the CMFB preset ends at the second
* rising clk edge.
Vpd_source pd_source 0 pwl(0 {vdd} 0.5n {vdd} 0.7n 0)
Xpd_buffer pd pd_source vbench 0 sg13g2_buf_1
Xpdb_inverter pdb pd vbench 0 sg13g2_inv_1
Vrun_source run_source 0 pwl(0 0 201.2n 0 201.4n {vdd})
Xrun_buffer run run_source vbench 0 sg13g2_buf_1
Xpre_inverter pre run vbench 0 sg13g2_inv_1
Xpreb_buffer preb run vbench 0 sg13g2_buf_1

* FORCED CODES
Xq0_buffer q0 q0_source vbench 0 sg13g2_buf_1
Xq1_buffer q1 q1_source vbench 0 sg13g2_buf_1
Xq2_buffer q2 q2_source vbench 0 sg13g2_buf_1
Xq3_buffer q3 q3_source vbench 0 sg13g2_buf_1
Xq4_buffer q4 q4_source vbench 0 sg13g2_buf_1
Xq5_buffer q5 q5_source vbench 0 sg13g2_buf_1
Xqb0_buffer qb0 qb0_source vbench 0 sg13g2_buf_1
Xqb1_buffer qb1 qb1_source vbench 0 sg13g2_buf_1
Xqb2_buffer qb2 qb2_source vbench 0 sg13g2_buf_1
Xqb3_buffer qb3 qb3_source vbench 0 sg13g2_buf_1
Xqb4_buffer qb4 qb4_source vbench 0 sg13g2_buf_1
Xqb5_buffer qb5 qb5_source vbench 0 sg13g2_buf_1

* CLOCK GENERATOR AND MDAC
Xclockgen clk run phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab clkc dl ph2o ph2ao vdd 0 clockgen
Xmdac vinp vinn resp resn vrefp vrefm vcm ibias gatep gaten
+ q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5
+ phi1 phi1b phi1a phi1ab phi2 phi2b pd pdb pre preb vdd 0 mdac

* FLASH AS A LOAD
* The ladder and comparators load the input, the references and the phases as
* in the stage, but their decisions reach only dummy loads: the DAC takes the
* forced codes.
Xflash vinp vinn vrefp vrefm gatep gaten phi1ab phi2 phi2b clkc dl
+ fq0 fq1 fq2 fq3 fq4 fq5 fqb0 fqb1 fqb2 fqb3 fqb4 fqb5 fd0 fd1 fd2 fd3 fd4 fd5 vdd 0 flash
Xcode_loads fd0 fd1 fd2 fd3 fd4 fd5 vbench vbench bench_code_loads
Cfq0 fq0 0 10f
Cfq1 fq1 0 10f
Cfq2 fq2 0 10f
Cfq3 fq3 0 10f
Cfq4 fq4 0 10f
Cfq5 fq5 0 10f
Cfqb0 fqb0 0 10f
Cfqb1 fqb1 0 10f
Cfqb2 fqb2 0 10f
Cfqb3 fqb3 0 10f
Cfqb4 fqb4 0 10f
Cfqb5 fqb5 0 10f

* WIRING
* The route loads of the stage's top level.
Ccw_resp resp 0 20f
Ccw_resn resn 0 20f
Ccw_vinp vinp 0 30f
Ccw_vinn vinn 0 30f
Ccw_vrefp vrefp 0 30f
Ccw_vrefm vrefm 0 30f
Ccw_phi1 phi1 0 30f
Ccw_phi1b phi1b 0 30f
Ccw_phi1a phi1a 0 30f
Ccw_phi1ab phi1ab 0 30f
Ccw_phi2 phi2 0 40f
Ccw_phi2b phi2b 0 40f
Ccw_clkc clkc 0 30f
Ccw_dl dl 0 30f
Ccw_gatep gatep 0 15f
Ccw_gaten gaten 0 15f
Ccw_pd pd 0 20f
Ccw_pdb pdb 0 20f
Ccw_pre pre 0 10f
Ccw_preb preb 0 10f
Ccw_run run 0 5f
Ccw_q0 q0 0 10f
Ccw_q1 q1 0 10f
Ccw_q2 q2 0 10f
Ccw_q3 q3 0 10f
Ccw_q4 q4 0 10f
Ccw_q5 q5 0 10f
Ccw_qb0 qb0 0 10f
Ccw_qb1 qb1 0 10f
Ccw_qb2 qb2 0 10f
Ccw_qb3 qb3 0 10f
Ccw_qb4 qb4 0 10f
Ccw_qb5 qb5 0 10f

* NEXT STAGE
Xnext resp resn ph2o ph2ao vbench bench_next_stage

.option method=gear reltol=1e-3 rshunt=1e10 klu
.control
set num_threads=1
save v(clk) v(vinp_source) v(vinn_source) v(phi1a) v(phi2) v(ph2o) v(ph2ao) v(resp) v(resn) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
tran 2n 1805n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mdac.txt v(clk) v(vinp_source) v(vinn_source) v(phi1a) v(phi2) v(ph2o) v(ph2ao) v(resp) v(resn) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
.endc
.end
