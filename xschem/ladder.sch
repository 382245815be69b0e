v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vrefp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vrefm}
C {iopin.sym} -400 80 0 0 {name=p2 lab=t3}
C {iopin.sym} -400 120 0 0 {name=p3 lab=t5}
C {iopin.sym} -400 160 0 0 {name=p4 lab=t7}
C {iopin.sym} -400 200 0 0 {name=p5 lab=t9}
C {iopin.sym} -400 240 0 0 {name=p6 lab=t11}
C {iopin.sym} -400 280 0 0 {name=p7 lab=t13}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l0_0 sig_type=std_logic lab=vrefm}
C {lab_pin.sym} 0 30 0 0 {name=l0_1 sig_type=std_logic lab=n1}
T {10 kOhm unit, 2 um wide for matching} 60 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R2
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l1_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 30 0 0 {name=l1_1 sig_type=std_logic lab=n2}
T {10 kOhm unit, 2 um wide for matching} 580 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R3
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 1040 -30 0 0 {name=l2_0 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1040 30 0 0 {name=l2_1 sig_type=std_logic lab=t3}
T {10 kOhm unit, 2 um wide for matching} 1100 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R4
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 1560 -30 0 0 {name=l3_0 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1560 30 0 0 {name=l3_1 sig_type=std_logic lab=n4}
T {10 kOhm unit, 2 um wide for matching} 1620 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=R5
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 2080 -30 0 0 {name=l4_0 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2080 30 0 0 {name=l4_1 sig_type=std_logic lab=t5}
T {10 kOhm unit, 2 um wide for matching} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=R6
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 2600 -30 0 0 {name=l5_0 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2600 30 0 0 {name=l5_1 sig_type=std_logic lab=n6}
T {10 kOhm unit, 2 um wide for matching} 2660 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R7
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 0 130 0 0 {name=l6_0 sig_type=std_logic lab=n6}
C {lab_pin.sym} 0 190 0 0 {name=l6_1 sig_type=std_logic lab=t7}
T {10 kOhm unit, 2 um wide for matching} 60 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 520 160 0 0 {name=R8
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 520 130 0 0 {name=l7_0 sig_type=std_logic lab=t7}
C {lab_pin.sym} 520 190 0 0 {name=l7_1 sig_type=std_logic lab=n8}
T {10 kOhm unit, 2 um wide for matching} 580 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1040 160 0 0 {name=R9
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 1040 130 0 0 {name=l8_0 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1040 190 0 0 {name=l8_1 sig_type=std_logic lab=t9}
T {10 kOhm unit, 2 um wide for matching} 1100 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1560 160 0 0 {name=R10
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 1560 130 0 0 {name=l9_0 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1560 190 0 0 {name=l9_1 sig_type=std_logic lab=n10}
T {10 kOhm unit, 2 um wide for matching} 1620 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2080 160 0 0 {name=R11
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 2080 130 0 0 {name=l10_0 sig_type=std_logic lab=n10}
C {lab_pin.sym} 2080 190 0 0 {name=l10_1 sig_type=std_logic lab=t11}
T {10 kOhm unit, 2 um wide for matching} 2140 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2600 160 0 0 {name=R12
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 2600 130 0 0 {name=l11_0 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2600 190 0 0 {name=l11_1 sig_type=std_logic lab=n12}
T {10 kOhm unit, 2 um wide for matching} 2660 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R13
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 0 290 0 0 {name=l12_0 sig_type=std_logic lab=n12}
C {lab_pin.sym} 0 350 0 0 {name=l12_1 sig_type=std_logic lab=t13}
T {10 kOhm unit, 2 um wide for matching} 60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=R14
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 520 290 0 0 {name=l13_0 sig_type=std_logic lab=t13}
C {lab_pin.sym} 520 350 0 0 {name=l13_1 sig_type=std_logic lab=n14}
T {10 kOhm unit, 2 um wide for matching} 580 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1040 320 0 0 {name=R15
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 1040 290 0 0 {name=l14_0 sig_type=std_logic lab=n14}
C {lab_pin.sym} 1040 350 0 0 {name=l14_1 sig_type=std_logic lab=n15}
T {10 kOhm unit, 2 um wide for matching} 1100 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1560 320 0 0 {name=R16
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 1560 290 0 0 {name=l15_0 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1560 350 0 0 {name=l15_1 sig_type=std_logic lab=vrefp}
T {10 kOhm unit, 2 um wide for matching} 1620 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 320 0 0 {name=C3
model=cap_cmim
spiceprefix=X
w=51.5u
l=51.5u
m=1}
C {lab_pin.sym} 2080 290 0 0 {name=l16_0 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2080 350 0 0 {name=l16_1 sig_type=std_logic lab=vss}
T {4 pF: 5 fC of a 250 mV plate jump moves the tap 1.3 mV} 2140 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2600 320 0 0 {name=C5
model=cap_cmim
spiceprefix=X
w=40u
l=40u
m=1}
C {lab_pin.sym} 2600 290 0 0 {name=l17_0 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2600 350 0 0 {name=l17_1 sig_type=std_logic lab=vss}
T {2.4 pF: 3 fC of a 150 mV plate jump moves the tap 1.3 mV} 2660 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C7
model=cap_cmim
spiceprefix=X
w=31.5u
l=31.5u
m=1}
C {lab_pin.sym} 0 450 0 0 {name=l18_0 sig_type=std_logic lab=t7}
C {lab_pin.sym} 0 510 0 0 {name=l18_1 sig_type=std_logic lab=vss}
T {1.5 pF: 1 fC of a 50 mV plate jump moves the tap 0.7 mV} 60 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=C9
model=cap_cmim
spiceprefix=X
w=31.5u
l=31.5u
m=1}
C {lab_pin.sym} 520 450 0 0 {name=l19_0 sig_type=std_logic lab=t9}
C {lab_pin.sym} 520 510 0 0 {name=l19_1 sig_type=std_logic lab=vss}
T {1.5 pF: 1 fC of a 50 mV plate jump moves the tap 0.7 mV} 580 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 480 0 0 {name=C11
model=cap_cmim
spiceprefix=X
w=40u
l=40u
m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l20_0 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1040 510 0 0 {name=l20_1 sig_type=std_logic lab=vss}
T {2.4 pF: 3 fC of a 150 mV plate jump moves the tap 1.3 mV} 1100 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 480 0 0 {name=C13
model=cap_cmim
spiceprefix=X
w=51.5u
l=51.5u
m=1}
C {lab_pin.sym} 1560 450 0 0 {name=l21_0 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1560 510 0 0 {name=l21_1 sig_type=std_logic lab=vss}
T {4 pF: 5 fC of a 250 mV plate jump moves the tap 1.3 mV} 1620 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 480 0 0 {name=Ccw_vrefp
value=5f
m=1}
C {lab_pin.sym} 2080 450 0 0 {name=l22_0 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2080 510 0 0 {name=l22_1 sig_type=std_logic lab=vss}
T {reference route} 2140 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 480 0 0 {name=Ccw_vrefm
value=5f
m=1}
C {lab_pin.sym} 2600 450 0 0 {name=l23_0 sig_type=std_logic lab=vrefm}
C {lab_pin.sym} 2600 510 0 0 {name=l23_1 sig_type=std_logic lab=vss}
T {reference route} 2660 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 640 0 0 {name=Ccw_t3
value=5f
m=1}
C {lab_pin.sym} 0 610 0 0 {name=l24_0 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 670 0 0 {name=l24_1 sig_type=std_logic lab=vss}
T {tap route to two comparators} 60 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 640 0 0 {name=Ccw_t5
value=5f
m=1}
C {lab_pin.sym} 520 610 0 0 {name=l25_0 sig_type=std_logic lab=t5}
C {lab_pin.sym} 520 670 0 0 {name=l25_1 sig_type=std_logic lab=vss}
T {tap route to two comparators} 580 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 640 0 0 {name=Ccw_t7
value=5f
m=1}
C {lab_pin.sym} 1040 610 0 0 {name=l26_0 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1040 670 0 0 {name=l26_1 sig_type=std_logic lab=vss}
T {tap route to two comparators} 1100 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 640 0 0 {name=Ccw_t9
value=5f
m=1}
C {lab_pin.sym} 1560 610 0 0 {name=l27_0 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1560 670 0 0 {name=l27_1 sig_type=std_logic lab=vss}
T {tap route to two comparators} 1620 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 640 0 0 {name=Ccw_t11
value=5f
m=1}
C {lab_pin.sym} 2080 610 0 0 {name=l28_0 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2080 670 0 0 {name=l28_1 sig_type=std_logic lab=vss}
T {tap route to two comparators} 2140 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 640 0 0 {name=Ccw_t13
value=5f
m=1}
C {lab_pin.sym} 2600 610 0 0 {name=l29_0 sig_type=std_logic lab=t13}
C {lab_pin.sym} 2600 670 0 0 {name=l29_1 sig_type=std_logic lab=vss}
T {tap route to two comparators} 2660 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 800 0 0 {name=Ccw_n1
value=1f
m=1}
C {lab_pin.sym} 0 770 0 0 {name=l30_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 830 0 0 {name=l30_1 sig_type=std_logic lab=vss}
T {internal net} 60 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 800 0 0 {name=Ccw_n2
value=1f
m=1}
C {lab_pin.sym} 520 770 0 0 {name=l31_0 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 830 0 0 {name=l31_1 sig_type=std_logic lab=vss}
T {internal net} 580 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 800 0 0 {name=Ccw_n4
value=1f
m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l32_0 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1040 830 0 0 {name=l32_1 sig_type=std_logic lab=vss}
T {internal net} 1100 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 800 0 0 {name=Ccw_n6
value=1f
m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l33_0 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1560 830 0 0 {name=l33_1 sig_type=std_logic lab=vss}
T {internal net} 1620 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 800 0 0 {name=Ccw_n8
value=1f
m=1}
C {lab_pin.sym} 2080 770 0 0 {name=l34_0 sig_type=std_logic lab=n8}
C {lab_pin.sym} 2080 830 0 0 {name=l34_1 sig_type=std_logic lab=vss}
T {internal net} 2140 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 800 0 0 {name=Ccw_n10
value=1f
m=1}
C {lab_pin.sym} 2600 770 0 0 {name=l35_0 sig_type=std_logic lab=n10}
C {lab_pin.sym} 2600 830 0 0 {name=l35_1 sig_type=std_logic lab=vss}
T {internal net} 2660 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 960 0 0 {name=Ccw_n12
value=1f
m=1}
C {lab_pin.sym} 0 930 0 0 {name=l36_0 sig_type=std_logic lab=n12}
C {lab_pin.sym} 0 990 0 0 {name=l36_1 sig_type=std_logic lab=vss}
T {internal net} 60 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 960 0 0 {name=Ccw_n14
value=1f
m=1}
C {lab_pin.sym} 520 930 0 0 {name=l37_0 sig_type=std_logic lab=n14}
C {lab_pin.sym} 520 990 0 0 {name=l37_1 sig_type=std_logic lab=vss}
T {internal net} 580 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 960 0 0 {name=Ccw_n15
value=1f
m=1}
C {lab_pin.sym} 1040 930 0 0 {name=l38_0 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1040 990 0 0 {name=l38_1 sig_type=std_logic lab=vss}
T {internal net} 1100 1000 0 0 0.2 0.2 {layer=8}
