comparator and ladder: decisions, decision time, threshold error, default

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCES
Vrp vrp 0 0.75
Rrp vrp vrefp 10
Vrm vrm 0 0.35
Rrm vrm vrefm 10

* INPUTS
Vsp sp 0 PWL(0 0.5755 198.5n 0.5755 199.5n 0.5745 398.5n 0.5745 399.5n 0.4755 598.5n 0.4755 599.5n
+ 0.4745 798.5n 0.4745 799.5n 0.6800 998.5n 0.6800 999.5n 0.6700 1198.5n 0.6700 1199.5n 0.5300
+ 1398.5n 0.5300 1399.5n 0.5200 1598.5n 0.5200 1599.5n 0.6250 1798.5n 0.6250 1799.5n 0.4245 1998.5n
+ 0.4245 1999.5n 0.4255 2198.5n 0.4255 2199.5n 0.6755)
Vsn sn 0 PWL(0 0.5245 198.5n 0.5245 199.5n 0.5255 398.5n 0.5255 399.5n 0.6245 598.5n 0.6245 599.5n
+ 0.6255 798.5n 0.6255 799.5n 0.4200 998.5n 0.4200 999.5n 0.4300 1198.5n 0.4300 1199.5n 0.5700
+ 1398.5n 0.5700 1399.5n 0.5800 1598.5n 0.5800 1599.5n 0.4750 1798.5n 0.4750 1799.5n 0.6755 1998.5n
+ 0.6755 1999.5n 0.6745 2198.5n 0.6745 2199.5n 0.4245)
Vtrimp spt sp 0
Vtrimn snt sn 0
Rsp spt vinp 50
Rsn snt vinn 50

* PHASES
Vgate gate0 0 PWL(0 0 0.3n {vdd+0.5} 97.7n {vdd+0.5} 98n 0 200n 0) r=0
Vphi1ab phi1ab0 0 PWL(0 {vdd} 0.3n 0 95.7n 0 96n {vdd} 200n {vdd}) r=0
Vphi2 phi20 0 PWL(0 0 100n 0 100.3n {vdd} 197.7n {vdd} 198n 0 200n 0) r=0
Vphi2b phi2b0 0 PWL(0 {vdd} 100n {vdd} 100.3n 0 197.7n 0 198n {vdd} 200n {vdd}) r=0
Vclkc clkc0 0 PWL(0 0 102n 0 102.3n {vdd} 198n {vdd} 198.3n 0 200n 0) r=0
Vdl dl0 0 PWL(0 0 110n 0 110.3n {vdd} 197.7n {vdd} 198n 0 200n 0) r=0
Vclkclate clkclate0 0 PWL(0 0 112n 0 112.3n {vdd} 198n {vdd} 198.3n 0 200n 0) r=0
Rgate gate0 gate 100
Rphi1ab phi1ab0 phi1ab 100
Rphi2 phi20 phi2 100
Rphi2b phi2b0 phi2b 100
Rclkc clkc0 clkc 100
Rdl dl0 dl 100
Rclkclate clkclate0 clkclate 100

* LADDER AND COMPARATORS
Xladder vrefp vrefm t3 t5 t7 t9 t11 t13 0 ladder
X0 vinp vinn t3 t13 gate gate phi1ab phi2 phi2b clkc dl q0 qb0 d0 vdd 0 comparator
X1 vinp vinn t5 t11 gate gate phi1ab phi2 phi2b clkc dl q1 qb1 d1 vdd 0 comparator
X2 vinp vinn t7 t9 gate gate phi1ab phi2 phi2b clkc dl q2 qb2 d2 vdd 0 comparator
X3 vinp vinn t9 t7 gate gate phi1ab phi2 phi2b clkc dl q3 qb3 d3 vdd 0 comparator
X4 vinp vinn t11 t5 gate gate phi1ab phi2 phi2b clkc dl q4 qb4 d4 vdd 0 comparator
X5 vinp vinn t13 t3 gate gate phi1ab phi2 phi2b clkc dl q5 qb5 d5 vdd 0 comparator

