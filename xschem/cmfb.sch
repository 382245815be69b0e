v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=cmc}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vcmref}
C {iopin.sym} -400 200 0 0 {name=p5 lab=phi1}
C {iopin.sym} -400 240 0 0 {name=p6 lab=phi1b}
C {iopin.sym} -400 280 0 0 {name=p7 lab=phi2}
C {iopin.sym} -400 320 0 0 {name=p8 lab=phi2b}
C {iopin.sym} -400 360 0 0 {name=p9 lab=pre}
C {iopin.sym} -400 400 0 0 {name=p10 lab=preb}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1p
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l0_1 sig_type=std_logic lab=cmc}
T {97 fF, a tenth of the output load} 60 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1n
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l1_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 30 0 0 {name=l1_1 sig_type=std_logic lab=cmc}
T {97 fF, a tenth of the output load} 580 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C2p
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l2_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1040 30 0 0 {name=l2_1 sig_type=std_logic lab=botp}
T {equal to the sense cap} 1100 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C2n
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l3_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1560 30 0 0 {name=l3_1 sig_type=std_logic lab=botn}
T {equal to the sense cap} 1620 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=Ms1pt
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l4_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2060 0 0 1 {name=l4_1 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2100 30 0 0 {name=l4_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2100 0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
T {refresh to vcm} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=Ms1ptb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 30 0 0 {name=l5_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2580 0 0 1 {name=l5_1 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
T {refresh to vcm} 2660 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Ms1pb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 130 0 0 {name=l6_0 sig_type=std_logic lab=botp}
C {lab_pin.sym} -20 160 0 1 {name=l6_1 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 190 0 0 {name=l6_2 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 20 160 0 0 {name=l6_3 sig_type=std_logic lab=vss}
T {refresh to the reference} 60 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=Ms2pt
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 130 0 0 {name=l7_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 160 0 1 {name=l7_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 540 190 0 0 {name=l7_2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 160 0 0 {name=l7_3 sig_type=std_logic lab=vss}
T {share with the output} 580 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=Ms2ptb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 190 0 0 {name=l8_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1020 160 0 1 {name=l8_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1060 130 0 0 {name=l8_2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 160 0 0 {name=l8_3 sig_type=std_logic lab=vdd}
T {share with the output} 1100 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=Ms2pb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1580 130 0 0 {name=l9_0 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1540 160 0 1 {name=l9_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1580 190 0 0 {name=l9_2 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 160 0 0 {name=l9_3 sig_type=std_logic lab=vss}
T {share with cmc} 1620 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=Md2pb
model=sg13_lv_nmos
spiceprefix=X
w=0.8u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 130 0 0 {name=l10_0 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2060 160 0 1 {name=l10_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2100 190 0 0 {name=l10_2 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2100 160 0 0 {name=l10_3 sig_type=std_logic lab=vss}
T {dummy; most of the switch charge goes to the larger cmc side} 2140 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=Ms1nt
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 130 0 0 {name=l11_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2580 160 0 1 {name=l11_1 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2620 190 0 0 {name=l11_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 160 0 0 {name=l11_3 sig_type=std_logic lab=vss}
T {refresh to vcm} 2660 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Ms1ntb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 350 0 0 {name=l12_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} -20 320 0 1 {name=l12_1 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 20 290 0 0 {name=l12_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 320 0 0 {name=l12_3 sig_type=std_logic lab=vdd}
T {refresh to vcm} 60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=Ms1nb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 290 0 0 {name=l13_0 sig_type=std_logic lab=botn}
C {lab_pin.sym} 500 320 0 1 {name=l13_1 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 540 350 0 0 {name=l13_2 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 540 320 0 0 {name=l13_3 sig_type=std_logic lab=vss}
T {refresh to the reference} 580 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=Ms2nt
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 290 0 0 {name=l14_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1020 320 0 1 {name=l14_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 350 0 0 {name=l14_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 320 0 0 {name=l14_3 sig_type=std_logic lab=vss}
T {share with the output} 1100 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=Ms2ntb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1580 350 0 0 {name=l15_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1540 320 0 1 {name=l15_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1580 290 0 0 {name=l15_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 320 0 0 {name=l15_3 sig_type=std_logic lab=vdd}
T {share with the output} 1620 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 320 0 0 {name=Ms2nb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l16_0 sig_type=std_logic lab=botn}
C {lab_pin.sym} 2060 320 0 1 {name=l16_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2100 350 0 0 {name=l16_2 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2100 320 0 0 {name=l16_3 sig_type=std_logic lab=vss}
T {share with cmc} 2140 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 320 0 0 {name=Md2nb
model=sg13_lv_nmos
spiceprefix=X
w=0.8u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 290 0 0 {name=l17_0 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2580 320 0 1 {name=l17_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2620 350 0 0 {name=l17_2 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2620 320 0 0 {name=l17_3 sig_type=std_logic lab=vss}
T {dummy; most of the switch charge goes to the larger cmc side} 2660 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mpreop
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 450 0 0 {name=l18_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 480 0 1 {name=l18_1 sig_type=std_logic lab=pre}
C {lab_pin.sym} 20 510 0 0 {name=l18_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 480 0 0 {name=l18_3 sig_type=std_logic lab=vss}
T {holds the output near vcm against the amplifier while the bias starts (2u/4u left it 116 mV high at ss_cold)} 60 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=Mpreopb
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 510 0 0 {name=l19_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 480 0 1 {name=l19_1 sig_type=std_logic lab=preb}
C {lab_pin.sym} 540 450 0 0 {name=l19_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 480 0 0 {name=l19_3 sig_type=std_logic lab=vdd}
T {holds the output near vcm against the amplifier while the bias starts (2u/4u left it 116 mV high at ss_cold)} 580 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=Mpreon
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 450 0 0 {name=l20_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 480 0 1 {name=l20_1 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1060 510 0 0 {name=l20_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 480 0 0 {name=l20_3 sig_type=std_logic lab=vss}
T {holds the output near vcm against the amplifier while the bias starts (2u/4u left it 116 mV high at ss_cold)} 1100 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 480 0 0 {name=Mpreonb
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1580 510 0 0 {name=l21_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1540 480 0 1 {name=l21_1 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1580 450 0 0 {name=l21_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 480 0 0 {name=l21_3 sig_type=std_logic lab=vdd}
T {holds the output near vcm against the amplifier while the bias starts (2u/4u left it 116 mV high at ss_cold)} 1620 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 480 0 0 {name=Mprec
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 450 0 0 {name=l22_0 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2060 480 0 1 {name=l22_1 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2100 510 0 0 {name=l22_2 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2100 480 0 0 {name=l22_3 sig_type=std_logic lab=vss}
T {cmc to its nominal level} 2140 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 480 0 0 {name=Ccwtopp
value=3f
m=1}
C {lab_pin.sym} 2600 450 0 0 {name=l23_0 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2600 510 0 0 {name=l23_1 sig_type=std_logic lab=vss}
T {wire load} 2660 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 640 0 0 {name=Ccwtopn
value=3f
m=1}
C {lab_pin.sym} 0 610 0 0 {name=l24_0 sig_type=std_logic lab=topn}
C {lab_pin.sym} 0 670 0 0 {name=l24_1 sig_type=std_logic lab=vss}
T {wire load} 60 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 640 0 0 {name=Ccwbotp
value=3f
m=1}
C {lab_pin.sym} 520 610 0 0 {name=l25_0 sig_type=std_logic lab=botp}
C {lab_pin.sym} 520 670 0 0 {name=l25_1 sig_type=std_logic lab=vss}
T {wire load} 580 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 640 0 0 {name=Ccwbotn
value=3f
m=1}
C {lab_pin.sym} 1040 610 0 0 {name=l26_0 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1040 670 0 0 {name=l26_1 sig_type=std_logic lab=vss}
T {wire load} 1100 680 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 640 0 0 {name=Ccwcmc
value=4f
m=1}
C {lab_pin.sym} 1560 610 0 0 {name=l27_0 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1560 670 0 0 {name=l27_1 sig_type=std_logic lab=vss}
T {wire load} 1620 680 0 0 0.2 0.2 {layer=8}
