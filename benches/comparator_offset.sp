comparator offset: trip point of one +50 mV comparator by bisection

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCES
Vrp vrp 0 0.75
Rrp vrp vrefp 10
Vrm vrm 0 0.35
Rrm vrm vrefm 10

* INPUTS
Vsp sp 0 0.575
Vsn sn 0 0.525
Rsp sp vinp 50
Rsn sn vinn 50

* PHASES
Vgate gate0 0 PWL(0 0 0.3n {vdd+0.5} 97.7n {vdd+0.5} 98n 0)
Vphi1ab phi1ab0 0 PWL(0 {vdd} 0.3n 0 95.7n 0 96n {vdd})
Vphi2 phi20 0 PWL(0 0 100n 0 100.3n {vdd})
Vphi2b phi2b0 0 PWL(0 {vdd} 100n {vdd} 100.3n 0)
Vclkc clkc0 0 PWL(0 0 102n 0 102.3n {vdd})
Vdl dl0 0 PWL(0 0 110n 0 110.3n {vdd})
Rgate gate0 gate 100
Rphi1ab phi1ab0 phi1ab 100
Rphi2 phi20 phi2 100
Rphi2b phi2b0 phi2b 100
Rclkc clkc0 clkc 100
Rdl dl0 dl 100

* LADDER AND COMPARATOR
Xladder vrefp vrefm t3 t5 t7 t9 t11 t13 0 ladder
X3 vinp vinn t9 t7 gate gate phi1ab phi2 phi2b clkc dl q3 qb3 d3 vdd 0 comparator
Cq3 q3 0 10f
Cqb3 qb3 0 10f
Xi3 y3 d3 vbench 0 sg13g2_inv_1

* The output latch starts with d low. With q and qb both low before the first
* hold, it also has a metastable operating point, which Newton can reach.
.nodeset v(d3)=0
.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save vdd q3

* BISECTION
set low = 0.02
set high = 0.08
repeat 9
  let middle = ($low + $high)/2
  let half = middle/2
  let level = 0.55 + half
  alter Vsp dc = $&level
  let level = 0.55 - half
  alter Vsn dc = $&level
  set middle = "$&middle"
  tran 0.5n 109n
  let qv = -1
  meas tran qv find v(q3) at=108n
  if qv lt -0.5
    echo "bisection lost q3"
  end
  if qv gt v(vdd)[0]/2
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let offset = (($low + $high)/2 - 0.05)/1m
echo "offset_mv = $&offset"
.endc
.end
