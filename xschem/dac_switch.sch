v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -540 -130 -540 -110 {lab=vdd}
N -540 -80 -530 -80 {lab=vdd}
N -530 -110 -530 -80 {lab=vdd}
N -540 -110 -530 -110 {lab=vdd}
N -540 70 -540 90 {lab=vss}
N -540 40 -530 40 {lab=vss}
N -530 40 -530 70 {lab=vss}
N -540 70 -530 70 {lab=vss}
N -680 -20 -620 -20 {lab=qb}
N -620 -80 -620 -20 {lab=qb}
N -620 -20 -620 40 {lab=qb}
N -620 -80 -580 -80 {lab=qb}
N -620 40 -580 40 {lab=qb}
N -540 -50 -540 -20 {lab=nqb}
N -540 -20 -540 10 {lab=nqb}
N -540 -20 -420 -20 {lab=nqb}
N -420 -20 -280 -20 {lab=nqb}
N 20 -690 20 -670 {lab=vdd}
N 20 -640 30 -640 {lab=vdd}
N 30 -670 30 -640 {lab=vdd}
N 20 -670 30 -670 {lab=vdd}
N -40 -640 -20 -640 {lab=phi2}
N -40 -720 -40 -640 {lab=phi2}
N -200 -720 -40 -720 {lab=phi2}
N 20 -610 20 -580 {lab=enpb}
N 180 -690 180 -670 {lab=vdd}
N 180 -640 190 -640 {lab=vdd}
N 190 -670 190 -640 {lab=vdd}
N 180 -670 190 -670 {lab=vdd}
N 120 -640 140 -640 {lab=q}
N 120 -740 120 -640 {lab=q}
N -240 -740 120 -740 {lab=q}
N 180 -610 180 -580 {lab=enpb}
N 340 -690 340 -670 {lab=vdd}
N 340 -640 350 -640 {lab=vdd}
N 350 -670 350 -640 {lab=vdd}
N 340 -670 350 -670 {lab=vdd}
N 280 -640 300 -640 {lab=nqb}
N 280 -760 280 -640 {lab=nqb}
N -280 -760 280 -760 {lab=nqb}
N 340 -610 340 -580 {lab=enpb}
N 20 -580 180 -580 {lab=enpb}
N 180 -580 340 -580 {lab=enpb}
N -200 -520 300 -520 {lab=phi2}
N -240 -360 300 -360 {lab=q}
N -280 -200 300 -200 {lab=nqb}
N 340 -580 340 -550 {lab=enpb}
N 340 -490 340 -470 {lab=enp1}
N 340 -470 340 -390 {lab=enp1}
N 260 -470 340 -470 {lab=enp1}
N 340 -330 340 -310 {lab=enp2}
N 340 -310 340 -230 {lab=enp2}
N 260 -310 340 -310 {lab=enp2}
N 340 -170 340 -150 {lab=vss}
N 340 -520 350 -520 {lab=vss}
N 350 -520 350 -360 {lab=vss}
N 350 -360 350 -200 {lab=vss}
N 350 -200 350 -170 {lab=vss}
N 340 -170 350 -170 {lab=vss}
N 340 -360 350 -360 {lab=vss}
N 340 -200 350 -200 {lab=vss}
N -200 80 300 80 {lab=phi2b}
N -240 240 300 240 {lab=q}
N -280 400 300 400 {lab=nqb}
N 340 30 340 50 {lab=vdd}
N 340 400 350 400 {lab=vdd}
N 350 50 350 80 {lab=vdd}
N 350 80 350 240 {lab=vdd}
N 350 240 350 400 {lab=vdd}
N 340 50 350 50 {lab=vdd}
N 340 80 350 80 {lab=vdd}
N 340 240 350 240 {lab=vdd}
N 340 110 340 130 {lab=enm1}
N 340 130 340 210 {lab=enm1}
N 260 130 340 130 {lab=enm1}
N 340 270 340 290 {lab=enm2}
N 340 290 340 370 {lab=enm2}
N 260 290 340 290 {lab=enm2}
N 340 430 340 460 {lab=enm}
N 20 550 20 570 {lab=vss}
N 20 520 30 520 {lab=vss}
N 30 520 30 550 {lab=vss}
N 20 550 30 550 {lab=vss}
N -40 520 -20 520 {lab=phi2b}
N -40 520 -40 600 {lab=phi2b}
N -200 600 -40 600 {lab=phi2b}
N 20 460 20 490 {lab=enm}
N 180 550 180 570 {lab=vss}
N 180 520 190 520 {lab=vss}
N 190 520 190 550 {lab=vss}
N 180 550 190 550 {lab=vss}
N 120 520 140 520 {lab=q}
N 120 520 120 620 {lab=q}
N -240 620 120 620 {lab=q}
N 180 460 180 490 {lab=enm}
N 340 550 340 570 {lab=vss}
N 340 520 350 520 {lab=vss}
N 350 520 350 550 {lab=vss}
N 340 550 350 550 {lab=vss}
N 280 520 300 520 {lab=nqb}
N 280 520 280 640 {lab=nqb}
N -280 640 280 640 {lab=nqb}
N 340 460 340 490 {lab=enm}
N 20 460 180 460 {lab=enm}
N 180 460 340 460 {lab=enm}
N -200 -720 -200 -600 {lab=phi2}
N -200 -600 -200 -520 {lab=phi2}
N -680 -600 -200 -600 {lab=phi2}
N -240 -740 -240 -360 {lab=q}
N -240 -360 -240 -300 {lab=q}
N -240 -300 -240 240 {lab=q}
N -240 240 -240 620 {lab=q}
N -680 -300 -240 -300 {lab=q}
N -280 -760 -280 -200 {lab=nqb}
N -280 -200 -280 -20 {lab=nqb}
N -280 -20 -280 400 {lab=nqb}
N -280 400 -280 640 {lab=nqb}
N -200 80 -200 300 {lab=phi2b}
N -200 300 -200 600 {lab=phi2b}
N -680 300 -200 300 {lab=phi2b}
N 340 -580 760 -580 {lab=enpb}
N 760 -580 860 -580 {lab=enpb}
N 860 -580 860 -120 {lab=enpb}
N 340 460 760 460 {lab=enm}
N 760 460 860 460 {lab=enm}
N 860 120 860 460 {lab=enm}
N 860 -120 880 -120 {lab=enpb}
N 860 120 880 120 {lab=enm}
N 920 -240 920 -150 {lab=vrefp}
N 920 -240 1160 -240 {lab=vrefp}
N 920 150 920 240 {lab=vrefm}
N 920 240 1160 240 {lab=vrefm}
N 920 -90 920 0 {lab=plate}
N 920 0 920 90 {lab=plate}
N 920 0 1080 0 {lab=plate}
N 1080 0 1160 0 {lab=plate}
N 920 -120 930 -120 {lab=vdd}
N 930 -120 930 -60 {lab=vdd}
N 920 120 930 120 {lab=vss}
N 930 60 930 120 {lab=vss}
C {iopin.sym} 1160 0 0 0 {name=p0 lab=plate}
C {iopin.sym} 1160 -240 0 0 {name=p1 lab=vrefp}
C {iopin.sym} 1160 240 0 0 {name=p2 lab=vrefm}
C {ipin.sym} -680 -300 0 0 {name=p3 lab=q}
C {ipin.sym} -680 -20 0 0 {name=p4 lab=qb}
C {ipin.sym} -680 -600 0 0 {name=p5 lab=phi2}
C {ipin.sym} -680 300 0 0 {name=p6 lab=phi2b}
C {iopin.sym} -680 -860 0 0 {name=p7 lab=vdd}
C {iopin.sym} -680 -820 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -80 0 0 {name=Mnqbp
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 40 0 0 {name=Mnqbn
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {capa.sym} -420 10 0 0 {name=Ccw_nqb
value=3f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=Mpa
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -640 0 0 {name=Mpb
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -640 0 0 {name=Mpc
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -520 0 0 {name=Mna
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -360 0 0 {name=Mnb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=Mnc
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} 260 -440 0 0 {name=Ccw_enp1
value=1f
m=1}
C {capa.sym} 260 -280 0 0 {name=Ccw_enp2
value=1f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 80 0 0 {name=Mqa
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=Mqb
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=Mqc
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {capa.sym} 260 160 0 0 {name=Ccw_enm1
value=1f
m=1}
C {capa.sym} 260 320 0 0 {name=Ccw_enm2
value=1f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mma
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=Mmb
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=Mmc
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {capa.sym} 760 -550 0 0 {name=Ccw_enpb
value=3f
m=1}
C {capa.sym} 760 490 0 0 {name=Ccw_enm
value=3f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=Mrefp
model=sg13_lv_pmos
spiceprefix=X
w=6u
l=0.13u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=Mrefm
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
C {capa.sym} 1080 30 0 0 {name=Ccw_plate
value=4f
m=1}
C {lab_pin.sym} -540 -130 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 90 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} -500 -20 0 0 {name=l2 sig_type=std_logic lab=nqb}
C {lab_pin.sym} -420 40 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -690 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -690 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -690 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -410 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 -470 0 0 {name=l8 sig_type=std_logic lab=enp1}
C {lab_pin.sym} 260 -250 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 -310 0 0 {name=l10 sig_type=std_logic lab=enp2}
C {lab_pin.sym} 340 -150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 190 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 130 0 0 {name=l14 sig_type=std_logic lab=enm1}
C {lab_pin.sym} 260 350 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 290 0 0 {name=l16 sig_type=std_logic lab=enm2}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 570 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 570 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -520 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 -580 0 0 {name=l21 sig_type=std_logic lab=enpb}
C {lab_pin.sym} 760 520 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 460 0 0 {name=l23 sig_type=std_logic lab=enm}
C {lab_pin.sym} 930 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 930 60 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 60 0 0 {name=l26 sig_type=std_logic lab=vss}
T {one gate load} -690 -106 0 0 0.2 0.2 {layer=8}
T {one gate load} -690 54 0 0 0.2 0.2 {layer=8}
T {wire load} -405 32 0 0 0.2 0.2 {layer=8}
T {NAND3 pull-up} 30 -604 0 0 0.2 0.2 {layer=8}
T {NAND3 pull-up} 190 -604 0 0 0.2 0.2 {layer=8}
T {NAND3 pull-up} 350 -604 0 0 0.2 0.2 {layer=8}
T {three-stack pull-down into the PMOS switch gate} 425 -526 0 0 0.2 0.2 {layer=8}
T {three-stack pull-down into the PMOS switch gate} 425 -366 0 0 0.2 0.2 {layer=8}
T {three-stack pull-down into the PMOS switch gate} 425 -206 0 0 0.2 0.2 {layer=8}
T {stack net} 190 -446 0 0 0.2 0.2 {layer=8}
T {stack net} 190 -286 0 0 0.2 0.2 {layer=8}
T {three-stack pull-up into the NMOS switch gate} 425 74 0 0 0.2 0.2 {layer=8}
T {three-stack pull-up into the NMOS switch gate} 425 234 0 0 0.2 0.2 {layer=8}
T {three-stack pull-up into the NMOS switch gate} 425 394 0 0 0.2 0.2 {layer=8}
T {stack net} 190 154 0 0 0.2 0.2 {layer=8}
T {stack net} 190 314 0 0 0.2 0.2 {layer=8}
T {NOR3 pull-down} 30 556 0 0 0.2 0.2 {layer=8}
T {NOR3 pull-down} 190 556 0 0 0.2 0.2 {layer=8}
T {NOR3 pull-down} 350 556 0 0 0.2 0.2 {layer=8}
T {wire load} 775 -528 0 0 0.2 0.2 {layer=8}
T {wire load} 775 512 0 0 0.2 0.2 {layer=8}
T {about 1.4 kOhm at 0.75 V, ss_cold} 1005 -126 0 0 0.2 0.2 {layer=8}
T {about 1.0 kOhm at 0.35 V, ss_cold} 1005 114 0 0 0.2 0.2 {layer=8}
T {wire load} 1095 52 0 0 0.2 0.2 {layer=8}
