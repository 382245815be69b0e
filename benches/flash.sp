metmdac flash bench: one conversion in each of the seven regions

.include $ROOT/spice/flash.sp
.include $ROOT/benches/harness.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCES
* The MDAC's on-chip decoupling stays on the reference pins.
Xreferences vrefp vrefm vcm bench_references
XCrefp vrefp 0 cap_cmim w=36u l=36u m=1
XCrefm vrefm 0 cap_cmim w=36u l=36u m=1

* INPUT
* Levels -33, +267, -267, +67, -233, +133 and -133 mV, one in each region and
* each 17 mV from its nearest threshold, changed in the middle of each hold.
Vinp_source vinp_source 0 pwl(0n 0.5335 160n 0.5335 161n 0.6835 360n 0.6835 361n 0.4165 560n 0.4165
+ 561n 0.5835 760n 0.5835 761n 0.4335 960n 0.4335 961n 0.6165 1160n 0.6165 1161n 0.4835)
Vinn_source vinn_source 0 pwl(0n 0.5665 160n 0.5665 161n 0.4165 360n 0.4165 361n 0.6835 560n 0.6835
+ 561n 0.5165 760n 0.5165 761n 0.6665 960n 0.6665 961n 0.4835 1160n 0.4835 1161n 0.6165)
Rinp vinp_source vinp 50
Rinn vinn_source vinn 50

* CLOCK AND RUN
* run rises just after the first rising clk edge, as the sequencer releases it,
* so the first hold starts at 110 ns.
Vclk_source clk_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 99.8n 200n)
Xclk_buffer clk clk_source vbench 0 sg13g2_buf_1
Vrun_source run_source 0 pwl(0 0 11n 0 11.2n {vdd})
Xrun_buffer run run_source vbench 0 sg13g2_buf_1
Xclockgen clk run phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab clkc dl ph2o ph2ao vdd 0 clockgen

* SAMPLERS
* The MDAC's input switches make gatep and gaten. Their plates face top plates
* held at vx, as in track.
Xsample_p vinp phi1 phi1b fp fp bp2 bp3 bp4 bp5 bp6 bp7 gatep vdd 0 sample_switch
Xsample_n vinn phi1 phi1b fn fn bn2 bn3 bn4 bn5 bn6 bn7 gaten vdd 0 sample_switch
XCfp1 vx fp cap_cmim w=12.86u l=12.86u m=1
XCfp2 vx fp cap_cmim w=12.86u l=12.86u m=1
XCbp2 vx bp2 cap_cmim w=12.86u l=12.86u m=1
XCbp3 vx bp3 cap_cmim w=12.86u l=12.86u m=1
XCbp4 vx bp4 cap_cmim w=12.86u l=12.86u m=1
XCbp5 vx bp5 cap_cmim w=12.86u l=12.86u m=1
XCbp6 vx bp6 cap_cmim w=12.86u l=12.86u m=1
XCbp7 vx bp7 cap_cmim w=12.86u l=12.86u m=1
XCfn1 vx fn cap_cmim w=12.86u l=12.86u m=1
XCfn2 vx fn cap_cmim w=12.86u l=12.86u m=1
XCbn2 vx bn2 cap_cmim w=12.86u l=12.86u m=1
XCbn3 vx bn3 cap_cmim w=12.86u l=12.86u m=1
XCbn4 vx bn4 cap_cmim w=12.86u l=12.86u m=1
XCbn5 vx bn5 cap_cmim w=12.86u l=12.86u m=1
XCbn6 vx bn6 cap_cmim w=12.86u l=12.86u m=1
XCbn7 vx bn7 cap_cmim w=12.86u l=12.86u m=1
Vvx vx 0 0.3

* FLASH
Xflash vinp vinn vrefp vrefm gatep gaten phi1ab phi2 phi2b clkc dl
+ q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 d0 d1 d2 d3 d4 d5 vdd 0 flash

