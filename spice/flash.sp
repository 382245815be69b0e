* flash: threshold ladder and six comparators
.subckt flash vinp vinn vrefp vrefm gatep gaten phi1ab phi2 phi2b clkc dl
+ q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 d0 d1 d2 d3 d4 d5 vdd vss

Xladder vrefp vrefm t3 t5 t7 t9 t11 t13 vss ladder
Ccw_t3 t3 vss 8f ; tap routes to two comparators each
Ccw_t5 t5 vss 8f
Ccw_t7 t7 vss 8f
Ccw_t9 t9 vss 8f
Ccw_t11 t11 vss 8f
Ccw_t13 t13 vss 8f

* COMPARATORS
* Negative thresholds use the positive tap pairs crossed; d0 is the lowest.
Xcmp0 vinp vinn t3 t13 gatep gaten phi1ab phi2 phi2b clkc dl q0 qb0 d0 vdd vss comparator
Xcmp1 vinp vinn t5 t11 gatep gaten phi1ab phi2 phi2b clkc dl q1 qb1 d1 vdd vss comparator
Xcmp2 vinp vinn t7 t9 gatep gaten phi1ab phi2 phi2b clkc dl q2 qb2 d2 vdd vss comparator
Xcmp3 vinp vinn t9 t7 gatep gaten phi1ab phi2 phi2b clkc dl q3 qb3 d3 vdd vss comparator
Xcmp4 vinp vinn t11 t5 gatep gaten phi1ab phi2 phi2b clkc dl q4 qb4 d4 vdd vss comparator
Xcmp5 vinp vinn t13 t3 gatep gaten phi1ab phi2 phi2b clkc dl q5 qb5 d5 vdd vss comparator
.ends