* A copy of the +50 mV comparator clocked after dl stands for a latch still undecided at dl.
X6 vinp vinn t9 t7 gate gate phi1ab phi2 phi2b clkclate dl q6 qb6 d6 vdd 0 comparator

* NEXT STAGE LOADS
Cq0 q0 0 10f
Cqb0 qb0 0 10f
Cq1 q1 0 10f
Cqb1 qb1 0 10f
Cq2 q2 0 10f
Cqb2 qb2 0 10f
Cq3 q3 0 10f
Cqb3 qb3 0 10f
Cq4 q4 0 10f
Cqb4 qb4 0 10f
Cq5 q5 0 10f
Cqb5 qb5 0 10f
Cq6 q6 0 10f
Cqb6 qb6 0 10f
Xi0 y0 d0 vbench 0 sg13g2_inv_1
Xi1 y1 d1 vbench 0 sg13g2_inv_1
Xi2 y2 d2 vbench 0 sg13g2_inv_1
Xi3 y3 d3 vbench 0 sg13g2_inv_1
Xi4 y4 d4 vbench 0 sg13g2_inv_1
Xi5 y5 d5 vbench 0 sg13g2_inv_1
Xi6 y6 d6 vbench 0 sg13g2_inv_1

* The output latches start with d low. With q and qb both low before the first
* hold, each latch also has a metastable operating point, which Newton can reach.
.nodeset v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(d4)=0 v(d5)=0 v(d6)=0
.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save vdd clkc dl t3 t13 q0 qb0 d0 q1 qb1 d1 q2 qb2 d2 q3 qb3 d3 q4 qb4 d4 q5 qb5 d5 q6 qb6 d6

* CONVERSIONS
tran 0.5n 2400n
let half = v(vdd)[0]/2
compose level values 0.051 0.049 (-0.149) (-0.151) 0.26 0.24 (-0.04) (-0.06) 0.15 (-0.251) (-0.249) 0.251
compose threshold values (-0.25) (-0.15) (-0.05) 0.05 0.15 0.25
let cycles = length(level)
let wrong = 0
let n = 0
while n < cycles
  let tend = n*200n + 196n
  let tmid = n*200n + 250n
  let ttrack = n*200n + 50n
  foreach k 0 1 2 3 4 5
    let kk = $k
    let qv = -1
    let qbv = -1
    let dv = -1
    let dnext = -1
    let qtrack = -1
    let qbtrack = -1
    meas tran qv find v(q$k) at=$&tend
    meas tran qbv find v(qb$k) at=$&tend
    meas tran dv find v(d$k) at=$&tend
    meas tran qtrack find v(q$k) at=$&ttrack
    meas tran qbtrack find v(qb$k) at=$&ttrack
    let qhigh = qv gt half
    let qbhigh = qbv gt half
    let dhigh = dv gt half
    let expect = level[n] gt threshold[kk]
    let on_threshold = abs(level[n] - threshold[kk]) lt 1e-6
    let bad = (qv lt -0.5) or (qbv lt -0.5) or (dv lt -0.5) or (qtrack lt -0.5) or (qbtrack lt -0.5)
    let bad = bad or (qhigh eq qbhigh) or (dhigh ne qhigh)
    let bad = bad or (qtrack gt half) or (qbtrack gt half)
    if on_threshold eq 0
      let bad = bad or (qhigh ne expect)
    end
    if n lt cycles - 1
      meas tran dnext find v(d$k) at=$&tmid
      let bad = bad or (dnext lt -0.5) or ((dnext gt half) ne qhigh)
    end
    if bad
      echo "cycle $&n comparator $k: q $&qv qb $&qbv d $&dv next d $&dnext track $&qtrack $&qbtrack"
    end
    let wrong = wrong + bad
  end
  let n = n + 1
end
echo "wrong = $&wrong"

