* bench sources and loads shared by the stage-level decks

* REFERENCES
* Each source reaches the stage through 10 Ohm.
.subckt bench_references vrefp vrefm vcm
Vrefp_source vrefp_source 0 0.75
Rrefp vrefp_source vrefp 10
Vrefm_source vrefm_source 0 0.35
Rrefm vrefm_source vrefm 10
Vcm_source vcm_source 0 0.55
Rcm vcm_source vcm 10
.ends

* NEXT STAGE
* The next stage's own bootstrapped sampler with 0.5 pF of cap_cmim per side,
* clocked only from the macro's buffered hold phases; its top plates open at
* the falling edge of ph2ao.
.subckt bench_next_stage resp resn ph2o ph2ao vbench
Xph2_inverter ph2ob ph2o vbench 0 sg13g2_inv_1
Xload_p resp ph2o ph2ob lbp lbp lbp lbp lbp2 lbp2 lbp2 lbp2 lgatep vbench 0 sample_switch
Xload_n resn ph2o ph2ob lbn lbn lbn lbn lbn2 lbn2 lbn2 lbn2 lgaten vbench 0 sample_switch
XCload_p1 ltp lbp cap_cmim w=12.86u l=12.86u m=1
XCload_p2 ltp lbp2 cap_cmim w=12.86u l=12.86u m=1
XCload_n1 ltn lbn cap_cmim w=12.86u l=12.86u m=1
XCload_n2 ltn lbn2 cap_cmim w=12.86u l=12.86u m=1
XMload_top_p ltp ph2ao lvx 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMload_top_n ltn ph2ao lvx 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vload_vx lvx_source 0 0.3
Rload_vx lvx_source lvx 10
Ccw_ph2o ph2o 0 20f
Ccw_ph2ao ph2ao 0 20f
Ccw_resp resp 0 30f
Ccw_resn resn 0 30f
.ends

* CODE LOADS
* One flip-flop D pin on each code bit and on ready.
.subckt bench_code_loads d0 d1 d2 d3 d4 d5 ready vbench
Xd0_load d0_load d0 vbench 0 sg13g2_inv_1
Xd1_load d1_load d1 vbench 0 sg13g2_inv_1
Xd2_load d2_load d2 vbench 0 sg13g2_inv_1
Xd3_load d3_load d3 vbench 0 sg13g2_inv_1
Xd4_load d4_load d4 vbench 0 sg13g2_inv_1
Xd5_load d5_load d5 vbench 0 sg13g2_inv_1
Xready_load ready_load ready vbench 0 sg13g2_inv_1
.ends

* STEP MARKS
* Breakpoints every 0.25 ns from 2.5 to 21.5 ns after each falling clk edge,
* where hold starts, the comparators fire and the deadline passes, and from 0.5
* to 8.5 ns after each rising edge, where hold ends and track starts. The 0.4 to
* 1 ns steps of a quiet stretch before such an edge can fail their Newton
* iteration across it, the retries at shorter steps fail too, and the run stops
* with "timestep too small". fall is the first falling clk edge.
.subckt bench_step_marks marks params: fall=101n
Vmarks marks 0 pwl(
+ 0 0 2.5n 1 2.75n 0 3n 1 3.25n 0 3.5n 1 3.75n 0 4n 1 4.25n 0 4.5n 1 4.75n 0 5n 1 5.25n 0 5.5n 1
+ 5.75n 0 6n 1 6.25n 0 6.5n 1 6.75n 0 7n 1 7.25n 0 7.5n 1 7.75n 0 8n 1 8.25n 0 8.5n 1 8.75n 0 9n 1
+ 9.25n 0 9.5n 1 9.75n 0 10n 1 10.25n 0 10.5n 1 10.75n 0 11n 1 11.25n 0 11.5n 1 11.75n 0 12n 1
+ 12.25n 0 12.5n 1 12.75n 0 13n 1 13.25n 0 13.5n 1 13.75n 0 14n 1 14.25n 0 14.5n 1 14.75n 0 15n 1
+ 15.25n 0 15.5n 1 15.75n 0 16n 1 16.25n 0 16.5n 1 16.75n 0 17n 1 17.25n 0 17.5n 1 17.75n 0 18n 1
+ 18.25n 0 18.5n 1 18.75n 0 19n 1 19.25n 0 19.5n 1 19.75n 0 20n 1 20.25n 0 20.5n 1 20.75n 0 21n 1
+ 21.25n 0 21.5n 1 22n 0 100.5n 1 100.75n 0 101n 1 101.25n 0 101.5n 1 101.75n 0 102n 1 102.25n 0
+ 102.5n 1 102.75n 0 103n 1 103.25n 0 103.5n 1 103.75n 0 104n 1 104.25n 0 104.5n 1 104.75n 0 105n 1
+ 105.25n 0 105.5n 1 105.75n 0 106n 1 106.25n 0 106.5n 1 106.75n 0 107n 1 107.25n 0 107.5n 1
+ 107.75n 0 108n 1 108.25n 0 108.5n 1 109n 0 200n 0
+ ) td={fall} r=0
Rmarks marks 0 1meg
.ends
