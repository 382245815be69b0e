.subckt dac_switch plate vrefp vrefm q qb phi2 phi2b vdd vss

* DECISION GATING
XMnqbp nqb qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; one gate load
XMnqbn nqb qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; one gate load

* Both enables need q and qb to differ, so the two reference switches never close together.
XMpa enpb phi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND3 pull-up
XMpb enpb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND3 pull-up
XMpc enpb nqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND3 pull-up
XMna enpb phi2 enp1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three-stack pull-down into the PMOS switch gate
XMnb enp1 q enp2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three-stack pull-down into the PMOS switch gate
XMnc enp2 nqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three-stack pull-down into the PMOS switch gate

XMqa enm1 phi2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; three-stack pull-up into the NMOS switch gate
XMqb enm2 q enm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; three-stack pull-up into the NMOS switch gate
XMqc enm nqb enm2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; three-stack pull-up into the NMOS switch gate
XMma enm phi2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NOR3 pull-down
XMmb enm q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NOR3 pull-down
XMmc enm nqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NOR3 pull-down

* REFERENCE SWITCHES
XMrefp plate enpb vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1 ; about 1.4 kOhm at 0.75 V, ss_cold
XMrefm plate enm vrefm vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; about 1.0 kOhm at 0.35 V, ss_cold

* WIRE LOADS
Ccw_plate plate vss 4f ; wire load
Ccw_enpb enpb vss 3f ; wire load
Ccw_enm enm vss 3f ; wire load
Ccw_nqb nqb vss 3f ; wire load
.ends