* DECISION TIME NEAR THRESHOLDS
compose slow_cycle values 0 1 2 3 9 10 11
compose slow_comparator values 3 3 1 1 0 0 5
let decide = 0
let i = 0
while i < length(slow_cycle)
  let n = slow_cycle[i]
  let kk = slow_comparator[i]
  let tstart = n*200n + 100n
  let tclock = -1
  let tq = -1
  let tqb = -1
  meas tran tclock when v(clkc)=$&half rise=1 from=$&tstart
  let tstop = n*200n + 199n
  if kk eq 0
    let either = v(q0) + v(qb0)
  end
  if kk eq 1
    let either = v(q1) + v(qb1)
  end
  if kk eq 3
    let either = v(q3) + v(qb3)
  end
  if kk eq 5
    let either = v(q5) + v(qb5)
  end
  meas tran tq when either=$&half rise=1 from=$&tclock to=$&tstop
  if tq lt 0
    let tq = tstop
  end
  let t = (tq - tclock)/1n
  echo "cycle $&n comparator $&kk decides in $&t ns"
  if t gt decide
    let decide = t
  end
  let i = i + 1
end
set decide = "$&decide"

* DEFAULT ON A LATE LATCH
* At 1 mV the late copy must land on the default against its input; elsewhere any single decision will do.
let default_ok = 1
let n = 0
while n < cycles
  let tend = n*200n + 196n
  let qv = -1
  let qbv = -1
  let dv = -1
  meas tran qv find v(q6) at=$&tend
  meas tran qbv find v(qb6) at=$&tend
  meas tran dv find v(d6) at=$&tend
  if (qv lt -0.5) or (qbv lt -0.5) or (dv lt -0.5)
    let default_ok = 0
  end
  if (qv gt half) eq (qbv gt half)
    let default_ok = 0
  end
  if abs(level[n] - 0.05) lt 1.5m
    if (qv gt half) or (qbv lt half) or (dv gt half)
      let default_ok = 0
    end
  end
  let n = n + 1
end
echo "default_ok = $&default_ok"

* TAP DISTURBANCE
* Outer tap pair in the last conversion (251 mV), 1 ns before and 3 ns after phi2 rises.
let before = -1
let after = -1
let tapdiff = v(t13) - v(t3)
meas tran before find tapdiff at=2299n
meas tran after find tapdiff at=2303n
let disturbance = (after - before)/1m
echo "tap_disturbance_mv = $&disturbance"

* THRESHOLD BISECTION
* Two conversions a step on the +250 mV comparator, which sees the largest tap disturbance, so that the
* taps carry the charge of a previous hold. The second conversion's level is 49 mV, so the trim sources add
* the rest.
set low = 0.234
set high = 0.266
repeat 6
  let middle = ($low + $high)/2
  let trim = (middle - 0.049)/2
  alter Vtrimp dc = $&trim
  let trim = -trim
  alter Vtrimn dc = $&trim
  set middle = "$&middle"
  tran 0.5n 316n
  let qv = -1
  meas tran qv find v(q5) at=315n
  if qv lt -0.5
    echo "bisection lost q5"
  end
  echo "bisection at $middle: q5 $&qv"
  if qv gt v(vdd)[0]/2
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let threshold_error = (($low + $high)/2 - 0.25)/1m
echo "threshold_error_mv = $&threshold_error"

* DECISION TIME AT 1 MV FROM THE TRIP POINT
* Second conversion, as in the bisection.
foreach overdrive 1m (-1m)
  let level = ($low + $high)/2 + $overdrive
  let trim = (level - 0.049)/2
  alter Vtrimp dc = $&trim
  let trim = -trim
  alter Vtrimn dc = $&trim
  tran 0.5n 316n
  let half = v(vdd)[0]/2
  let either = v(q5) + v(qb5)
  let tclock = -1
  let tq = -1
  meas tran tclock when v(clkc)=$&half rise=1 from=300n
  meas tran tq when either=$&half rise=1 from=$&tclock to=315n
  if tq lt 0
    let tq = 315n
  end
  let t = (tq - tclock)/1n
  echo "comparator 5 at $overdrive from its trip decides in $&t ns"
  let worst = $decide
  if t gt worst
    set decide = "$&t"
  end
end
let worst = $decide
echo "decide_ns = $&worst"
.endc
.end
