v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=cap}
C {iopin.sym} -400 40 0 0 {name=p1 lab=out}
C {iopin.sym} -400 80 0 0 {name=p2 lab=top}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vx}
C {iopin.sym} -400 160 0 0 {name=p4 lab=phi2}
C {iopin.sym} -400 200 0 0 {name=p5 lab=phi2b}
C {iopin.sym} -400 240 0 0 {name=p6 lab=phi1a}
C {iopin.sym} -400 280 0 0 {name=p7 lab=phi1ab}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cboot
model=cap_cmim
spiceprefix=X
w=16u
l=16u
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0_0 sig_type=std_logic lab=btop}
C {lab_pin.sym} 0 30 0 0 {name=l0_1 sig_type=std_logic lab=bbot}
T {384 fF against about 40 fF on the gate keeps Vgs near 0.9 vdd} 60 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mchgn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l1_0 sig_type=std_logic lab=bbot}
C {lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=phi2b}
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
C {lab_pin.sym} 1060 30 0 0 {name=l2_0 sig_type=std_logic lab=btop}
C {lab_pin.sym} 1020 0 0 1 {name=l2_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 -30 0 0 {name=l2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l2_3 sig_type=std_logic lab=btop}
T {recharges 384 fF within a few ns} 1100 40 0 0 0.2 0.2 {layer=8}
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
C {lab_pin.sym} 2060 0 0 1 {name=l4_1 sig_type=std_logic lab=phi2b}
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
C {lab_pin.sym} 2580 0 0 1 {name=l5_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
T {holds the gate PMOS off while phi2 is low} 2660 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mxon
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 130 0 0 {name=l6_0 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 160 0 1 {name=l6_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 190 0 0 {name=l6_2 sig_type=std_logic lab=bbot}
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
C {lab_pin.sym} 540 190 0 0 {name=l7_2 sig_type=std_logic lab=bbot}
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
C {lab_pin.sym} 1060 130 0 0 {name=l8_2 sig_type=std_logic lab=btop}
C {lab_pin.sym} 1060 160 0 0 {name=l8_3 sig_type=std_logic lab=btop}
T {top plate onto the gate} 1100 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=Min
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 130 0 0 {name=l9_0 sig_type=std_logic lab=bbot}
C {lab_pin.sym} 1540 160 0 1 {name=l9_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1580 190 0 0 {name=l9_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 160 0 0 {name=l9_3 sig_type=std_logic lab=vss}
T {bottom plate to the output, the bootstrap reference} 1620 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=Mflip
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=0.13u
ng=8
m=1}
C {lab_pin.sym} 2100 130 0 0 {name=l10_0 sig_type=std_logic lab=cap}
C {lab_pin.sym} 2060 160 0 1 {name=l10_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2100 190 0 0 {name=l10_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 160 0 0 {name=l10_3 sig_type=std_logic lab=vss}
T {91 Ohm at 0.75 V, ss_cold, 46 ps into 500 fF} 2140 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=Mtop
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 2620 130 0 0 {name=l11_0 sig_type=std_logic lab=top}
C {lab_pin.sym} 2580 160 0 1 {name=l11_1 sig_type=std_logic lab=phi1a}
C {lab_pin.sym} 2620 190 0 0 {name=l11_2 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2620 160 0 0 {name=l11_3 sig_type=std_logic lab=vss}
T {about 0.7 kOhm at 0.3 V, ss_cold, 1.6 ns into 2.3 pF} 2660 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mdummy
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 290 0 0 {name=l12_0 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 320 0 1 {name=l12_1 sig_type=std_logic lab=phi1ab}
C {lab_pin.sym} 20 350 0 0 {name=l12_2 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 320 0 0 {name=l12_3 sig_type=std_logic lab=vss}
T {half of the top-plate switch, cancels its channel charge} 60 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 320 0 0 {name=Ccw_gate
value=4f
m=1}
C {lab_pin.sym} 520 290 0 0 {name=l13_0 sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 350 0 0 {name=l13_1 sig_type=std_logic lab=vss}
T {wire load} 580 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 320 0 0 {name=Ccw_out
value=8f
m=1}
C {lab_pin.sym} 1040 290 0 0 {name=l14_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 350 0 0 {name=l14_1 sig_type=std_logic lab=vss}
T {wire load, output route} 1100 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 320 0 0 {name=Ccw_cap
value=6f
m=1}
C {lab_pin.sym} 1560 290 0 0 {name=l15_0 sig_type=std_logic lab=cap}
C {lab_pin.sym} 1560 350 0 0 {name=l15_1 sig_type=std_logic lab=vss}
T {wire load, joined feedback plates} 1620 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 320 0 0 {name=Ccw_top
value=8f
m=1}
C {lab_pin.sym} 2080 290 0 0 {name=l16_0 sig_type=std_logic lab=top}
C {lab_pin.sym} 2080 350 0 0 {name=l16_1 sig_type=std_logic lab=vss}
T {wire load, summing node route} 2140 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 320 0 0 {name=Ccw_vx
value=6f
m=1}
C {lab_pin.sym} 2600 290 0 0 {name=l17_0 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2600 350 0 0 {name=l17_1 sig_type=std_logic lab=vss}
T {wire load} 2660 360 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 480 0 0 {name=Ccw_btop
value=3f
m=1}
C {lab_pin.sym} 0 450 0 0 {name=l18_0 sig_type=std_logic lab=btop}
C {lab_pin.sym} 0 510 0 0 {name=l18_1 sig_type=std_logic lab=vss}
T {wire load} 60 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 480 0 0 {name=Ccw_bbot
value=3f
m=1}
C {lab_pin.sym} 520 450 0 0 {name=l19_0 sig_type=std_logic lab=bbot}
C {lab_pin.sym} 520 510 0 0 {name=l19_1 sig_type=std_logic lab=vss}
T {wire load} 580 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 480 0 0 {name=Ccw_x
value=3f
m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l20_0 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 510 0 0 {name=l20_1 sig_type=std_logic lab=vss}
T {wire load} 1100 520 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 480 0 0 {name=Ccw_goff
value=1f
m=1}
C {lab_pin.sym} 1560 450 0 0 {name=l21_0 sig_type=std_logic lab=goff}
C {lab_pin.sym} 1560 510 0 0 {name=l21_1 sig_type=std_logic lab=vss}
T {internal net} 1620 520 0 0 0.2 0.2 {layer=8}
