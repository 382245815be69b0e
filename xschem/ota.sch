v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=sump}
C {iopin.sym} -400 40 0 0 {name=p1 lab=sumn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p3 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p5 lab=phi1}
C {iopin.sym} -400 240 0 0 {name=p6 lab=phi1b}
C {iopin.sym} -400 280 0 0 {name=p7 lab=pd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=pdb}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vbp}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vbn}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vbnc}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vbpc}
C {iopin.sym} -400 600 0 0 {name=p15 lab=vlo}
C {iopin.sym} -400 640 0 0 {name=p16 lab=vhi}
C {iopin.sym} -400 680 0 0 {name=p17 lab=cmc}
C {iopin.sym} -400 720 0 0 {name=p18 lab=foldp}
C {iopin.sym} -400 760 0 0 {name=p19 lab=foldn}
C {iopin.sym} -400 800 0 0 {name=p20 lab=loadp}
C {iopin.sym} -400 840 0 0 {name=p21 lab=loadn}
C {iopin.sym} -400 880 0 0 {name=p22 lab=sensefoldp}
C {iopin.sym} -400 920 0 0 {name=p23 lab=sensefoldn}
C {iopin.sym} -400 960 0 0 {name=p24 lab=senseloadp}
C {iopin.sym} -400 1000 0 0 {name=p25 lab=senseloadn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mhtail
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=14}
C {lab_pin.sym} 20 30 0 0 {name=l0_0 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -20 0 0 1 {name=l0_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -30 0 0 {name=l0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l0_3 sig_type=std_logic lab=vdd}
T {same density as the tail, so the drop matches the bias} 60 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mhloadp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=2}
C {lab_pin.sym} 540 30 0 0 {name=l1_0 sig_type=std_logic lab=vloadp}
C {lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 -30 0 0 {name=l1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l1_3 sig_type=std_logic lab=vdd}
T {same density as the load} 580 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mhloadn
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=2}
C {lab_pin.sym} 1060 30 0 0 {name=l2_0 sig_type=std_logic lab=vloadn}
C {lab_pin.sym} 1020 0 0 1 {name=l2_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 -30 0 0 {name=l2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l2_3 sig_type=std_logic lab=vdd}
T {same density as the load} 1100 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=Mtail
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=14}
C {lab_pin.sym} 1580 30 0 0 {name=l3_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 0 0 1 {name=l3_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 -30 0 0 {name=l3_2 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1580 0 0 0 {name=l3_3 sig_type=std_logic lab=vdd}
T {14 units, 131 uA} 1620 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=Minp
model=sg13_lv_pmos
spiceprefix=X
w=60u
l=0.3u
ng=6
m=1}
C {lab_pin.sym} 2100 30 0 0 {name=l4_0 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 2060 0 0 1 {name=l4_1 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2100 -30 0 0 {name=l4_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2100 0 0 0 {name=l4_3 sig_type=std_logic lab=tail}
T {near weak inversion for gm, area for flicker noise} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=Minn
model=sg13_lv_pmos
spiceprefix=X
w=60u
l=0.3u
ng=6
m=1}
C {lab_pin.sym} 2620 30 0 0 {name=l5_0 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2580 0 0 1 {name=l5_1 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2620 0 0 0 {name=l5_3 sig_type=std_logic lab=tail}
T {near weak inversion for gm, area for flicker noise} 2660 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Msinkp
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=1
m=9}
C {lab_pin.sym} 20 130 0 0 {name=l6_0 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 160 0 1 {name=l6_1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 190 0 0 {name=l6_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l6_3 sig_type=std_logic lab=vss}
T {half the tail plus one load; half the unit's W/L for less gm and noise} 60 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=Msinkn
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=1
m=9}
C {lab_pin.sym} 540 130 0 0 {name=l7_0 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 500 160 0 1 {name=l7_1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 540 190 0 0 {name=l7_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l7_3 sig_type=std_logic lab=vss}
T {half the tail plus one load; half the unit's W/L for less gm and noise} 580 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=Mncp
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=0.5u
ng=2
m=1}
C {lab_pin.sym} 1060 130 0 0 {name=l8_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 160 0 1 {name=l8_1 sig_type=std_logic lab=gatenp}
C {lab_pin.sym} 1060 190 0 0 {name=l8_2 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1060 160 0 0 {name=l8_3 sig_type=std_logic lab=vss}
T {weak inversion, 0.15 V at the low swing end} 1100 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=Mncn
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=0.5u
ng=2
m=1}
C {lab_pin.sym} 1580 130 0 0 {name=l9_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1540 160 0 1 {name=l9_1 sig_type=std_logic lab=gatenn}
C {lab_pin.sym} 1580 190 0 0 {name=l9_2 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1580 160 0 0 {name=l9_3 sig_type=std_logic lab=vss}
T {weak inversion, 0.15 V at the low swing end} 1620 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 160 0 0 {name=Mpcp
model=sg13_lv_pmos
spiceprefix=X
w=30u
l=0.5u
ng=3
m=1}
C {lab_pin.sym} 2100 190 0 0 {name=l10_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2060 160 0 1 {name=l10_1 sig_type=std_logic lab=gatepp}
C {lab_pin.sym} 2100 130 0 0 {name=l10_2 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 2100 160 0 0 {name=l10_3 sig_type=std_logic lab=vdd}
T {weak inversion, 0.15 V at the high swing end} 2140 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 160 0 0 {name=Mpcn
model=sg13_lv_pmos
spiceprefix=X
w=30u
l=0.5u
ng=3
m=1}
C {lab_pin.sym} 2620 190 0 0 {name=l11_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2580 160 0 1 {name=l11_1 sig_type=std_logic lab=gatepn}
C {lab_pin.sym} 2620 130 0 0 {name=l11_2 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 2620 160 0 0 {name=l11_3 sig_type=std_logic lab=vdd}
T {weak inversion, 0.15 V at the high swing end} 2660 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mloadp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=2}
C {lab_pin.sym} 20 350 0 0 {name=l12_0 sig_type=std_logic lab=loadp}
C {lab_pin.sym} -20 320 0 1 {name=l12_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 290 0 0 {name=l12_2 sig_type=std_logic lab=vloadp}
C {lab_pin.sym} 20 320 0 0 {name=l12_3 sig_type=std_logic lab=vdd}
T {2 units, 19 uA} 60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=Mloadn
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=2}
C {lab_pin.sym} 540 350 0 0 {name=l13_0 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 500 320 0 1 {name=l13_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 290 0 0 {name=l13_2 sig_type=std_logic lab=vloadn}
C {lab_pin.sym} 540 320 0 0 {name=l13_3 sig_type=std_logic lab=vdd}
T {2 units, 19 uA} 580 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=Mbnph
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 350 0 0 {name=l14_0 sig_type=std_logic lab=bnpv}
C {lab_pin.sym} 1020 320 0 1 {name=l14_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 290 0 0 {name=l14_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 320 0 0 {name=l14_3 sig_type=std_logic lab=vdd}
T {header} 1100 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=Mbnpt
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 1580 350 0 0 {name=l15_0 sig_type=std_logic lab=bnpt}
C {lab_pin.sym} 1540 320 0 1 {name=l15_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 290 0 0 {name=l15_2 sig_type=std_logic lab=bnpv}
C {lab_pin.sym} 1580 320 0 0 {name=l15_3 sig_type=std_logic lab=vdd}
T {half unit tail} 1620 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 320 0 0 {name=Mbnp1
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 350 0 0 {name=l16_0 sig_type=std_logic lab=bnpf1}
C {lab_pin.sym} 2060 320 0 1 {name=l16_1 sig_type=std_logic lab=sensefoldp}
C {lab_pin.sym} 2100 290 0 0 {name=l16_2 sig_type=std_logic lab=bnpt}
C {lab_pin.sym} 2100 320 0 0 {name=l16_3 sig_type=std_logic lab=bnpt}
T {senses the folding node} 2140 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 320 0 0 {name=Mbnp2
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 350 0 0 {name=l17_0 sig_type=std_logic lab=bnpf2}
C {lab_pin.sym} 2580 320 0 1 {name=l17_1 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 2620 290 0 0 {name=l17_2 sig_type=std_logic lab=bnpt}
C {lab_pin.sym} 2620 320 0 0 {name=l17_3 sig_type=std_logic lab=bnpt}
T {0.2 V reference} 2660 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mbnps1
model=sg13_lv_nmos
spiceprefix=X
w=6.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 20 450 0 0 {name=l18_0 sig_type=std_logic lab=bnpf1}
C {lab_pin.sym} -20 480 0 1 {name=l18_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 510 0 0 {name=l18_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l18_3 sig_type=std_logic lab=vss}
T {half unit sink, wider against the narrow-width threshold rise} 60 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=Mbnps2
model=sg13_lv_nmos
spiceprefix=X
w=6.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 540 450 0 0 {name=l19_0 sig_type=std_logic lab=bnpf2}
C {lab_pin.sym} 500 480 0 1 {name=l19_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 510 0 0 {name=l19_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 480 0 0 {name=l19_3 sig_type=std_logic lab=vss}
T {half unit sink, wider against the narrow-width threshold rise} 580 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=Mbnpc1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 450 0 0 {name=l20_0 sig_type=std_logic lab=gatenp}
C {lab_pin.sym} 1020 480 0 1 {name=l20_1 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 510 0 0 {name=l20_2 sig_type=std_logic lab=bnpf1}
C {lab_pin.sym} 1060 480 0 0 {name=l20_3 sig_type=std_logic lab=vss}
T {quarter unit, matches the vbnc diode} 1100 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 480 0 0 {name=Mbnpc2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1580 450 0 0 {name=l21_0 sig_type=std_logic lab=bnpd}
C {lab_pin.sym} 1540 480 0 1 {name=l21_1 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1580 510 0 0 {name=l21_2 sig_type=std_logic lab=bnpf2}
C {lab_pin.sym} 1580 480 0 0 {name=l21_3 sig_type=std_logic lab=vss}
T {quarter unit, matches the vbnc diode} 1620 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 480 0 0 {name=Mbnpm1
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2100 510 0 0 {name=l22_0 sig_type=std_logic lab=gatenp}
C {lab_pin.sym} 2060 480 0 1 {name=l22_1 sig_type=std_logic lab=bnpd}
C {lab_pin.sym} 2100 450 0 0 {name=l22_2 sig_type=std_logic lab=bnpv}
C {lab_pin.sym} 2100 480 0 0 {name=l22_3 sig_type=std_logic lab=vdd}
T {mirror output} 2140 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 480 0 0 {name=Mbnpm2
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2620 510 0 0 {name=l23_0 sig_type=std_logic lab=bnpd}
C {lab_pin.sym} 2580 480 0 1 {name=l23_1 sig_type=std_logic lab=bnpd}
C {lab_pin.sym} 2620 450 0 0 {name=l23_2 sig_type=std_logic lab=bnpv}
C {lab_pin.sym} 2620 480 0 0 {name=l23_3 sig_type=std_logic lab=vdd}
T {mirror diode} 2660 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=Mbnnh
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 670 0 0 {name=l24_0 sig_type=std_logic lab=bnnv}
C {lab_pin.sym} -20 640 0 1 {name=l24_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 610 0 0 {name=l24_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l24_3 sig_type=std_logic lab=vdd}
T {header} 60 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=Mbnnt
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 540 670 0 0 {name=l25_0 sig_type=std_logic lab=bnnt}
C {lab_pin.sym} 500 640 0 1 {name=l25_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 610 0 0 {name=l25_2 sig_type=std_logic lab=bnnv}
C {lab_pin.sym} 540 640 0 0 {name=l25_3 sig_type=std_logic lab=vdd}
T {half unit tail} 580 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=Mbnn1
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 670 0 0 {name=l26_0 sig_type=std_logic lab=bnnf1}
C {lab_pin.sym} 1020 640 0 1 {name=l26_1 sig_type=std_logic lab=sensefoldn}
C {lab_pin.sym} 1060 610 0 0 {name=l26_2 sig_type=std_logic lab=bnnt}
C {lab_pin.sym} 1060 640 0 0 {name=l26_3 sig_type=std_logic lab=bnnt}
T {senses the folding node} 1100 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 640 0 0 {name=Mbnn2
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1580 670 0 0 {name=l27_0 sig_type=std_logic lab=bnnf2}
C {lab_pin.sym} 1540 640 0 1 {name=l27_1 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1580 610 0 0 {name=l27_2 sig_type=std_logic lab=bnnt}
C {lab_pin.sym} 1580 640 0 0 {name=l27_3 sig_type=std_logic lab=bnnt}
T {0.2 V reference} 1620 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 640 0 0 {name=Mbnns1
model=sg13_lv_nmos
spiceprefix=X
w=6.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2100 610 0 0 {name=l28_0 sig_type=std_logic lab=bnnf1}
C {lab_pin.sym} 2060 640 0 1 {name=l28_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2100 670 0 0 {name=l28_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 640 0 0 {name=l28_3 sig_type=std_logic lab=vss}
T {half unit sink, wider against the narrow-width threshold rise} 2140 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 640 0 0 {name=Mbnns2
model=sg13_lv_nmos
spiceprefix=X
w=6.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2620 610 0 0 {name=l29_0 sig_type=std_logic lab=bnnf2}
C {lab_pin.sym} 2580 640 0 1 {name=l29_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 670 0 0 {name=l29_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 640 0 0 {name=l29_3 sig_type=std_logic lab=vss}
T {half unit sink, wider against the narrow-width threshold rise} 2660 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mbnnc1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 770 0 0 {name=l30_0 sig_type=std_logic lab=gatenn}
C {lab_pin.sym} -20 800 0 1 {name=l30_1 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 830 0 0 {name=l30_2 sig_type=std_logic lab=bnnf1}
C {lab_pin.sym} 20 800 0 0 {name=l30_3 sig_type=std_logic lab=vss}
T {quarter unit, matches the vbnc diode} 60 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=Mbnnc2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 770 0 0 {name=l31_0 sig_type=std_logic lab=bnnd}
C {lab_pin.sym} 500 800 0 1 {name=l31_1 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 830 0 0 {name=l31_2 sig_type=std_logic lab=bnnf2}
C {lab_pin.sym} 540 800 0 0 {name=l31_3 sig_type=std_logic lab=vss}
T {quarter unit, matches the vbnc diode} 580 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=Mbnnm1
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 1060 830 0 0 {name=l32_0 sig_type=std_logic lab=gatenn}
C {lab_pin.sym} 1020 800 0 1 {name=l32_1 sig_type=std_logic lab=bnnd}
C {lab_pin.sym} 1060 770 0 0 {name=l32_2 sig_type=std_logic lab=bnnv}
C {lab_pin.sym} 1060 800 0 0 {name=l32_3 sig_type=std_logic lab=vdd}
T {mirror output} 1100 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=Mbnnm2
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 1580 830 0 0 {name=l33_0 sig_type=std_logic lab=bnnd}
C {lab_pin.sym} 1540 800 0 1 {name=l33_1 sig_type=std_logic lab=bnnd}
C {lab_pin.sym} 1580 770 0 0 {name=l33_2 sig_type=std_logic lab=bnnv}
C {lab_pin.sym} 1580 800 0 0 {name=l33_3 sig_type=std_logic lab=vdd}
T {mirror diode} 1620 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 800 0 0 {name=Mbpph
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 830 0 0 {name=l34_0 sig_type=std_logic lab=bppv}
C {lab_pin.sym} 2060 800 0 1 {name=l34_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2100 770 0 0 {name=l34_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 800 0 0 {name=l34_3 sig_type=std_logic lab=vdd}
T {header} 2140 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=Mbpps1
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2620 830 0 0 {name=l35_0 sig_type=std_logic lab=bppf1}
C {lab_pin.sym} 2580 800 0 1 {name=l35_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2620 770 0 0 {name=l35_2 sig_type=std_logic lab=bppv}
C {lab_pin.sym} 2620 800 0 0 {name=l35_3 sig_type=std_logic lab=vdd}
T {half unit source} 2660 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=Mbpps2
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 20 990 0 0 {name=l36_0 sig_type=std_logic lab=bppf2}
C {lab_pin.sym} -20 960 0 1 {name=l36_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 930 0 0 {name=l36_2 sig_type=std_logic lab=bppv}
C {lab_pin.sym} 20 960 0 0 {name=l36_3 sig_type=std_logic lab=vdd}
T {half unit source} 60 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=Mbpp1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 930 0 0 {name=l37_0 sig_type=std_logic lab=bppf1}
C {lab_pin.sym} 500 960 0 1 {name=l37_1 sig_type=std_logic lab=senseloadp}
C {lab_pin.sym} 540 990 0 0 {name=l37_2 sig_type=std_logic lab=bppt}
C {lab_pin.sym} 540 960 0 0 {name=l37_3 sig_type=std_logic lab=vss}
T {senses the load node} 580 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=Mbpp2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 930 0 0 {name=l38_0 sig_type=std_logic lab=bppf2}
C {lab_pin.sym} 1020 960 0 1 {name=l38_1 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1060 990 0 0 {name=l38_2 sig_type=std_logic lab=bppt}
C {lab_pin.sym} 1060 960 0 0 {name=l38_3 sig_type=std_logic lab=vss}
T {vdd - 0.18 V reference} 1100 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 960 0 0 {name=Mbppt
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 1580 930 0 0 {name=l39_0 sig_type=std_logic lab=bppt}
C {lab_pin.sym} 1540 960 0 1 {name=l39_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 990 0 0 {name=l39_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 960 0 0 {name=l39_3 sig_type=std_logic lab=vss}
T {half unit tail} 1620 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 960 0 0 {name=Mbppc1
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 990 0 0 {name=l40_0 sig_type=std_logic lab=gatepp}
C {lab_pin.sym} 2060 960 0 1 {name=l40_1 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2100 930 0 0 {name=l40_2 sig_type=std_logic lab=bppf1}
C {lab_pin.sym} 2100 960 0 0 {name=l40_3 sig_type=std_logic lab=vdd}
T {quarter unit, matches the vbpc diode} 2140 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 960 0 0 {name=Mbppc2
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 990 0 0 {name=l41_0 sig_type=std_logic lab=bppd}
C {lab_pin.sym} 2580 960 0 1 {name=l41_1 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2620 930 0 0 {name=l41_2 sig_type=std_logic lab=bppf2}
C {lab_pin.sym} 2620 960 0 0 {name=l41_3 sig_type=std_logic lab=vdd}
T {quarter unit, matches the vbpc diode} 2660 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=Mbppm1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 20 1090 0 0 {name=l42_0 sig_type=std_logic lab=gatepp}
C {lab_pin.sym} -20 1120 0 1 {name=l42_1 sig_type=std_logic lab=bppd}
C {lab_pin.sym} 20 1150 0 0 {name=l42_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l42_3 sig_type=std_logic lab=vss}
T {mirror output} 60 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=Mbppm2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 540 1090 0 0 {name=l43_0 sig_type=std_logic lab=bppd}
C {lab_pin.sym} 500 1120 0 1 {name=l43_1 sig_type=std_logic lab=bppd}
C {lab_pin.sym} 540 1150 0 0 {name=l43_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1120 0 0 {name=l43_3 sig_type=std_logic lab=vss}
T {mirror diode} 580 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=Mbpnh
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 1150 0 0 {name=l44_0 sig_type=std_logic lab=bpnv}
C {lab_pin.sym} 1020 1120 0 1 {name=l44_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 1090 0 0 {name=l44_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1120 0 0 {name=l44_3 sig_type=std_logic lab=vdd}
T {header} 1100 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1120 0 0 {name=Mbpns1
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 1580 1150 0 0 {name=l45_0 sig_type=std_logic lab=bpnf1}
C {lab_pin.sym} 1540 1120 0 1 {name=l45_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 1090 0 0 {name=l45_2 sig_type=std_logic lab=bpnv}
C {lab_pin.sym} 1580 1120 0 0 {name=l45_3 sig_type=std_logic lab=vdd}
T {half unit source} 1620 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1120 0 0 {name=Mbpns2
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2100 1150 0 0 {name=l46_0 sig_type=std_logic lab=bpnf2}
C {lab_pin.sym} 2060 1120 0 1 {name=l46_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2100 1090 0 0 {name=l46_2 sig_type=std_logic lab=bpnv}
C {lab_pin.sym} 2100 1120 0 0 {name=l46_3 sig_type=std_logic lab=vdd}
T {half unit source} 2140 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1120 0 0 {name=Mbpn1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 1090 0 0 {name=l47_0 sig_type=std_logic lab=bpnf1}
C {lab_pin.sym} 2580 1120 0 1 {name=l47_1 sig_type=std_logic lab=senseloadn}
C {lab_pin.sym} 2620 1150 0 0 {name=l47_2 sig_type=std_logic lab=bpnt}
C {lab_pin.sym} 2620 1120 0 0 {name=l47_3 sig_type=std_logic lab=vss}
T {senses the load node} 2660 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=Mbpn2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 1250 0 0 {name=l48_0 sig_type=std_logic lab=bpnf2}
C {lab_pin.sym} -20 1280 0 1 {name=l48_1 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 20 1310 0 0 {name=l48_2 sig_type=std_logic lab=bpnt}
C {lab_pin.sym} 20 1280 0 0 {name=l48_3 sig_type=std_logic lab=vss}
T {vdd - 0.18 V reference} 60 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=Mbpnt
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 540 1250 0 0 {name=l49_0 sig_type=std_logic lab=bpnt}
C {lab_pin.sym} 500 1280 0 1 {name=l49_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 1310 0 0 {name=l49_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1280 0 0 {name=l49_3 sig_type=std_logic lab=vss}
T {half unit tail} 580 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=Mbpnc1
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 1310 0 0 {name=l50_0 sig_type=std_logic lab=gatepn}
C {lab_pin.sym} 1020 1280 0 1 {name=l50_1 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 1250 0 0 {name=l50_2 sig_type=std_logic lab=bpnf1}
C {lab_pin.sym} 1060 1280 0 0 {name=l50_3 sig_type=std_logic lab=vdd}
T {quarter unit, matches the vbpc diode} 1100 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1280 0 0 {name=Mbpnc2
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1580 1310 0 0 {name=l51_0 sig_type=std_logic lab=bpnd}
C {lab_pin.sym} 1540 1280 0 1 {name=l51_1 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 1250 0 0 {name=l51_2 sig_type=std_logic lab=bpnf2}
C {lab_pin.sym} 1580 1280 0 0 {name=l51_3 sig_type=std_logic lab=vdd}
T {quarter unit, matches the vbpc diode} 1620 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1280 0 0 {name=Mbpnm1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2100 1250 0 0 {name=l52_0 sig_type=std_logic lab=gatepn}
C {lab_pin.sym} 2060 1280 0 1 {name=l52_1 sig_type=std_logic lab=bpnd}
C {lab_pin.sym} 2100 1310 0 0 {name=l52_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1280 0 0 {name=l52_3 sig_type=std_logic lab=vss}
T {mirror output} 2140 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1280 0 0 {name=Mbpnm2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2620 1250 0 0 {name=l53_0 sig_type=std_logic lab=bpnd}
C {lab_pin.sym} 2580 1280 0 1 {name=l53_1 sig_type=std_logic lab=bpnd}
C {lab_pin.sym} 2620 1310 0 0 {name=l53_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1280 0 0 {name=l53_3 sig_type=std_logic lab=vss}
T {mirror diode} 2660 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=Cbnp
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l54_0 sig_type=std_logic lab=gatenp}
C {lab_pin.sym} 0 1470 0 0 {name=l54_1 sig_type=std_logic lab=vss}
T {booster unity gain between the closed-loop bandwidth and the folding pole} 60 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 1440 0 0 {name=Cbnn
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 520 1410 0 0 {name=l55_0 sig_type=std_logic lab=gatenn}
C {lab_pin.sym} 520 1470 0 0 {name=l55_1 sig_type=std_logic lab=vss}
T {booster unity gain between the closed-loop bandwidth and the folding pole} 580 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 1440 0 0 {name=Cbpp
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 1040 1410 0 0 {name=l56_0 sig_type=std_logic lab=gatepp}
C {lab_pin.sym} 1040 1470 0 0 {name=l56_1 sig_type=std_logic lab=vdd}
T {booster unity gain between the closed-loop bandwidth and the folding pole} 1100 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 1440 0 0 {name=Cbpn
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {lab_pin.sym} 1560 1410 0 0 {name=l57_0 sig_type=std_logic lab=gatepn}
C {lab_pin.sym} 1560 1470 0 0 {name=l57_1 sig_type=std_logic lab=vdd}
T {booster unity gain between the closed-loop bandwidth and the folding pole} 1620 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1440 0 0 {name=Mresn
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 1410 0 0 {name=l58_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2060 1440 0 1 {name=l58_1 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2100 1470 0 0 {name=l58_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 1440 0 0 {name=l58_3 sig_type=std_logic lab=vss}
T {0.5 um has the lowest mid-rail threshold} 2140 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1440 0 0 {name=Mresp
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 1470 0 0 {name=l59_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2580 1440 0 1 {name=l59_1 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2620 1410 0 0 {name=l59_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 1440 0 0 {name=l59_3 sig_type=std_logic lab=vdd}
T {about 3 kOhm with the NMOS at ss_cold} 2660 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mpdop
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 1570 0 0 {name=l60_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1600 0 1 {name=l60_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1630 0 0 {name=l60_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1600 0 0 {name=l60_3 sig_type=std_logic lab=vss}
T {output to vcm} 60 1640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=Mpdopb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 1630 0 0 {name=l61_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 1600 0 1 {name=l61_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 540 1570 0 0 {name=l61_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 1600 0 0 {name=l61_3 sig_type=std_logic lab=vdd}
T {output to vcm} 580 1640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=Mpdon
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l62_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 1600 0 1 {name=l62_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 1630 0 0 {name=l62_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 1600 0 0 {name=l62_3 sig_type=std_logic lab=vss}
T {output to vcm} 1100 1640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1600 0 0 {name=Mpdonb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1580 1630 0 0 {name=l63_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1540 1600 0 1 {name=l63_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1580 1570 0 0 {name=l63_2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 1600 0 0 {name=l63_3 sig_type=std_logic lab=vdd}
T {output to vcm} 1620 1640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1600 0 0 {name=Mpdgnp
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 1570 0 0 {name=l64_0 sig_type=std_logic lab=gatenp}
C {lab_pin.sym} 2060 1600 0 1 {name=l64_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2100 1630 0 0 {name=l64_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1600 0 0 {name=l64_3 sig_type=std_logic lab=vss}
T {cascode off} 2140 1640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=Mpdgnn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 1570 0 0 {name=l65_0 sig_type=std_logic lab=gatenn}
C {lab_pin.sym} 2580 1600 0 1 {name=l65_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2620 1630 0 0 {name=l65_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1600 0 0 {name=l65_3 sig_type=std_logic lab=vss}
T {cascode off} 2660 1640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=Mpdgpp
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 1790 0 0 {name=l66_0 sig_type=std_logic lab=gatepp}
C {lab_pin.sym} -20 1760 0 1 {name=l66_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 1730 0 0 {name=l66_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l66_3 sig_type=std_logic lab=vdd}
T {cascode off} 60 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=Mpdgpn
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 1790 0 0 {name=l67_0 sig_type=std_logic lab=gatepn}
C {lab_pin.sym} 500 1760 0 1 {name=l67_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 540 1730 0 0 {name=l67_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1760 0 0 {name=l67_3 sig_type=std_logic lab=vdd}
T {cascode off} 580 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 1760 0 0 {name=Ccwoutp
value=6f
m=1}
C {lab_pin.sym} 1040 1730 0 0 {name=l68_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 1790 0 0 {name=l68_1 sig_type=std_logic lab=vss}
T {wire load} 1100 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 1760 0 0 {name=Ccwoutn
value=6f
m=1}
C {lab_pin.sym} 1560 1730 0 0 {name=l69_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 1790 0 0 {name=l69_1 sig_type=std_logic lab=vss}
T {wire load} 1620 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 1760 0 0 {name=Ccwsump
value=3f
m=1}
C {lab_pin.sym} 2080 1730 0 0 {name=l70_0 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2080 1790 0 0 {name=l70_1 sig_type=std_logic lab=vss}
T {wire load} 2140 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 1760 0 0 {name=Ccwsumn
value=3f
m=1}
C {lab_pin.sym} 2600 1730 0 0 {name=l71_0 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2600 1790 0 0 {name=l71_1 sig_type=std_logic lab=vss}
T {wire load} 2660 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1920 0 0 {name=Ccwfoldp
value=4f
m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l72_0 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 0 1950 0 0 {name=l72_1 sig_type=std_logic lab=vss}
T {wire load} 60 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 1920 0 0 {name=Ccwfoldn
value=4f
m=1}
C {lab_pin.sym} 520 1890 0 0 {name=l73_0 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 520 1950 0 0 {name=l73_1 sig_type=std_logic lab=vss}
T {wire load} 580 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 1920 0 0 {name=Ccwloadp
value=3f
m=1}
C {lab_pin.sym} 1040 1890 0 0 {name=l74_0 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 1040 1950 0 0 {name=l74_1 sig_type=std_logic lab=vss}
T {wire load} 1100 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 1920 0 0 {name=Ccwloadn
value=3f
m=1}
C {lab_pin.sym} 1560 1890 0 0 {name=l75_0 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 1560 1950 0 0 {name=l75_1 sig_type=std_logic lab=vss}
T {wire load} 1620 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 1920 0 0 {name=Ccwtail
value=3f
m=1}
C {lab_pin.sym} 2080 1890 0 0 {name=l76_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 1950 0 0 {name=l76_1 sig_type=std_logic lab=vss}
T {wire load} 2140 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 1920 0 0 {name=Ccwgatenp
value=3f
m=1}
C {lab_pin.sym} 2600 1890 0 0 {name=l77_0 sig_type=std_logic lab=gatenp}
C {lab_pin.sym} 2600 1950 0 0 {name=l77_1 sig_type=std_logic lab=vss}
T {wire load} 2660 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 2080 0 0 {name=Ccwgatenn
value=3f
m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l78_0 sig_type=std_logic lab=gatenn}
C {lab_pin.sym} 0 2110 0 0 {name=l78_1 sig_type=std_logic lab=vss}
T {wire load} 60 2120 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 2080 0 0 {name=Ccwgatepp
value=3f
m=1}
C {lab_pin.sym} 520 2050 0 0 {name=l79_0 sig_type=std_logic lab=gatepp}
C {lab_pin.sym} 520 2110 0 0 {name=l79_1 sig_type=std_logic lab=vss}
T {wire load} 580 2120 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 2080 0 0 {name=Ccwgatepn
value=3f
m=1}
C {lab_pin.sym} 1040 2050 0 0 {name=l80_0 sig_type=std_logic lab=gatepn}
C {lab_pin.sym} 1040 2110 0 0 {name=l80_1 sig_type=std_logic lab=vss}
T {wire load} 1100 2120 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 2080 0 0 {name=Ccwcmc
value=4f
m=1}
C {lab_pin.sym} 1560 2050 0 0 {name=l81_0 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1560 2110 0 0 {name=l81_1 sig_type=std_logic lab=vss}
T {wire load} 1620 2120 0 0 0.2 0.2 {layer=8}
