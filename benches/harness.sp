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

* STEP GUIDE
* A 1 GHz ripple on an RC node, gated on from 2.5 to 21.5 ns after each falling
* clk edge (hold starts, the comparators fire, the deadline passes) and from 0.5
* to 8.5 ns after each rising edge (hold ends, track starts), holds the step near
* 0.12 ns there through the truncation-error control. A quiet stretch of 0.4 to 1
* ns steps before such an edge can fail its Newton iteration across it, the
* retries at shorter steps fail too, and the run stops with "timestep too small".
* Breakpoints would do the same at twice the points, because each one restarts
* the step at a tenth of its spacing. fall is the first falling clk edge.
.subckt bench_step_guide guide params: fall=101n
Vwindow window 0 pwl(0 0 2.5n 0 2.51n 1 21.5n 1 21.51n 0 100.5n 0 100.51n 1 108.5n 1 108.51n 0 200n 0)
+ td={fall} r=0
Bripple ripple 0 V = v(window) * 0.03 * sin(6.283185e9 * time)
Rripple ripple guide 1k
Cguide guide 0 1p
.ends
