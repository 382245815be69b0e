v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 -260 3 0 {name=p0 lab=topp}
C {iopin.sym} 80 -260 3 0 {name=p1 lab=topn}
C {iopin.sym} -160 160 1 0 {name=p2 lab=bp0}
C {iopin.sym} -260 160 1 0 {name=p3 lab=bp1}
C {iopin.sym} -360 160 1 0 {name=p4 lab=bp2}
C {iopin.sym} -460 160 1 0 {name=p5 lab=bp3}
C {iopin.sym} -560 160 1 0 {name=p6 lab=bp4}
C {iopin.sym} -660 160 1 0 {name=p7 lab=bp5}
C {iopin.sym} -760 160 1 0 {name=p8 lab=bp6}
C {iopin.sym} -860 160 1 0 {name=p9 lab=bp7}
C {iopin.sym} 160 160 1 0 {name=p10 lab=bn0}
C {iopin.sym} 260 160 1 0 {name=p11 lab=bn1}
C {iopin.sym} 360 160 1 0 {name=p12 lab=bn2}
C {iopin.sym} 460 160 1 0 {name=p13 lab=bn3}
C {iopin.sym} 560 160 1 0 {name=p14 lab=bn4}
C {iopin.sym} 660 160 1 0 {name=p15 lab=bn5}
C {iopin.sym} 760 160 1 0 {name=p16 lab=bn6}
C {iopin.sym} 860 160 1 0 {name=p17 lab=bn7}
C {iopin.sym} -420 420 2 0 {name=p18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -160 0 0 0 {name=Cup0
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N -160 -30 -160 -90 {lab=topp}
N -160 -90 -260 -90 {lab=topp}
N -160 30 -160 160 {lab=bp0}
C {sg13g2_pr/cap_cmim.sym} -260 0 0 0 {name=Cup1
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N -260 -30 -260 -90 {lab=topp}
N -260 -90 -360 -90 {lab=topp}
N -260 30 -260 160 {lab=bp1}
C {sg13g2_pr/cap_cmim.sym} -360 0 0 0 {name=Cup2
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N -360 -30 -360 -90 {lab=topp}
N -360 -90 -460 -90 {lab=topp}
N -360 30 -360 160 {lab=bp2}
C {sg13g2_pr/cap_cmim.sym} -460 0 0 0 {name=Cup3
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N -460 -30 -460 -90 {lab=topp}
N -460 -90 -560 -90 {lab=topp}
N -460 30 -460 160 {lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -560 0 0 0 {name=Cup4
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N -560 -30 -560 -90 {lab=topp}
N -560 -90 -660 -90 {lab=topp}
N -560 30 -560 160 {lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -660 0 0 0 {name=Cup5
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N -660 -30 -660 -90 {lab=topp}
N -660 -90 -760 -90 {lab=topp}
N -660 30 -660 160 {lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -760 0 0 0 {name=Cup6
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N -760 -30 -760 -90 {lab=topp}
N -760 -90 -860 -90 {lab=topp}
N -760 30 -760 160 {lab=bp6}
C {sg13g2_pr/cap_cmim.sym} -860 0 0 0 {name=Cup7
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N -860 -30 -860 -90 {lab=topp}
N -860 30 -860 160 {lab=bp7}
N -160 -90 -80 -90 {lab=topp}
N -80 -90 -80 -260 {lab=topp}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=Cun0
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N 160 -30 160 -90 {lab=topn}
N 160 -90 260 -90 {lab=topn}
N 160 30 160 160 {lab=bn0}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=Cun1
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N 260 -30 260 -90 {lab=topn}
N 260 -90 360 -90 {lab=topn}
N 260 30 260 160 {lab=bn1}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=Cun2
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N 360 -30 360 -90 {lab=topn}
N 360 -90 460 -90 {lab=topn}
N 360 30 360 160 {lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=Cun3
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N 460 -30 460 -90 {lab=topn}
N 460 -90 560 -90 {lab=topn}
N 460 30 460 160 {lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=Cun4
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N 560 -30 560 -90 {lab=topn}
N 560 -90 660 -90 {lab=topn}
N 560 30 560 160 {lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=Cun5
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N 660 -30 660 -90 {lab=topn}
N 660 -90 760 -90 {lab=topn}
N 660 30 660 160 {lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=Cun6
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N 760 -30 760 -90 {lab=topn}
N 760 -90 860 -90 {lab=topn}
N 760 30 760 160 {lab=bn6}
C {sg13g2_pr/cap_cmim.sym} 860 0 0 0 {name=Cun7
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
N 860 -30 860 -90 {lab=topn}
N 860 30 860 160 {lab=bn7}
N 160 -90 80 -90 {lab=topn}
N 80 -90 80 -260 {lab=topn}
T {Cf = two units (bp0, bp1 and bn0, bn1), flipped to the output in hold: gain of 4} -860 -330 0 0 0.3 0.3 {layer=8}
T {Cu = 250 fF, 12.86 um square: kT/C at 85 C and matching for 10 bits} -860 -300 0 0 0.3 0.3 {layer=8}
T {feedback} -290 -60 0 0 0.25 0.25 {layer=8}
T {feedback} 190 -60 0 0 0.25 0.25 {layer=8}
T {six DAC units, one per comparator decision} -820 200 0 0 0.25 0.25 {layer=8}
T {six DAC units, one per comparator decision} 430 200 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} -250 420 0 0 {name=Cd0
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -250 390 0 0 {name=l0 sig_type=std_logic lab=vss}
C {lab_pin.sym} -250 450 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 420 0 0 {name=Cd1
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -150 390 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 450 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -50 420 0 0 {name=Cd2
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -50 390 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -50 450 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 50 420 0 0 {name=Cd3
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 50 390 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 50 450 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 420 0 0 {name=Cd4
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 150 390 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 450 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 420 0 0 {name=Cd5
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 250 390 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 450 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -250 550 0 0 {name=Cd6
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -250 520 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -250 580 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 550 0 0 {name=Cd7
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 250 520 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 580 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -250 680 0 0 {name=Cd8
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -250 650 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -250 710 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 680 0 0 {name=Cd9
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 250 650 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 710 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -250 810 0 0 {name=Cd10
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -250 780 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -250 840 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 810 0 0 {name=Cd11
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 250 780 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 840 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -250 940 0 0 {name=Cd12
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -250 910 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -250 970 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 940 0 0 {name=Cd13
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 250 910 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 970 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -250 1070 0 0 {name=Cd14
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -250 1040 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -250 1100 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 1070 0 0 {name=Cd15
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -150 1040 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 1100 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -50 1070 0 0 {name=Cd16
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} -50 1040 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -50 1100 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 50 1070 0 0 {name=Cd17
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 50 1040 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 50 1100 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 1070 0 0 {name=Cd18
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 150 1040 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 1100 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 1070 0 0 {name=Cd19
model=cap_cmim
spiceprefix=X
w=12.86u
l=12.86u
m=1}
C {lab_pin.sym} 250 1040 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 1100 0 0 {name=l39 sig_type=std_logic lab=vss}
T {dummy ring: 20 units with both plates on vss,} -190 600 0 0 0.25 0.25 {layer=8}
T {so that every active unit has the same neighbours} -190 625 0 0 0.25 0.25 {layer=8}
T {and the same etch} -190 650 0 0 0.25 0.25 {layer=8}
