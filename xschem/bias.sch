v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -680 -460 -560 -460 {lab=pd}
N -560 -460 760 -460 {lab=pd}
N 760 -460 1360 -460 {lab=pd}
N 1360 -460 1960 -460 {lab=pd}
N 1960 -460 2560 -460 {lab=pd}
N 2560 -460 3260 -460 {lab=pd}
N 3260 -460 5660 -460 {lab=pd}
N -560 -460 -560 560 {lab=pd}
N -560 560 300 560 {lab=pd}
N 300 560 3560 560 {lab=pd}
N 3560 560 4900 560 {lab=pd}
N 4900 560 5220 560 {lab=pd}
N 5220 560 5300 560 {lab=pd}
N -680 590 3860 590 {lab=pdb}
N 3860 590 4260 590 {lab=pdb}
N 4260 590 4580 590 {lab=pdb}
N 4580 590 5300 590 {lab=pdb}
N -440 60 20 60 {lab=ibias}
N 20 60 200 60 {lab=ibias}
N 200 60 360 60 {lab=ibias}
N 20 60 20 150 {lab=ibias}
N 20 150 20 170 {lab=ibias}
N 360 60 360 170 {lab=ibias}
N -40 200 -20 200 {lab=ibias}
N -40 150 -40 200 {lab=ibias}
N -40 150 20 150 {lab=ibias}
N 20 230 20 250 {lab=vss}
N 20 200 30 200 {lab=vss}
N 30 200 30 230 {lab=vss}
N 20 230 30 230 {lab=vss}
N 360 230 360 250 {lab=vss}
N 360 200 370 200 {lab=vss}
N 370 200 370 230 {lab=vss}
N 360 230 370 230 {lab=vss}
N 300 200 320 200 {lab=pd}
N 300 200 300 560 {lab=pd}
N 820 -410 820 -390 {lab=vdd}
N 820 -360 830 -360 {lab=vdd}
N 830 -390 830 -360 {lab=vdd}
N 820 -390 830 -390 {lab=vdd}
N 760 -360 780 -360 {lab=pd}
N 760 -460 760 -360 {lab=pd}
N 820 -330 820 -290 {lab=vref}
N 820 -290 820 -230 {lab=vref}
N 820 -170 820 -150 {lab=vbp}
N 820 -150 820 -120 {lab=vbp}
N 820 -120 820 -70 {lab=vbp}
N 760 -200 780 -200 {lab=vbp}
N 760 -200 760 -150 {lab=vbp}
N 760 -150 820 -150 {lab=vbp}
N 820 -10 820 40 {lab=vrefc}
N 820 40 820 90 {lab=vrefc}
N 820 -200 830 -200 {lab=vdd}
N 830 -250 830 -200 {lab=vdd}
N 820 -40 830 -40 {lab=vss}
N 830 -40 830 5 {lab=vss}
N 820 150 820 170 {lab=vss}
N 820 120 830 120 {lab=vss}
N 830 120 830 150 {lab=vss}
N 820 150 830 150 {lab=vss}
N 820 -120 1000 -120 {lab=vbp}
N 1000 -120 1080 -120 {lab=vbp}
N 680 -290 820 -290 {lab=vref}
N 680 40 820 40 {lab=vrefc}
N 1420 -410 1420 -390 {lab=vdd}
N 1420 -360 1430 -360 {lab=vdd}
N 1430 -390 1430 -360 {lab=vdd}
N 1420 -390 1430 -390 {lab=vdd}
N 1360 -360 1380 -360 {lab=pd}
N 1360 -460 1360 -360 {lab=pd}
N 1420 -330 1420 -290 {lab=vlosup}
N 1420 -290 1420 -230 {lab=vlosup}
N 1420 -170 1420 -120 {lab=vbnc}
N 1420 -120 1420 -90 {lab=vbnc}
N 1420 -90 1420 -70 {lab=vbnc}
N 1360 -40 1380 -40 {lab=vbnc}
N 1360 -90 1360 -40 {lab=vbnc}
N 1360 -90 1420 -90 {lab=vbnc}
N 1420 -10 1420 40 {lab=vlo}
N 1420 40 1420 270 {lab=vlo}
N 1420 330 1420 350 {lab=vss}
N 1420 -200 1430 -200 {lab=vdd}
N 1430 -250 1430 -200 {lab=vdd}
N 1420 -40 1430 -40 {lab=vss}
N 1430 -40 1430 5 {lab=vss}
N 1420 -120 1740 -120 {lab=vbnc}
N 1740 -120 1800 -120 {lab=vbnc}
N 1420 40 1700 40 {lab=vlo}
N 1700 40 1800 40 {lab=vlo}
N 1280 -290 1420 -290 {lab=vlosup}
N 2020 -410 2020 -390 {lab=vdd}
N 2020 -360 2030 -360 {lab=vdd}
N 2030 -390 2030 -360 {lab=vdd}
N 2020 -390 2030 -390 {lab=vdd}
N 1960 -360 1980 -360 {lab=pd}
N 1960 -460 1960 -360 {lab=pd}
N 2020 -330 2020 -290 {lab=vrepsup}
N 2020 -290 2020 -230 {lab=vrepsup}
N 2020 -170 2020 -120 {lab=vrepp}
N 2020 -120 2020 -70 {lab=vrepp}
N 2020 -10 2020 20 {lab=vcmref}
N 2020 20 2020 70 {lab=vcmref}
N 2020 70 2020 90 {lab=vcmref}
N 1960 120 1980 120 {lab=vcmref}
N 1960 70 1960 120 {lab=vcmref}
N 1960 70 2020 70 {lab=vcmref}
N 2020 -200 2030 -200 {lab=vdd}
N 2030 -250 2030 -200 {lab=vdd}
N 2020 -40 2030 -40 {lab=vdd}
N 2030 -85 2030 -40 {lab=vdd}
N 2020 150 2020 170 {lab=vss}
N 2020 120 2030 120 {lab=vss}
N 2030 120 2030 150 {lab=vss}
N 2020 150 2030 150 {lab=vss}
N 2020 20 2300 20 {lab=vcmref}
N 2300 20 2420 20 {lab=vcmref}
N 1880 -290 2020 -290 {lab=vrepsup}
N 1880 -120 2020 -120 {lab=vrepp}
N 2620 -410 2620 -390 {lab=vdd}
N 2620 -360 2630 -360 {lab=vdd}
N 2630 -390 2630 -360 {lab=vdd}
N 2620 -390 2630 -390 {lab=vdd}
N 2560 -360 2580 -360 {lab=pd}
N 2560 -460 2560 -360 {lab=pd}
N 2620 -330 2620 -290 {lab=vxsup}
N 2620 -290 2620 -230 {lab=vxsup}
N 2620 -170 2620 -40 {lab=vx}
N 2620 -40 2620 40 {lab=vx}
N 2620 40 2620 270 {lab=vx}
N 2620 40 2800 40 {lab=vx}
N 2800 40 2800 70 {lab=vx}
N 2620 330 2620 350 {lab=vss}
N 2800 130 2800 160 {lab=vss}
N 2620 -200 2630 -200 {lab=vdd}
N 2630 -250 2630 -200 {lab=vdd}
N 2620 -40 2900 -40 {lab=vx}
N 2900 -40 3020 -40 {lab=vx}
N 2480 -290 2620 -290 {lab=vxsup}
N 3320 -410 3320 -390 {lab=vdd}
N 3320 -360 3330 -360 {lab=vdd}
N 3330 -390 3330 -360 {lab=vdd}
N 3320 -390 3330 -390 {lab=vdd}
N 3260 -360 3280 -360 {lab=pd}
N 3260 -460 3260 -360 {lab=pd}
N 3320 -330 3320 -290 {lab=suph}
N 3320 -290 3320 -230 {lab=suph}
N 3320 -170 3320 -120 {lab=sun}
N 3320 -120 3320 -70 {lab=sun}
N 3320 -120 3620 -120 {lab=sun}
N 3620 -120 3740 -120 {lab=sun}
N 3740 -120 3860 -120 {lab=sun}
N 3860 -120 3860 0 {lab=sun}
N 3860 0 3880 0 {lab=sun}
N 3620 -120 3620 -70 {lab=sun}
N 3320 -200 3330 -200 {lab=vdd}
N 3330 -250 3330 -200 {lab=vdd}
N 3320 -10 3320 10 {lab=vss}
N 3320 -40 3330 -40 {lab=vss}
N 3330 -40 3330 -10 {lab=vss}
N 3320 -10 3330 -10 {lab=vss}
N 3620 -10 3620 10 {lab=vss}
N 3620 -40 3630 -40 {lab=vss}
N 3630 -40 3630 -10 {lab=vss}
N 3620 -10 3630 -10 {lab=vss}
N 3560 -40 3580 -40 {lab=pd}
N 3560 -40 3560 560 {lab=pd}
N 3920 -60 3920 -30 {lab=vbp}
N 3920 30 3920 80 {lab=suf}
N 3920 80 3920 130 {lab=suf}
N 3920 0 3930 0 {lab=vss}
N 3930 0 3930 45 {lab=vss}
N 3920 190 3920 210 {lab=vss}
N 3920 160 3930 160 {lab=vss}
N 3930 160 3930 190 {lab=vss}
N 3920 190 3930 190 {lab=vss}
N 3860 160 3880 160 {lab=pdb}
N 3860 160 3860 590 {lab=pdb}
N 3180 -290 3320 -290 {lab=suph}
N 3780 80 3920 80 {lab=suf}
N 4320 -250 4320 -230 {lab=vdd}
N 4320 -200 4330 -200 {lab=vdd}
N 4330 -230 4330 -200 {lab=vdd}
N 4320 -230 4330 -230 {lab=vdd}
N 4320 -170 4320 -150 {lab=vbp}
N 4260 -200 4280 -200 {lab=pdb}
N 4260 -200 4260 590 {lab=pdb}
N 4640 -250 4640 -230 {lab=vdd}
N 4640 -200 4650 -200 {lab=vdd}
N 4650 -230 4650 -200 {lab=vdd}
N 4640 -230 4650 -230 {lab=vdd}
N 4640 -170 4640 -150 {lab=vbpc}
N 4580 -200 4600 -200 {lab=pdb}
N 4580 -200 4580 590 {lab=pdb}
N 4960 -170 4960 -150 {lab=vss}
N 4960 -200 4970 -200 {lab=vss}
N 4970 -200 4970 -170 {lab=vss}
N 4960 -170 4970 -170 {lab=vss}
N 4960 -250 4960 -230 {lab=vbnc}
N 4900 -200 4920 -200 {lab=pd}
N 4900 -200 4900 560 {lab=pd}
N 5280 -170 5280 -150 {lab=vss}
N 5280 -200 5290 -200 {lab=vss}
N 5290 -200 5290 -170 {lab=vss}
N 5280 -170 5290 -170 {lab=vss}
N 5280 -250 5280 -230 {lab=vcmref}
N 5220 -200 5240 -200 {lab=pd}
N 5220 -200 5220 560 {lab=pd}
N 5720 -410 5720 -390 {lab=vdd}
N 5720 -360 5730 -360 {lab=vdd}
N 5730 -390 5730 -360 {lab=vdd}
N 5720 -390 5730 -390 {lab=vdd}
N 5660 -360 5680 -360 {lab=pd}
N 5660 -460 5660 -360 {lab=pd}
N 5720 -330 5720 -310 {lab=vhisup}
N 5720 -310 5720 -270 {lab=vhisup}
N 5720 -210 5720 -180 {lab=vhi}
N 5720 -180 5720 -130 {lab=vhi}
N 5720 -70 5720 -50 {lab=vbpc}
N 5720 -50 5720 0 {lab=vbpc}
N 5720 0 5720 30 {lab=vbpc}
N 5660 -100 5680 -100 {lab=vbpc}
N 5660 -100 5660 -50 {lab=vbpc}
N 5660 -50 5720 -50 {lab=vbpc}
N 5720 90 5720 140 {lab=vhic}
N 5720 140 5720 190 {lab=vhic}
N 5720 -100 5730 -100 {lab=vdd}
N 5730 -145 5730 -100 {lab=vdd}
N 5720 60 5730 60 {lab=vss}
N 5730 60 5730 105 {lab=vss}
N 5720 250 5720 270 {lab=vss}
N 5720 220 5730 220 {lab=vss}
N 5730 220 5730 250 {lab=vss}
N 5720 250 5730 250 {lab=vss}
N 5720 -180 6180 -180 {lab=vhi}
N 6180 -180 6260 -180 {lab=vhi}
N 5720 0 6180 0 {lab=vbpc}
N 6180 0 6260 0 {lab=vbpc}
N 5580 -310 5720 -310 {lab=vhisup}
N 5580 140 5720 140 {lab=vhic}
C {ipin.sym} -440 60 0 0 {name=p0 lab=ibias}
C {opin.sym} 1080 -120 0 0 {name=p1 lab=vbp}
C {opin.sym} 1800 -120 0 0 {name=p2 lab=vbnc}
C {opin.sym} 6260 0 0 0 {name=p3 lab=vbpc}
C {opin.sym} 1800 40 0 0 {name=p4 lab=vlo}
C {opin.sym} 6260 -180 0 0 {name=p5 lab=vhi}
C {opin.sym} 2420 20 0 0 {name=p6 lab=vcmref}
C {opin.sym} 3020 -40 0 0 {name=p7 lab=vx}
C {ipin.sym} -680 -460 0 0 {name=p8 lab=pd}
C {ipin.sym} -680 590 0 0 {name=p9 lab=pdb}
C {iopin.sym} -680 -600 0 0 {name=p10 lab=vdd}
C {iopin.sym} -680 -560 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Min
model=sg13_lv_nmos
spiceprefix=X
w=8.5u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=Mdump
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {capa.sym} 200 90 0 0 {name=Ccwibias
value=8f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=Mhref
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mpref
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=Mcref
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=Mnref
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {capa.sym} 1000 -90 0 0 {name=Ccwvbp
value=8f
m=1}
C {capa.sym} 680 -260 0 0 {name=Ccw_vref
value=1f
m=1}
C {capa.sym} 680 70 0 0 {name=Ccw_vrefc
value=1f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=Mhlo
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=Mplo
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 0 {name=Mnlo
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/rppd.sym} 1420 300 0 0 {name=Rlo
model=rppd
spiceprefix=X
w=2u
l=131.5u
b=0
m=1
body=vss}
C {capa.sym} 1740 -90 0 0 {name=Ccwvbnc
value=4f
m=1}
C {capa.sym} 1700 70 0 0 {name=Ccwvlo
value=4f
m=1}
C {capa.sym} 1280 -260 0 0 {name=Ccw_vlosup
value=1f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -360 0 0 {name=Mhrep
model=sg13_lv_pmos
spiceprefix=X
w=11.25u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=Mprep
model=sg13_lv_pmos
spiceprefix=X
w=11.25u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -40 0 0 {name=Mcrep
model=sg13_lv_pmos
spiceprefix=X
w=11.25u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=Mnrep
model=sg13_lv_nmos
spiceprefix=X
w=9.95u
l=2u
ng=1
m=1}
C {capa.sym} 2300 50 0 0 {name=Ccwvcmref
value=4f
m=1}
C {capa.sym} 1880 -260 0 0 {name=Ccw_vrepsup
value=1f
m=1}
C {capa.sym} 1880 -90 0 0 {name=Ccw_vrepp
value=1f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -360 0 0 {name=Mhvx
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=Mpvx
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {sg13g2_pr/rppd.sym} 2620 300 0 0 {name=Rvx
model=rppd
spiceprefix=X
w=2u
l=197.5u
b=0
m=1
body=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 100 0 1 {name=Cvx
model=cap_cmim
spiceprefix=X
w=36u
l=36u
m=1}
C {capa.sym} 2900 -10 0 0 {name=Ccwvx
value=6f
m=1}
C {capa.sym} 2480 -260 0 0 {name=Ccw_vxsup
value=1f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -360 0 0 {name=Msuh
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=Msup
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=10u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -40 0 0 {name=Msdn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -40 0 0 {name=Msupd
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=Msu
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 160 0 0 {name=Msuf
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} 3740 -90 0 0 {name=Ccwsun
value=2f
m=1}
C {capa.sym} 3180 -260 0 0 {name=Ccw_suph
value=1f
m=1}
C {capa.sym} 3780 110 0 0 {name=Ccw_suf
value=1f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -200 0 0 {name=Mpdbp
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 -200 0 0 {name=Mpdbpc
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 -200 0 0 {name=Mpdbnc
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 -200 0 0 {name=Mpdcm
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -360 0 0 {name=Mhhi
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/rppd.sym} 5720 -240 0 0 {name=Rhi
model=rppd
spiceprefix=X
w=2u
l=118.5u
b=0
m=1
body=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -100 0 0 {name=Mphi
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 60 0 0 {name=Mchi
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 220 0 0 {name=Mnhi
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=1u
ng=1
m=1}
C {capa.sym} 6180 -150 0 0 {name=Ccwvhi
value=4f
m=1}
C {capa.sym} 6180 30 0 0 {name=Ccwvbpc
value=4f
m=1}
C {capa.sym} 5580 -280 0 0 {name=Ccw_vhisup
value=1f
m=1}
C {capa.sym} 5580 170 0 0 {name=Ccw_vhic
value=1f
m=1}
C {lab_pin.sym} 20 250 0 1 {name=l0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 250 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -410 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -250 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 5 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 170 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -40 0 0 {name=l7 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 780 120 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 -60 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 760 -290 0 0 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} 680 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 760 40 0 0 {name=l13 sig_type=std_logic lab=vrefc}
C {lab_pin.sym} 1420 -410 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 350 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 -250 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1430 5 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -200 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1740 -60 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -230 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1360 -290 0 0 {name=l22 sig_type=std_logic lab=vlosup}
C {lab_pin.sym} 2020 -410 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2030 -250 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2030 -85 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 170 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -200 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 -40 0 0 {name=l28 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2300 80 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1960 -290 0 0 {name=l31 sig_type=std_logic lab=vrepsup}
C {lab_pin.sym} 1880 -60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1960 -120 0 0 {name=l33 sig_type=std_logic lab=vrepp}
C {lab_pin.sym} 2620 -410 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 160 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2630 -250 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2900 20 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -230 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2560 -290 0 0 {name=l41 sig_type=std_logic lab=vxsup}
C {lab_pin.sym} 3320 -410 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3500 -120 0 1 {name=l43 sig_type=std_logic lab=sun}
C {lab_pin.sym} 3330 -250 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 -200 0 0 {name=l45 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3280 -40 0 0 {name=l46 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3320 10 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 10 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 -60 0 1 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3930 45 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 210 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 -60 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 -230 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3260 -290 0 0 {name=l54 sig_type=std_logic lab=suph}
C {lab_wire.sym} 3840 80 0 0 {name=l55 sig_type=std_logic lab=suf}
C {lab_pin.sym} 3780 140 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 -250 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 -150 0 1 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4640 -250 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4640 -150 0 1 {name=l60 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 4960 -150 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4960 -250 0 1 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 5280 -150 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5280 -250 0 1 {name=l64 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 5720 -410 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5730 -145 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5730 105 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5720 270 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5680 60 0 0 {name=l69 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 5680 220 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 6180 -120 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6180 60 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 -250 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5660 -310 0 0 {name=l74 sig_type=std_logic lab=vhisup}
C {lab_pin.sym} 5580 200 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5660 140 0 0 {name=l76 sig_type=std_logic lab=vhic}
T {8.5 um: the 10 um mirrors
carry 1.26 to 1.33 times
the input, above the width
ratio, for the OTA's GBW
at slow-hot} 105 194 0 0 0.2 0.2 {layer=8}
T {takes the input current in power-down} 445 194 0 0 0.2 0.2 {layer=8}
T {wire load, long route to the OTA} 215 112 0 0 0.2 0.2 {layer=8}
T {same density as the OTA headers} 905 -366 0 0 0.2 0.2 {layer=8}
T {wire load, long route to the OTA} 1015 -68 0 0 0.2 0.2 {layer=8}
T {internal net} 695 -238 0 0 0.2 0.2 {layer=8}
T {internal net} 695 92 0 0 0.2 0.2 {layer=8}
T {unit PMOS} 905 -206 0 0 0.2 0.2 {layer=8}
T {cascode, keeps the mirror at the diode's drain voltage} 905 -46 0 0 0.2 0.2 {layer=8}
T {unit NMOS} 905 114 0 0 0.2 0.2 {layer=8}
T {header} 1505 -366 0 0 0.2 0.2 {layer=8}
T {wire load} 1755 -68 0 0 0.2 0.2 {layer=8}
T {wire load} 1715 92 0 0 0.2 0.2 {layer=8}
T {internal net} 1295 -238 0 0 0.2 0.2 {layer=8}
T {unit PMOS} 1505 -206 0 0 0.2 0.2 {layer=8}
T {four times the booster cascode} 1505 -46 0 0 0.2 0.2 {layer=8}
T {0.2 V at 12.1 uA} 1540 294 0 0 0.2 0.2 {layer=8}
T {same density as the OTA headers} 2105 -366 0 0 0.2 0.2 {layer=8}
T {wire load} 2315 72 0 0 0.2 0.2 {layer=8}
T {internal net} 1895 -238 0 0 0.2 0.2 {layer=8}
T {internal net} 1895 -68 0 0 0.2 0.2 {layer=8}
T {9/8 unit, half the tail plus one load} 2105 -206 0 0 0.2 0.2 {layer=8}
T {holds the replica at the load's drain voltage} 2105 -46 0 0 0.2 0.2 {layer=8}
T {an eighth of one folding sink, narrowed for its higher drain voltage} 2105 114 0 0 0.2 0.2 {layer=8}
T {header} 2705 -366 0 0 0.2 0.2 {layer=8}
T {wire load} 2915 12 0 0 0.2 0.2 {layer=8}
T {internal net} 2495 -238 0 0 0.2 0.2 {layer=8}
T {unit PMOS} 2705 -206 0 0 0.2 0.2 {layer=8}
T {0.3 V at 12.1 uA} 2740 294 0 0 0.2 0.2 {layer=8}
T {2 pF, holds vx against top-plate charge} 2815 132 0 0 0.2 0.2 {layer=8}
T {header} 3405 -366 0 0 0.2 0.2 {layer=8}
T {wire load} 3755 -68 0 0 0.2 0.2 {layer=8}
T {internal net} 3195 -238 0 0 0.2 0.2 {layer=8}
T {internal net} 3795 132 0 0 0.2 0.2 {layer=8}
T {weak, loses to the detector once vbnc is up} 3405 -206 0 0 0.2 0.2 {layer=8}
T {vbnc detector} 3405 -46 0 0 0.2 0.2 {layer=8}
T {no pull in power-down} 3705 -46 0 0 0.2 0.2 {layer=8}
T {start-up pull on the PMOS reference} 4005 -6 0 0 0.2 0.2 {layer=8}
T {footer} 4005 154 0 0 0.2 0.2 {layer=8}
T {PMOS mirrors off} 4405 -206 0 0 0.2 0.2 {layer=8}
T {PMOS cascodes off} 4725 -206 0 0 0.2 0.2 {layer=8}
T {NMOS cascodes off} 5045 -206 0 0 0.2 0.2 {layer=8}
T {common-mode sinks off} 5365 -206 0 0 0.2 0.2 {layer=8}
T {header} 5805 -366 0 0 0.2 0.2 {layer=8}
T {wire load} 6195 -128 0 0 0.2 0.2 {layer=8}
T {wire load} 6195 52 0 0 0.2 0.2 {layer=8}
T {internal net} 5595 -258 0 0 0.2 0.2 {layer=8}
T {internal net} 5595 192 0 0 0.2 0.2 {layer=8}
T {0.18 V at 12.1 uA} 5840 -246 0 0 0.2 0.2 {layer=8}
T {four times the booster cascode} 5805 -106 0 0 0.2 0.2 {layer=8}
T {cascode, keeps the mirror at the diode's drain voltage} 5805 54 0 0 0.2 0.2 {layer=8}
T {unit NMOS} 5805 214 0 0 0.2 0.2 {layer=8}
