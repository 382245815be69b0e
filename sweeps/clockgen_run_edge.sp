clock generator stopped by one run edge at a chosen instant

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCK AND RUN
* side 0: clk falls at 5 ns and stays low. side 1: clk rises at 5 ns and stays
* high. run falls run_after ns after that clk edge. The run starts from the
* operating point with run high and clk at its level before the edge.
.param side = 0
.param run_after = 6.75
.param clk_side = {side}
.param clk_before = {vdd * (1 - clk_side)}
.param run_ns = {run_after}
.param run_fall = {5e-9 + run_ns * 1e-9}
Vclk clksrc 0 PWL(0 {clk_before} 4.9n {clk_before} 5.1n {vdd - clk_before})
Xclkbuf clk clksrc vbench 0 sg13g2_buf_2
Vrun runsrc 0 PWL(0 {vdd} {run_fall - 0.1e-9} {vdd} {run_fall + 0.1e-9} 0)
Xrunbuf run runsrc vbench 0 sg13g2_buf_2
* endsrc steps 12 ns after the run edge and stops the run there.
Vend endsrc 0 PWL(0 0 {run_fall + 12e-9} 0 {run_fall + 12.1e-9} 1)

* CLOCK GENERATOR AND LOADS
Xclockgen clk run phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab clkc dl ph2o ph2ao vdd 0 clockgen
Cphi1 phi1 0 100f
Cphi1b phi1b 0 100f
Cphi1a phi1a 0 150f
Cphi1ab phi1ab 0 150f
Cphi2 phi2 0 300f
Cphi2b phi2b 0 300f
Cphi2a phi2a 0 150f
Cphi2ab phi2ab 0 150f
Cclkc clkc 0 100f
Cdl dl 0 60f
Cph2o ph2o 0 100f
Cph2ao ph2ao 0 100f

.option method=gear reltol=1e-4 rshunt=1e10
.control
set num_threads=1
save v(vdd) v(runsrc) v(endsrc) v(phi1) v(phi1a) v(phi1ab) v(phi2) v(phi2a) v(clkc) v(dl) v(ph2o) v(ph2ao)
stop when v(endsrc) > 0.5
tran 0.05n 40n
let supply = vecmax(v(vdd))
let half = supply / 2
foreach node phi1 phi1ab phi2 phi2a clkc dl ph2o ph2ao
  let level_{$node} = v({$node})
end
let level_phi1a = supply - v(phi1a)

* BUMP AFTER THE RUN EDGE
* Judged as in the run-stop bench: a pulse that reaches the supply counts
* only by what follows it once it is back within 20 mV of its parked level.
meas tran start when v(runsrc)=$&half fall=1 > /dev/null
let inside = (time ge start) * (time le start + 12n)
let before = (time ge start - 0.7n) * (time le start)
let worst = 0
foreach node phi1 phi1a phi1ab phi2 phi2a clkc dl ph2o ph2ao
  let level = level_{$node}
  let top = vecmax(level * inside)
  let rise = top - vecmax(level * before)
  if top > supply - 0.1
    let done = vecmax(time * inside * (level gt supply - 0.1))
    let parked = inside * (time gt done) * (level lt 0.02)
    let back = vecmin(time * parked + (1 - parked))
    let rise = vecmax(level * inside * (time gt back))
  end
  echo "bump_{$node}_v = $&rise"
  if rise > worst
    let worst = rise
  end
end
echo "bump_v = $&worst"

* TIME TO PARK
* The last instant at which a phase is more than 0.1 V from its parked level.
let park = 0
foreach node phi1 phi1a phi1ab phi2 phi2a clkc dl ph2o ph2ao
  let last = vecmax(time * inside * (abs(level_{$node}) gt 0.1)) - start
  if last > park
    let park = last
  end
end
let park_ns = park / 1n
echo "park_ns = $&park_ns"
.endc
.end
