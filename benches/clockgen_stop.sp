clock generator stopped by run at any point of the non-overlap

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCK AND RUN
* run drops 0.5 to 9.5 ns after a clk falling edge, one step per cycle, across the start of phi2.
Vclk clksrc 0 PULSE(0 {vdd} 10n 0.2n 0.2n 99.8n 200n)
Xclkbuf clk clksrc vbench 0 sg13g2_buf_2
Vrun runsrc 0 PWL(0 0 11n 0 11.2n {vdd} 110.5n {vdd} 110.7n 0 211n 0 211.2n {vdd} 311.5n {vdd} 311.7n 0 411n 0 411.2n {vdd} 512.5n {vdd} 512.7n 0 611n 0 611.2n {vdd} 713.5n {vdd} 713.7n 0 811n 0 811.2n {vdd} 914.5n {vdd} 914.7n 0 1011n 0 1011.2n {vdd} 1115.5n {vdd} 1115.7n 0 1211n 0 1211.2n {vdd} 1316.5n {vdd} 1316.7n 0 1411n 0 1411.2n {vdd} 1517.5n {vdd} 1517.7n 0 1611n 0 1611.2n {vdd} 1718.5n {vdd} 1718.7n 0 1811n 0 1811.2n {vdd} 1919.5n {vdd} 1919.7n 0 2011n 0 2011.2n {vdd})
Xrunbuf run runsrc vbench 0 sg13g2_buf_2

* CLOCK GENERATOR AND LOADS
Xclockgen clk run phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab clkc clkcb dl dlb ph2o ph2ao vdd 0 clockgen
Cphi1 phi1 0 100f
Cphi1b phi1b 0 100f
Cphi1a phi1a 0 150f
Cphi1ab phi1ab 0 150f
Cphi2 phi2 0 300f
Cphi2b phi2b 0 300f
Cphi2a phi2a 0 150f
Cphi2ab phi2ab 0 150f
Cclkc clkc 0 100f
Cclkcb clkcb 0 100f
Cdl dl 0 60f
Cdlb dlb 0 60f
Cph2o ph2o 0 100f
Cph2ao ph2ao 0 100f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(run) v(phi1) v(phi1a) v(phi2) v(phi2a) v(clkc) v(dl) v(ph2o) v(ph2ao)
tran 0.2n 2110n
let supply = vecmax(v(vdd))

* RUNT PULSES
* After run has fallen a phase may finish falling but must not rise again before run returns.
let runt = 0
let width = 0
foreach start 111.2n 312.2n 513.2n 714.2n 915.2n 1116.2n 1317.2n 1518.2n 1719.2n 1920.2n
  let inside = (time ge $start) * (time le $start + 85n)
  foreach node phi1 phi1a phi2 phi2a clkc dl ph2o ph2ao
    let before = vecmax(v({$node}) * (time ge $start - 0.7n) * (time le $start))
    let rise = vecmax(v({$node}) * inside) - before
    if rise > runt
      echo "rises after run low: $start {$node} $&rise"
      let runt = rise
    end
  end
end
echo "runt_rise_v = $&runt"

* LOW WITHIN A FEW NS
let late = 0
foreach start 113.5n 314.5n 515.5n 716.5n 917.5n 1118.5n 1319.5n 1520.5n 1721.5n 1922.5n
  foreach node phi1 phi1a phi2 phi2a clkc dl ph2o ph2ao
    let level = vecmax(v({$node}) * (time ge $start) * (time le $start + 85n))
    if level > late
      echo "still high: $start {$node} $&level"
      let late = level
    end
  end
end
echo "high_3ns_after_run_v = $&late"
.endc
.end
