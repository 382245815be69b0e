v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=ibias}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vbp}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vbnc}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vbpc}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vlo}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vhi}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vcmref}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vx}
C {iopin.sym} -400 320 0 0 {name=p8 lab=pd}
C {iopin.sym} -400 360 0 0 {name=p9 lab=pdb}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Min
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l0_1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l0_3 sig_type=std_logic lab=vss}
T {unit NMOS, 9.35 uA} 60 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mdump
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l1_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 30 0 0 {name=l1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
T {takes the input current in power-down} 580 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mhref
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 30 0 0 {name=l2_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1020 0 0 1 {name=l2_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 -30 0 0 {name=l2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l2_3 sig_type=std_logic lab=vdd}
T {same density as the OTA headers} 1100 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=Mpref
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {lab_pin.sym} 1580 30 0 0 {name=l3_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1540 0 0 1 {name=l3_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 -30 0 0 {name=l3_2 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1580 0 0 0 {name=l3_3 sig_type=std_logic lab=vdd}
T {unit PMOS} 1620 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=Mcref
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l4_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2060 0 0 1 {name=l4_1 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2100 30 0 0 {name=l4_2 sig_type=std_logic lab=vrefc}
C {lab_pin.sym} 2100 0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
T {cascode, keeps the mirror at the diode's drain voltage} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=Mnref
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_0 sig_type=std_logic lab=vrefc}
C {lab_pin.sym} 2580 0 0 1 {name=l5_1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2620 30 0 0 {name=l5_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l5_3 sig_type=std_logic lab=vss}
T {unit NMOS} 2660 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=Mhlo
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 190 0 0 {name=l6_0 sig_type=std_logic lab=vlosup}
C {lab_pin.sym} -20 160 0 1 {name=l6_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 130 0 0 {name=l6_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l6_3 sig_type=std_logic lab=vdd}
T {header} 60 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=Mplo
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {lab_pin.sym} 540 190 0 0 {name=l7_0 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 500 160 0 1 {name=l7_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 130 0 0 {name=l7_2 sig_type=std_logic lab=vlosup}
C {lab_pin.sym} 540 160 0 0 {name=l7_3 sig_type=std_logic lab=vdd}
T {unit PMOS} 580 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=Mnlo
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 130 0 0 {name=l8_0 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 160 0 1 {name=l8_1 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 190 0 0 {name=l8_2 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1060 160 0 0 {name=l8_3 sig_type=std_logic lab=vss}
T {four times the booster cascode} 1100 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1560 160 0 0 {name=Rlo
model=rppd
spiceprefix=X
w=2u
l=164u
b=0
m=1
body=vss}
C {lab_pin.sym} 1560 130 0 0 {name=l9_0 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1560 190 0 0 {name=l9_1 sig_type=std_logic lab=vss}
T {0.2 V at 9.35 uA} 1620 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 160 0 0 {name=Mhhi
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 190 0 0 {name=l10_0 sig_type=std_logic lab=vhisup}
C {lab_pin.sym} 2060 160 0 1 {name=l10_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2100 130 0 0 {name=l10_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 160 0 0 {name=l10_3 sig_type=std_logic lab=vdd}
T {header} 2140 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2600 160 0 0 {name=Rhi
model=rppd
spiceprefix=X
w=2u
l=148u
b=0
m=1
body=vss}
C {lab_pin.sym} 2600 130 0 0 {name=l11_0 sig_type=std_logic lab=vhisup}
C {lab_pin.sym} 2600 190 0 0 {name=l11_1 sig_type=std_logic lab=vhi}
T {0.18 V at 9.35 uA} 2660 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mphi
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 350 0 0 {name=l12_0 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 320 0 1 {name=l12_1 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 290 0 0 {name=l12_2 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 20 320 0 0 {name=l12_3 sig_type=std_logic lab=vdd}
T {four times the booster cascode} 60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=Mchi
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 290 0 0 {name=l13_0 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 500 320 0 1 {name=l13_1 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 350 0 0 {name=l13_2 sig_type=std_logic lab=vhic}
C {lab_pin.sym} 540 320 0 0 {name=l13_3 sig_type=std_logic lab=vss}
T {cascode, keeps the mirror at the diode's drain voltage} 580 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=Mnhi
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {lab_pin.sym} 1060 290 0 0 {name=l14_0 sig_type=std_logic lab=vhic}
C {lab_pin.sym} 1020 320 0 1 {name=l14_1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 350 0 0 {name=l14_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=l14_3 sig_type=std_logic lab=vss}
T {unit NMOS} 1100 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=Mhrep
model=sg13_lv_pmos
spiceprefix=X
w=11.25u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 350 0 0 {name=l15_0 sig_type=std_logic lab=vrepsup}
C {lab_pin.sym} 1540 320 0 1 {name=l15_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 290 0 0 {name=l15_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 320 0 0 {name=l15_3 sig_type=std_logic lab=vdd}
T {same density as the OTA headers} 1620 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 320 0 0 {name=Mprep
model=sg13_lv_pmos
spiceprefix=X
w=11.25u
l=1u
ng=1
m=1}
C {lab_pin.sym} 2100 350 0 0 {name=l16_0 sig_type=std_logic lab=vrepp}
C {lab_pin.sym} 2060 320 0 1 {name=l16_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2100 290 0 0 {name=l16_2 sig_type=std_logic lab=vrepsup}
C {lab_pin.sym} 2100 320 0 0 {name=l16_3 sig_type=std_logic lab=vdd}
T {9/8 unit, half the tail plus one load} 2140 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 320 0 0 {name=Mcrep
model=sg13_lv_pmos
spiceprefix=X
w=11.25u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 350 0 0 {name=l17_0 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2580 320 0 1 {name=l17_1 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2620 290 0 0 {name=l17_2 sig_type=std_logic lab=vrepp}
C {lab_pin.sym} 2620 320 0 0 {name=l17_3 sig_type=std_logic lab=vdd}
T {holds the replica at the load's drain voltage} 2660 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mnrep
model=sg13_lv_nmos
spiceprefix=X
w=9.95u
l=2u
ng=1
m=1}
C {lab_pin.sym} 20 450 0 0 {name=l18_0 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} -20 480 0 1 {name=l18_1 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 20 510 0 0 {name=l18_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l18_3 sig_type=std_logic lab=vss}
T {an eighth of one folding sink, narrowed for its higher drain voltage} 60 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=Mhvx
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 510 0 0 {name=l19_0 sig_type=std_logic lab=vxsup}
C {lab_pin.sym} 500 480 0 1 {name=l19_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 450 0 0 {name=l19_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l19_3 sig_type=std_logic lab=vdd}
T {header} 580 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=Mpvx
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {lab_pin.sym} 1060 510 0 0 {name=l20_0 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1020 480 0 1 {name=l20_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 450 0 0 {name=l20_2 sig_type=std_logic lab=vxsup}
C {lab_pin.sym} 1060 480 0 0 {name=l20_3 sig_type=std_logic lab=vdd}
T {unit PMOS} 1100 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1560 480 0 0 {name=Rvx
model=rppd
spiceprefix=X
w=2u
l=246u
b=0
m=1
body=vss}
C {lab_pin.sym} 1560 450 0 0 {name=l21_0 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1560 510 0 0 {name=l21_1 sig_type=std_logic lab=vss}
T {0.3 V at 9.35 uA} 1620 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 480 0 0 {name=Cvx
model=cap_cmim
spiceprefix=X
w=36u
l=36u
m=1}
C {lab_pin.sym} 2080 450 0 0 {name=l22_0 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2080 510 0 0 {name=l22_1 sig_type=std_logic lab=vss}
T {2 pF, holds vx against top-plate charge} 2140 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 480 0 0 {name=Msuh
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 510 0 0 {name=l23_0 sig_type=std_logic lab=suph}
C {lab_pin.sym} 2580 480 0 1 {name=l23_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2620 450 0 0 {name=l23_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 480 0 0 {name=l23_3 sig_type=std_logic lab=vdd}
T {header} 2660 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=Msup
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=10u
ng=1
m=1}
C {lab_pin.sym} 20 670 0 0 {name=l24_0 sig_type=std_logic lab=sun}
C {lab_pin.sym} -20 640 0 1 {name=l24_1 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 610 0 0 {name=l24_2 sig_type=std_logic lab=suph}
C {lab_pin.sym} 20 640 0 0 {name=l24_3 sig_type=std_logic lab=vdd}
T {weak, loses to the detector once vbnc is up} 60 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=Msdn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 610 0 0 {name=l25_0 sig_type=std_logic lab=sun}
C {lab_pin.sym} 500 640 0 1 {name=l25_1 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 670 0 0 {name=l25_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l25_3 sig_type=std_logic lab=vss}
T {vbnc detector} 580 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=Msupd
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 610 0 0 {name=l26_0 sig_type=std_logic lab=sun}
C {lab_pin.sym} 1020 640 0 1 {name=l26_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 670 0 0 {name=l26_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 640 0 0 {name=l26_3 sig_type=std_logic lab=vss}
T {no pull in power-down} 1100 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=Msu
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1}
C {lab_pin.sym} 1580 610 0 0 {name=l27_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1540 640 0 1 {name=l27_1 sig_type=std_logic lab=sun}
C {lab_pin.sym} 1580 670 0 0 {name=l27_2 sig_type=std_logic lab=suf}
C {lab_pin.sym} 1580 640 0 0 {name=l27_3 sig_type=std_logic lab=vss}
T {start-up pull on the PMOS reference} 1620 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 640 0 0 {name=Msuf
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 610 0 0 {name=l28_0 sig_type=std_logic lab=suf}
C {lab_pin.sym} 2060 640 0 1 {name=l28_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2100 670 0 0 {name=l28_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 640 0 0 {name=l28_3 sig_type=std_logic lab=vss}
T {footer} 2140 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 640 0 0 {name=Mpdbp
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 670 0 0 {name=l29_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2580 640 0 1 {name=l29_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2620 610 0 0 {name=l29_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 640 0 0 {name=l29_3 sig_type=std_logic lab=vdd}
T {PMOS mirrors off} 2660 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mpdbpc
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 830 0 0 {name=l30_0 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 800 0 1 {name=l30_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 770 0 0 {name=l30_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l30_3 sig_type=std_logic lab=vdd}
T {PMOS cascodes off} 60 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=Mpdbnc
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 770 0 0 {name=l31_0 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 500 800 0 1 {name=l31_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 830 0 0 {name=l31_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l31_3 sig_type=std_logic lab=vss}
T {NMOS cascodes off} 580 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=Mpdcm
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 770 0 0 {name=l32_0 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1020 800 0 1 {name=l32_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 830 0 0 {name=l32_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l32_3 sig_type=std_logic lab=vss}
T {common-mode sinks off} 1100 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 800 0 0 {name=Ccwvbp
value=8f
m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l33_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1560 830 0 0 {name=l33_1 sig_type=std_logic lab=vss}
T {wire load, long route to the OTA} 1620 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 800 0 0 {name=Ccwibias
value=8f
m=1}
C {lab_pin.sym} 2080 770 0 0 {name=l34_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2080 830 0 0 {name=l34_1 sig_type=std_logic lab=vss}
T {wire load, long route to the OTA} 2140 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 800 0 0 {name=Ccwvbnc
value=4f
m=1}
C {lab_pin.sym} 2600 770 0 0 {name=l35_0 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2600 830 0 0 {name=l35_1 sig_type=std_logic lab=vss}
T {wire load} 2660 840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 960 0 0 {name=Ccwvbpc
value=4f
m=1}
C {lab_pin.sym} 0 930 0 0 {name=l36_0 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 0 990 0 0 {name=l36_1 sig_type=std_logic lab=vss}
T {wire load} 60 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 960 0 0 {name=Ccwvlo
value=4f
m=1}
C {lab_pin.sym} 520 930 0 0 {name=l37_0 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 520 990 0 0 {name=l37_1 sig_type=std_logic lab=vss}
T {wire load} 580 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 960 0 0 {name=Ccwvhi
value=4f
m=1}
C {lab_pin.sym} 1040 930 0 0 {name=l38_0 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1040 990 0 0 {name=l38_1 sig_type=std_logic lab=vss}
T {wire load} 1100 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 960 0 0 {name=Ccwvcmref
value=4f
m=1}
C {lab_pin.sym} 1560 930 0 0 {name=l39_0 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1560 990 0 0 {name=l39_1 sig_type=std_logic lab=vss}
T {wire load} 1620 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 960 0 0 {name=Ccwvx
value=6f
m=1}
C {lab_pin.sym} 2080 930 0 0 {name=l40_0 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2080 990 0 0 {name=l40_1 sig_type=std_logic lab=vss}
T {wire load} 2140 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 960 0 0 {name=Ccwsun
value=2f
m=1}
C {lab_pin.sym} 2600 930 0 0 {name=l41_0 sig_type=std_logic lab=sun}
C {lab_pin.sym} 2600 990 0 0 {name=l41_1 sig_type=std_logic lab=vss}
T {wire load} 2660 1000 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1120 0 0 {name=Ccw_suf
value=1f
m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l42_0 sig_type=std_logic lab=suf}
C {lab_pin.sym} 0 1150 0 0 {name=l42_1 sig_type=std_logic lab=vss}
T {internal net} 60 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 1120 0 0 {name=Ccw_suph
value=1f
m=1}
C {lab_pin.sym} 520 1090 0 0 {name=l43_0 sig_type=std_logic lab=suph}
C {lab_pin.sym} 520 1150 0 0 {name=l43_1 sig_type=std_logic lab=vss}
T {internal net} 580 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 1120 0 0 {name=Ccw_vhic
value=1f
m=1}
C {lab_pin.sym} 1040 1090 0 0 {name=l44_0 sig_type=std_logic lab=vhic}
C {lab_pin.sym} 1040 1150 0 0 {name=l44_1 sig_type=std_logic lab=vss}
T {internal net} 1100 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 1120 0 0 {name=Ccw_vhisup
value=1f
m=1}
C {lab_pin.sym} 1560 1090 0 0 {name=l45_0 sig_type=std_logic lab=vhisup}
C {lab_pin.sym} 1560 1150 0 0 {name=l45_1 sig_type=std_logic lab=vss}
T {internal net} 1620 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 1120 0 0 {name=Ccw_vlosup
value=1f
m=1}
C {lab_pin.sym} 2080 1090 0 0 {name=l46_0 sig_type=std_logic lab=vlosup}
C {lab_pin.sym} 2080 1150 0 0 {name=l46_1 sig_type=std_logic lab=vss}
T {internal net} 2140 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 1120 0 0 {name=Ccw_vref
value=1f
m=1}
C {lab_pin.sym} 2600 1090 0 0 {name=l47_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2600 1150 0 0 {name=l47_1 sig_type=std_logic lab=vss}
T {internal net} 2660 1160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1280 0 0 {name=Ccw_vrefc
value=1f
m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l48_0 sig_type=std_logic lab=vrefc}
C {lab_pin.sym} 0 1310 0 0 {name=l48_1 sig_type=std_logic lab=vss}
T {internal net} 60 1320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 1280 0 0 {name=Ccw_vrepp
value=1f
m=1}
C {lab_pin.sym} 520 1250 0 0 {name=l49_0 sig_type=std_logic lab=vrepp}
C {lab_pin.sym} 520 1310 0 0 {name=l49_1 sig_type=std_logic lab=vss}
T {internal net} 580 1320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 1280 0 0 {name=Ccw_vrepsup
value=1f
m=1}
C {lab_pin.sym} 1040 1250 0 0 {name=l50_0 sig_type=std_logic lab=vrepsup}
C {lab_pin.sym} 1040 1310 0 0 {name=l50_1 sig_type=std_logic lab=vss}
T {internal net} 1100 1320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 1280 0 0 {name=Ccw_vxsup
value=1f
m=1}
C {lab_pin.sym} 1560 1250 0 0 {name=l51_0 sig_type=std_logic lab=vxsup}
C {lab_pin.sym} 1560 1310 0 0 {name=l51_1 sig_type=std_logic lab=vss}
T {internal net} 1620 1320 0 0 0.2 0.2 {layer=8}
