.subckt sample_switch vin phi phib b0 b1 b2 b3 b4 b5 b6 b7 gate vdd vss

* BOOTSTRAP CAPACITOR
XCboot top bot cap_cmim w=20u l=20u m=1 ; 600 fF against about 70 fF on the gate keeps Vgs near 0.88 vdd

* PRECHARGE WHILE PHI IS LOW
XMchgn bot phib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; recharges the bottom plate within a few ns
* The charging PMOS and the gate PMOS have their n-well on the top plate, which is the highest node in both phases.
XMchgp top gate vdd top sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; recharges 600 fF within a few ns
XMoffc gate vdd goff vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; cascode, keeps the pull-down below 1.3 V across
XMoff goff phib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; gate to vss within 1 ns
XMxup x phi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; holds the gate PMOS off while phi is low

* GATE DRIVE WHILE PHI IS HIGH
XMxon x phi bot vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; starts the gate PMOS while the bottom plate is still low
XMxhold x gate bot vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; keeps the gate PMOS on once the gate is high
XMgate gate x top top sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; top plate onto the gate
XMin bot gate vin vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; bottom plate to vin

* BOTTOM-PLATE SWITCHES
XMs0 b0 gate vin vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; 0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF
XMs1 b1 gate vin vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; 0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF
XMs2 b2 gate vin vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; 0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF
XMs3 b3 gate vin vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; 0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF
XMs4 b4 gate vin vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; 0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF
XMs5 b5 gate vin vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; 0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF
XMs6 b6 gate vin vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; 0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF
XMs7 b7 gate vin vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ; 0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF

* WIRE LOADS
Ccw_gate gate vss 12f ; wire load, gate route to eight switches and six comparators
Ccw_vin vin vss 10f ; wire load, input route
Ccw_top top vss 3f ; wire load
Ccw_bot bot vss 3f ; wire load
Ccw_x x vss 3f ; wire load
Ccw_b0 b0 vss 3f ; wire load
Ccw_b1 b1 vss 3f ; wire load
Ccw_b2 b2 vss 3f ; wire load
Ccw_b3 b3 vss 3f ; wire load
Ccw_b4 b4 vss 3f ; wire load
Ccw_b5 b5 vss 3f ; wire load
Ccw_b6 b6 vss 3f ; wire load
Ccw_b7 b7 vss 3f ; wire load
.ends
