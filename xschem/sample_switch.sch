v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 -240 0 -70 {lab=top}
N 0 -10 0 160 {lab=bot}
N 0 -300 0 -240 {lab=top}
N 0 -380 0 -360 {lab=vdd}
N 0 -330 10 -330 {lab=top}
N 10 -330 10 -300 {lab=top}
N 0 -300 10 -300 {lab=top}
N 0 160 0 250 {lab=bot}
N 0 310 0 330 {lab=vss}
N 0 280 10 280 {lab=vss}
N 10 280 10 310 {lab=vss}
N 0 310 10 310 {lab=vss}
N -400 -330 -40 -330 {lab=gate}
N -400 -330 -400 540 {lab=gate}
N -520 280 -40 280 {lab=phib}
N 0 -240 120 -240 {lab=top}
N 120 -240 1320 -240 {lab=top}
N 0 160 120 160 {lab=bot}
N 120 160 340 160 {lab=bot}
N 340 160 820 160 {lab=bot}
N 820 160 900 160 {lab=bot}
N 340 -180 340 -160 {lab=vdd}
N 340 -130 350 -130 {lab=vdd}
N 350 -160 350 -130 {lab=vdd}
N 340 -160 350 -160 {lab=vdd}
N 340 90 340 160 {lab=bot}
N 340 60 350 60 {lab=vss}
N 350 60 350 105 {lab=vss}
N 820 90 820 160 {lab=bot}
N 820 60 830 60 {lab=vss}
N 830 60 830 105 {lab=vss}
N 340 -100 340 -40 {lab=x}
N 340 -40 340 30 {lab=x}
N 340 -40 680 -40 {lab=x}
N 680 -40 820 -40 {lab=x}
N 820 -40 820 30 {lab=x}
N 820 -40 1240 -40 {lab=x}
N 1240 -170 1240 -40 {lab=x}
N 1240 -170 1280 -170 {lab=x}
N -520 -440 280 -440 {lab=phi}
N 280 -440 280 -130 {lab=phi}
N 280 -130 300 -130 {lab=phi}
N 280 -130 280 60 {lab=phi}
N 280 60 300 60 {lab=phi}
N 760 60 780 60 {lab=gate}
N 760 60 760 540 {lab=gate}
N 1320 -240 1320 -200 {lab=top}
N 1320 -170 1330 -170 {lab=top}
N 1330 -200 1330 -170 {lab=top}
N 1320 -200 1330 -200 {lab=top}
N 1320 -140 1320 200 {lab=gate}
N 1320 200 1320 540 {lab=gate}
N 1320 540 1320 620 {lab=gate}
N 1320 680 1320 700 {lab=goff}
N 1320 700 1320 760 {lab=goff}
N -520 790 1280 790 {lab=phib}
N -520 280 -520 790 {lab=phib}
N 1320 820 1320 840 {lab=vss}
N 1320 650 1330 650 {lab=vss}
N 1330 650 1330 790 {lab=vss}
N 1330 790 1330 820 {lab=vss}
N 1320 820 1330 820 {lab=vss}
N 1320 790 1330 790 {lab=vss}
N 1180 700 1320 700 {lab=goff}
N -400 540 760 540 {lab=gate}
N 760 540 840 540 {lab=gate}
N 840 540 1320 540 {lab=gate}
N 900 160 900 310 {lab=bot}
N 840 340 860 340 {lab=gate}
N 840 340 840 540 {lab=gate}
N 900 340 910 340 {lab=vss}
N 910 295 910 340 {lab=vss}
N 900 370 900 460 {lab=vin}
N 900 460 1520 460 {lab=vin}
N 1520 460 1960 460 {lab=vin}
N 1960 460 2400 460 {lab=vin}
N 2400 460 2840 460 {lab=vin}
N 2840 460 3280 460 {lab=vin}
N 3280 460 3720 460 {lab=vin}
N 3720 460 4160 460 {lab=vin}
N 4160 460 4600 460 {lab=vin}
N 4600 460 5000 460 {lab=vin}
N 5000 460 5100 460 {lab=vin}
N 1320 200 1460 200 {lab=gate}
N 1460 200 1900 200 {lab=gate}
N 1900 200 2340 200 {lab=gate}
N 2340 200 2780 200 {lab=gate}
N 2780 200 3220 200 {lab=gate}
N 3220 200 3660 200 {lab=gate}
N 3660 200 4100 200 {lab=gate}
N 4100 200 4540 200 {lab=gate}
N 4540 200 5000 200 {lab=gate}
N 5000 200 5100 200 {lab=gate}
N 1460 340 1480 340 {lab=gate}
N 1460 200 1460 340 {lab=gate}
N 1520 -100 1520 0 {lab=b0}
N 1520 0 1520 310 {lab=b0}
N 1520 0 1580 0 {lab=b0}
N 1520 370 1520 460 {lab=vin}
N 1520 340 1530 340 {lab=vss}
N 1530 340 1530 385 {lab=vss}
N 1900 340 1920 340 {lab=gate}
N 1900 200 1900 340 {lab=gate}
N 1960 -100 1960 0 {lab=b1}
N 1960 0 1960 310 {lab=b1}
N 1960 0 2020 0 {lab=b1}
N 1960 370 1960 460 {lab=vin}
N 1960 340 1970 340 {lab=vss}
N 1970 340 1970 385 {lab=vss}
N 2340 340 2360 340 {lab=gate}
N 2340 200 2340 340 {lab=gate}
N 2400 -100 2400 0 {lab=b2}
N 2400 0 2400 310 {lab=b2}
N 2400 0 2460 0 {lab=b2}
N 2400 370 2400 460 {lab=vin}
N 2400 340 2410 340 {lab=vss}
N 2410 340 2410 385 {lab=vss}
N 2780 340 2800 340 {lab=gate}
N 2780 200 2780 340 {lab=gate}
N 2840 -100 2840 0 {lab=b3}
N 2840 0 2840 310 {lab=b3}
N 2840 0 2900 0 {lab=b3}
N 2840 370 2840 460 {lab=vin}
N 2840 340 2850 340 {lab=vss}
N 2850 340 2850 385 {lab=vss}
N 3220 340 3240 340 {lab=gate}
N 3220 200 3220 340 {lab=gate}
N 3280 -100 3280 0 {lab=b4}
N 3280 0 3280 310 {lab=b4}
N 3280 0 3340 0 {lab=b4}
N 3280 370 3280 460 {lab=vin}
N 3280 340 3290 340 {lab=vss}
N 3290 340 3290 385 {lab=vss}
N 3660 340 3680 340 {lab=gate}
N 3660 200 3660 340 {lab=gate}
N 3720 -100 3720 0 {lab=b5}
N 3720 0 3720 310 {lab=b5}
N 3720 0 3780 0 {lab=b5}
N 3720 370 3720 460 {lab=vin}
N 3720 340 3730 340 {lab=vss}
N 3730 340 3730 385 {lab=vss}
N 4100 340 4120 340 {lab=gate}
N 4100 200 4100 340 {lab=gate}
N 4160 -100 4160 0 {lab=b6}
N 4160 0 4160 310 {lab=b6}
N 4160 0 4220 0 {lab=b6}
N 4160 370 4160 460 {lab=vin}
N 4160 340 4170 340 {lab=vss}
N 4170 340 4170 385 {lab=vss}
N 4540 340 4560 340 {lab=gate}
N 4540 200 4540 340 {lab=gate}
N 4600 -100 4600 0 {lab=b7}
N 4600 0 4600 310 {lab=b7}
N 4600 0 4660 0 {lab=b7}
N 4600 370 4600 460 {lab=vin}
N 4600 340 4610 340 {lab=vss}
N 4610 340 4610 385 {lab=vss}
C {iopin.sym} 5100 460 0 0 {name=p0 lab=vin}
C {ipin.sym} -520 -440 0 0 {name=p1 lab=phi}
C {ipin.sym} -520 280 0 0 {name=p2 lab=phib}
C {iopin.sym} 1520 -100 3 0 {name=p3 lab=b0}
C {iopin.sym} 1960 -100 3 0 {name=p4 lab=b1}
C {iopin.sym} 2400 -100 3 0 {name=p5 lab=b2}
C {iopin.sym} 2840 -100 3 0 {name=p6 lab=b3}
C {iopin.sym} 3280 -100 3 0 {name=p7 lab=b4}
C {iopin.sym} 3720 -100 3 0 {name=p8 lab=b5}
C {iopin.sym} 4160 -100 3 0 {name=p9 lab=b6}
C {iopin.sym} 4600 -100 3 0 {name=p10 lab=b7}
C {opin.sym} 5100 200 0 0 {name=p11 lab=gate}
C {iopin.sym} -520 -600 0 0 {name=p12 lab=vdd}
C {iopin.sym} -520 -560 0 0 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=Cboot
model=cap_cmim
spiceprefix=X
w=20u
l=20u
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -330 0 0 {name=Mchgp
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 280 0 0 {name=Mchgn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} 120 -210 0 0 {name=Ccw_top
value=3f
m=1}
C {capa.sym} 120 190 0 0 {name=Ccw_bot
value=3f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -130 0 0 {name=Mxup
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=Mxon
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=Mxhold
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} 680 -10 0 0 {name=Ccw_x
value=3f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -170 0 0 {name=Mgate
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 650 0 0 {name=Moffc
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 790 0 0 {name=Moff
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} 1180 730 0 0 {name=Ccw_goff
value=1f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=Min
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {capa.sym} 5000 490 0 0 {name=Ccw_vin
value=10f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=Ms0
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {capa.sym} 1580 30 0 0 {name=Ccw_b0
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 340 0 0 {name=Ms1
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {capa.sym} 2020 30 0 0 {name=Ccw_b1
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 340 0 0 {name=Ms2
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {capa.sym} 2460 30 0 0 {name=Ccw_b2
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 340 0 0 {name=Ms3
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {capa.sym} 2900 30 0 0 {name=Ccw_b3
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 340 0 0 {name=Ms4
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {capa.sym} 3340 30 0 0 {name=Ccw_b4
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 340 0 0 {name=Ms5
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {capa.sym} 3780 30 0 0 {name=Ccw_b5
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 340 0 0 {name=Ms6
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {capa.sym} 4220 30 0 0 {name=Ccw_b6
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 340 0 0 {name=Ms7
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {capa.sym} 4660 30 0 0 {name=Ccw_b7
value=3f
m=1}
C {capa.sym} 5000 230 0 0 {name=Ccw_gate
value=12f
m=1}
C {lab_pin.sym} 0 -380 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 200 -240 0 0 {name=l2 sig_type=std_logic lab=top}
C {lab_wire.sym} 200 160 0 0 {name=l3 sig_type=std_logic lab=bot}
C {lab_pin.sym} 120 -180 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 220 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 105 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 105 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 540 -40 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 20 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1320 200 0 1 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1280 650 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 840 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 760 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1260 700 0 0 {name=l15 sig_type=std_logic lab=goff}
C {lab_pin.sym} 910 295 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5000 520 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 385 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 60 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 385 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 60 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 385 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 60 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2850 385 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 60 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3290 385 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 60 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3730 385 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 60 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4170 385 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4610 385 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5000 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {600 fF against about 70 fF on the gate keeps Vgs near 0.88 vdd} -350 -76 0 0 0.2 0.2 {layer=8}
T {recharges 600 fF within a few ns} 85 -336 0 0 0.2 0.2 {layer=8}
T {recharges the bottom plate within a few ns} 85 274 0 0 0.2 0.2 {layer=8}
T {wire load} 135 -188 0 0 0.2 0.2 {layer=8}
T {wire load} 135 212 0 0 0.2 0.2 {layer=8}
T {holds the gate PMOS off while phi is low} 425 -136 0 0 0.2 0.2 {layer=8}
T {starts the gate PMOS while the bottom plate is still low} 425 54 0 0 0.2 0.2 {layer=8}
T {keeps the gate PMOS on once the gate is high} 905 54 0 0 0.2 0.2 {layer=8}
T {wire load} 695 12 0 0 0.2 0.2 {layer=8}
T {top plate onto the gate} 1405 -176 0 0 0.2 0.2 {layer=8}
T {cascode, keeps the pull-down below 1.3 V across} 1405 644 0 0 0.2 0.2 {layer=8}
T {gate to vss within 1 ns} 1405 784 0 0 0.2 0.2 {layer=8}
T {internal net} 1070 714 0 0 0.2 0.2 {layer=8}
T {bottom plate to vin} 985 334 0 0 0.2 0.2 {layer=8}
T {wire load, input route} 5015 512 0 0 0.2 0.2 {layer=8}
T {wire load} 1595 52 0 0 0.2 0.2 {layer=8}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 1605 334 0 0 0.2 0.2 {layer=8}
T {wire load} 2035 52 0 0 0.2 0.2 {layer=8}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 2045 334 0 0 0.2 0.2 {layer=8}
T {wire load} 2475 52 0 0 0.2 0.2 {layer=8}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 2485 334 0 0 0.2 0.2 {layer=8}
T {wire load} 2915 52 0 0 0.2 0.2 {layer=8}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 2925 334 0 0 0.2 0.2 {layer=8}
T {wire load} 3355 52 0 0 0.2 0.2 {layer=8}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 3365 334 0 0 0.2 0.2 {layer=8}
T {wire load} 3795 52 0 0 0.2 0.2 {layer=8}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 3805 334 0 0 0.2 0.2 {layer=8}
T {wire load} 4235 52 0 0 0.2 0.2 {layer=8}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 4245 334 0 0 0.2 0.2 {layer=8}
T {wire load} 4675 52 0 0 0.2 0.2 {layer=8}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 4685 334 0 0 0.2 0.2 {layer=8}
T {wire load, gate route to eight switches and six comparators} 5015 252 0 0 0.2 0.2 {layer=8}
