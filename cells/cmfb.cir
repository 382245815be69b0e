.subckt cmfb outp outn cmc vcm vcmref phi1 phi1b phi2 phi2b pre preb vdd vss
* SENSE
XC1p outp cmc cap_cmim w=8u l=8u m=1 ; 97 fF, a tenth of the output load
XC1n outn cmc cap_cmim w=8u l=8u m=1 ; 97 fF, a tenth of the output load

* REFRESH
* cmc and vcmref sit near 0.3 V, where the NMOS alone conducts; a PMOS there would only inject charge.
XC2p topp botp cap_cmim w=8u l=8u m=1 ; equal to the sense cap
XC2n topn botn cap_cmim w=8u l=8u m=1 ; equal to the sense cap
XMs1pt topp phi1 vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; refresh to vcm
XMs1ptb topp phi1b vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; refresh to vcm
XMs1pb botp phi1 vcmref vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; refresh to the reference
XMs2pt topp phi2 outp vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; share with the output
XMs2ptb topp phi2b outp vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; share with the output
XMs2pb botp phi2 cmc vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; share with cmc
XMd2pb cmc phi2b cmc vss sg13_lv_nmos w=0.8u l=0.5u ng=1 m=1 ; dummy; most of the switch charge goes to the larger cmc side
XMs1nt topn phi1 vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; refresh to vcm
XMs1ntb topn phi1b vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; refresh to vcm
XMs1nb botn phi1 vcmref vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; refresh to the reference
XMs2nt topn phi2 outn vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; share with the output
XMs2ntb topn phi2b outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; share with the output
XMs2nb botn phi2 cmc vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; share with cmc
XMd2nb cmc phi2b cmc vss sg13_lv_nmos w=0.8u l=0.5u ng=1 m=1 ; dummy; most of the switch charge goes to the larger cmc side

* PRESET
* The outputs are held at vcm as well as cmc, because with cmc held the common-mode loop is open and the
* outputs would run to a rail while the OTA is on.
XMpreop outp pre vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; holds the output against the load imbalance
XMpreopb outp preb vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; holds the output against the load imbalance
XMpreon outn pre vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; holds the output against the load imbalance
XMpreonb outn preb vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; holds the output against the load imbalance
XMprec cmc pre vcmref vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; cmc to its nominal level

* WIRE LOADS
Ccwtopp topp vss 3f ; wire load
Ccwtopn topn vss 3f ; wire load
Ccwbotp botp vss 3f ; wire load
Ccwbotn botn vss 3f ; wire load
Ccwcmc cmc vss 4f ; wire load
.ends
