model block run: trip point of each comparator with the ladder, by bisection

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCES
Vrp vrp 0 0.75
Rrp vrp vrefp 10
Vrm vrm 0 0.35
Rrm vrm vrefm 10

* INPUTS
* Each comparator has its own input pair, so that all six are bisected at once.
Vsp0 sp0 0 0.425
Vsn0 sn0 0 0.675
Vsp1 sp1 0 0.475
Vsn1 sn1 0 0.625
Vsp2 sp2 0 0.525
Vsn2 sn2 0 0.575
Vsp3 sp3 0 0.575
Vsn3 sn3 0 0.525
Vsp4 sp4 0 0.625
Vsn4 sn4 0 0.475
Vsp5 sp5 0 0.675
Vsn5 sn5 0 0.425
Rsp0 sp0 inp0 50
Rsn0 sn0 inn0 50
Rsp1 sp1 inp1 50
Rsn1 sn1 inn1 50
Rsp2 sp2 inp2 50
Rsn2 sn2 inn2 50
Rsp3 sp3 inp3 50
Rsn3 sn3 inn3 50
Rsp4 sp4 inp4 50
Rsn4 sn4 inn4 50
Rsp5 sp5 inp5 50
Rsn5 sn5 inn5 50

* PHASES
* One track and one decision, as in the comparator offset bench.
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

* LADDER AND COMPARATORS
* Tap pairs as in the flash; the negative thresholds take the positive pairs crossed.
Xladder vrefp vrefm t3 t5 t7 t9 t11 t13 0 ladder
X0 inp0 inn0 t3 t13 gate gate phi1ab phi2 phi2b clkc dl q0 qb0 d0 vdd 0 comparator
X1 inp1 inn1 t5 t11 gate gate phi1ab phi2 phi2b clkc dl q1 qb1 d1 vdd 0 comparator
X2 inp2 inn2 t7 t9 gate gate phi1ab phi2 phi2b clkc dl q2 qb2 d2 vdd 0 comparator
X3 inp3 inn3 t9 t7 gate gate phi1ab phi2 phi2b clkc dl q3 qb3 d3 vdd 0 comparator
X4 inp4 inn4 t11 t5 gate gate phi1ab phi2 phi2b clkc dl q4 qb4 d4 vdd 0 comparator
X5 inp5 inn5 t13 t3 gate gate phi1ab phi2 phi2b clkc dl q5 qb5 d5 vdd 0 comparator
Ccw_t3 t3 0 8f
Ccw_t5 t5 0 8f
Ccw_t7 t7 0 8f
Ccw_t9 t9 0 8f
Ccw_t11 t11 0 8f
Ccw_t13 t13 0 8f

* LOADS
* The DAC switches' decision inputs and a flip-flop on each code bit.
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cqb0 qb0 0 10f
Cqb1 qb1 0 10f
Cqb2 qb2 0 10f
Cqb3 qb3 0 10f
Cqb4 qb4 0 10f
Cqb5 qb5 0 10f
Xi0 y0 d0 vbench 0 sg13g2_inv_1
Xi1 y1 d1 vbench 0 sg13g2_inv_1
Xi2 y2 d2 vbench 0 sg13g2_inv_1
Xi3 y3 d3 vbench 0 sg13g2_inv_1
Xi4 y4 d4 vbench 0 sg13g2_inv_1
Xi5 y5 d5 vbench 0 sg13g2_inv_1

.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save vdd q0 q1 q2 q3 q4 q5

* BISECTION
* Each comparator's bracket starts 25 mV either side of its threshold and
* halves eight times, to 0.2 mV.
compose threshold values (-0.25) (-0.15) (-0.05) 0.05 0.15 0.25
let low = threshold - 0.025
let high = threshold + 0.025
repeat 8
  let middle = (low + high) / 2
  foreach k 0 1 2 3 4 5
    let level = 0.55 + middle[$k] / 2
    alter Vsp$k dc = $&level
    let level = 0.55 - middle[$k] / 2
    alter Vsn$k dc = $&level
  end
  tran 0.5n 109n
  foreach k 0 1 2 3 4 5
    let qv = -1
    meas tran qv find v(q$k) at=108n > /dev/null
    if qv lt -0.5
      echo "bisection lost q$k"
      quit 1
    end
    if qv gt v(vdd)[0] / 2
      let high[$k] = middle[$k]
    else
      let low[$k] = middle[$k]
    end
  end
end

let trip = (low + high) / 2
foreach k 0 1 2 3 4 5
  let here = trip[$k]
  echo "trip_$k = $&here"
end
.endc
.end
