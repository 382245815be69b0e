.subckt ladder vrefp vrefm t3 t5 t7 t9 t11 t13 vss

* UNIT STRING
XR1 vrefm n1 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR2 n1 n2 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR3 n2 t3 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR4 t3 n4 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR5 n4 t5 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR6 t5 n6 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR7 n6 t7 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR8 t7 n8 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR9 n8 t9 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR10 t9 n10 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR11 n10 t11 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR12 t11 n12 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR13 n12 t13 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR14 t13 n14 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR15 n14 n15 vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching
XR16 n15 vrefp vss rppd w=2u l=77u b=0 m=1 ; 10 kOhm unit, 2 um wide for matching

* TAP DECOUPLING
* Near a threshold the crossed comparator on the same taps swings each bottom plate by the threshold at the
* start of hold, about 20 fF of plate and switch each, so the outer taps get the largest capacitors.
XC3 t3 vss cap_cmim w=51.5u l=51.5u m=1 ; 4 pF: 5 fC of a 250 mV plate jump moves the tap 1.3 mV
XC5 t5 vss cap_cmim w=40u l=40u m=1 ; 2.4 pF: 3 fC of a 150 mV plate jump moves the tap 1.3 mV
XC7 t7 vss cap_cmim w=31.5u l=31.5u m=1 ; 1.5 pF: 1 fC of a 50 mV plate jump moves the tap 0.7 mV
XC9 t9 vss cap_cmim w=31.5u l=31.5u m=1 ; 1.5 pF: 1 fC of a 50 mV plate jump moves the tap 0.7 mV
XC11 t11 vss cap_cmim w=40u l=40u m=1 ; 2.4 pF: 3 fC of a 150 mV plate jump moves the tap 1.3 mV
XC13 t13 vss cap_cmim w=51.5u l=51.5u m=1 ; 4 pF: 5 fC of a 250 mV plate jump moves the tap 1.3 mV

* WIRE LOADS
Ccw_vrefp vrefp vss 5f ; reference route
Ccw_vrefm vrefm vss 5f ; reference route
Ccw_t3 t3 vss 5f ; tap route to two comparators
Ccw_t5 t5 vss 5f ; tap route to two comparators
Ccw_t7 t7 vss 5f ; tap route to two comparators
Ccw_t9 t9 vss 5f ; tap route to two comparators
Ccw_t11 t11 vss 5f ; tap route to two comparators
Ccw_t13 t13 vss 5f ; tap route to two comparators
.ends
