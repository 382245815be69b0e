clock generator stopped by run at any point of the non-overlap

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCK AND RUN
* Up to 2.1 us run drops 0.5 to 9.5 ns after a clk falling edge, one step per
* cycle, across the start of phi2, and clk then stays low for the window. From
* 2.2 us run drops 0.5 to 9.5 ns after a clk rising edge, one step every other
* cycle, across the start of phi1, and clk then stays high for the window. run
* always returns just after a rising clk edge, as the sequencer releases it.
Vclk clksrc 0 PULSE(0 {vdd} 10n 0.2n 0.2n 99.8n 200n)
Xclkbuf clk clksrc vbench 0 sg13g2_buf_2
Vrun runsrc 0 PWL(0n 0 11n 0 11.2n {vdd} 110.5n {vdd} 110.7n 0 211n 0 211.2n {vdd} 311.5n {vdd} 311.7n 0
+ 411n 0 411.2n {vdd} 512.5n {vdd} 512.7n 0 611n 0 611.2n {vdd} 713.5n {vdd} 713.7n 0 811n 0 811.2n {vdd}
+ 914.5n {vdd} 914.7n 0 1011n 0 1011.2n {vdd} 1115.5n {vdd} 1115.7n 0 1211n 0 1211.2n {vdd} 1316.5n {vdd}
+ 1316.7n 0 1411n 0 1411.2n {vdd} 1517.5n {vdd} 1517.7n 0 1611n 0 1611.2n {vdd} 1718.5n {vdd} 1718.7n 0
+ 1811n 0 1811.2n {vdd} 1919.5n {vdd} 1919.7n 0 2011n 0 2011.2n {vdd} 2210.5n {vdd} 2210.7n 0 2411n 0
+ 2411.2n {vdd} 2611.5n {vdd} 2611.7n 0 2811n 0 2811.2n {vdd} 3012.5n {vdd} 3012.7n 0 3211n 0
+ 3211.2n {vdd} 3413.5n {vdd} 3413.7n 0 3611n 0 3611.2n {vdd} 3814.5n {vdd} 3814.7n 0 4011n 0
+ 4011.2n {vdd} 4215.5n {vdd} 4215.7n 0 4411n 0 4411.2n {vdd} 4616.5n {vdd} 4616.7n 0 4811n 0
+ 4811.2n {vdd} 5017.5n {vdd} 5017.7n 0 5211n 0 5211.2n {vdd} 5418.5n {vdd} 5418.7n 0 5611n 0
+ 5611.2n {vdd} 5819.5n {vdd} 5819.7n 0)
Xrunbuf run runsrc vbench 0 sg13g2_buf_2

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

* The phases start parked, as run low holds them. Without this, gmin stepping
* fails at ff_hot.
.nodeset v(phi1)=0 v(phi1b)={vdd} v(phi1a)={vdd} v(phi1ab)=0 v(phi2)=0 v(phi2b)={vdd} v(phi2a)=0
+ v(phi2ab)={vdd} v(clkc)=0 v(dl)=0 v(ph2o)=0 v(ph2ao)=0
.option method=gear reltol=1e-4 rshunt=1e10
.control
set num_threads=1
save v(vdd) v(run) v(phi1) v(phi1a) v(phi1ab) v(phi2) v(phi2a) v(clkc) v(dl) v(ph2o) v(ph2ao)
tran 0.2n 5910n
let supply = vecmax(v(vdd))

* RUNT PULSES
* Each window starts at the run edge. A phase may finish a pulse that it had
* begun, but must not stop partway or rise again before run returns. After a
* finished pulse, the rise is taken once the phase has come within 20 mV of its
* parked level, and the parked rows bound how late the pulse ends. Levels are
* taken from the parked level, so phi1a counts its dip below the supply.
foreach node phi1 phi1ab phi2 phi2a clkc dl ph2o ph2ao
  let level_{$node} = v({$node})
end
let level_phi1a = supply - v(phi1a)

* TIME TO PARK
* The last instant at which a phase is more than 0.1 V from its parked level,
* vdd for phi1a and ground for the others, within 85 ns of run falling.

* Run falls ten times with clk low, then ten times with clk high.
let step_low = 201n
let first_low = 110.5n
let step_high = 401n
let first_high = 2210.5n

foreach side low high
  let falls = vector(10) * step_{$side} + first_{$side}
  let runt = 0
  let park = 0
  foreach index 0 1 2 3 4 5 6 7 8 9
    let start = falls[$index]
    let inside = (time ge start) * (time le start + 85n)
    let before = (time ge start - 0.7n) * (time le start)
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
      if rise > runt
        echo "rises after run low, clk {$side}: $&start {$node} $&rise"
        let runt = rise
      end
      let last = vecmax(time * inside * (abs(level) gt 0.1)) - start
      if last > park
        echo "off its parked level, clk {$side}: {$node} until $&last s after run falls at $&start s"
        let park = last
      end
    end
  end
  let park_ns = park / 1n
  echo "clk_{$side}_runt_v = $&runt"
  echo "clk_{$side}_park_ns = $&park_ns"
end
.endc
.end
