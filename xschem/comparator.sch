v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vinp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vinn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=thp}
C {iopin.sym} -400 120 0 0 {name=p3 lab=thn}
C {iopin.sym} -400 160 0 0 {name=p4 lab=gatep}
C {iopin.sym} -400 200 0 0 {name=p5 lab=gaten}
C {iopin.sym} -400 240 0 0 {name=p6 lab=phi1a}
C {iopin.sym} -400 280 0 0 {name=p7 lab=phi1ab}
C {iopin.sym} -400 320 0 0 {name=p8 lab=phi2}
C {iopin.sym} -400 360 0 0 {name=p9 lab=phi2b}
C {iopin.sym} -400 400 0 0 {name=p10 lab=clkc}
C {iopin.sym} -400 440 0 0 {name=p11 lab=clkcb}
C {iopin.sym} -400 480 0 0 {name=p12 lab=dl}
C {iopin.sym} -400 520 0 0 {name=p13 lab=dlb}
C {iopin.sym} -400 560 0 0 {name=p14 lab=q}
C {iopin.sym} -400 600 0 0 {name=p15 lab=qb}
C {iopin.sym} -400 640 0 0 {name=p16 lab=d}
C {iopin.sym} -400 680 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 720 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msp
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_0 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 0 0 1 {name=l0_1 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 20 30 0 0 {name=l0_2 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 20 0 0 0 {name=l0_3 sig_type=std_logic lab=vss}
T {bootstrapped gate, Ron times C near 0.5 ns at ss_cold} 60 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Msn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l1_0 sig_type=std_logic lab=bn}
C {lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 540 30 0 0 {name=l1_2 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 540 0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
T {bootstrapped gate, Ron times C near 0.5 ns at ss_cold} 580 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=Cp
model=cap_cmim
spiceprefix=X
w=11.5u
l=11.5u
m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l2_0 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1040 30 0 0 {name=l2_1 sig_type=std_logic lab=bp}
T {200 fF keeps the latch gate to 15% of the top plate} 1100 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=Cn
model=cap_cmim
spiceprefix=X
w=11.5u
l=11.5u
m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l3_0 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1560 30 0 0 {name=l3_1 sig_type=std_logic lab=bn}
T {200 fF keeps the latch gate to 15% of the top plate} 1620 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=Mrp
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 30 0 0 {name=l4_0 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2060 0 0 1 {name=l4_1 sig_type=std_logic lab=phi1ab}
C {lab_pin.sym} 2100 -30 0 0 {name=l4_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l4_3 sig_type=std_logic lab=vdd}
T {small, for little charge injection onto the top plate} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=Mrn
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 30 0 0 {name=l5_0 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2580 0 0 1 {name=l5_1 sig_type=std_logic lab=phi1ab}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l5_3 sig_type=std_logic lab=vdd}
T {small, for little charge injection onto the top plate} 2660 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mtpn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 130 0 0 {name=l6_0 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 160 0 1 {name=l6_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 190 0 0 {name=l6_2 sig_type=std_logic lab=thpl}
C {lab_pin.sym} 20 160 0 0 {name=l6_3 sig_type=std_logic lab=vss}
T {lengthened for a lower threshold at mid-rail} 60 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=Mtpp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 190 0 0 {name=l7_0 sig_type=std_logic lab=bp}
C {lab_pin.sym} 500 160 0 1 {name=l7_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 540 130 0 0 {name=l7_2 sig_type=std_logic lab=thpl}
C {lab_pin.sym} 540 160 0 0 {name=l7_3 sig_type=std_logic lab=vdd}
T {balances the NMOS, near-equal Ron on paired taps at ss_cold} 580 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=Mtnn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 130 0 0 {name=l8_0 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 160 0 1 {name=l8_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 190 0 0 {name=l8_2 sig_type=std_logic lab=thnl}
C {lab_pin.sym} 1060 160 0 0 {name=l8_3 sig_type=std_logic lab=vss}
T {lengthened for a lower threshold at mid-rail} 1100 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=Mtnp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1580 190 0 0 {name=l9_0 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1540 160 0 1 {name=l9_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1580 130 0 0 {name=l9_2 sig_type=std_logic lab=thnl}
C {lab_pin.sym} 1580 160 0 0 {name=l9_3 sig_type=std_logic lab=vdd}
T {balances the NMOS, near-equal Ron on paired taps at ss_cold} 1620 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=Mdpn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 130 0 0 {name=l10_0 sig_type=std_logic lab=thpl}
C {lab_pin.sym} 2060 160 0 1 {name=l10_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2100 190 0 0 {name=l10_2 sig_type=std_logic lab=thpl}
C {lab_pin.sym} 2100 160 0 0 {name=l10_3 sig_type=std_logic lab=vss}
T {same area as XMtpn} 2140 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 160 0 0 {name=Mdpp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 190 0 0 {name=l11_0 sig_type=std_logic lab=thpl}
C {lab_pin.sym} 2580 160 0 1 {name=l11_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2620 130 0 0 {name=l11_2 sig_type=std_logic lab=thpl}
C {lab_pin.sym} 2620 160 0 0 {name=l11_3 sig_type=std_logic lab=vdd}
T {same area as XMtpp} 2660 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mdnn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 290 0 0 {name=l12_0 sig_type=std_logic lab=thnl}
C {lab_pin.sym} -20 320 0 1 {name=l12_1 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 350 0 0 {name=l12_2 sig_type=std_logic lab=thnl}
C {lab_pin.sym} 20 320 0 0 {name=l12_3 sig_type=std_logic lab=vss}
T {same area as XMtnn} 60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=Mdnp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 350 0 0 {name=l13_0 sig_type=std_logic lab=thnl}
C {lab_pin.sym} 500 320 0 1 {name=l13_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 540 290 0 0 {name=l13_2 sig_type=std_logic lab=thnl}
C {lab_pin.sym} 540 320 0 0 {name=l13_3 sig_type=std_logic lab=vdd}
T {same area as XMtnp} 580 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=Mtail
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 290 0 0 {name=l14_0 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 320 0 1 {name=l14_1 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1060 350 0 0 {name=l14_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=l14_3 sig_type=std_logic lab=vss}
T {slow pair discharge, op and on split before ip and in collapse} 1100 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 320 0 0 {name=Mip
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=0.35u
ng=1
m=1}
C {lab_pin.sym} 1580 290 0 0 {name=l15_0 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1540 320 0 1 {name=l15_1 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1580 350 0 0 {name=l15_2 sig_type=std_logic lab=s}
C {lab_pin.sym} 1580 320 0 0 {name=l15_3 sig_type=std_logic lab=vss}
T {2.1 um2, offset against gate charge kicked through the plates} 1620 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 320 0 0 {name=Min
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=0.35u
ng=1
m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l16_0 sig_type=std_logic lab=in}
C {lab_pin.sym} 2060 320 0 1 {name=l16_1 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2100 350 0 0 {name=l16_2 sig_type=std_logic lab=s}
C {lab_pin.sym} 2100 320 0 0 {name=l16_3 sig_type=std_logic lab=vss}
T {2.1 um2, offset against gate charge kicked through the plates} 2140 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 320 0 0 {name=Mxnp
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2620 290 0 0 {name=l17_0 sig_type=std_logic lab=op}
C {lab_pin.sym} 2580 320 0 1 {name=l17_1 sig_type=std_logic lab=on}
C {lab_pin.sym} 2620 350 0 0 {name=l17_2 sig_type=std_logic lab=ip}
C {lab_pin.sym} 2620 320 0 0 {name=l17_3 sig_type=std_logic lab=vss}
T {2 um2, latch offset well below the pair's} 2660 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mxnn
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 20 450 0 0 {name=l18_0 sig_type=std_logic lab=on}
C {lab_pin.sym} -20 480 0 1 {name=l18_1 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 510 0 0 {name=l18_2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 480 0 0 {name=l18_3 sig_type=std_logic lab=vss}
T {2 um2, latch offset well below the pair's} 60 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=Mxpp
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 540 510 0 0 {name=l19_0 sig_type=std_logic lab=op}
C {lab_pin.sym} 500 480 0 1 {name=l19_1 sig_type=std_logic lab=on}
C {lab_pin.sym} 540 450 0 0 {name=l19_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l19_3 sig_type=std_logic lab=vdd}
T {2 um2, latch offset well below the pair's} 580 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=Mxpn
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 510 0 0 {name=l20_0 sig_type=std_logic lab=on}
C {lab_pin.sym} 1020 480 0 1 {name=l20_1 sig_type=std_logic lab=op}
C {lab_pin.sym} 1060 450 0 0 {name=l20_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 480 0 0 {name=l20_3 sig_type=std_logic lab=vdd}
T {2 um2, latch offset well below the pair's} 1100 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 480 0 0 {name=Mrop
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 510 0 0 {name=l21_0 sig_type=std_logic lab=op}
C {lab_pin.sym} 1540 480 0 1 {name=l21_1 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1580 450 0 0 {name=l21_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 480 0 0 {name=l21_3 sig_type=std_logic lab=vdd}
T {precharge within the 2 ns non-overlap} 1620 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 480 0 0 {name=Mron
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 510 0 0 {name=l22_0 sig_type=std_logic lab=on}
C {lab_pin.sym} 2060 480 0 1 {name=l22_1 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 2100 450 0 0 {name=l22_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 480 0 0 {name=l22_3 sig_type=std_logic lab=vdd}
T {precharge within the 2 ns non-overlap} 2140 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 480 0 0 {name=Mrip
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 510 0 0 {name=l23_0 sig_type=std_logic lab=ip}
C {lab_pin.sym} 2580 480 0 1 {name=l23_1 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 2620 450 0 0 {name=l23_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 480 0 0 {name=l23_3 sig_type=std_logic lab=vdd}
T {precharge within the 2 ns non-overlap} 2660 520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=Mrin
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 670 0 0 {name=l24_0 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 640 0 1 {name=l24_1 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 20 610 0 0 {name=l24_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l24_3 sig_type=std_logic lab=vdd}
T {precharge within the 2 ns non-overlap} 60 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=Msetpn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 610 0 0 {name=l25_0 sig_type=std_logic lab=setq}
C {lab_pin.sym} 500 640 0 1 {name=l25_1 sig_type=std_logic lab=on}
C {lab_pin.sym} 540 670 0 0 {name=l25_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l25_3 sig_type=std_logic lab=vss}
T {strong pull-down for a low threshold} 580 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=Msetpp
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1060 670 0 0 {name=l26_0 sig_type=std_logic lab=setq}
C {lab_pin.sym} 1020 640 0 1 {name=l26_1 sig_type=std_logic lab=on}
C {lab_pin.sym} 1060 610 0 0 {name=l26_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 640 0 0 {name=l26_3 sig_type=std_logic lab=vdd}
T {weak pull-up for a low threshold} 1100 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=Msetnn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 610 0 0 {name=l27_0 sig_type=std_logic lab=setqb}
C {lab_pin.sym} 1540 640 0 1 {name=l27_1 sig_type=std_logic lab=op}
C {lab_pin.sym} 1580 670 0 0 {name=l27_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 640 0 0 {name=l27_3 sig_type=std_logic lab=vss}
T {strong pull-down for a low threshold} 1620 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 640 0 0 {name=Msetnp
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2100 670 0 0 {name=l28_0 sig_type=std_logic lab=setqb}
C {lab_pin.sym} 2060 640 0 1 {name=l28_1 sig_type=std_logic lab=op}
C {lab_pin.sym} 2100 610 0 0 {name=l28_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 640 0 0 {name=l28_3 sig_type=std_logic lab=vdd}
T {weak pull-up for a low threshold} 2140 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 640 0 0 {name=Mqa
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 610 0 0 {name=l29_0 sig_type=std_logic lab=qx}
C {lab_pin.sym} 2580 640 0 1 {name=l29_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2620 670 0 0 {name=l29_2 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2620 640 0 0 {name=l29_3 sig_type=std_logic lab=vss}
T {three-high stack, sized up} 2660 680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mqs
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 770 0 0 {name=l30_0 sig_type=std_logic lab=qa}
C {lab_pin.sym} -20 800 0 1 {name=l30_1 sig_type=std_logic lab=setq}
C {lab_pin.sym} 20 830 0 0 {name=l30_2 sig_type=std_logic lab=qc}
C {lab_pin.sym} 20 800 0 0 {name=l30_3 sig_type=std_logic lab=vss}
T {three-high stack, sized up} 60 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=Mqh
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 770 0 0 {name=l31_0 sig_type=std_logic lab=qa}
C {lab_pin.sym} 500 800 0 1 {name=l31_1 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 830 0 0 {name=l31_2 sig_type=std_logic lab=qc}
C {lab_pin.sym} 540 800 0 0 {name=l31_3 sig_type=std_logic lab=vss}
T {holds q once set} 580 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=Mqx
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 770 0 0 {name=l32_0 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1020 800 0 1 {name=l32_1 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 1060 830 0 0 {name=l32_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l32_3 sig_type=std_logic lab=vss}
T {locks out q after qb} 1100 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=Mqpa
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 830 0 0 {name=l33_0 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1540 800 0 1 {name=l33_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1580 770 0 0 {name=l33_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l33_3 sig_type=std_logic lab=vdd}
T {clears q outside hold} 1620 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 800 0 0 {name=Mqps
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 830 0 0 {name=l34_0 sig_type=std_logic lab=qx}
C {lab_pin.sym} 2060 800 0 1 {name=l34_1 sig_type=std_logic lab=setq}
C {lab_pin.sym} 2100 770 0 0 {name=l34_2 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2100 800 0 0 {name=l34_3 sig_type=std_logic lab=vdd}
T {series pair, sized up} 2140 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=Mqph
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 830 0 0 {name=l35_0 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2580 800 0 1 {name=l35_1 sig_type=std_logic lab=q}
C {lab_pin.sym} 2620 770 0 0 {name=l35_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 800 0 0 {name=l35_3 sig_type=std_logic lab=vdd}
T {series pair, sized up} 2660 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=Mqpx
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 990 0 0 {name=l36_0 sig_type=std_logic lab=qx}
C {lab_pin.sym} -20 960 0 1 {name=l36_1 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 20 930 0 0 {name=l36_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l36_3 sig_type=std_logic lab=vdd}
T {clears q once qb is set} 60 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=Mqon
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 930 0 0 {name=l37_0 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 960 0 1 {name=l37_1 sig_type=std_logic lab=qx}
C {lab_pin.sym} 540 990 0 0 {name=l37_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l37_3 sig_type=std_logic lab=vss}
T {drives a 10 fF switch gate} 580 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=Mqop
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 990 0 0 {name=l38_0 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 960 0 1 {name=l38_1 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1060 930 0 0 {name=l38_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 960 0 0 {name=l38_3 sig_type=std_logic lab=vdd}
T {drives a 10 fF switch gate} 1100 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 960 0 0 {name=Mba
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 930 0 0 {name=l39_0 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 1540 960 0 1 {name=l39_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1580 990 0 0 {name=l39_2 sig_type=std_logic lab=ba}
C {lab_pin.sym} 1580 960 0 0 {name=l39_3 sig_type=std_logic lab=vss}
T {three-high stack, sized up} 1620 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 960 0 0 {name=Mbs
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 930 0 0 {name=l40_0 sig_type=std_logic lab=ba}
C {lab_pin.sym} 2060 960 0 1 {name=l40_1 sig_type=std_logic lab=setqb}
C {lab_pin.sym} 2100 990 0 0 {name=l40_2 sig_type=std_logic lab=bc}
C {lab_pin.sym} 2100 960 0 0 {name=l40_3 sig_type=std_logic lab=vss}
T {three-high stack, sized up} 2140 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 960 0 0 {name=Mbh
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 930 0 0 {name=l41_0 sig_type=std_logic lab=ba}
C {lab_pin.sym} 2580 960 0 1 {name=l41_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 990 0 0 {name=l41_2 sig_type=std_logic lab=bc}
C {lab_pin.sym} 2620 960 0 0 {name=l41_3 sig_type=std_logic lab=vss}
T {holds qb once set} 2660 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=Mbd
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 1090 0 0 {name=l42_0 sig_type=std_logic lab=ba}
C {lab_pin.sym} -20 1120 0 1 {name=l42_1 sig_type=std_logic lab=dl}
C {lab_pin.sym} 20 1150 0 0 {name=l42_2 sig_type=std_logic lab=bc}
C {lab_pin.sym} 20 1120 0 0 {name=l42_3 sig_type=std_logic lab=vss}
T {default at the deadline, locked out once q is set} 60 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=Mbx
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 1090 0 0 {name=l43_0 sig_type=std_logic lab=bc}
C {lab_pin.sym} 500 1120 0 1 {name=l43_1 sig_type=std_logic lab=qx}
C {lab_pin.sym} 540 1150 0 0 {name=l43_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1120 0 0 {name=l43_3 sig_type=std_logic lab=vss}
T {locks out qb after q} 580 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=Mbpa
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 1150 0 0 {name=l44_0 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 1020 1120 0 1 {name=l44_1 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 1090 0 0 {name=l44_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1120 0 0 {name=l44_3 sig_type=std_logic lab=vdd}
T {clears qb outside hold} 1100 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1120 0 0 {name=Mbps
model=sg13_lv_pmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 1150 0 0 {name=l45_0 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 1540 1120 0 1 {name=l45_1 sig_type=std_logic lab=setqb}
C {lab_pin.sym} 1580 1090 0 0 {name=l45_2 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1580 1120 0 0 {name=l45_3 sig_type=std_logic lab=vdd}
T {series three, sized up} 1620 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1120 0 0 {name=Mbph
model=sg13_lv_pmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 1150 0 0 {name=l46_0 sig_type=std_logic lab=bd}
C {lab_pin.sym} 2060 1120 0 1 {name=l46_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2100 1090 0 0 {name=l46_2 sig_type=std_logic lab=be}
C {lab_pin.sym} 2100 1120 0 0 {name=l46_3 sig_type=std_logic lab=vdd}
T {series three, sized up} 2140 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1120 0 0 {name=Mbpd
model=sg13_lv_pmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 1150 0 0 {name=l47_0 sig_type=std_logic lab=be}
C {lab_pin.sym} 2580 1120 0 1 {name=l47_1 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2620 1090 0 0 {name=l47_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1120 0 0 {name=l47_3 sig_type=std_logic lab=vdd}
T {series three, sized up} 2660 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=Mbpx
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 1310 0 0 {name=l48_0 sig_type=std_logic lab=qbx}
C {lab_pin.sym} -20 1280 0 1 {name=l48_1 sig_type=std_logic lab=qx}
C {lab_pin.sym} 20 1250 0 0 {name=l48_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l48_3 sig_type=std_logic lab=vdd}
T {clears qb once q is set} 60 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=Mbon
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 1250 0 0 {name=l49_0 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 1280 0 1 {name=l49_1 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 540 1310 0 0 {name=l49_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1280 0 0 {name=l49_3 sig_type=std_logic lab=vss}
T {drives a 10 fF switch gate} 580 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=Mbop
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 1310 0 0 {name=l50_0 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 1280 0 1 {name=l50_1 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 1060 1250 0 0 {name=l50_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1280 0 0 {name=l50_3 sig_type=std_logic lab=vdd}
T {drives a 10 fF switch gate} 1100 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1280 0 0 {name=Mdan
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 1250 0 0 {name=l51_0 sig_type=std_logic lab=d}
C {lab_pin.sym} 1540 1280 0 1 {name=l51_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 1310 0 0 {name=l51_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1280 0 0 {name=l51_3 sig_type=std_logic lab=vss}
T {minimum logic} 1620 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1280 0 0 {name=Mdbn
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 1250 0 0 {name=l52_0 sig_type=std_logic lab=d}
C {lab_pin.sym} 2060 1280 0 1 {name=l52_1 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2100 1310 0 0 {name=l52_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1280 0 0 {name=l52_3 sig_type=std_logic lab=vss}
T {minimum logic} 2140 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1280 0 0 {name=Mdap
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2620 1310 0 0 {name=l53_0 sig_type=std_logic lab=d}
C {lab_pin.sym} 2580 1280 0 1 {name=l53_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 1250 0 0 {name=l53_2 sig_type=std_logic lab=da}
C {lab_pin.sym} 2620 1280 0 0 {name=l53_3 sig_type=std_logic lab=vdd}
T {series pair, sized up} 2660 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=Mdbp
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 1470 0 0 {name=l54_0 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 1440 0 1 {name=l54_1 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1410 0 0 {name=l54_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l54_3 sig_type=std_logic lab=vdd}
T {series pair, sized up} 60 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=Mnan
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 540 1410 0 0 {name=l55_0 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 1440 0 1 {name=l55_1 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 1470 0 0 {name=l55_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1440 0 0 {name=l55_3 sig_type=std_logic lab=vss}
T {minimum logic} 580 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=Mnbn
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1060 1410 0 0 {name=l56_0 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 1440 0 1 {name=l56_1 sig_type=std_logic lab=d}
C {lab_pin.sym} 1060 1470 0 0 {name=l56_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1440 0 0 {name=l56_3 sig_type=std_logic lab=vss}
T {minimum logic} 1100 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1440 0 0 {name=Mnap
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1580 1470 0 0 {name=l57_0 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1540 1440 0 1 {name=l57_1 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 1410 0 0 {name=l57_2 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 1440 0 0 {name=l57_3 sig_type=std_logic lab=vdd}
T {series pair, sized up} 1620 1480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1440 0 0 {name=Mnbp
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l58_0 sig_type=std_logic lab=na}
C {lab_pin.sym} 2060 1440 0 1 {name=l58_1 sig_type=std_logic lab=d}
C {lab_pin.sym} 2100 1410 0 0 {name=l58_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1440 0 0 {name=l58_3 sig_type=std_logic lab=vdd}
T {series pair, sized up} 2140 1480 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 1440 0 0 {name=Ccw_bp
value=3f
m=1}
C {lab_pin.sym} 2600 1410 0 0 {name=l59_0 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2600 1470 0 0 {name=l59_1 sig_type=std_logic lab=vss}
T {plate route and four terminals} 2660 1480 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1600 0 0 {name=Ccw_bn
value=3f
m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l60_0 sig_type=std_logic lab=bn}
C {lab_pin.sym} 0 1630 0 0 {name=l60_1 sig_type=std_logic lab=vss}
T {plate route and four terminals} 60 1640 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 1600 0 0 {name=Ccw_tp
value=3f
m=1}
C {lab_pin.sym} 520 1570 0 0 {name=l61_0 sig_type=std_logic lab=tp}
C {lab_pin.sym} 520 1630 0 0 {name=l61_1 sig_type=std_logic lab=vss}
T {plate route and three terminals} 580 1640 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 1600 0 0 {name=Ccw_tn
value=3f
m=1}
C {lab_pin.sym} 1040 1570 0 0 {name=l62_0 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1040 1630 0 0 {name=l62_1 sig_type=std_logic lab=vss}
T {plate route and three terminals} 1100 1640 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 1600 0 0 {name=Ccw_s
value=3f
m=1}
C {lab_pin.sym} 1560 1570 0 0 {name=l63_0 sig_type=std_logic lab=s}
C {lab_pin.sym} 1560 1630 0 0 {name=l63_1 sig_type=std_logic lab=vss}
T {tail and four terminals} 1620 1640 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 1600 0 0 {name=Ccw_ip
value=3f
m=1}
C {lab_pin.sym} 2080 1570 0 0 {name=l64_0 sig_type=std_logic lab=ip}
C {lab_pin.sym} 2080 1630 0 0 {name=l64_1 sig_type=std_logic lab=vss}
T {three terminals} 2140 1640 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 1600 0 0 {name=Ccw_in
value=3f
m=1}
C {lab_pin.sym} 2600 1570 0 0 {name=l65_0 sig_type=std_logic lab=in}
C {lab_pin.sym} 2600 1630 0 0 {name=l65_1 sig_type=std_logic lab=vss}
T {three terminals} 2660 1640 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1760 0 0 {name=Ccw_op
value=4f
m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l66_0 sig_type=std_logic lab=op}
C {lab_pin.sym} 0 1790 0 0 {name=l66_1 sig_type=std_logic lab=vss}
T {eight terminals} 60 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 1760 0 0 {name=Ccw_on
value=4f
m=1}
C {lab_pin.sym} 520 1730 0 0 {name=l67_0 sig_type=std_logic lab=on}
C {lab_pin.sym} 520 1790 0 0 {name=l67_1 sig_type=std_logic lab=vss}
T {eight terminals} 580 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 1760 0 0 {name=Ccw_setq
value=3f
m=1}
C {lab_pin.sym} 1040 1730 0 0 {name=l68_0 sig_type=std_logic lab=setq}
C {lab_pin.sym} 1040 1790 0 0 {name=l68_1 sig_type=std_logic lab=vss}
T {four terminals} 1100 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 1760 0 0 {name=Ccw_setqb
value=3f
m=1}
C {lab_pin.sym} 1560 1730 0 0 {name=l69_0 sig_type=std_logic lab=setqb}
C {lab_pin.sym} 1560 1790 0 0 {name=l69_1 sig_type=std_logic lab=vss}
T {four terminals} 1620 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 1760 0 0 {name=Ccw_qx
value=4f
m=1}
C {lab_pin.sym} 2080 1730 0 0 {name=l70_0 sig_type=std_logic lab=qx}
C {lab_pin.sym} 2080 1790 0 0 {name=l70_1 sig_type=std_logic lab=vss}
T {eight terminals} 2140 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 1760 0 0 {name=Ccw_qbx
value=4f
m=1}
C {lab_pin.sym} 2600 1730 0 0 {name=l71_0 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 2600 1790 0 0 {name=l71_1 sig_type=std_logic lab=vss}
T {eight terminals} 2660 1800 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 1920 0 0 {name=Ccw_q
value=5f
m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l72_0 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 1950 0 0 {name=l72_1 sig_type=std_logic lab=vss}
T {route to a dac_switch} 60 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 1920 0 0 {name=Ccw_qb
value=5f
m=1}
C {lab_pin.sym} 520 1890 0 0 {name=l73_0 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 1950 0 0 {name=l73_1 sig_type=std_logic lab=vss}
T {route to a dac_switch} 580 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 1920 0 0 {name=Ccw_d
value=5f
m=1}
C {lab_pin.sym} 1040 1890 0 0 {name=l74_0 sig_type=std_logic lab=d}
C {lab_pin.sym} 1040 1950 0 0 {name=l74_1 sig_type=std_logic lab=vss}
T {route to the code output} 1100 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 1920 0 0 {name=Ccw_dn
value=3f
m=1}
C {lab_pin.sym} 1560 1890 0 0 {name=l75_0 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1560 1950 0 0 {name=l75_1 sig_type=std_logic lab=vss}
T {four terminals} 1620 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 1920 0 0 {name=Ccw_qa
value=1f
m=1}
C {lab_pin.sym} 2080 1890 0 0 {name=l76_0 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2080 1950 0 0 {name=l76_1 sig_type=std_logic lab=vss}
T {stack net} 2140 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 1920 0 0 {name=Ccw_qc
value=1f
m=1}
C {lab_pin.sym} 2600 1890 0 0 {name=l77_0 sig_type=std_logic lab=qc}
C {lab_pin.sym} 2600 1950 0 0 {name=l77_1 sig_type=std_logic lab=vss}
T {stack net} 2660 1960 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 2080 0 0 {name=Ccw_qd
value=1f
m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l78_0 sig_type=std_logic lab=qd}
C {lab_pin.sym} 0 2110 0 0 {name=l78_1 sig_type=std_logic lab=vss}
T {stack net} 60 2120 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 2080 0 0 {name=Ccw_ba
value=1f
m=1}
C {lab_pin.sym} 520 2050 0 0 {name=l79_0 sig_type=std_logic lab=ba}
C {lab_pin.sym} 520 2110 0 0 {name=l79_1 sig_type=std_logic lab=vss}
T {stack net} 580 2120 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1040 2080 0 0 {name=Ccw_bc
value=1f
m=1}
C {lab_pin.sym} 1040 2050 0 0 {name=l80_0 sig_type=std_logic lab=bc}
C {lab_pin.sym} 1040 2110 0 0 {name=l80_1 sig_type=std_logic lab=vss}
T {stack net} 1100 2120 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1560 2080 0 0 {name=Ccw_bd
value=1f
m=1}
C {lab_pin.sym} 1560 2050 0 0 {name=l81_0 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1560 2110 0 0 {name=l81_1 sig_type=std_logic lab=vss}
T {stack net} 1620 2120 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2080 2080 0 0 {name=Ccw_be
value=1f
m=1}
C {lab_pin.sym} 2080 2050 0 0 {name=l82_0 sig_type=std_logic lab=be}
C {lab_pin.sym} 2080 2110 0 0 {name=l82_1 sig_type=std_logic lab=vss}
T {stack net} 2140 2120 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2600 2080 0 0 {name=Ccw_da
value=1f
m=1}
C {lab_pin.sym} 2600 2050 0 0 {name=l83_0 sig_type=std_logic lab=da}
C {lab_pin.sym} 2600 2110 0 0 {name=l83_1 sig_type=std_logic lab=vss}
T {stack net} 2660 2120 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 2240 0 0 {name=Ccw_na
value=1f
m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l84_0 sig_type=std_logic lab=na}
C {lab_pin.sym} 0 2270 0 0 {name=l84_1 sig_type=std_logic lab=vss}
T {stack net} 60 2280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 520 2240 0 0 {name=Rfp
model=rppd
spiceprefix=X
w=0.5u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 520 2210 0 0 {name=l85_0 sig_type=std_logic lab=thp}
C {lab_pin.sym} 520 2270 0 0 {name=l85_1 sig_type=std_logic lab=thpl}
T {40 kOhm, 20 ns with Cfp, so the plate charge and kickback of the comparator on the same taps miss this decision} 580 2280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1040 2240 0 0 {name=Rfn
model=rppd
spiceprefix=X
w=0.5u
l=77u
b=0
m=1
body=vss}
C {lab_pin.sym} 1040 2210 0 0 {name=l86_0 sig_type=std_logic lab=thn}
C {lab_pin.sym} 1040 2270 0 0 {name=l86_1 sig_type=std_logic lab=thnl}
T {40 kOhm, 20 ns with Cfn, so the plate charge and kickback of the comparator on the same taps miss this decision} 1100 2280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 2240 0 0 {name=Cfp
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {lab_pin.sym} 1560 2210 0 0 {name=l87_0 sig_type=std_logic lab=thpl}
C {lab_pin.sym} 1560 2270 0 0 {name=l87_1 sig_type=std_logic lab=vss}
T {0.5 pF, 25 times the plate in series with the gate} 1620 2280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 2240 0 0 {name=Cfn
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {lab_pin.sym} 2080 2210 0 0 {name=l88_0 sig_type=std_logic lab=thnl}
C {lab_pin.sym} 2080 2270 0 0 {name=l88_1 sig_type=std_logic lab=vss}
T {0.5 pF, 25 times the plate in series with the gate} 2140 2280 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 2400 0 0 {name=Ccw_thpl
value=2f
m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l89_0 sig_type=std_logic lab=thpl}
C {lab_pin.sym} 0 2430 0 0 {name=l89_1 sig_type=std_logic lab=vss}
T {filter node, route from Rfp to Cfp and the input switch} 60 2440 0 0 0.2 0.2 {layer=8}
C {capa.sym} 520 2400 0 0 {name=Ccw_thnl
value=2f
m=1}
C {lab_pin.sym} 520 2370 0 0 {name=l90_0 sig_type=std_logic lab=thnl}
C {lab_pin.sym} 520 2430 0 0 {name=l90_1 sig_type=std_logic lab=vss}
T {filter node, route from Rfn to Cfn and the input switch} 580 2440 0 0 0.2 0.2 {layer=8}
