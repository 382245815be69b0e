v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 -240 0 -70 {lab=btop}
N 0 -10 0 160 {lab=bbot}
N 0 -300 0 -240 {lab=btop}
N 0 -380 0 -360 {lab=vdd}
N 0 -330 10 -330 {lab=btop}
N 10 -330 10 -300 {lab=btop}
N 0 -300 10 -300 {lab=btop}
N 0 160 0 250 {lab=bbot}
N 0 310 0 330 {lab=vss}
N 0 280 10 280 {lab=vss}
N 10 280 10 310 {lab=vss}
N 0 310 10 310 {lab=vss}
N -400 -330 -40 -330 {lab=gate}
N -400 -330 -400 540 {lab=gate}
N -520 280 -40 280 {lab=phi2b}
N 0 -240 120 -240 {lab=btop}
N 120 -240 1320 -240 {lab=btop}
N 0 160 120 160 {lab=bbot}
N 120 160 340 160 {lab=bbot}
N 340 160 820 160 {lab=bbot}
N 820 160 900 160 {lab=bbot}
N 340 -180 340 -160 {lab=vdd}
N 340 -130 350 -130 {lab=vdd}
N 350 -160 350 -130 {lab=vdd}
N 340 -160 350 -160 {lab=vdd}
N 340 90 340 160 {lab=bbot}
N 340 60 350 60 {lab=vss}
N 350 60 350 105 {lab=vss}
N 820 90 820 160 {lab=bbot}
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
N -520 -440 280 -440 {lab=phi2}
N 280 -440 280 -130 {lab=phi2}
N 280 -130 300 -130 {lab=phi2}
N 280 -130 280 60 {lab=phi2}
N 280 60 300 60 {lab=phi2}
N 760 60 780 60 {lab=gate}
N 760 60 760 540 {lab=gate}
N 1320 -240 1320 -200 {lab=btop}
N 1320 -170 1330 -170 {lab=btop}
N 1330 -200 1330 -170 {lab=btop}
N 1320 -200 1330 -200 {lab=btop}
N 1320 -140 1320 340 {lab=gate}
N 1320 340 1320 540 {lab=gate}
N 1320 540 1320 620 {lab=gate}
N 1320 680 1320 700 {lab=goff}
N 1320 700 1320 760 {lab=goff}
N -520 790 1280 790 {lab=phi2b}
N -520 280 -520 790 {lab=phi2b}
N 1320 820 1320 840 {lab=vss}
N 1320 650 1330 650 {lab=vss}
N 1330 650 1330 790 {lab=vss}
N 1330 790 1330 820 {lab=vss}
N 1320 820 1330 820 {lab=vss}
N 1320 790 1330 790 {lab=vss}
N 1180 700 1320 700 {lab=goff}
N -400 540 160 540 {lab=gate}
N 160 540 760 540 {lab=gate}
N 760 540 840 540 {lab=gate}
N 840 540 1320 540 {lab=gate}
N 900 160 900 310 {lab=bbot}
N 840 340 860 340 {lab=gate}
N 840 340 840 540 {lab=gate}
N 900 340 910 340 {lab=vss}
N 910 295 910 340 {lab=vss}
N 1320 340 1480 340 {lab=gate}
N 1520 340 1530 340 {lab=vss}
N 1530 340 1530 385 {lab=vss}
N 900 370 900 460 {lab=out}
N 900 460 1520 460 {lab=out}
N 1520 370 1520 460 {lab=out}
N 1520 460 1900 460 {lab=out}
N 1900 460 2000 460 {lab=out}
N 1520 40 1520 310 {lab=cap}
N 1520 40 1900 40 {lab=cap}
N 1900 40 2000 40 {lab=cap}
N 1360 1020 1480 1020 {lab=phi1ab}
N 1520 940 1520 990 {lab=top}
N 1520 940 1660 940 {lab=top}
N 1660 940 1660 1120 {lab=top}
N 1520 1020 1530 1020 {lab=vss}
N 1530 975 1530 1020 {lab=vss}
N 1360 1220 1480 1220 {lab=phi1a}
N 1520 1050 1520 1120 {lab=top}
N 1520 1120 1520 1190 {lab=top}
N 1520 1120 1660 1120 {lab=top}
N 1660 1120 1900 1120 {lab=top}
N 1900 1120 2000 1120 {lab=top}
N 1520 1250 1520 1300 {lab=vx}
N 1520 1300 1900 1300 {lab=vx}
N 1900 1300 2000 1300 {lab=vx}
N 1520 1220 1530 1220 {lab=vss}
N 1530 1175 1530 1220 {lab=vss}
C {iopin.sym} 2000 40 0 0 {name=p0 lab=cap}
C {iopin.sym} 2000 460 0 0 {name=p1 lab=out}
C {iopin.sym} 2000 1120 0 0 {name=p2 lab=top}
C {iopin.sym} 2000 1300 0 0 {name=p3 lab=vx}
C {ipin.sym} -520 -440 0 0 {name=p4 lab=phi2}
C {ipin.sym} -520 280 0 0 {name=p5 lab=phi2b}
C {ipin.sym} 1360 1220 0 0 {name=p6 lab=phi1a}
C {ipin.sym} 1360 1020 0 0 {name=p7 lab=phi1ab}
C {iopin.sym} -520 -600 0 0 {name=p8 lab=vdd}
C {iopin.sym} -520 -560 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=Cboot
model=cap_cmim
spiceprefix=X
w=16u
l=16u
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
C {capa.sym} 120 -210 0 0 {name=Ccw_btop
value=3f
m=1}
C {capa.sym} 120 190 0 0 {name=Ccw_bbot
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
C {capa.sym} 160 570 0 0 {name=Ccw_gate
value=4f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=Min
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=Mflip
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=0.13u
ng=8
m=1}
C {capa.sym} 1900 490 0 0 {name=Ccw_out
value=8f
m=1}
C {capa.sym} 1900 70 0 0 {name=Ccw_cap
value=6f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1020 0 0 {name=Mdummy
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=Mtop
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
C {capa.sym} 1900 1150 0 0 {name=Ccw_top
value=8f
m=1}
C {capa.sym} 1900 1330 0 0 {name=Ccw_vx
value=6f
m=1}
C {lab_pin.sym} 0 -380 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 200 -240 0 0 {name=l2 sig_type=std_logic lab=btop}
C {lab_wire.sym} 200 160 0 0 {name=l3 sig_type=std_logic lab=bbot}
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
C {lab_pin.sym} 160 600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 295 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 385 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 520 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 975 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 1175 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1180 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1360 0 0 {name=l24 sig_type=std_logic lab=vss}
T {384 fF against about 40 fF on the gate keeps Vgs near 0.9 vdd} -350 -76 0 0 0.2 0.2 {layer=8}
T {recharges 384 fF within a few ns} 85 -336 0 0 0.2 0.2 {layer=8}
T {recharges the bottom plate within a few ns} 85 274 0 0 0.2 0.2 {layer=8}
T {wire load} 135 -188 0 0 0.2 0.2 {layer=8}
T {wire load} 135 212 0 0 0.2 0.2 {layer=8}
T {holds the gate PMOS off while phi2 is low} 425 -136 0 0 0.2 0.2 {layer=8}
T {starts the gate PMOS while the bottom plate is still low} 425 54 0 0 0.2 0.2 {layer=8}
T {keeps the gate PMOS on once the gate is high} 905 54 0 0 0.2 0.2 {layer=8}
T {wire load} 695 12 0 0 0.2 0.2 {layer=8}
T {top plate onto the gate} 1405 -176 0 0 0.2 0.2 {layer=8}
T {cascode, keeps the pull-down below 1.3 V across} 1405 644 0 0 0.2 0.2 {layer=8}
T {gate to vss within 1 ns} 1405 784 0 0 0.2 0.2 {layer=8}
T {internal net} 1070 714 0 0 0.2 0.2 {layer=8}
T {wire load} 175 592 0 0 0.2 0.2 {layer=8}
T {bottom plate to the output, the bootstrap reference} 985 334 0 0 0.2 0.2 {layer=8}
T {91 Ohm at 0.75 V, ss_cold, 46 ps into 500 fF} 1605 334 0 0 0.2 0.2 {layer=8}
T {wire load, output route} 1915 512 0 0 0.2 0.2 {layer=8}
T {wire load, joined feedback plates} 1915 92 0 0 0.2 0.2 {layer=8}
T {half of the top-plate switch, cancels its channel charge} 1680 1014 0 0 0.2 0.2 {layer=8}
T {about 0.7 kOhm at 0.3 V, ss_cold, 1.6 ns into 2.3 pF} 1605 1214 0 0 0.2 0.2 {layer=8}
T {wire load, summing node route} 1915 1172 0 0 0.2 0.2 {layer=8}
T {wire load} 1915 1352 0 0 0.2 0.2 {layer=8}
