.subckt flip_switch cap out top vx phi2 phi2b phi1a phi1ab vdd vss

* BOOTSTRAP CAPACITOR
XCboot btop bbot cap_cmim w=16u l=16u m=1 ; 384 fF against about 40 fF on the gate keeps Vgs near 0.9 vdd

* PRECHARGE WHILE PHI2 IS LOW
XMchgn bbot phi2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; recharges the bottom plate within a few ns
* The charging PMOS and the gate PMOS have their n-well on the top plate, which is the highest node in both phases.
XMchgp btop gate vdd btop sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; recharges 384 fF within a few ns
XMoffc gate vdd goff vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; cascode, keeps the pull-down below 1.3 V across
XMoff goff phi2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; gate to vss within 1 ns
XMxup x phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; holds the gate PMOS off while phi2 is low

* GATE DRIVE WHILE PHI2 IS HIGH
XMxon x phi2 bbot vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; starts the gate PMOS while the bottom plate is still low
XMxhold x gate bbot vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; keeps the gate PMOS on once the gate is high
XMgate gate x btop btop sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; top plate onto the gate
XMin bbot gate out vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; bottom plate to the output, the bootstrap reference

* FLIP-AROUND SWITCH
XMflip cap gate out vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; 91 Ohm at 0.75 V, ss_cold, 46 ps into 500 fF

* TOP-PLATE SWITCH
* vx is fixed, so the channel charge is the same every cycle and the half-size dummy on the summing node side takes most of it back.
XMtop top phi1a vx vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; about 0.7 kOhm at 0.3 V, ss_cold, 1.6 ns into 2.3 pF
XMdummy top phi1ab top vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; half of the top-plate switch, cancels its channel charge

* WIRE LOADS
Ccw_gate gate vss 4f ; wire load
Ccw_out out vss 8f ; wire load, output route
Ccw_cap cap vss 6f ; wire load, joined feedback plates
Ccw_top top vss 8f ; wire load, summing node route
Ccw_vx vx vss 6f ; wire load
Ccw_btop btop vss 3f ; wire load
Ccw_bbot bbot vss 3f ; wire load
Ccw_x x vss 3f ; wire load
.ends
