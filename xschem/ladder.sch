v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 -80 0 0 {lab=vrefp}
N 0 2240 0 2320 {lab=vrefm}
N 0 0 0 40 {lab=vrefp}
N 0 100 0 140 {lab=n15}
N 0 140 0 180 {lab=n15}
N 0 240 0 280 {lab=n14}
N 0 280 0 320 {lab=n14}
N 0 380 0 420 {lab=t13}
N 0 420 0 460 {lab=t13}
N 0 520 0 560 {lab=n12}
N 0 560 0 600 {lab=n12}
N 0 660 0 700 {lab=t11}
N 0 700 0 740 {lab=t11}
N 0 800 0 840 {lab=n10}
N 0 840 0 880 {lab=n10}
N 0 940 0 980 {lab=t9}
N 0 980 0 1020 {lab=t9}
N 0 1080 0 1120 {lab=n8}
N 0 1120 0 1160 {lab=n8}
N 0 1220 0 1260 {lab=t7}
N 0 1260 0 1300 {lab=t7}
N 0 1360 0 1400 {lab=n6}
N 0 1400 0 1440 {lab=n6}
N 0 1500 0 1540 {lab=t5}
N 0 1540 0 1580 {lab=t5}
N 0 1640 0 1680 {lab=n4}
N 0 1680 0 1720 {lab=n4}
N 0 1780 0 1820 {lab=t3}
N 0 1820 0 1860 {lab=t3}
N 0 1920 0 1960 {lab=n2}
N 0 1960 0 2000 {lab=n2}
N 0 2060 0 2100 {lab=n1}
N 0 2100 0 2140 {lab=n1}
N 0 2200 0 2240 {lab=vrefm}
N -200 0 0 0 {lab=vrefp}
N -200 140 0 140 {lab=n15}
N -200 280 0 280 {lab=n14}
N -1040 420 -640 420 {lab=t13}
N -640 420 -200 420 {lab=t13}
N -200 420 0 420 {lab=t13}
N -640 480 -640 500 {lab=vss}
N -200 560 0 560 {lab=n12}
N -1040 700 -640 700 {lab=t11}
N -640 700 -200 700 {lab=t11}
N -200 700 0 700 {lab=t11}
N -640 760 -640 780 {lab=vss}
N -200 840 0 840 {lab=n10}
N -1040 980 -640 980 {lab=t9}
N -640 980 -200 980 {lab=t9}
N -200 980 0 980 {lab=t9}
N -640 1040 -640 1060 {lab=vss}
N -200 1120 0 1120 {lab=n8}
N -1040 1260 -640 1260 {lab=t7}
N -640 1260 -200 1260 {lab=t7}
N -200 1260 0 1260 {lab=t7}
N -640 1320 -640 1340 {lab=vss}
N -200 1400 0 1400 {lab=n6}
N -1040 1540 -640 1540 {lab=t5}
N -640 1540 -200 1540 {lab=t5}
N -200 1540 0 1540 {lab=t5}
N -640 1600 -640 1620 {lab=vss}
N -200 1680 0 1680 {lab=n4}
N -1040 1820 -640 1820 {lab=t3}
N -640 1820 -200 1820 {lab=t3}
N -200 1820 0 1820 {lab=t3}
N -640 1880 -640 1900 {lab=vss}
N -200 1960 0 1960 {lab=n2}
N -200 2100 0 2100 {lab=n1}
N -200 2240 0 2240 {lab=vrefm}
C {iopin.sym} 0 -80 3 0 {name=p0 lab=vrefp}
C {iopin.sym} 0 2320 1 0 {name=p1 lab=vrefm}
C {iopin.sym} -1040 1820 0 1 {name=p2 lab=t3}
C {iopin.sym} -1040 1540 0 1 {name=p3 lab=t5}
C {iopin.sym} -1040 1260 0 1 {name=p4 lab=t7}
C {iopin.sym} -1040 980 0 1 {name=p5 lab=t9}
C {iopin.sym} -1040 700 0 1 {name=p6 lab=t11}
C {iopin.sym} -1040 420 0 1 {name=p7 lab=t13}
C {iopin.sym} -1040 -160 0 1 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 70 2 1 {name=R16
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 210 2 1 {name=R15
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 350 2 1 {name=R14
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 490 2 1 {name=R13
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 630 2 1 {name=R12
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 770 2 1 {name=R11
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 910 2 1 {name=R10
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 1050 2 1 {name=R9
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 1190 2 1 {name=R8
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 1330 2 1 {name=R7
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 1470 2 1 {name=R6
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 1610 2 1 {name=R5
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 1750 2 1 {name=R4
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 1890 2 1 {name=R3
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 2030 2 1 {name=R2
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/rppd.sym} 0 2170 2 1 {name=R1
model=rppd
spiceprefix=X
w=2u
l=77u
b=0
m=1
body=vss}
C {capa.sym} -200 30 0 0 {name=Ccw_vrefp
value=5f
m=1}
C {capa.sym} -200 170 0 0 {name=Ccw_n15
value=1f
m=1}
C {capa.sym} -200 310 0 0 {name=Ccw_n14
value=1f
m=1}
C {sg13g2_pr/cap_cmim.sym} -640 450 0 0 {name=C13
model=cap_cmim
spiceprefix=X
w=51.5u
l=51.5u
m=1}
C {capa.sym} -200 450 0 0 {name=Ccw_t13
value=5f
m=1}
C {capa.sym} -200 590 0 0 {name=Ccw_n12
value=1f
m=1}
C {sg13g2_pr/cap_cmim.sym} -640 730 0 0 {name=C11
model=cap_cmim
spiceprefix=X
w=40u
l=40u
m=1}
C {capa.sym} -200 730 0 0 {name=Ccw_t11
value=5f
m=1}
C {capa.sym} -200 870 0 0 {name=Ccw_n10
value=1f
m=1}
C {sg13g2_pr/cap_cmim.sym} -640 1010 0 0 {name=C9
model=cap_cmim
spiceprefix=X
w=31.5u
l=31.5u
m=1}
C {capa.sym} -200 1010 0 0 {name=Ccw_t9
value=5f
m=1}
C {capa.sym} -200 1150 0 0 {name=Ccw_n8
value=1f
m=1}
C {sg13g2_pr/cap_cmim.sym} -640 1290 0 0 {name=C7
model=cap_cmim
spiceprefix=X
w=31.5u
l=31.5u
m=1}
C {capa.sym} -200 1290 0 0 {name=Ccw_t7
value=5f
m=1}
C {capa.sym} -200 1430 0 0 {name=Ccw_n6
value=1f
m=1}
C {sg13g2_pr/cap_cmim.sym} -640 1570 0 0 {name=C5
model=cap_cmim
spiceprefix=X
w=40u
l=40u
m=1}
C {capa.sym} -200 1570 0 0 {name=Ccw_t5
value=5f
m=1}
C {capa.sym} -200 1710 0 0 {name=Ccw_n4
value=1f
m=1}
C {sg13g2_pr/cap_cmim.sym} -640 1850 0 0 {name=C3
model=cap_cmim
spiceprefix=X
w=51.5u
l=51.5u
m=1}
C {capa.sym} -200 1850 0 0 {name=Ccw_t3
value=5f
m=1}
C {capa.sym} -200 1990 0 0 {name=Ccw_n2
value=1f
m=1}
C {capa.sym} -200 2130 0 0 {name=Ccw_n1
value=1f
m=1}
C {capa.sym} -200 2270 0 0 {name=Ccw_vrefm
value=5f
m=1}
C {lab_pin.sym} -200 60 0 0 {name=l0 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 200 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 140 0 0 {name=l2 sig_type=std_logic lab=n15}
C {lab_pin.sym} -200 340 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 280 0 0 {name=l4 sig_type=std_logic lab=n14}
C {lab_pin.sym} -640 500 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 480 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 620 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 560 0 0 {name=l8 sig_type=std_logic lab=n12}
C {lab_pin.sym} -640 780 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 760 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 900 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 840 0 0 {name=l12 sig_type=std_logic lab=n10}
C {lab_pin.sym} -640 1060 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 1040 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 1180 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 1120 0 0 {name=l16 sig_type=std_logic lab=n8}
C {lab_pin.sym} -640 1340 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 1320 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 1460 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 1400 0 0 {name=l20 sig_type=std_logic lab=n6}
C {lab_pin.sym} -640 1620 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 1600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 1740 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 1680 0 0 {name=l24 sig_type=std_logic lab=n4}
C {lab_pin.sym} -640 1900 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 1880 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 2020 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 1960 0 0 {name=l28 sig_type=std_logic lab=n2}
C {lab_pin.sym} -200 2160 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 2100 0 0 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} -200 2300 0 0 {name=l31 sig_type=std_logic lab=vss}
T {10 kOhm unit, 2 um wide for matching} 110 64 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 204 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 344 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 484 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 624 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 764 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 904 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 1044 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 1184 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 1324 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 1464 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 1604 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 1744 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 1884 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 2024 0 0 0.2 0.2 {layer=8}
T {10 kOhm unit, 2 um wide for matching} 110 2164 0 0 0.2 0.2 {layer=8}
T {reference route} -185 52 0 0 0.2 0.2 {layer=8}
T {internal net} -185 192 0 0 0.2 0.2 {layer=8}
T {internal net} -185 332 0 0 0.2 0.2 {layer=8}
T {4 pF: 5 fC of a 250 mV plate jump moves the tap 1.3 mV} -560 444 0 0 0.2 0.2 {layer=8}
T {tap route to two comparators} -185 472 0 0 0.2 0.2 {layer=8}
T {internal net} -185 612 0 0 0.2 0.2 {layer=8}
T {2.4 pF: 3 fC of a 150 mV plate jump moves the tap 1.3 mV} -560 724 0 0 0.2 0.2 {layer=8}
T {tap route to two comparators} -185 752 0 0 0.2 0.2 {layer=8}
T {internal net} -185 892 0 0 0.2 0.2 {layer=8}
T {1.5 pF: 1 fC of a 50 mV plate jump moves the tap 0.7 mV} -560 1004 0 0 0.2 0.2 {layer=8}
T {tap route to two comparators} -185 1032 0 0 0.2 0.2 {layer=8}
T {internal net} -185 1172 0 0 0.2 0.2 {layer=8}
T {1.5 pF: 1 fC of a 50 mV plate jump moves the tap 0.7 mV} -560 1284 0 0 0.2 0.2 {layer=8}
T {tap route to two comparators} -185 1312 0 0 0.2 0.2 {layer=8}
T {internal net} -185 1452 0 0 0.2 0.2 {layer=8}
T {2.4 pF: 3 fC of a 150 mV plate jump moves the tap 1.3 mV} -560 1564 0 0 0.2 0.2 {layer=8}
T {tap route to two comparators} -185 1592 0 0 0.2 0.2 {layer=8}
T {internal net} -185 1732 0 0 0.2 0.2 {layer=8}
T {4 pF: 5 fC of a 250 mV plate jump moves the tap 1.3 mV} -560 1844 0 0 0.2 0.2 {layer=8}
T {tap route to two comparators} -185 1872 0 0 0.2 0.2 {layer=8}
T {internal net} -185 2012 0 0 0.2 0.2 {layer=8}
T {internal net} -185 2152 0 0 0.2 0.2 {layer=8}
T {reference route} -185 2292 0 0 0.2 0.2 {layer=8}
