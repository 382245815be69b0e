v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -560 -770 -560 -740 {lab=vloadp}
N -560 -740 -560 -710 {lab=vloadp}
N -560 -650 -560 -620 {lab=loadp}
N -560 -620 -560 -590 {lab=loadp}
N -560 -620 -460 -620 {lab=loadp}
N -560 -530 -560 -500 {lab=outp}
N -560 -500 -560 -440 {lab=outp}
N -560 -440 -560 -350 {lab=outp}
N -560 -290 -560 -240 {lab=foldp}
N -560 -240 -560 -190 {lab=foldp}
N -200 -620 -200 -570 {lab=tail}
N -200 -540 -160 -540 {lab=tail}
N -160 -620 -160 -540 {lab=tail}
N -280 -540 -240 -540 {lab=sump}
N -200 -510 -200 -240 {lab=foldp}
N -200 -240 -200 -200 {lab=foldp}
N -300 -240 -200 -240 {lab=foldp}
N -560 -240 -300 -240 {lab=foldp}
N -560 -500 -460 -500 {lab=outp}
N -460 -500 -400 -500 {lab=outp}
N -400 -500 -120 -500 {lab=outp}
N -600 -440 -560 -440 {lab=outp}
N -900 -560 -820 -560 {lab=gatepp}
N -820 -560 -800 -560 {lab=gatepp}
N -800 -560 -700 -560 {lab=gatepp}
N -700 -560 -640 -560 {lab=gatepp}
N -640 -560 -600 -560 {lab=gatepp}
N -900 100 -760 100 {lab=gatenp}
N -760 -100 -760 100 {lab=gatenp}
N -760 -320 -760 -200 {lab=gatenp}
N -760 -200 -760 -100 {lab=gatenp}
N -760 -320 -680 -320 {lab=gatenp}
N -680 -320 -620 -320 {lab=gatenp}
N -620 -320 -600 -320 {lab=gatenp}
N -760 -100 -680 -100 {lab=gatenp}
N -1100 -830 -1100 -800 {lab=bppv}
N -1300 -800 -1200 -800 {lab=bppv}
N -1200 -800 -1100 -800 {lab=bppv}
N -1100 -800 -900 -800 {lab=bppv}
N -1300 -800 -1300 -770 {lab=bppv}
N -900 -800 -900 -770 {lab=bppv}
N -900 -710 -900 -680 {lab=bppf1}
N -900 -680 -900 -650 {lab=bppf1}
N -1020 -680 -1020 -650 {lab=bppf1}
N -1020 -680 -940 -680 {lab=bppf1}
N -940 -680 -900 -680 {lab=bppf1}
N -1300 -710 -1300 -680 {lab=bppf2}
N -1300 -680 -1300 -650 {lab=bppf2}
N -1180 -680 -1180 -650 {lab=bppf2}
N -1300 -680 -1260 -680 {lab=bppf2}
N -1260 -680 -1180 -680 {lab=bppf2}
N -1180 -590 -1180 -570 {lab=bppt}
N -1180 -570 -1140 -570 {lab=bppt}
N -1140 -570 -1100 -570 {lab=bppt}
N -1100 -570 -1020 -570 {lab=bppt}
N -1020 -590 -1020 -570 {lab=bppt}
N -1100 -570 -1100 -530 {lab=bppt}
N -900 -590 -900 -560 {lab=gatepp}
N -900 -560 -900 -530 {lab=gatepp}
N -1300 -590 -1300 -560 {lab=bppd}
N -1300 -560 -1300 -530 {lab=bppd}
N -1340 -560 -1300 -560 {lab=bppd}
N -1340 -560 -1340 -500 {lab=bppd}
N -1340 -500 -1340 -420 {lab=bppd}
N -1340 -420 -1100 -420 {lab=bppd}
N -1100 -420 -860 -420 {lab=bppd}
N -860 -500 -860 -420 {lab=bppd}
N -980 -620 -960 -620 {lab=senseloadp}
N -960 -620 -960 -360 {lab=senseloadp}
N -1100 -170 -1100 -140 {lab=bnpv}
N -1100 -140 -1100 -110 {lab=bnpv}
N -1300 -140 -1200 -140 {lab=bnpv}
N -1200 -140 -1100 -140 {lab=bnpv}
N -1100 -140 -900 -140 {lab=bnpv}
N -1300 -140 -1300 -110 {lab=bnpv}
N -900 -140 -900 -110 {lab=bnpv}
N -1340 -50 -1300 -50 {lab=bnpd}
N -1340 -80 -1340 -50 {lab=bnpd}
N -1340 -280 -1340 -80 {lab=bnpd}
N -1340 -280 -1100 -280 {lab=bnpd}
N -1100 -280 -860 -280 {lab=bnpd}
N -860 -280 -860 -80 {lab=bnpd}
N -1300 -50 -1300 130 {lab=bnpd}
N -1100 -50 -1100 -20 {lab=bnpt}
N -1180 -20 -1140 -20 {lab=bnpt}
N -1140 -20 -1100 -20 {lab=bnpt}
N -1100 -20 -1080 -20 {lab=bnpt}
N -1080 -20 -1060 -20 {lab=bnpt}
N -1060 -20 -1020 -20 {lab=bnpt}
N -1180 -20 -1180 10 {lab=bnpt}
N -1020 -20 -1020 10 {lab=bnpt}
N -1060 40 -1020 40 {lab=bnpt}
N -1060 -20 -1060 40 {lab=bnpt}
N -1180 40 -1140 40 {lab=bnpt}
N -1140 -20 -1140 40 {lab=bnpt}
N -900 -50 -900 100 {lab=gatenp}
N -900 100 -900 130 {lab=gatenp}
N -900 190 -900 220 {lab=bnpf1}
N -900 220 -900 250 {lab=bnpf1}
N -1020 70 -1020 220 {lab=bnpf1}
N -1020 220 -940 220 {lab=bnpf1}
N -940 220 -900 220 {lab=bnpf1}
N -1300 190 -1300 220 {lab=bnpf2}
N -1300 220 -1300 250 {lab=bnpf2}
N -1180 70 -1180 220 {lab=bnpf2}
N -1300 220 -1260 220 {lab=bnpf2}
N -1260 220 -1180 220 {lab=bnpf2}
N -980 40 -960 40 {lab=sensefoldp}
N -960 40 -960 360 {lab=sensefoldp}
N 560 -770 560 -740 {lab=vloadn}
N 560 -740 560 -710 {lab=vloadn}
N 560 -650 560 -620 {lab=loadn}
N 560 -620 560 -590 {lab=loadn}
N 460 -620 560 -620 {lab=loadn}
N 560 -530 560 -500 {lab=outn}
N 560 -500 560 -440 {lab=outn}
N 560 -440 560 -350 {lab=outn}
N 560 -290 560 -240 {lab=foldn}
N 560 -240 560 -190 {lab=foldn}
N 200 -620 200 -570 {lab=tail}
N 160 -540 200 -540 {lab=tail}
N 160 -620 160 -540 {lab=tail}
N 240 -540 280 -540 {lab=sumn}
N 200 -510 200 -240 {lab=foldn}
N 200 -240 200 -200 {lab=foldn}
N 200 -240 300 -240 {lab=foldn}
N 300 -240 560 -240 {lab=foldn}
N 460 -500 560 -500 {lab=outn}
N 400 -500 460 -500 {lab=outn}
N 120 -500 400 -500 {lab=outn}
N 560 -440 600 -440 {lab=outn}
N 820 -560 900 -560 {lab=gatepn}
N 700 -560 800 -560 {lab=gatepn}
N 800 -560 820 -560 {lab=gatepn}
N 640 -560 700 -560 {lab=gatepn}
N 600 -560 640 -560 {lab=gatepn}
N 760 100 900 100 {lab=gatenn}
N 760 -100 760 100 {lab=gatenn}
N 760 -320 760 -200 {lab=gatenn}
N 760 -200 760 -100 {lab=gatenn}
N 680 -320 760 -320 {lab=gatenn}
N 620 -320 680 -320 {lab=gatenn}
N 600 -320 620 -320 {lab=gatenn}
N 680 -100 760 -100 {lab=gatenn}
N -680 -260 -680 -230 {lab=zeronp}
N 680 -260 680 -230 {lab=zeronn}
N 1100 -830 1100 -800 {lab=bpnv}
N 1100 -800 1200 -800 {lab=bpnv}
N 1200 -800 1300 -800 {lab=bpnv}
N 900 -800 1100 -800 {lab=bpnv}
N 1300 -800 1300 -770 {lab=bpnv}
N 900 -800 900 -770 {lab=bpnv}
N 900 -710 900 -680 {lab=bpnf1}
N 900 -680 900 -650 {lab=bpnf1}
N 1020 -680 1020 -650 {lab=bpnf1}
N 900 -680 940 -680 {lab=bpnf1}
N 940 -680 1020 -680 {lab=bpnf1}
N 1300 -710 1300 -680 {lab=bpnf2}
N 1300 -680 1300 -650 {lab=bpnf2}
N 1180 -680 1180 -650 {lab=bpnf2}
N 1180 -680 1260 -680 {lab=bpnf2}
N 1260 -680 1300 -680 {lab=bpnf2}
N 1180 -590 1180 -570 {lab=bpnt}
N 1100 -570 1140 -570 {lab=bpnt}
N 1140 -570 1180 -570 {lab=bpnt}
N 1020 -570 1100 -570 {lab=bpnt}
N 1020 -590 1020 -570 {lab=bpnt}
N 1100 -570 1100 -530 {lab=bpnt}
N 900 -590 900 -560 {lab=gatepn}
N 900 -560 900 -530 {lab=gatepn}
N 1300 -590 1300 -560 {lab=bpnd}
N 1300 -560 1300 -530 {lab=bpnd}
N 1300 -560 1340 -560 {lab=bpnd}
N 1340 -560 1340 -500 {lab=bpnd}
N 1340 -500 1340 -420 {lab=bpnd}
N 860 -420 1100 -420 {lab=bpnd}
N 1100 -420 1340 -420 {lab=bpnd}
N 860 -500 860 -420 {lab=bpnd}
N 960 -620 980 -620 {lab=senseloadn}
N 960 -620 960 -360 {lab=senseloadn}
N 1100 -170 1100 -140 {lab=bnnv}
N 1100 -140 1100 -110 {lab=bnnv}
N 1100 -140 1200 -140 {lab=bnnv}
N 1200 -140 1300 -140 {lab=bnnv}
N 900 -140 1100 -140 {lab=bnnv}
N 1300 -140 1300 -110 {lab=bnnv}
N 900 -140 900 -110 {lab=bnnv}
N 1300 -50 1340 -50 {lab=bnnd}
N 1340 -80 1340 -50 {lab=bnnd}
N 1340 -280 1340 -80 {lab=bnnd}
N 860 -280 1100 -280 {lab=bnnd}
N 1100 -280 1340 -280 {lab=bnnd}
N 860 -280 860 -80 {lab=bnnd}
N 1300 -50 1300 130 {lab=bnnd}
N 1100 -50 1100 -20 {lab=bnnt}
N 1140 -20 1180 -20 {lab=bnnt}
N 1100 -20 1140 -20 {lab=bnnt}
N 1060 -20 1080 -20 {lab=bnnt}
N 1080 -20 1100 -20 {lab=bnnt}
N 1020 -20 1060 -20 {lab=bnnt}
N 1180 -20 1180 10 {lab=bnnt}
N 1020 -20 1020 10 {lab=bnnt}
N 1020 40 1060 40 {lab=bnnt}
N 1060 -20 1060 40 {lab=bnnt}
N 1140 40 1180 40 {lab=bnnt}
N 1140 -20 1140 40 {lab=bnnt}
N 900 -50 900 100 {lab=gatenn}
N 900 100 900 130 {lab=gatenn}
N 900 190 900 220 {lab=bnnf1}
N 900 220 900 250 {lab=bnnf1}
N 1020 70 1020 220 {lab=bnnf1}
N 900 220 940 220 {lab=bnnf1}
N 940 220 1020 220 {lab=bnnf1}
N 1300 190 1300 220 {lab=bnnf2}
N 1300 220 1300 250 {lab=bnnf2}
N 1180 70 1180 220 {lab=bnnf2}
N 1180 220 1260 220 {lab=bnnf2}
N 1260 220 1300 220 {lab=bnnf2}
N 960 40 980 40 {lab=sensefoldn}
N 960 40 960 360 {lab=sensefoldn}
N 0 -770 0 -740 {lab=vtail}
N 0 -740 0 -710 {lab=vtail}
N 0 -650 0 -620 {lab=tail}
N -200 -620 -160 -620 {lab=tail}
N -160 -620 -80 -620 {lab=tail}
N -80 -620 0 -620 {lab=tail}
N 0 -620 160 -620 {lab=tail}
N 160 -620 200 -620 {lab=tail}
N 0 -500 0 -470 {lab=outp}
N -120 -500 0 -500 {lab=outp}
N -120 -500 -120 -260 {lab=outp}
N -120 -260 0 -260 {lab=outp}
N 0 -290 0 -260 {lab=outp}
N 0 -410 0 -380 {lab=outn}
N 0 -380 0 -350 {lab=outn}
N 0 -380 120 -380 {lab=outn}
N 120 -500 120 -380 {lab=outn}
C {ipin.sym} -280 -540 0 0 {name=p0 lab=sump}
C {ipin.sym} 280 -540 0 1 {name=p1 lab=sumn}
C {opin.sym} -600 -440 0 1 {name=p2 lab=outp}
C {opin.sym} 600 -440 0 0 {name=p3 lab=outn}
C {ipin.sym} -1500 -900 0 0 {name=p4 lab=vcm}
C {ipin.sym} -40 -440 0 0 {name=p5 lab=phi1}
C {ipin.sym} -40 -320 0 0 {name=p6 lab=phi1b}
C {ipin.sym} -1500 -860 0 0 {name=p7 lab=pd}
C {ipin.sym} -1500 -820 0 0 {name=p8 lab=pdb}
C {iopin.sym} -1500 -780 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1500 -740 0 0 {name=p10 lab=vss}
C {ipin.sym} -1500 -700 0 0 {name=p11 lab=vbp}
C {ipin.sym} -1500 -660 0 0 {name=p12 lab=vbn}
C {ipin.sym} -1500 -620 0 0 {name=p13 lab=vbnc}
C {ipin.sym} -1500 -580 0 0 {name=p14 lab=vbpc}
C {ipin.sym} -1500 -540 0 0 {name=p15 lab=vlo}
C {ipin.sym} -1500 -500 0 0 {name=p16 lab=vhi}
C {ipin.sym} -1500 -460 0 0 {name=p17 lab=cmc}
C {opin.sym} -200 -200 0 0 {name=p18 lab=foldp}
C {opin.sym} 200 -200 0 1 {name=p19 lab=foldn}
C {opin.sym} -460 -620 0 0 {name=p20 lab=loadp}
C {opin.sym} 460 -620 0 1 {name=p21 lab=loadn}
C {ipin.sym} -960 360 0 0 {name=p22 lab=sensefoldp}
C {ipin.sym} 960 360 0 1 {name=p23 lab=sensefoldn}
C {ipin.sym} -960 -360 0 0 {name=p24 lab=senseloadp}
C {ipin.sym} 960 -360 0 1 {name=p25 lab=senseloadn}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -800 0 0 {name=Mhtail
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=14}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -800 0 0 {name=Mhloadp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=2}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -800 0 1 {name=Mhloadn
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=2}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -680 0 0 {name=Mtail
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=14}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -540 0 0 {name=Minp
model=sg13_lv_pmos
spiceprefix=X
w=60u
l=0.3u
ng=6
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -540 0 1 {name=Minn
model=sg13_lv_pmos
spiceprefix=X
w=60u
l=0.3u
ng=6
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -160 0 0 {name=Msinkp
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=1
m=9}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -160 0 1 {name=Msinkn
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=1
m=9}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -320 0 0 {name=Mncp
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=0.5u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -320 0 1 {name=Mncn
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=0.5u
ng=2
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -560 0 0 {name=Mpcp
model=sg13_lv_pmos
spiceprefix=X
w=30u
l=0.5u
ng=3
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -560 0 1 {name=Mpcn
model=sg13_lv_pmos
spiceprefix=X
w=30u
l=0.5u
ng=3
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -680 0 0 {name=Mloadp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=2}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -680 0 1 {name=Mloadn
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=2}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -200 0 0 {name=Mbnph
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -80 0 0 {name=Mbnpt
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 40 0 1 {name=Mbnp1
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 40 0 0 {name=Mbnp2
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 280 0 1 {name=Mbnps1
model=sg13_lv_nmos
spiceprefix=X
w=6.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 280 0 0 {name=Mbnps2
model=sg13_lv_nmos
spiceprefix=X
w=6.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 160 0 1 {name=Mbnpc1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 160 0 0 {name=Mbnpc2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -80 0 1 {name=Mbnpm1
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -80 0 0 {name=Mbnpm2
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 1 {name=Mbnnh
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -80 0 1 {name=Mbnnt
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=Mbnn1
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 1 {name=Mbnn2
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=Mbnns1
model=sg13_lv_nmos
spiceprefix=X
w=6.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 280 0 1 {name=Mbnns2
model=sg13_lv_nmos
spiceprefix=X
w=6.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 160 0 0 {name=Mbnnc1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 160 0 1 {name=Mbnnc2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -80 0 0 {name=Mbnnm1
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -80 0 1 {name=Mbnnm2
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -860 0 0 {name=Mbpph
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -740 0 1 {name=Mbpps1
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -740 0 0 {name=Mbpps2
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -620 0 1 {name=Mbpp1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -620 0 0 {name=Mbpp2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -500 0 0 {name=Mbppt
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -620 0 1 {name=Mbppc1
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -620 0 0 {name=Mbppc2
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 -500 0 1 {name=Mbppm1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -500 0 0 {name=Mbppm2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -860 0 1 {name=Mbpnh
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -740 0 0 {name=Mbpns1
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -740 0 1 {name=Mbpns2
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -620 0 0 {name=Mbpn1
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -620 0 1 {name=Mbpn2
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -500 0 1 {name=Mbpnt
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -620 0 0 {name=Mbpnc1
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -620 0 1 {name=Mbpnc2
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -500 0 0 {name=Mbpnm1
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -500 0 1 {name=Mbpnm2
model=sg13_lv_nmos
spiceprefix=X
w=2.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/rppd.sym} -680 -290 0 0 {name=Rbnp
model=rppd
spiceprefix=X
w=0.5u
l=28.8u
b=0
m=1
body=vss}
C {sg13g2_pr/cap_cmim.sym} -680 -200 0 0 {name=Cbnp
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {sg13g2_pr/rppd.sym} 680 -290 0 0 {name=Rbnn
model=rppd
spiceprefix=X
w=0.5u
l=28.8u
b=0
m=1
body=vss}
C {sg13g2_pr/cap_cmim.sym} 680 -200 0 0 {name=Cbnn
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {sg13g2_pr/cap_cmim.sym} -820 -530 0 0 {name=Cbpp
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {sg13g2_pr/cap_cmim.sym} 820 -530 0 0 {name=Cbpn
model=cap_cmim
spiceprefix=X
w=8u
l=8u
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -440 0 0 {name=Mresn
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=Mresp
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -470 0 0 {name=Mpdop
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -530 0 0 {name=Mpdopb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -470 0 1 {name=Mpdon
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -530 0 1 {name=Mpdonb
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -70 0 1 {name=Mpdgnp
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -70 0 0 {name=Mpdgnn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -590 0 0 {name=Mpdgpp
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -590 0 1 {name=Mpdgpn
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} -600 -800 0 0 {name=l0 sig_type=std_logic lab=pd}
C {lab_pin.sym} -560 -830 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 -800 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -680 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -560 -680 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 -560 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 -320 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 -160 0 0 {name=l7 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -560 -130 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -160 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} -560 -740 0 0 {name=l10 sig_type=std_logic lab=vloadp}
C {lab_pin.sym} -440 -470 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} -400 -440 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -400 -470 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 -530 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -400 -560 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -400 -530 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -500 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 -590 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -700 -620 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -590 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 -170 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 -70 0 1 {name=l22 sig_type=std_logic lab=pd}
C {lab_pin.sym} -680 -40 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 -70 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1140 -860 0 0 {name=l25 sig_type=std_logic lab=pd}
C {lab_pin.sym} -1100 -890 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1100 -860 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1200 -800 0 0 {name=l28 sig_type=std_logic lab=bppv}
C {lab_pin.sym} -860 -740 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -900 -740 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1340 -740 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1300 -740 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -860 -620 0 1 {name=l33 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -900 -620 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1340 -620 0 0 {name=l35 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -1300 -620 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 -470 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -900 -500 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1300 -470 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1300 -500 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 -620 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 -620 0 0 {name=l42 sig_type=std_logic lab=vhi}
C {lab_pin.sym} -1180 -620 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1140 -500 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1100 -470 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1100 -500 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} -940 -680 0 0 {name=l47 sig_type=std_logic lab=bppf1}
C {lab_wire.sym} -1260 -680 0 0 {name=l48 sig_type=std_logic lab=bppf2}
C {lab_wire.sym} -1140 -570 0 0 {name=l49 sig_type=std_logic lab=bppt}
C {lab_wire.sym} -1100 -420 0 0 {name=l50 sig_type=std_logic lab=bppd}
C {lab_pin.sym} -1140 -200 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} -1100 -230 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1100 -200 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1140 -80 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1100 -80 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1200 -140 0 0 {name=l56 sig_type=std_logic lab=bnpv}
C {lab_pin.sym} -900 -80 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1300 -80 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1100 -280 0 0 {name=l59 sig_type=std_logic lab=bnpd}
C {lab_pin.sym} -1220 40 0 0 {name=l60 sig_type=std_logic lab=vlo}
C {lab_wire.sym} -1080 -20 0 0 {name=l61 sig_type=std_logic lab=bnpt}
C {lab_pin.sym} -860 160 0 1 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -900 160 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1340 160 0 0 {name=l64 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -1300 160 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -860 280 0 1 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -900 310 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} -900 280 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1340 280 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1300 310 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1300 280 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_wire.sym} -940 220 0 0 {name=l72 sig_type=std_logic lab=bnpf1}
C {lab_wire.sym} -1260 220 0 0 {name=l73 sig_type=std_logic lab=bnpf2}
C {lab_wire.sym} -800 -560 0 0 {name=l74 sig_type=std_logic lab=gatepp}
C {lab_wire.sym} -760 -200 0 0 {name=l75 sig_type=std_logic lab=gatenp}
C {lab_wire.sym} -680 -245 0 0 {name=l200 sig_type=std_logic lab=zeronp}
C {lab_pin.sym} 600 -800 0 1 {name=l76 sig_type=std_logic lab=pd}
C {lab_pin.sym} 560 -830 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -800 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -680 0 1 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 560 -680 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -560 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -320 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -160 0 1 {name=l83 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 560 -130 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -160 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 -740 0 0 {name=l86 sig_type=std_logic lab=vloadn}
C {lab_pin.sym} 440 -470 0 1 {name=l87 sig_type=std_logic lab=pd}
C {lab_pin.sym} 400 -440 0 1 {name=l88 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 -470 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -530 0 1 {name=l90 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 400 -560 0 1 {name=l91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 -530 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -500 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -590 0 1 {name=l94 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 -620 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -590 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -170 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -70 0 0 {name=l98 sig_type=std_logic lab=pd}
C {lab_pin.sym} 680 -40 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -70 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -860 0 1 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 -890 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -860 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1200 -800 0 0 {name=l104 sig_type=std_logic lab=bpnv}
C {lab_pin.sym} 860 -740 0 0 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 -740 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -740 0 1 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -740 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -620 0 0 {name=l109 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 900 -620 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -620 0 1 {name=l111 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1300 -620 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -470 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -500 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -470 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -500 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -620 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -620 0 1 {name=l118 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1180 -620 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -500 0 1 {name=l120 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 -470 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -500 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_wire.sym} 940 -680 0 0 {name=l123 sig_type=std_logic lab=bpnf1}
C {lab_wire.sym} 1260 -680 0 0 {name=l124 sig_type=std_logic lab=bpnf2}
C {lab_wire.sym} 1140 -570 0 0 {name=l125 sig_type=std_logic lab=bpnt}
C {lab_wire.sym} 1100 -420 0 0 {name=l126 sig_type=std_logic lab=bpnd}
C {lab_pin.sym} 1140 -200 0 1 {name=l127 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 -230 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -200 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -80 0 1 {name=l130 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1100 -80 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1200 -140 0 0 {name=l132 sig_type=std_logic lab=bnnv}
C {lab_pin.sym} 900 -80 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -80 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1100 -280 0 0 {name=l135 sig_type=std_logic lab=bnnd}
C {lab_pin.sym} 1220 40 0 1 {name=l136 sig_type=std_logic lab=vlo}
C {lab_wire.sym} 1080 -20 0 0 {name=l137 sig_type=std_logic lab=bnnt}
C {lab_pin.sym} 860 160 0 0 {name=l138 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 900 160 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 160 0 1 {name=l140 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1300 160 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 280 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 310 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 280 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 280 0 1 {name=l145 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 310 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 280 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_wire.sym} 940 220 0 0 {name=l148 sig_type=std_logic lab=bnnf1}
C {lab_wire.sym} 1260 220 0 0 {name=l149 sig_type=std_logic lab=bnnf2}
C {lab_wire.sym} 800 -560 0 0 {name=l150 sig_type=std_logic lab=gatepn}
C {lab_wire.sym} 760 -200 0 0 {name=l151 sig_type=std_logic lab=gatenn}
C {lab_wire.sym} 680 -245 0 1 {name=l201 sig_type=std_logic lab=zeronn}
C {lab_pin.sym} -40 -800 0 0 {name=l152 sig_type=std_logic lab=pd}
C {lab_pin.sym} 0 -830 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -800 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -680 0 0 {name=l155 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 -680 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 0 -740 0 0 {name=l157 sig_type=std_logic lab=vtail}
C {lab_wire.sym} -80 -620 0 0 {name=l158 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 -440 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -320 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {same density as the load} -535 -792 0 0 0.2 0.2 {layer=8}
T {2 units, 25 uA} -535 -672 0 0 0.2 0.2 {layer=8}
T {weak inversion, 0.15 V at the high swing end} -535 -552 0 0 0.2 0.2 {layer=8}
T {weak inversion, 0.15 V at the low swing end} -535 -312 0 0 0.2 0.2 {layer=8}
T {half the tail plus one load; half the unit's W/L for less gm and noise} -535 -152 0 0 0.2 0.2 {layer=8}
T {near weak inversion for gm, area for flicker noise} -175 -532 0 0 0.2 0.2 {layer=8}
T {output to vcm} -375 -462 0 0 0.2 0.2 {layer=8}
T {output to vcm} -375 -522 0 0 0.2 0.2 {layer=8}
T {booster unity gain between the closed-loop bandwidth and the folding pole} -835 -535 0 1 0.2 0.2 {layer=8}
T {cascode off} -675 -582 0 0 0.2 0.2 {layer=8}
T {15 kOhm, zero near 110 MHz for phase margin, 0.5 um wide as its spread is harmless} -695 -295 0 1 0.2 0.2 {layer=8}
T {booster unity gain between the closed-loop bandwidth and the folding pole} -695 -205 0 1 0.2 0.2 {layer=8}
T {cascode off} -655 -62 0 0 0.2 0.2 {layer=8}
T {header} -1075 -852 0 0 0.2 0.2 {layer=8}
T {half unit source} -925 -732 0 1 0.2 0.2 {layer=8}
T {half unit source} -1275 -732 0 0 0.2 0.2 {layer=8}
T {quarter unit, matches the vbpc diode} -925 -612 0 1 0.2 0.2 {layer=8}
T {quarter unit, matches the vbpc diode} -1275 -612 0 0 0.2 0.2 {layer=8}
T {mirror output} -925 -492 0 1 0.2 0.2 {layer=8}
T {mirror diode} -1275 -492 0 0 0.2 0.2 {layer=8}
T {senses the load node} -1045 -612 0 1 0.2 0.2 {layer=8}
T {vdd - 0.18 V reference} -1155 -612 0 0 0.2 0.2 {layer=8}
T {half unit tail} -1075 -492 0 0 0.2 0.2 {layer=8}
T {header} -1075 -192 0 0 0.2 0.2 {layer=8}
T {half unit tail} -1075 -72 0 0 0.2 0.2 {layer=8}
T {mirror output} -925 -72 0 1 0.2 0.2 {layer=8}
T {mirror diode} -1275 -72 0 0 0.2 0.2 {layer=8}
T {senses the folding node} -1045 48 0 1 0.2 0.2 {layer=8}
T {0.2 V reference} -1155 48 0 0 0.2 0.2 {layer=8}
T {quarter unit, matches the vbnc diode} -925 168 0 1 0.2 0.2 {layer=8}
T {quarter unit, matches the vbnc diode} -1275 168 0 0 0.2 0.2 {layer=8}
T {half unit sink, wider against the narrow-width threshold rise} -925 288 0 1 0.2 0.2 {layer=8}
T {half unit sink, wider against the narrow-width threshold rise} -1275 288 0 0 0.2 0.2 {layer=8}
T {same density as the load} 535 -792 0 1 0.2 0.2 {layer=8}
T {2 units, 25 uA} 535 -672 0 1 0.2 0.2 {layer=8}
T {weak inversion, 0.15 V at the high swing end} 535 -552 0 1 0.2 0.2 {layer=8}
T {weak inversion, 0.15 V at the low swing end} 535 -312 0 1 0.2 0.2 {layer=8}
T {half the tail plus one load; half the unit's W/L for less gm and noise} 535 -152 0 1 0.2 0.2 {layer=8}
T {near weak inversion for gm, area for flicker noise} 175 -532 0 1 0.2 0.2 {layer=8}
T {output to vcm} 375 -462 0 1 0.2 0.2 {layer=8}
T {output to vcm} 375 -522 0 1 0.2 0.2 {layer=8}
T {booster unity gain between the closed-loop bandwidth and the folding pole} 835 -535 0 0 0.2 0.2 {layer=8}
T {cascode off} 675 -582 0 1 0.2 0.2 {layer=8}
T {15 kOhm, zero near 110 MHz for phase margin, 0.5 um wide as its spread is harmless} 695 -295 0 0 0.2 0.2 {layer=8}
T {booster unity gain between the closed-loop bandwidth and the folding pole} 695 -205 0 0 0.2 0.2 {layer=8}
T {cascode off} 655 -62 0 1 0.2 0.2 {layer=8}
T {header} 1075 -852 0 1 0.2 0.2 {layer=8}
T {half unit source} 925 -732 0 0 0.2 0.2 {layer=8}
T {half unit source} 1275 -732 0 1 0.2 0.2 {layer=8}
T {quarter unit, matches the vbpc diode} 925 -612 0 0 0.2 0.2 {layer=8}
T {quarter unit, matches the vbpc diode} 1275 -612 0 1 0.2 0.2 {layer=8}
T {mirror output} 925 -492 0 0 0.2 0.2 {layer=8}
T {mirror diode} 1275 -492 0 1 0.2 0.2 {layer=8}
T {senses the load node} 1045 -612 0 0 0.2 0.2 {layer=8}
T {vdd - 0.18 V reference} 1155 -612 0 1 0.2 0.2 {layer=8}
T {half unit tail} 1075 -492 0 1 0.2 0.2 {layer=8}
T {header} 1075 -192 0 1 0.2 0.2 {layer=8}
T {half unit tail} 1075 -72 0 1 0.2 0.2 {layer=8}
T {mirror output} 925 -72 0 0 0.2 0.2 {layer=8}
T {mirror diode} 1275 -72 0 1 0.2 0.2 {layer=8}
T {senses the folding node} 1045 48 0 0 0.2 0.2 {layer=8}
T {0.2 V reference} 1155 48 0 1 0.2 0.2 {layer=8}
T {quarter unit, matches the vbnc diode} 925 168 0 0 0.2 0.2 {layer=8}
T {quarter unit, matches the vbnc diode} 1275 168 0 1 0.2 0.2 {layer=8}
T {half unit sink, wider against the narrow-width threshold rise} 925 288 0 0 0.2 0.2 {layer=8}
T {half unit sink, wider against the narrow-width threshold rise} 1275 288 0 1 0.2 0.2 {layer=8}
T {same density as the tail, so the drop matches the bias} 25 -792 0 0 0.2 0.2 {layer=8}
T {14 units, 170 uA} 25 -672 0 0 0.2 0.2 {layer=8}
T {0.5 um has the lowest mid-rail threshold} 25 -432 0 0 0.2 0.2 {layer=8}
T {about 3 kOhm with the NMOS at ss_cold} 25 -312 0 0 0.2 0.2 {layer=8}