* LOADS
* Routes as in the stage, and gate estimates for the parts of the MDAC that the
* bench leaves out (OTA, CMFB, flip-around and DAC switches, next stage).
Ccw_vinp vinp 0 30f
Ccw_vinn vinn 0 30f
Ccw_vrefp vrefp 0 30f
Ccw_vrefm vrefm 0 30f
Ccw_gatep gatep 0 15f
Ccw_gaten gaten 0 15f
Ccw_run run 0 5f
Cphi1 phi1 0 90f
Cphi1b phi1b 0 105f
Cphi1a phi1a 0 50f
Cphi1ab phi1ab 0 40f
Cphi2 phi2 0 120f
Cphi2b phi2b 0 130f
Cclkc clkc 0 30f
Cdl dl 0 30f
Cph2o ph2o 0 30f
Cph2ao ph2ao 0 30f
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f
Cq4 q4 0 20f
Cq5 q5 0 20f
Cqb0 qb0 0 20f
Cqb1 qb1 0 20f
Cqb2 qb2 0 20f
Cqb3 qb3 0 20f
Cqb4 qb4 0 20f
Cqb5 qb5 0 20f
Vready ready 0 0
Xcode_loads d0 d1 d2 d3 d4 d5 ready vbench bench_code_loads

* The output latches start with d low. With q and qb both low before the first
* hold, each latch also has a metastable operating point, which Newton can reach.
.nodeset v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(d4)=0 v(d5)=0
.option method=gear reltol=1e-4 rshunt=1e10 klu
.control
set num_threads=1
save v(vdd) v(ph2ao) v(clkc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 0.5n 1515n
let supply = v(vdd)[0]
let half = supply / 2
compose level values (-0.033) 0.267 (-0.267) 0.067 (-0.233) 0.133 (-0.133)
compose threshold values (-0.25) (-0.15) (-0.05) 0.05 0.15 0.25

* CODES
* Every bit is read at the fall of ph2ao, where the next stage takes the code. A
* bit is wrong when d or q differs from its threshold, q equals qb, or a level
* lies between 20% and 80% of the supply.
let low = 0.2 * supply
let high = 0.8 * supply
let misses = 0
let decide = 0
let n = 0
while n < length(level)
  let hold = n * 200n + 110n
  let judge = -1
  let clock = -1
  meas tran judge when v(ph2ao)=$&half fall=1 td=$&hold > /dev/null
  meas tran clock when v(clkc)=$&half rise=1 td=$&hold > /dev/null
  if (judge lt hold) or (clock lt hold)
    echo "conversion $&n: no ph2ao or clkc edge"
    let misses = misses + 6
  else
    let ones = 0
    let wrong = 0
    foreach k 0 1 2 3 4 5
      let qv = -1
      let qbv = -1
      let dv = -1
      meas tran qv find v(q$k) at=$&judge > /dev/null
      meas tran qbv find v(qb$k) at=$&judge > /dev/null
      meas tran dv find v(d$k) at=$&judge > /dev/null
      let expect = level[n] gt threshold[$k]
      let unknown = ((qv gt low) and (qv lt high)) or ((qbv gt low) and (qbv lt high))
      let unknown = unknown or ((dv gt low) and (dv lt high))
      let bad = unknown or ((qv gt half) ne expect) or ((dv gt half) ne expect) or ((qv gt half) eq (qbv gt half))
      let wrong = wrong + bad
      let ones = ones + (dv gt half)

      * DECISION TIME
      let either = v(q$k) + v(qb$k)
      let decided = -1
      meas tran decided when either=$&half rise=1 from=$&clock to=$&judge > /dev/null
      let took = (decided - clock) / 1n
      if decided lt clock
        let took = (judge - clock) / 1n
      end
      if took gt decide
        let decide = took
      end
    end
    let millivolts = level[n] / 1m
    echo "conversion $&n at $&millivolts mV: $&ones bits set, $&wrong wrong"
    let misses = misses + wrong
  end
  let n = n + 1
end
echo "misses = $&misses"
echo "decide_ns = $&decide"
.endc
.end
