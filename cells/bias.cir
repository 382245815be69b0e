.subckt bias ibias vbp vbnc vbpc vlo vhi vcmref vx pd pdb vdd vss
* INPUT
XMin ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1 ; unit NMOS, 9.35 uA
XMdump ibias pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; takes the input current in power-down

* PMOS REFERENCE
XMhref vref pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 ; same density as the OTA headers
XMpref vbp vbp vref vdd sg13_lv_pmos w=10u l=1u ng=1 m=1 ; unit PMOS
XMcref vbp vbnc vrefc vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1 ; cascode, keeps the mirror at the diode's drain voltage
XMnref vrefc ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1 ; unit NMOS

* NMOS CASCODE BIAS AND 0.2 V REFERENCE
XMhlo vlosup pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 ; header
XMplo vbnc vbp vlosup vdd sg13_lv_pmos w=10u l=1u ng=1 m=1 ; unit PMOS
XMnlo vbnc vbnc vlo vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1 ; four times the booster cascode
XRlo vlo vss vss rppd w=2u l=164u b=0 m=1 ; 0.2 V at 9.35 uA

* PMOS CASCODE BIAS AND VDD - 0.18 V REFERENCE
XMhhi vhisup pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 ; header
XRhi vhisup vhi vss rppd w=2u l=148u b=0 m=1 ; 0.18 V at 9.35 uA
XMphi vbpc vbpc vhi vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1 ; four times the booster cascode
XMchi vbpc vbnc vhic vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1 ; cascode, keeps the mirror at the diode's drain voltage
XMnhi vhic ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1 ; unit NMOS

* COMMON-MODE REFERENCE
* An eighth of one folding sink with its share of tail and load, so that vcmref is the cmc level at which
* the sinks take exactly what the PMOS side gives.
XMhrep vrepsup pd vdd vdd sg13_lv_pmos w=11.25u l=0.13u ng=1 m=1 ; same density as the OTA headers
XMprep vrepp vbp vrepsup vdd sg13_lv_pmos w=11.25u l=1u ng=1 m=1 ; 9/8 unit, half the tail plus one load
XMcrep vcmref vbpc vrepp vdd sg13_lv_pmos w=11.25u l=0.5u ng=1 m=1 ; holds the replica at the load's drain voltage
XMnrep vcmref vcmref vss vss sg13_lv_nmos w=9.95u l=2u ng=1 m=1 ; an eighth of one folding sink, narrowed for its higher drain voltage

* VX
XMhvx vxsup pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 ; header
XMpvx vx vbp vxsup vdd sg13_lv_pmos w=10u l=1u ng=1 m=1 ; unit PMOS
XRvx vx vss vss rppd w=2u l=246u b=0 m=1 ; 0.3 V at 9.35 uA
XCvx vx vss cap_cmim w=36u l=36u m=1 ; 2 pF, holds vx against top-plate charge

* START-UP
* The reference and cascode branches bias each other, so after power-down both
* can rest at zero current. A weak pull on vbp starts them and lets go once
* vbnc is up.
XMsuh suph pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; header
XMsup sun vbnc suph vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 ; weak, loses to the detector once vbnc is up
XMsdn sun vbnc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; vbnc detector
XMsupd sun pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; no pull in power-down
XMsu vbp sun suf vss sg13_lv_nmos w=1u l=1u ng=1 m=1 ; start-up pull on the PMOS reference
XMsuf suf pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; footer

* POWER-DOWN
XMpdbp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; PMOS mirrors off
XMpdbpc vbpc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; PMOS cascodes off
XMpdbnc vbnc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; NMOS cascodes off
XMpdcm vcmref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; common-mode sinks off

* WIRE LOADS
Ccwvbp vbp vss 8f ; wire load, long route to the OTA
Ccwibias ibias vss 8f ; wire load, long route to the OTA
Ccwvbnc vbnc vss 4f ; wire load
Ccwvbpc vbpc vss 4f ; wire load
Ccwvlo vlo vss 4f ; wire load
Ccwvhi vhi vss 4f ; wire load
Ccwvcmref vcmref vss 4f ; wire load
Ccwvx vx vss 6f ; wire load
Ccwsun sun vss 2f ; wire load
.ends
