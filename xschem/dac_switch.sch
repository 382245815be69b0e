v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=plate}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vrefm}
C {iopin.sym} -400 120 0 0 {name=p3 lab=q}
C {iopin.sym} -400 160 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 200 0 0 {name=p5 lab=phi2}
C {iopin.sym} -400 240 0 0 {name=p6 lab=phi2b}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mnqbp
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 30 0 0 {name=l0_0 sig_type=std_logic lab=nqb}
C {lab_pin.sym} -20 0 0 1 {name=l0_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l0_3 sig_type=std_logic lab=vdd}
T {one gate load} 60 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mnqbn
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l1_0 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 30 0 0 {name=l1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
T {one gate load} 580 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mpa
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 30 0 0 {name=l2_0 sig_type=std_logic lab=enpb}
C {lab_pin.sym} 1020 0 0 1 {name=l2_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 -30 0 0 {name=l2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l2_3 sig_type=std_logic lab=vdd}
T {NAND3 pull-up} 1100 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=Mpb
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 30 0 0 {name=l3_0 sig_type=std_logic lab=enpb}
C {lab_pin.sym} 1540 0 0 1 {name=l3_1 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 -30 0 0 {name=l3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l3_3 sig_type=std_logic lab=vdd}
T {NAND3 pull-up} 1620 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=Mpc
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 30 0 0 {name=l4_0 sig_type=std_logic lab=enpb}
C {lab_pin.sym} 2060 0 0 1 {name=l4_1 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 2100 -30 0 0 {name=l4_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l4_3 sig_type=std_logic lab=vdd}
T {NAND3 pull-up} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=Mna
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_0 sig_type=std_logic lab=enpb}
C {lab_pin.sym} 2580 0 0 1 {name=l5_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2620 30 0 0 {name=l5_2 sig_type=std_logic lab=enp1}
C {lab_pin.sym} 2620 0 0 0 {name=l5_3 sig_type=std_logic lab=vss}
T {three-stack pull-down into the PMOS switch gate} 2660 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mnb
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 130 0 0 {name=l6_0 sig_type=std_logic lab=enp1}
C {lab_pin.sym} -20 160 0 1 {name=l6_1 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 190 0 0 {name=l6_2 sig_type=std_logic lab=enp2}
C {lab_pin.sym} 20 160 0 0 {name=l6_3 sig_type=std_logic lab=vss}
T {three-stack pull-down into the PMOS switch gate} 60 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=Mnc
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 130 0 0 {name=l7_0 sig_type=std_logic lab=enp2}
C {lab_pin.sym} 500 160 0 1 {name=l7_1 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 540 190 0 0 {name=l7_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l7_3 sig_type=std_logic lab=vss}
T {three-stack pull-down into the PMOS switch gate} 580 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=Mqa
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 190 0 0 {name=l8_0 sig_type=std_logic lab=enm1}
C {lab_pin.sym} 1020 160 0 1 {name=l8_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1060 130 0 0 {name=l8_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 160 0 0 {name=l8_3 sig_type=std_logic lab=vdd}
T {three-stack pull-up into the NMOS switch gate} 1100 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=Mqb
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 190 0 0 {name=l9_0 sig_type=std_logic lab=enm2}
C {lab_pin.sym} 1540 160 0 1 {name=l9_1 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 130 0 0 {name=l9_2 sig_type=std_logic lab=enm1}
C {lab_pin.sym} 1580 160 0 0 {name=l9_3 sig_type=std_logic lab=vdd}
T {three-stack pull-up into the NMOS switch gate} 1620 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 160 0 0 {name=Mqc
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 190 0 0 {name=l10_0 sig_type=std_logic lab=enm}
C {lab_pin.sym} 2060 160 0 1 {name=l10_1 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 2100 130 0 0 {name=l10_2 sig_type=std_logic lab=enm2}
C {lab_pin.sym} 2100 160 0 0 {name=l10_3 sig_type=std_logic lab=vdd}
T {three-stack pull-up into the NMOS switch gate} 2140 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=Mma
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 130 0 0 {name=l11_0 sig_type=std_logic lab=enm}
C {lab_pin.sym} 2580 160 0 1 {name=l11_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2620 190 0 0 {name=l11_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 160 0 0 {name=l11_3 sig_type=std_logic lab=vss}
T {NOR3 pull-down} 2660 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mmb
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 290 0 0 {name=l12_0 sig_type=std_logic lab=enm}
C {lab_pin.sym} -20 320 0 1 {name=l12_1 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 350 0 0 {name=l12_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12_3 sig_type=std_logic lab=vss}
T {NOR3 pull-down} 60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=Mmc
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 290 0 0 {name=l13_0 sig_type=std_logic lab=enm}
C {lab_pin.sym} 500 320 0 1 {name=l13_1 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 540 350 0 0 {name=l13_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l13_3 sig_type=std_logic lab=vss}
T {NOR3 pull-down} 580 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=Mrefp
model=sg13_lv_pmos
spiceprefix=X
w=6u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 1060 350 0 0 {name=l14_0 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1020 320 0 1 {name=l14_1 sig_type=std_logic lab=enpb}
C {lab_pin.sym} 1060 290 0 0 {name=l14_2 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1060 320 0 0 {name=l14_3 sig_type=std_logic lab=vdd}
T {about 1.4 kOhm at 0.75 V, ss_cold} 1100 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 320 0 0 {name=Mrefm
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 1580 290 0 0 {name=l15_0 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1540 320 0 1 {name=l15_1 sig_type=std_logic lab=enm}
C {lab_pin.sym} 1580 350 0 0 {name=l15_2 sig_type=std_logic lab=vrefm}
C {lab_pin.sym} 1580 320 0 0 {name=l15_3 sig_type=std_logic lab=vss}
T {about 1.0 kOhm at 0.35 V, ss_cold} 1620 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 320 0 0 {name=Ccw_plate
value=4f
m=1}
C {lab_pin.sym} 2080 290 0 0 {name=l16_0 sig_type=std_logic lab=plate}
C {lab_pin.sym} 2080 350 0 0 {name=l16_1 sig_type=std_logic lab=vss}
T {wire load} 2140 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 320 0 0 {name=Ccw_enpb
value=3f
m=1}
C {lab_pin.sym} 2600 290 0 0 {name=l17_0 sig_type=std_logic lab=enpb}
C {lab_pin.sym} 2600 350 0 0 {name=l17_1 sig_type=std_logic lab=vss}
T {wire load} 2660 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 480 0 0 {name=Ccw_enm
value=3f
m=1}
C {lab_pin.sym} 0 450 0 0 {name=l18_0 sig_type=std_logic lab=enm}
C {lab_pin.sym} 0 510 0 0 {name=l18_1 sig_type=std_logic lab=vss}
T {wire load} 60 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 480 0 0 {name=Ccw_nqb
value=3f
m=1}
C {lab_pin.sym} 520 450 0 0 {name=l19_0 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 520 510 0 0 {name=l19_1 sig_type=std_logic lab=vss}
T {wire load} 580 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 480 0 0 {name=Ccw_enp1
value=1f
m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l20_0 sig_type=std_logic lab=enp1}
C {lab_pin.sym} 1040 510 0 0 {name=l20_1 sig_type=std_logic lab=vss}
T {stack net} 1100 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 480 0 0 {name=Ccw_enp2
value=1f
m=1}
C {lab_pin.sym} 1560 450 0 0 {name=l21_0 sig_type=std_logic lab=enp2}
C {lab_pin.sym} 1560 510 0 0 {name=l21_1 sig_type=std_logic lab=vss}
T {stack net} 1620 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 480 0 0 {name=Ccw_enm1
value=1f
m=1}
C {lab_pin.sym} 2080 450 0 0 {name=l22_0 sig_type=std_logic lab=enm1}
C {lab_pin.sym} 2080 510 0 0 {name=l22_1 sig_type=std_logic lab=vss}
T {stack net} 2140 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 480 0 0 {name=Ccw_enm2
value=1f
m=1}
C {lab_pin.sym} 2600 450 0 0 {name=l23_0 sig_type=std_logic lab=enm2}
C {lab_pin.sym} 2600 510 0 0 {name=l23_1 sig_type=std_logic lab=vss}
T {stack net} 2660 520 0 0 0.2 0.2 {layer=8}
