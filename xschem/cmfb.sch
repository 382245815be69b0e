v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -3200 820 -2940 820 {lab=pre}
N -2940 820 -40 820 {lab=pre}
N -40 820 2940 820 {lab=pre}
N 2940 820 3100 820 {lab=pre}
N -3200 840 -2640 840 {lab=preb}
N -2640 840 2640 840 {lab=preb}
N 2640 840 3100 840 {lab=preb}
N -3200 860 -1540 860 {lab=phi1}
N -1540 860 -760 860 {lab=phi1}
N -760 860 760 860 {lab=phi1}
N 760 860 1540 860 {lab=phi1}
N 1540 860 3100 860 {lab=phi1}
N -3200 880 -1240 880 {lab=phi1b}
N -1240 880 1240 880 {lab=phi1b}
N 1240 880 3100 880 {lab=phi1b}
N -3200 900 -2040 900 {lab=phi2}
N -2040 900 -480 900 {lab=phi2}
N -480 900 480 900 {lab=phi2}
N 480 900 2040 900 {lab=phi2}
N 2040 900 3100 900 {lab=phi2}
N -3200 920 -1740 920 {lab=phi2b}
N -1740 920 -200 920 {lab=phi2b}
N -200 920 200 920 {lab=phi2b}
N 200 920 1740 920 {lab=phi2b}
N 1740 920 3100 920 {lab=phi2b}
N -2880 -300 -2880 -220 {lab=outp}
N -2580 -300 -2580 -220 {lab=outp}
N -2880 -160 -2880 -140 {lab=vcm}
N -2880 -140 -2580 -140 {lab=vcm}
N -2580 -160 -2580 -140 {lab=vcm}
N -2940 -190 -2920 -190 {lab=pre}
N -2940 -190 -2940 820 {lab=pre}
N -2640 -190 -2620 -190 {lab=preb}
N -2640 -190 -2640 840 {lab=preb}
N -2880 -190 -2870 -190 {lab=vss}
N -2870 -235 -2870 -190 {lab=vss}
N -2580 -190 -2570 -190 {lab=vdd}
N -2570 -235 -2570 -190 {lab=vdd}
N -3200 -300 -2880 -300 {lab=outp}
N -2880 -300 -2580 -300 {lab=outp}
N -2580 -300 -1980 -300 {lab=outp}
N -1980 -300 -1680 -300 {lab=outp}
N -1680 -300 -400 -300 {lab=outp}
N -400 -300 -400 -230 {lab=outp}
N -400 -170 -400 -140 {lab=cmc}
N -400 -140 0 -140 {lab=cmc}
N -1980 -300 -1980 -210 {lab=outp}
N -1980 -150 -1980 -60 {lab=topp}
N -1680 -300 -1680 -210 {lab=outp}
N -1680 -150 -1680 -60 {lab=topp}
N -2040 -180 -2020 -180 {lab=phi2}
N -2040 -180 -2040 900 {lab=phi2}
N -1740 -180 -1720 -180 {lab=phi2b}
N -1740 -180 -1740 920 {lab=phi2b}
N -1980 -180 -1970 -180 {lab=vss}
N -1970 -180 -1970 -135 {lab=vss}
N -1680 -180 -1670 -180 {lab=vdd}
N -1670 -180 -1670 -135 {lab=vdd}
N -1980 -60 -1680 -60 {lab=topp}
N -1680 -60 -1600 -60 {lab=topp}
N -1600 -60 -1480 -60 {lab=topp}
N -1480 -60 -1180 -60 {lab=topp}
N -1180 -60 -900 -60 {lab=topp}
N -1480 -60 -1480 10 {lab=topp}
N -1180 -60 -1180 10 {lab=topp}
N -1480 70 -1480 90 {lab=vcm}
N -1480 90 -1180 90 {lab=vcm}
N -1180 70 -1180 90 {lab=vcm}
N -1540 40 -1520 40 {lab=phi1}
N -1540 40 -1540 860 {lab=phi1}
N -1240 40 -1220 40 {lab=phi1b}
N -1240 40 -1240 880 {lab=phi1b}
N -1480 40 -1470 40 {lab=vss}
N -1470 -5 -1470 40 {lab=vss}
N -1180 40 -1170 40 {lab=vdd}
N -1170 -5 -1170 40 {lab=vdd}
N -900 -60 -900 170 {lab=topp}
N -900 230 -900 300 {lab=botp}
N -900 300 -860 300 {lab=botp}
N -860 300 -700 300 {lab=botp}
N -700 300 -420 300 {lab=botp}
N -700 300 -700 370 {lab=botp}
N -420 300 -420 370 {lab=botp}
N -700 430 -700 450 {lab=vcmref}
N -420 430 -420 520 {lab=cmc}
N -420 520 -140 520 {lab=cmc}
N -140 520 -60 520 {lab=cmc}
N -60 520 0 520 {lab=cmc}
N -760 400 -740 400 {lab=phi1}
N -760 400 -760 860 {lab=phi1}
N -480 400 -460 400 {lab=phi2}
N -480 400 -480 900 {lab=phi2}
N -700 400 -690 400 {lab=vss}
N -690 355 -690 400 {lab=vss}
N -420 400 -410 400 {lab=vss}
N -410 355 -410 400 {lab=vss}
N -140 470 -140 520 {lab=cmc}
N -140 390 -140 410 {lab=cmc}
N -140 390 -60 390 {lab=cmc}
N -60 390 -60 520 {lab=cmc}
N -200 440 -180 440 {lab=phi2b}
N -200 440 -200 920 {lab=phi2b}
N -140 440 -130 440 {lab=vss}
N -130 395 -130 440 {lab=vss}
N 2880 -300 2880 -220 {lab=outn}
N 2580 -300 2580 -220 {lab=outn}
N 2880 -160 2880 -140 {lab=vcm}
N 2580 -140 2880 -140 {lab=vcm}
N 2580 -160 2580 -140 {lab=vcm}
N 2920 -190 2940 -190 {lab=pre}
N 2940 -190 2940 820 {lab=pre}
N 2620 -190 2640 -190 {lab=preb}
N 2640 -190 2640 840 {lab=preb}
N 2870 -190 2880 -190 {lab=vss}
N 2870 -235 2870 -190 {lab=vss}
N 2570 -190 2580 -190 {lab=vdd}
N 2570 -235 2570 -190 {lab=vdd}
N 400 -300 1680 -300 {lab=outn}
N 1680 -300 1980 -300 {lab=outn}
N 1980 -300 2580 -300 {lab=outn}
N 2580 -300 2880 -300 {lab=outn}
N 2880 -300 3200 -300 {lab=outn}
N 400 -300 400 -230 {lab=outn}
N 400 -170 400 -140 {lab=cmc}
N 0 -140 120 -140 {lab=cmc}
N 120 -140 400 -140 {lab=cmc}
N 1980 -300 1980 -210 {lab=outn}
N 1980 -150 1980 -60 {lab=topn}
N 1680 -300 1680 -210 {lab=outn}
N 1680 -150 1680 -60 {lab=topn}
N 2020 -180 2040 -180 {lab=phi2}
N 2040 -180 2040 900 {lab=phi2}
N 1720 -180 1740 -180 {lab=phi2b}
N 1740 -180 1740 920 {lab=phi2b}
N 1970 -180 1980 -180 {lab=vss}
N 1970 -180 1970 -135 {lab=vss}
N 1670 -180 1680 -180 {lab=vdd}
N 1670 -180 1670 -135 {lab=vdd}
N 900 -60 1180 -60 {lab=topn}
N 1180 -60 1480 -60 {lab=topn}
N 1480 -60 1600 -60 {lab=topn}
N 1600 -60 1680 -60 {lab=topn}
N 1680 -60 1980 -60 {lab=topn}
N 1480 -60 1480 10 {lab=topn}
N 1180 -60 1180 10 {lab=topn}
N 1480 70 1480 90 {lab=vcm}
N 1180 90 1480 90 {lab=vcm}
N 1180 70 1180 90 {lab=vcm}
N 1520 40 1540 40 {lab=phi1}
N 1540 40 1540 860 {lab=phi1}
N 1220 40 1240 40 {lab=phi1b}
N 1240 40 1240 880 {lab=phi1b}
N 1470 40 1480 40 {lab=vss}
N 1470 -5 1470 40 {lab=vss}
N 1170 40 1180 40 {lab=vdd}
N 1170 -5 1170 40 {lab=vdd}
N 900 -60 900 170 {lab=topn}
N 900 230 900 300 {lab=botn}
N 420 300 700 300 {lab=botn}
N 700 300 780 300 {lab=botn}
N 780 300 900 300 {lab=botn}
N 700 300 700 370 {lab=botn}
N 420 300 420 370 {lab=botn}
N 700 430 700 450 {lab=vcmref}
N 420 430 420 520 {lab=cmc}
N 0 520 60 520 {lab=cmc}
N 60 520 140 520 {lab=cmc}
N 140 520 420 520 {lab=cmc}
N 740 400 760 400 {lab=phi1}
N 760 400 760 860 {lab=phi1}
N 460 400 480 400 {lab=phi2}
N 480 400 480 900 {lab=phi2}
N 690 400 700 400 {lab=vss}
N 690 355 690 400 {lab=vss}
N 410 400 420 400 {lab=vss}
N 410 355 410 400 {lab=vss}
N 140 470 140 520 {lab=cmc}
N 140 390 140 410 {lab=cmc}
N 60 390 140 390 {lab=cmc}
N 60 390 60 520 {lab=cmc}
N 180 440 200 440 {lab=phi2b}
N 200 440 200 920 {lab=phi2b}
N 130 440 140 440 {lab=vss}
N 130 395 130 440 {lab=vss}
N 0 -420 0 -140 {lab=cmc}
N 0 -140 0 520 {lab=cmc}
N 0 520 0 660 {lab=cmc}
N 0 720 0 740 {lab=vcmref}
N -40 690 -40 820 {lab=pre}
N 0 690 10 690 {lab=vss}
N 10 645 10 690 {lab=vss}
N 0 -140 120 -140 {lab=cmc}
C {iopin.sym} -3200 -300 0 0 {name=p0 lab=outp}
C {iopin.sym} 3200 -300 0 1 {name=p1 lab=outn}
C {opin.sym} 0 -420 3 0 {name=p2 lab=cmc}
C {ipin.sym} -3200 -560 0 0 {name=p3 lab=vcm}
C {ipin.sym} -3200 -520 0 0 {name=p4 lab=vcmref}
C {ipin.sym} -3200 860 0 0 {name=p5 lab=phi1}
C {ipin.sym} -3200 880 0 0 {name=p6 lab=phi1b}
C {ipin.sym} -3200 900 0 0 {name=p7 lab=phi2}
C {ipin.sym} -3200 920 0 0 {name=p8 lab=phi2b}
C {ipin.sym} -3200 820 0 0 {name=p9 lab=pre}
C {ipin.sym} -3200 840 0 0 {name=p10 lab=preb}
C {iopin.sym} -3200 -640 0 0 {name=p11 lab=vdd}
C {iopin.sym} -3200 -600 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2900 -190 0 0 {name=Mpreop
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -2600 -190 2 1 {name=Mpreopb
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=C1p
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -180 2 1 {name=Ms2pt
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -180 0 0 {name=Ms2ptb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 40 0 0 {name=Ms1pt
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 40 2 1 {name=Ms1ptb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/cap_cmim.sym} -900 200 0 0 {name=C2p
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {capa.sym} -1600 -30 0 0 {name=Ccwtopp
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 400 0 0 {name=Ms1pb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 400 0 0 {name=Ms2pb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {capa.sym} -860 330 0 0 {name=Ccwbotp
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 440 0 0 {name=Md2pb
model=sg13_lv_nmos
spiceprefix=X
w=0.8u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -190 0 1 {name=Mpreon
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -190 2 0 {name=Mpreonb
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C1n
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -180 2 0 {name=Ms2nt
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -180 0 1 {name=Ms2ntb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 1 {name=Ms1nt
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 2 0 {name=Ms1ntb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C2n
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {capa.sym} 1600 -30 0 0 {name=Ccwtopn
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 1 {name=Ms1nb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 1 {name=Ms2nb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {capa.sym} 780 330 0 0 {name=Ccwbotn
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 440 0 1 {name=Md2nb
model=sg13_lv_nmos
spiceprefix=X
w=0.8u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 690 0 0 {name=Mprec
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {capa.sym} 120 -110 0 0 {name=Ccwcmc
value=4f
m=1}
C {lab_pin.sym} -2720 -140 0 1 {name=l0 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -2870 -235 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2570 -235 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1970 -135 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1670 -135 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1600 -60 0 1 {name=l5 sig_type=std_logic lab=topp}
C {lab_pin.sym} -1320 90 0 1 {name=l6 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -1470 -5 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1170 -5 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1600 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} -560 300 0 1 {name=l10 sig_type=std_logic lab=botp}
C {lab_pin.sym} -700 450 0 1 {name=l11 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} -690 355 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -410 355 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -860 360 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 395 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -140 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2870 -235 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2570 -235 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 -135 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 -135 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1600 -60 0 0 {name=l21 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1320 90 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1470 -5 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 -5 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 0 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 300 0 0 {name=l26 sig_type=std_logic lab=botn}
C {lab_pin.sym} 700 450 0 0 {name=l27 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 690 355 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 410 355 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 360 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 395 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 740 0 1 {name=l32 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 10 645 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -80 0 1 {name=l34 sig_type=std_logic lab=vss}
T {holds the output near vcm against the amplifier while the bias starts (2u/4u left it 116 mV high at ss_cold)} -2920 -110 0 0 0.2 0.2 {layer=8}
T {holds the output near vcm against the amplifier while the bias starts (2u/4u left it 116 mV high at ss_cold)} -2620 -80 0 0 0.2 0.2 {layer=8}
T {97 fF, a tenth of the output load} -320 -206 0 0 0.2 0.2 {layer=8}
T {share with the output} -1895 -186 0 0 0.2 0.2 {layer=8}
T {share with the output} -1595 -186 0 0 0.2 0.2 {layer=8}
T {refresh to vcm} -1395 34 0 0 0.2 0.2 {layer=8}
T {refresh to vcm} -1095 34 0 0 0.2 0.2 {layer=8}
T {equal to the sense cap} -810 194 0 0 0.2 0.2 {layer=8}
T {refresh to the reference} -615 394 0 0 0.2 0.2 {layer=8}
T {share with cmc} -335 394 0 0 0.2 0.2 {layer=8}
T {dummy; most of the switch charge goes to the larger cmc side} -400 550 0 0 0.2 0.2 {layer=8}
T {holds the output near vcm against the amplifier while the bias starts (2u/4u left it 116 mV high at ss_cold)} 2358.4 -110 0 0 0.2 0.2 {layer=8}
T {holds the output near vcm against the amplifier while the bias starts (2u/4u left it 116 mV high at ss_cold)} 2058.4 -80 0 0 0.2 0.2 {layer=8}
T {97 fF, a tenth of the output load} 148.4 -246 0 0 0.2 0.2 {layer=8}
T {share with the output} 1785.8 -186 0 0 0.2 0.2 {layer=8}
T {share with the output} 1485.8 -186 0 0 0.2 0.2 {layer=8}
T {refresh to vcm} 1322.2 34 0 0 0.2 0.2 {layer=8}
T {refresh to vcm} 1022.2 34 0 0 0.2 0.2 {layer=8}
T {equal to the sense cap} 695.6 194 0 0 0.2 0.2 {layer=8}
T {refresh to the reference} 490.2 394 0 0 0.2 0.2 {layer=8}
T {share with cmc} 262.2 394 0 0 0.2 0.2 {layer=8}
T {dummy; most of the switch charge goes to the larger cmc side} 88.0 550 0 0 0.2 0.2 {layer=8}
T {wire load} -1585 -8 0 0 0.2 0.2 {layer=8}
T {wire load} 1615 -8 0 0 0.2 0.2 {layer=8}
T {wire load} -845 352 0 0 0.2 0.2 {layer=8}
T {wire load} 795 352 0 0 0.2 0.2 {layer=8}
T {cmc to its nominal level} 105 684 0 0 0.2 0.2 {layer=8}
T {wire load} 135 -58 0 0 0.2 0.2 {layer=8}
