v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=topp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=topn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=bp0}
C {iopin.sym} -400 120 0 0 {name=p3 lab=bp1}
C {iopin.sym} -400 160 0 0 {name=p4 lab=bp2}
C {iopin.sym} -400 200 0 0 {name=p5 lab=bp3}
C {iopin.sym} -400 240 0 0 {name=p6 lab=bp4}
C {iopin.sym} -400 280 0 0 {name=p7 lab=bp5}
C {iopin.sym} -400 320 0 0 {name=p8 lab=bp6}
C {iopin.sym} -400 360 0 0 {name=p9 lab=bp7}
C {iopin.sym} -400 400 0 0 {name=p10 lab=bn0}
C {iopin.sym} -400 440 0 0 {name=p11 lab=bn1}
C {iopin.sym} -400 480 0 0 {name=p12 lab=bn2}
C {iopin.sym} -400 520 0 0 {name=p13 lab=bn3}
C {iopin.sym} -400 560 0 0 {name=p14 lab=bn4}
C {iopin.sym} -400 600 0 0 {name=p15 lab=bn5}
C {iopin.sym} -400 640 0 0 {name=p16 lab=bn6}
C {iopin.sym} -400 680 0 0 {name=p17 lab=bn7}
C {iopin.sym} -400 720 0 0 {name=p18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cup0
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 0 30 0 0 {name=l0_1 sig_type=std_logic lab=bp0}
T {half unit Cu, 250 fF: kT/C and matching for 10 bits} 60 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cup1
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l1_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 520 30 0 0 {name=l1_1 sig_type=std_logic lab=bp1}
T {half unit Cu, same as the rest for ratio matching} 580 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=Cup2
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l2_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1040 30 0 0 {name=l2_1 sig_type=std_logic lab=bp2}
T {half unit Cu, same as the rest for ratio matching} 1100 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=Cup3
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l3_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1560 30 0 0 {name=l3_1 sig_type=std_logic lab=bp3}
T {half unit Cu, same as the rest for ratio matching} 1620 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=Cup4
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l4_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2080 30 0 0 {name=l4_1 sig_type=std_logic lab=bp4}
T {half unit Cu, same as the rest for ratio matching} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=Cup5
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l5_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2600 30 0 0 {name=l5_1 sig_type=std_logic lab=bp5}
T {half unit Cu, same as the rest for ratio matching} 2660 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=Cup6
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 0 130 0 0 {name=l6_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 0 190 0 0 {name=l6_1 sig_type=std_logic lab=bp6}
T {half unit Cu, same as the rest for ratio matching} 60 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 160 0 0 {name=Cup7
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 520 130 0 0 {name=l7_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 520 190 0 0 {name=l7_1 sig_type=std_logic lab=bp7}
T {half unit Cu, same as the rest for ratio matching} 580 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 160 0 0 {name=Cun0
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1040 130 0 0 {name=l8_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1040 190 0 0 {name=l8_1 sig_type=std_logic lab=bn0}
T {half unit Cu, 250 fF: kT/C and matching for 10 bits} 1100 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 160 0 0 {name=Cun1
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1560 130 0 0 {name=l9_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1560 190 0 0 {name=l9_1 sig_type=std_logic lab=bn1}
T {half unit Cu, same as the rest for ratio matching} 1620 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 160 0 0 {name=Cun2
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2080 130 0 0 {name=l10_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2080 190 0 0 {name=l10_1 sig_type=std_logic lab=bn2}
T {half unit Cu, same as the rest for ratio matching} 2140 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2600 160 0 0 {name=Cun3
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2600 130 0 0 {name=l11_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2600 190 0 0 {name=l11_1 sig_type=std_logic lab=bn3}
T {half unit Cu, same as the rest for ratio matching} 2660 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=Cun4
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 0 290 0 0 {name=l12_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 0 350 0 0 {name=l12_1 sig_type=std_logic lab=bn4}
T {half unit Cu, same as the rest for ratio matching} 60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=Cun5
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 520 290 0 0 {name=l13_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 520 350 0 0 {name=l13_1 sig_type=std_logic lab=bn5}
T {half unit Cu, same as the rest for ratio matching} 580 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 320 0 0 {name=Cun6
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1040 290 0 0 {name=l14_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1040 350 0 0 {name=l14_1 sig_type=std_logic lab=bn6}
T {half unit Cu, same as the rest for ratio matching} 1100 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 320 0 0 {name=Cun7
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1560 290 0 0 {name=l15_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1560 350 0 0 {name=l15_1 sig_type=std_logic lab=bn7}
T {half unit Cu, same as the rest for ratio matching} 1620 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 320 0 0 {name=Cd0
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2080 290 0 0 {name=l16_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 350 0 0 {name=l16_1 sig_type=std_logic lab=vss}
T {edge dummy, keeps every unit inside the array} 2140 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2600 320 0 0 {name=Cd1
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2600 290 0 0 {name=l17_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 350 0 0 {name=l17_1 sig_type=std_logic lab=vss}
T {edge dummy} 2660 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=Cd2
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 0 450 0 0 {name=l18_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 510 0 0 {name=l18_1 sig_type=std_logic lab=vss}
T {edge dummy} 60 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=Cd3
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 520 450 0 0 {name=l19_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 510 0 0 {name=l19_1 sig_type=std_logic lab=vss}
T {edge dummy} 580 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 480 0 0 {name=Cd4
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 510 0 0 {name=l20_1 sig_type=std_logic lab=vss}
T {edge dummy} 1100 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 480 0 0 {name=Cd5
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1560 450 0 0 {name=l21_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 510 0 0 {name=l21_1 sig_type=std_logic lab=vss}
T {edge dummy} 1620 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 480 0 0 {name=Cd6
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2080 450 0 0 {name=l22_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 510 0 0 {name=l22_1 sig_type=std_logic lab=vss}
T {edge dummy} 2140 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2600 480 0 0 {name=Cd7
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2600 450 0 0 {name=l23_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 510 0 0 {name=l23_1 sig_type=std_logic lab=vss}
T {edge dummy} 2660 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=Cd8
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 0 610 0 0 {name=l24_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 670 0 0 {name=l24_1 sig_type=std_logic lab=vss}
T {edge dummy} 60 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=Cd9
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 520 610 0 0 {name=l25_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 670 0 0 {name=l25_1 sig_type=std_logic lab=vss}
T {edge dummy} 580 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 640 0 0 {name=Cd10
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1040 610 0 0 {name=l26_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 670 0 0 {name=l26_1 sig_type=std_logic lab=vss}
T {edge dummy} 1100 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 640 0 0 {name=Cd11
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1560 610 0 0 {name=l27_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 670 0 0 {name=l27_1 sig_type=std_logic lab=vss}
T {edge dummy} 1620 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 640 0 0 {name=Cd12
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2080 610 0 0 {name=l28_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 670 0 0 {name=l28_1 sig_type=std_logic lab=vss}
T {edge dummy} 2140 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2600 640 0 0 {name=Cd13
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2600 610 0 0 {name=l29_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 670 0 0 {name=l29_1 sig_type=std_logic lab=vss}
T {edge dummy} 2660 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cd14
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 0 770 0 0 {name=l30_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 830 0 0 {name=l30_1 sig_type=std_logic lab=vss}
T {edge dummy} 60 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=Cd15
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 520 770 0 0 {name=l31_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 830 0 0 {name=l31_1 sig_type=std_logic lab=vss}
T {edge dummy} 580 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=Cd16
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l32_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 830 0 0 {name=l32_1 sig_type=std_logic lab=vss}
T {edge dummy} 1100 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=Cd17
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l33_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 830 0 0 {name=l33_1 sig_type=std_logic lab=vss}
T {edge dummy} 1620 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 800 0 0 {name=Cd18
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2080 770 0 0 {name=l34_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 830 0 0 {name=l34_1 sig_type=std_logic lab=vss}
T {edge dummy} 2140 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2600 800 0 0 {name=Cd19
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 2600 770 0 0 {name=l35_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 830 0 0 {name=l35_1 sig_type=std_logic lab=vss}
T {edge dummy} 2660 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 960 0 0 {name=Ccw_topp
value=24f
m=1}
C {lab_pin.sym} 0 930 0 0 {name=l36_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 0 990 0 0 {name=l36_1 sig_type=std_logic lab=vss}
T {shielded top-plate route to the OTA, 8 terminals} 60 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 960 0 0 {name=Ccw_bp0
value=3f
m=1}
C {lab_pin.sym} 520 930 0 0 {name=l37_0 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 520 990 0 0 {name=l37_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 580 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 960 0 0 {name=Ccw_bp1
value=3f
m=1}
C {lab_pin.sym} 1040 930 0 0 {name=l38_0 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 1040 990 0 0 {name=l38_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 1100 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 960 0 0 {name=Ccw_bp2
value=3f
m=1}
C {lab_pin.sym} 1560 930 0 0 {name=l39_0 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 1560 990 0 0 {name=l39_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 1620 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 960 0 0 {name=Ccw_bp3
value=3f
m=1}
C {lab_pin.sym} 2080 930 0 0 {name=l40_0 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 2080 990 0 0 {name=l40_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 2140 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 960 0 0 {name=Ccw_bp4
value=3f
m=1}
C {lab_pin.sym} 2600 930 0 0 {name=l41_0 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 2600 990 0 0 {name=l41_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 2660 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1120 0 0 {name=Ccw_bp5
value=3f
m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l42_0 sig_type=std_logic lab=bp5}
C {lab_pin.sym} 0 1150 0 0 {name=l42_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 60 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 1120 0 0 {name=Ccw_bp6
value=3f
m=1}
C {lab_pin.sym} 520 1090 0 0 {name=l43_0 sig_type=std_logic lab=bp6}
C {lab_pin.sym} 520 1150 0 0 {name=l43_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 580 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 1120 0 0 {name=Ccw_bp7
value=3f
m=1}
C {lab_pin.sym} 1040 1090 0 0 {name=l44_0 sig_type=std_logic lab=bp7}
C {lab_pin.sym} 1040 1150 0 0 {name=l44_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 1100 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 1120 0 0 {name=Ccw_topn
value=24f
m=1}
C {lab_pin.sym} 1560 1090 0 0 {name=l45_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1560 1150 0 0 {name=l45_1 sig_type=std_logic lab=vss}
T {shielded top-plate route to the OTA, 8 terminals} 1620 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 1120 0 0 {name=Ccw_bn0
value=3f
m=1}
C {lab_pin.sym} 2080 1090 0 0 {name=l46_0 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 2080 1150 0 0 {name=l46_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 2140 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 1120 0 0 {name=Ccw_bn1
value=3f
m=1}
C {lab_pin.sym} 2600 1090 0 0 {name=l47_0 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 2600 1150 0 0 {name=l47_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 2660 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1280 0 0 {name=Ccw_bn2
value=3f
m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l48_0 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 0 1310 0 0 {name=l48_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 60 1320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 1280 0 0 {name=Ccw_bn3
value=3f
m=1}
C {lab_pin.sym} 520 1250 0 0 {name=l49_0 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 520 1310 0 0 {name=l49_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 580 1320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 1280 0 0 {name=Ccw_bn4
value=3f
m=1}
C {lab_pin.sym} 1040 1250 0 0 {name=l50_0 sig_type=std_logic lab=bn4}
C {lab_pin.sym} 1040 1310 0 0 {name=l50_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 1100 1320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 1280 0 0 {name=Ccw_bn5
value=3f
m=1}
C {lab_pin.sym} 1560 1250 0 0 {name=l51_0 sig_type=std_logic lab=bn5}
C {lab_pin.sym} 1560 1310 0 0 {name=l51_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 1620 1320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 1280 0 0 {name=Ccw_bn6
value=3f
m=1}
C {lab_pin.sym} 2080 1250 0 0 {name=l52_0 sig_type=std_logic lab=bn6}
C {lab_pin.sym} 2080 1310 0 0 {name=l52_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 2140 1320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 1280 0 0 {name=Ccw_bn7
value=3f
m=1}
C {lab_pin.sym} 2600 1250 0 0 {name=l53_0 sig_type=std_logic lab=bn7}
C {lab_pin.sym} 2600 1310 0 0 {name=l53_1 sig_type=std_logic lab=vss}
T {bottom-plate route} 2660 1320 0 0 0.2 0.2 {layer=8}
