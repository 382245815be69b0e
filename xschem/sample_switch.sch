v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vin}
C {iopin.sym} -400 40 0 0 {name=p1 lab=phi}
C {iopin.sym} -400 80 0 0 {name=p2 lab=phib}
C {iopin.sym} -400 120 0 0 {name=p3 lab=b0}
C {iopin.sym} -400 160 0 0 {name=p4 lab=b1}
C {iopin.sym} -400 200 0 0 {name=p5 lab=b2}
C {iopin.sym} -400 240 0 0 {name=p6 lab=b3}
C {iopin.sym} -400 280 0 0 {name=p7 lab=b4}
C {iopin.sym} -400 320 0 0 {name=p8 lab=b5}
C {iopin.sym} -400 360 0 0 {name=p9 lab=b6}
C {iopin.sym} -400 400 0 0 {name=p10 lab=b7}
C {iopin.sym} -400 440 0 0 {name=p11 lab=gate}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cboot
model=cap_cmim
spiceprefix=X
w=20u
l=20u
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0_0 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l0_1 sig_type=std_logic lab=bot}
T {600 fF against about 70 fF on the gate keeps Vgs near 0.88 vdd} 60 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mchgn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l1_0 sig_type=std_logic lab=bot}
C {lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=phib}
C {lab_pin.sym} 540 30 0 0 {name=l1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
T {recharges the bottom plate within a few ns} 580 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mchgp
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 30 0 0 {name=l2_0 sig_type=std_logic lab=top}
C {lab_pin.sym} 1020 0 0 1 {name=l2_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 -30 0 0 {name=l2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l2_3 sig_type=std_logic lab=top}
T {recharges 600 fF within a few ns} 1100 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Moffc
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l3_0 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1540 0 0 1 {name=l3_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 30 0 0 {name=l3_2 sig_type=std_logic lab=goff}
C {lab_pin.sym} 1580 0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
T {cascode, keeps the pull-down below 1.3 V across} 1620 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=Moff
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l4_0 sig_type=std_logic lab=goff}
C {lab_pin.sym} 2060 0 0 1 {name=l4_1 sig_type=std_logic lab=phib}
C {lab_pin.sym} 2100 30 0 0 {name=l4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
T {gate to vss within 1 ns} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=Mxup
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 30 0 0 {name=l5_0 sig_type=std_logic lab=x}
C {lab_pin.sym} 2580 0 0 1 {name=l5_1 sig_type=std_logic lab=phi}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
T {holds the gate PMOS off while phi is low} 2660 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mxon
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 130 0 0 {name=l6_0 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 160 0 1 {name=l6_1 sig_type=std_logic lab=phi}
C {lab_pin.sym} 20 190 0 0 {name=l6_2 sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 160 0 0 {name=l6_3 sig_type=std_logic lab=vss}
T {starts the gate PMOS while the bottom plate is still low} 60 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=Mxhold
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 130 0 0 {name=l7_0 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 160 0 1 {name=l7_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 190 0 0 {name=l7_2 sig_type=std_logic lab=bot}
C {lab_pin.sym} 540 160 0 0 {name=l7_3 sig_type=std_logic lab=vss}
T {keeps the gate PMOS on once the gate is high} 580 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=Mgate
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 190 0 0 {name=l8_0 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 160 0 1 {name=l8_1 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 130 0 0 {name=l8_2 sig_type=std_logic lab=top}
C {lab_pin.sym} 1060 160 0 0 {name=l8_3 sig_type=std_logic lab=top}
T {top plate onto the gate} 1100 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=Min
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 130 0 0 {name=l9_0 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1540 160 0 1 {name=l9_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1580 190 0 0 {name=l9_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1580 160 0 0 {name=l9_3 sig_type=std_logic lab=vss}
T {bottom plate to vin} 1620 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=Ms0
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 2100 130 0 0 {name=l10_0 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2060 160 0 1 {name=l10_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2100 190 0 0 {name=l10_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2100 160 0 0 {name=l10_3 sig_type=std_logic lab=vss}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 2140 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=Ms1
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 2620 130 0 0 {name=l11_0 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2580 160 0 1 {name=l11_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2620 190 0 0 {name=l11_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2620 160 0 0 {name=l11_3 sig_type=std_logic lab=vss}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 2660 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Ms2
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 20 290 0 0 {name=l12_0 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 320 0 1 {name=l12_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 350 0 0 {name=l12_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 320 0 0 {name=l12_3 sig_type=std_logic lab=vss}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=Ms3
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 540 290 0 0 {name=l13_0 sig_type=std_logic lab=b3}
C {lab_pin.sym} 500 320 0 1 {name=l13_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 350 0 0 {name=l13_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 540 320 0 0 {name=l13_3 sig_type=std_logic lab=vss}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 580 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=Ms4
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 1060 290 0 0 {name=l14_0 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1020 320 0 1 {name=l14_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 350 0 0 {name=l14_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1060 320 0 0 {name=l14_3 sig_type=std_logic lab=vss}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 1100 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 320 0 0 {name=Ms5
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 1580 290 0 0 {name=l15_0 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1540 320 0 1 {name=l15_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1580 350 0 0 {name=l15_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1580 320 0 0 {name=l15_3 sig_type=std_logic lab=vss}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 1620 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 320 0 0 {name=Ms6
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l16_0 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2060 320 0 1 {name=l16_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2100 350 0 0 {name=l16_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2100 320 0 0 {name=l16_3 sig_type=std_logic lab=vss}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 2140 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 320 0 0 {name=Ms7
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 2620 290 0 0 {name=l17_0 sig_type=std_logic lab=b7}
C {lab_pin.sym} 2580 320 0 1 {name=l17_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2620 350 0 0 {name=l17_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2620 320 0 0 {name=l17_3 sig_type=std_logic lab=vss}
T {0.53 kOhm at 0.75 V, ss_cold, 0.14 ns into 255 fF} 2660 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 480 0 0 {name=Ccw_gate
value=12f
m=1}
C {lab_pin.sym} 0 450 0 0 {name=l18_0 sig_type=std_logic lab=gate}
C {lab_pin.sym} 0 510 0 0 {name=l18_1 sig_type=std_logic lab=vss}
T {wire load, gate route to eight switches and six comparators} 60 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 480 0 0 {name=Ccw_vin
value=10f
m=1}
C {lab_pin.sym} 520 450 0 0 {name=l19_0 sig_type=std_logic lab=vin}
C {lab_pin.sym} 520 510 0 0 {name=l19_1 sig_type=std_logic lab=vss}
T {wire load, input route} 580 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 480 0 0 {name=Ccw_top
value=3f
m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l20_0 sig_type=std_logic lab=top}
C {lab_pin.sym} 1040 510 0 0 {name=l20_1 sig_type=std_logic lab=vss}
T {wire load} 1100 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 480 0 0 {name=Ccw_bot
value=3f
m=1}
C {lab_pin.sym} 1560 450 0 0 {name=l21_0 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1560 510 0 0 {name=l21_1 sig_type=std_logic lab=vss}
T {wire load} 1620 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 480 0 0 {name=Ccw_x
value=3f
m=1}
C {lab_pin.sym} 2080 450 0 0 {name=l22_0 sig_type=std_logic lab=x}
C {lab_pin.sym} 2080 510 0 0 {name=l22_1 sig_type=std_logic lab=vss}
T {wire load} 2140 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 480 0 0 {name=Ccw_b0
value=3f
m=1}
C {lab_pin.sym} 2600 450 0 0 {name=l23_0 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2600 510 0 0 {name=l23_1 sig_type=std_logic lab=vss}
T {wire load} 2660 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 640 0 0 {name=Ccw_b1
value=3f
m=1}
C {lab_pin.sym} 0 610 0 0 {name=l24_0 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 670 0 0 {name=l24_1 sig_type=std_logic lab=vss}
T {wire load} 60 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 640 0 0 {name=Ccw_b2
value=3f
m=1}
C {lab_pin.sym} 520 610 0 0 {name=l25_0 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 670 0 0 {name=l25_1 sig_type=std_logic lab=vss}
T {wire load} 580 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 640 0 0 {name=Ccw_b3
value=3f
m=1}
C {lab_pin.sym} 1040 610 0 0 {name=l26_0 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1040 670 0 0 {name=l26_1 sig_type=std_logic lab=vss}
T {wire load} 1100 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 640 0 0 {name=Ccw_b4
value=3f
m=1}
C {lab_pin.sym} 1560 610 0 0 {name=l27_0 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1560 670 0 0 {name=l27_1 sig_type=std_logic lab=vss}
T {wire load} 1620 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 640 0 0 {name=Ccw_b5
value=3f
m=1}
C {lab_pin.sym} 2080 610 0 0 {name=l28_0 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2080 670 0 0 {name=l28_1 sig_type=std_logic lab=vss}
T {wire load} 2140 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 640 0 0 {name=Ccw_b6
value=3f
m=1}
C {lab_pin.sym} 2600 610 0 0 {name=l29_0 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2600 670 0 0 {name=l29_1 sig_type=std_logic lab=vss}
T {wire load} 2660 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 800 0 0 {name=Ccw_b7
value=3f
m=1}
C {lab_pin.sym} 0 770 0 0 {name=l30_0 sig_type=std_logic lab=b7}
C {lab_pin.sym} 0 830 0 0 {name=l30_1 sig_type=std_logic lab=vss}
T {wire load} 60 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 800 0 0 {name=Ccw_goff
value=1f
m=1}
C {lab_pin.sym} 520 770 0 0 {name=l31_0 sig_type=std_logic lab=goff}
C {lab_pin.sym} 520 830 0 0 {name=l31_1 sig_type=std_logic lab=vss}
T {internal net} 580 840 0 0 0.2 0.2 {layer=8}
