v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -220 -250 -220 -230 {lab=vdd}
N -230 -200 -220 -200 {lab=vdd}
N -230 -230 -230 -200 {lab=vdd}
N -230 -230 -220 -230 {lab=vdd}
N -230 -60 -220 -60 {lab=vss}
N -230 -60 -230 -15 {lab=vss}
N -220 100 -210 100 {lab=vss}
N -210 55 -210 100 {lab=vss}
N -220 -170 -220 -150 {lab=op}
N -220 -150 -220 -110 {lab=op}
N -220 -110 -220 -90 {lab=op}
N -220 -30 -220 20 {lab=ip}
N -220 20 -220 70 {lab=ip}
N -220 130 -220 160 {lab=s}
N -220 160 0 160 {lab=s}
N -180 -200 -140 -200 {lab=xop}
N -140 -200 -140 -130 {lab=xop}
N -140 -130 -140 -60 {lab=xop}
N -180 -60 -140 -60 {lab=xop}
N -760 -250 -760 -230 {lab=vdd}
N -770 -200 -760 -200 {lab=vdd}
N -770 -230 -770 -200 {lab=vdd}
N -770 -230 -760 -230 {lab=vdd}
N -760 -170 -760 -150 {lab=op}
N -760 -150 -680 -150 {lab=op}
N -680 -150 -600 -150 {lab=op}
N -600 -150 -220 -150 {lab=op}
N -760 -70 -760 -50 {lab=vdd}
N -770 -20 -760 -20 {lab=vdd}
N -770 -50 -770 -20 {lab=vdd}
N -770 -50 -760 -50 {lab=vdd}
N -760 10 -760 20 {lab=ip}
N -760 20 -600 20 {lab=ip}
N -600 20 -220 20 {lab=ip}
N -720 -200 -700 -200 {lab=clkc}
N -700 -200 -700 -20 {lab=clkc}
N -720 -20 -700 -20 {lab=clkc}
N -700 -20 -700 950 {lab=clkc}
N -1600 100 -1300 100 {lab=tp}
N -1300 100 -1180 100 {lab=tp}
N -1180 100 -260 100 {lab=tp}
N -1180 -50 -1180 -30 {lab=vdd}
N -1190 0 -1180 0 {lab=vdd}
N -1190 -30 -1190 0 {lab=vdd}
N -1190 -30 -1180 -30 {lab=vdd}
N -1180 30 -1180 100 {lab=tp}
N -1140 0 -1120 0 {lab=phi1ab}
N -1120 0 -1120 920 {lab=phi1ab}
N -1600 100 -1600 130 {lab=tp}
N -1600 190 -1600 260 {lab=bp}
N -2480 260 -2460 260 {lab=bp}
N -2460 260 -1900 260 {lab=bp}
N -1900 260 -1700 260 {lab=bp}
N -1700 260 -1600 260 {lab=bp}
N -1600 260 -1380 260 {lab=bp}
N -1380 260 -1380 330 {lab=bp}
N -1380 360 -1370 360 {lab=vss}
N -1370 315 -1370 360 {lab=vss}
N -1380 390 -1380 540 {lab=vinp}
N -1440 360 -1420 360 {lab=gatep}
N -1440 360 -1440 540 {lab=gatep}
N -1900 260 -1900 330 {lab=bp}
N -2460 260 -2460 330 {lab=bp}
N -1900 390 -1900 460 {lab=thpl}
N -3380 460 -3280 460 {lab=thpl}
N -3280 460 -3100 460 {lab=thpl}
N -3100 460 -2970 460 {lab=thpl}
N -2970 460 -2800 460 {lab=thpl}
N -2800 460 -2670 460 {lab=thpl}
N -2670 460 -2460 460 {lab=thpl}
N -2460 460 -2300 460 {lab=thpl}
N -2300 460 -1900 460 {lab=thpl}
N -2460 390 -2460 460 {lab=thpl}
N -1900 360 -1890 360 {lab=vss}
N -1890 315 -1890 360 {lab=vss}
N -2460 360 -2450 360 {lab=vdd}
N -2450 315 -2450 360 {lab=vdd}
N -1960 360 -1940 360 {lab=phi2}
N -1960 360 -1960 860 {lab=phi2}
N -2520 360 -2500 360 {lab=phi2b}
N -2520 360 -2520 890 {lab=phi2b}
N -2800 460 -2800 530 {lab=thpl}
N -2800 590 -2800 620 {lab=thpl}
N -2800 620 -2670 620 {lab=thpl}
N -2670 460 -2670 620 {lab=thpl}
N -3100 460 -3100 530 {lab=thpl}
N -3100 590 -3100 620 {lab=thpl}
N -3100 620 -2970 620 {lab=thpl}
N -2970 460 -2970 620 {lab=thpl}
N -2800 560 -2790 560 {lab=vss}
N -2790 515 -2790 560 {lab=vss}
N -3100 560 -3090 560 {lab=vdd}
N -3090 515 -3090 560 {lab=vdd}
N -2860 560 -2840 560 {lab=phi2b}
N -2860 560 -2860 890 {lab=phi2b}
N -3160 560 -3140 560 {lab=phi2}
N -3160 560 -3160 860 {lab=phi2}
N -3280 430 -3280 460 {lab=thpl}
N -3280 300 -3280 370 {lab=thp}
N -3380 520 -3380 540 {lab=vss}
N 220 -250 220 -230 {lab=vdd}
N 220 -200 230 -200 {lab=vdd}
N 230 -230 230 -200 {lab=vdd}
N 220 -230 230 -230 {lab=vdd}
N 220 -60 230 -60 {lab=vss}
N 230 -60 230 -15 {lab=vss}
N 210 100 220 100 {lab=vss}
N 210 55 210 100 {lab=vss}
N 220 -170 220 -150 {lab=on}
N 220 -150 220 -130 {lab=on}
N 220 -130 220 -90 {lab=on}
N 220 -30 220 20 {lab=in}
N 220 20 220 70 {lab=in}
N 220 130 220 160 {lab=s}
N 0 160 120 160 {lab=s}
N 120 160 220 160 {lab=s}
N 140 -200 180 -200 {lab=xon}
N 140 -200 140 -110 {lab=xon}
N 140 -110 140 -60 {lab=xon}
N 140 -60 180 -60 {lab=xon}
N 760 -250 760 -230 {lab=vdd}
N 760 -200 770 -200 {lab=vdd}
N 770 -230 770 -200 {lab=vdd}
N 760 -230 770 -230 {lab=vdd}
N 760 -170 760 -150 {lab=on}
N 220 -150 600 -150 {lab=on}
N 600 -150 680 -150 {lab=on}
N 680 -150 760 -150 {lab=on}
N 760 -70 760 -50 {lab=vdd}
N 760 -20 770 -20 {lab=vdd}
N 770 -50 770 -20 {lab=vdd}
N 760 -50 770 -50 {lab=vdd}
N 760 10 760 20 {lab=in}
N 220 20 600 20 {lab=in}
N 600 20 760 20 {lab=in}
N 700 -200 720 -200 {lab=clkc}
N 700 -200 700 -20 {lab=clkc}
N 700 -20 720 -20 {lab=clkc}
N 700 -20 700 950 {lab=clkc}
N 260 100 1180 100 {lab=tn}
N 1180 100 1300 100 {lab=tn}
N 1300 100 1600 100 {lab=tn}
N 1180 -50 1180 -30 {lab=vdd}
N 1180 0 1190 0 {lab=vdd}
N 1190 -30 1190 0 {lab=vdd}
N 1180 -30 1190 -30 {lab=vdd}
N 1180 30 1180 100 {lab=tn}
N 1120 0 1140 0 {lab=phi1ab}
N 1120 0 1120 920 {lab=phi1ab}
N 1600 100 1600 130 {lab=tn}
N 1600 190 1600 260 {lab=bn}
N 1380 260 1600 260 {lab=bn}
N 1600 260 1700 260 {lab=bn}
N 1700 260 1900 260 {lab=bn}
N 1900 260 2460 260 {lab=bn}
N 2460 260 2480 260 {lab=bn}
N 1380 260 1380 330 {lab=bn}
N 1370 360 1380 360 {lab=vss}
N 1370 315 1370 360 {lab=vss}
N 1380 390 1380 540 {lab=vinn}
N 1420 360 1440 360 {lab=gaten}
N 1440 360 1440 540 {lab=gaten}
N 1900 260 1900 330 {lab=bn}
N 2460 260 2460 330 {lab=bn}
N 1900 390 1900 460 {lab=thnl}
N 1900 460 2300 460 {lab=thnl}
N 2300 460 2460 460 {lab=thnl}
N 2460 460 2670 460 {lab=thnl}
N 2670 460 2800 460 {lab=thnl}
N 2800 460 2970 460 {lab=thnl}
N 2970 460 3100 460 {lab=thnl}
N 3100 460 3280 460 {lab=thnl}
N 3280 460 3380 460 {lab=thnl}
N 2460 390 2460 460 {lab=thnl}
N 1890 360 1900 360 {lab=vss}
N 1890 315 1890 360 {lab=vss}
N 2450 360 2460 360 {lab=vdd}
N 2450 315 2450 360 {lab=vdd}
N 1940 360 1960 360 {lab=phi2}
N 1960 360 1960 860 {lab=phi2}
N 2500 360 2520 360 {lab=phi2b}
N 2520 360 2520 890 {lab=phi2b}
N 2800 460 2800 530 {lab=thnl}
N 2800 590 2800 620 {lab=thnl}
N 2670 620 2800 620 {lab=thnl}
N 2670 460 2670 620 {lab=thnl}
N 3100 460 3100 530 {lab=thnl}
N 3100 590 3100 620 {lab=thnl}
N 2970 620 3100 620 {lab=thnl}
N 2970 460 2970 620 {lab=thnl}
N 2790 560 2800 560 {lab=vss}
N 2790 515 2790 560 {lab=vss}
N 3090 560 3100 560 {lab=vdd}
N 3090 515 3090 560 {lab=vdd}
N 2840 560 2860 560 {lab=phi2b}
N 2860 560 2860 890 {lab=phi2b}
N 3140 560 3160 560 {lab=phi2}
N 3160 560 3160 860 {lab=phi2}
N 3280 430 3280 460 {lab=thnl}
N 3280 300 3280 370 {lab=thn}
N 3380 520 3380 540 {lab=vss}
N -140 -130 220 -130 {lab=on}
N -220 -110 140 -110 {lab=op}
N 0 160 0 230 {lab=s}
N 0 290 0 310 {lab=vss}
N 0 260 10 260 {lab=vss}
N 10 260 10 290 {lab=vss}
N 0 290 10 290 {lab=vss}
N -60 260 -40 260 {lab=clkc}
N -60 260 -60 950 {lab=clkc}
N 0 160 120 160 {lab=s}
N -4000 860 -3950 860 {lab=phi2}
N -3950 860 -3160 860 {lab=phi2}
N -3160 860 -1960 860 {lab=phi2}
N -1960 860 1960 860 {lab=phi2}
N 1960 860 3160 860 {lab=phi2}
N 3160 860 4000 860 {lab=phi2}
N -4000 890 -2860 890 {lab=phi2b}
N -2860 890 -2520 890 {lab=phi2b}
N -2520 890 2520 890 {lab=phi2b}
N 2520 890 2860 890 {lab=phi2b}
N 2860 890 4000 890 {lab=phi2b}
N -4000 920 -1120 920 {lab=phi1ab}
N -1120 920 1120 920 {lab=phi1ab}
N 1120 920 4000 920 {lab=phi1ab}
N -4000 950 -700 950 {lab=clkc}
N -700 950 -60 950 {lab=clkc}
N -60 950 700 950 {lab=clkc}
N 700 950 4000 950 {lab=clkc}
N 740 -690 740 -670 {lab=vdd}
N 740 -640 750 -640 {lab=vdd}
N 750 -670 750 -640 {lab=vdd}
N 740 -670 750 -670 {lab=vdd}
N 740 -490 740 -470 {lab=vss}
N 740 -520 750 -520 {lab=vss}
N 750 -520 750 -490 {lab=vss}
N 740 -490 750 -490 {lab=vss}
N 680 -640 680 -520 {lab=on}
N 680 -520 680 -150 {lab=on}
N 680 -640 700 -640 {lab=on}
N 680 -520 700 -520 {lab=on}
N 740 -610 740 -580 {lab=setq}
N 740 -580 740 -550 {lab=setq}
N 740 -580 860 -580 {lab=setq}
N 860 -700 860 -580 {lab=setq}
N 440 -700 560 -700 {lab=setq}
N 560 -700 860 -700 {lab=setq}
N 440 -1320 440 -960 {lab=setq}
N 440 -960 440 -700 {lab=setq}
N 820 -1510 820 -1490 {lab=vdd}
N 820 -1460 830 -1460 {lab=vdd}
N 830 -1490 830 -1460 {lab=vdd}
N 820 -1490 830 -1490 {lab=vdd}
N 820 -1430 820 -1240 {lab=qx}
N 760 -1460 780 -1460 {lab=phi2}
N 760 -1560 760 -1460 {lab=phi2}
N 520 -1560 760 -1560 {lab=phi2}
N 1140 -1510 1140 -1490 {lab=vdd}
N 1140 -1460 1150 -1460 {lab=vdd}
N 1150 -1490 1150 -1460 {lab=vdd}
N 1140 -1490 1150 -1490 {lab=vdd}
N 1140 -1430 1140 -1240 {lab=qx}
N 1080 -1460 1100 -1460 {lab=qbx}
N 1080 -1600 1080 -1460 {lab=qbx}
N 360 -1600 1080 -1600 {lab=qbx}
N 1620 -1510 1620 -1490 {lab=vdd}
N 1620 -1430 1620 -1410 {lab=qd}
N 1620 -1410 1620 -1350 {lab=qd}
N 1620 -1290 1620 -1240 {lab=qx}
N 1610 -1460 1620 -1460 {lab=vdd}
N 1610 -1490 1610 -1460 {lab=vdd}
N 1610 -1490 1620 -1490 {lab=vdd}
N 1620 -1320 1630 -1320 {lab=vdd}
N 1630 -1365 1630 -1320 {lab=vdd}
N 780 -1240 820 -1240 {lab=qx}
N 820 -1240 1140 -1240 {lab=qx}
N 1140 -1240 1620 -1240 {lab=qx}
N 1620 -1240 1640 -1240 {lab=qx}
N 1640 -1240 1760 -1240 {lab=qx}
N 1760 -1240 1900 -1240 {lab=qx}
N 440 -1320 1580 -1320 {lab=setq}
N 1660 -1460 2300 -1460 {lab=q}
N 1140 -1240 1140 -1150 {lab=qx}
N 520 -1120 1100 -1120 {lab=phi2}
N 1020 -1080 1020 -990 {lab=qa}
N 1020 -930 1020 -880 {lab=qc}
N 1020 -960 1030 -960 {lab=vss}
N 1030 -960 1030 -915 {lab=vss}
N 1480 -1080 1480 -990 {lab=qa}
N 1480 -930 1480 -880 {lab=qc}
N 1470 -960 1480 -960 {lab=vss}
N 1470 -960 1470 -915 {lab=vss}
N 1140 -1090 1140 -1080 {lab=qa}
N 1020 -1080 1140 -1080 {lab=qa}
N 1140 -1080 1480 -1080 {lab=qa}
N 1020 -880 1140 -880 {lab=qc}
N 1140 -880 1480 -880 {lab=qc}
N 440 -960 980 -960 {lab=setq}
N 1520 -960 1540 -960 {lab=q}
N 1540 -1060 1540 -960 {lab=q}
N 1540 -1060 2300 -1060 {lab=q}
N 1140 -880 1140 -790 {lab=qc}
N 1140 -730 1140 -710 {lab=vss}
N 1140 -760 1150 -760 {lab=vss}
N 1150 -760 1150 -730 {lab=vss}
N 1140 -730 1150 -730 {lab=vss}
N 360 -760 1100 -760 {lab=qbx}
N 1140 -1120 1150 -1120 {lab=vss}
N 1150 -1120 1150 -1075 {lab=vss}
N 2020 -1350 2020 -1330 {lab=vdd}
N 2020 -1300 2030 -1300 {lab=vdd}
N 2030 -1330 2030 -1300 {lab=vdd}
N 2020 -1330 2030 -1330 {lab=vdd}
N 2020 -1150 2020 -1130 {lab=vss}
N 2020 -1180 2030 -1180 {lab=vss}
N 2030 -1180 2030 -1150 {lab=vss}
N 2020 -1150 2030 -1150 {lab=vss}
N 1900 -1240 1960 -1240 {lab=qx}
N 1960 -1300 1960 -1240 {lab=qx}
N 1960 -1300 1980 -1300 {lab=qx}
N 1960 -1240 1960 -1180 {lab=qx}
N 1960 -1180 1980 -1180 {lab=qx}
N 2020 -1270 2020 -1240 {lab=q}
N 2020 -1240 2020 -1210 {lab=q}
N 2020 -1240 2300 -1240 {lab=q}
N 2300 -1460 2300 -1240 {lab=q}
N 2300 -1240 2300 -1060 {lab=q}
N 520 -1900 520 -1560 {lab=phi2}
N 520 -1560 520 -1120 {lab=phi2}
N 360 -1600 360 -1200 {lab=qbx}
N 360 -1200 360 -760 {lab=qbx}
N -740 -690 -740 -670 {lab=vdd}
N -750 -640 -740 -640 {lab=vdd}
N -750 -670 -750 -640 {lab=vdd}
N -750 -670 -740 -670 {lab=vdd}
N -740 -490 -740 -470 {lab=vss}
N -750 -520 -740 -520 {lab=vss}
N -750 -520 -750 -490 {lab=vss}
N -750 -490 -740 -490 {lab=vss}
N -680 -640 -680 -520 {lab=op}
N -680 -520 -680 -150 {lab=op}
N -700 -640 -680 -640 {lab=op}
N -700 -520 -680 -520 {lab=op}
N -740 -610 -740 -580 {lab=setqb}
N -740 -580 -740 -550 {lab=setqb}
N -860 -580 -740 -580 {lab=setqb}
N -860 -700 -860 -580 {lab=setqb}
N -860 -700 -560 -700 {lab=setqb}
N -560 -700 -440 -700 {lab=setqb}
N -440 -1320 -440 -960 {lab=setqb}
N -440 -960 -440 -700 {lab=setqb}
N -820 -1510 -820 -1490 {lab=vdd}
N -830 -1460 -820 -1460 {lab=vdd}
N -830 -1490 -830 -1460 {lab=vdd}
N -830 -1490 -820 -1490 {lab=vdd}
N -820 -1430 -820 -1240 {lab=qbx}
N -780 -1460 -760 -1460 {lab=phi2}
N -760 -1560 -760 -1460 {lab=phi2}
N -760 -1560 -520 -1560 {lab=phi2}
N -1140 -1510 -1140 -1490 {lab=vdd}
N -1150 -1460 -1140 -1460 {lab=vdd}
N -1150 -1490 -1150 -1460 {lab=vdd}
N -1150 -1490 -1140 -1490 {lab=vdd}
N -1140 -1430 -1140 -1240 {lab=qbx}
N -1100 -1460 -1080 -1460 {lab=qx}
N -1080 -1600 -1080 -1460 {lab=qx}
N -1080 -1600 -360 -1600 {lab=qx}
N -1620 -1650 -1620 -1630 {lab=vdd}
N -1620 -1570 -1620 -1550 {lab=be}
N -1620 -1550 -1620 -1490 {lab=be}
N -1620 -1430 -1620 -1410 {lab=bd}
N -1620 -1410 -1620 -1350 {lab=bd}
N -1620 -1290 -1620 -1240 {lab=qbx}
N -1620 -1600 -1610 -1600 {lab=vdd}
N -1610 -1630 -1610 -1600 {lab=vdd}
N -1620 -1630 -1610 -1630 {lab=vdd}
N -1620 -1460 -1610 -1460 {lab=vdd}
N -1610 -1505 -1610 -1460 {lab=vdd}
N -1630 -1320 -1620 -1320 {lab=vdd}
N -1630 -1365 -1630 -1320 {lab=vdd}
N -1640 -1240 -1620 -1240 {lab=qbx}
N -1620 -1240 -1140 -1240 {lab=qbx}
N -1140 -1240 -820 -1240 {lab=qbx}
N -820 -1240 -780 -1240 {lab=qbx}
N -1900 -1240 -1760 -1240 {lab=qbx}
N -1760 -1240 -1640 -1240 {lab=qbx}
N -1580 -1320 -440 -1320 {lab=setqb}
N -2300 -1460 -1660 -1460 {lab=qb}
N -2400 -1600 -1660 -1600 {lab=dl}
N -2400 -1600 -2400 -960 {lab=dl}
N -1140 -1240 -1140 -1150 {lab=qbx}
N -1100 -1120 -520 -1120 {lab=phi2}
N -1020 -1080 -1020 -990 {lab=ba}
N -1020 -930 -1020 -880 {lab=bc}
N -1030 -960 -1020 -960 {lab=vss}
N -1030 -960 -1030 -915 {lab=vss}
N -1480 -1080 -1480 -990 {lab=ba}
N -1480 -930 -1480 -880 {lab=bc}
N -1480 -960 -1470 -960 {lab=vss}
N -1470 -960 -1470 -915 {lab=vss}
N -2080 -1080 -2080 -990 {lab=ba}
N -2080 -930 -2080 -880 {lab=bc}
N -2080 -960 -2070 -960 {lab=vss}
N -2070 -960 -2070 -915 {lab=vss}
N -1140 -1090 -1140 -1080 {lab=ba}
N -2080 -1080 -1480 -1080 {lab=ba}
N -1480 -1080 -1140 -1080 {lab=ba}
N -1140 -1080 -1020 -1080 {lab=ba}
N -2080 -880 -1480 -880 {lab=bc}
N -1480 -880 -1140 -880 {lab=bc}
N -1140 -880 -1020 -880 {lab=bc}
N -980 -960 -440 -960 {lab=setqb}
N -1540 -960 -1520 -960 {lab=qb}
N -1540 -1060 -1540 -960 {lab=qb}
N -2300 -1060 -1540 -1060 {lab=qb}
N -2400 -960 -2120 -960 {lab=dl}
N -1140 -880 -1140 -790 {lab=bc}
N -1140 -730 -1140 -710 {lab=vss}
N -1150 -760 -1140 -760 {lab=vss}
N -1150 -760 -1150 -730 {lab=vss}
N -1150 -730 -1140 -730 {lab=vss}
N -1100 -760 -360 -760 {lab=qx}
N -1150 -1120 -1140 -1120 {lab=vss}
N -1150 -1120 -1150 -1075 {lab=vss}
N -2020 -1350 -2020 -1330 {lab=vdd}
N -2030 -1300 -2020 -1300 {lab=vdd}
N -2030 -1330 -2030 -1300 {lab=vdd}
N -2030 -1330 -2020 -1330 {lab=vdd}
N -2020 -1150 -2020 -1130 {lab=vss}
N -2030 -1180 -2020 -1180 {lab=vss}
N -2030 -1180 -2030 -1150 {lab=vss}
N -2030 -1150 -2020 -1150 {lab=vss}
N -1960 -1240 -1900 -1240 {lab=qbx}
N -1960 -1300 -1960 -1240 {lab=qbx}
N -1980 -1300 -1960 -1300 {lab=qbx}
N -1960 -1240 -1960 -1180 {lab=qbx}
N -1980 -1180 -1960 -1180 {lab=qbx}
N -2020 -1270 -2020 -1240 {lab=qb}
N -2020 -1240 -2020 -1210 {lab=qb}
N -2300 -1240 -2020 -1240 {lab=qb}
N -2300 -1460 -2300 -1240 {lab=qb}
N -2300 -1240 -2300 -1060 {lab=qb}
N -520 -1900 -520 -1560 {lab=phi2}
N -520 -1560 -520 -1120 {lab=phi2}
N -360 -1600 -360 -1180 {lab=qx}
N -360 -1180 -360 -760 {lab=qx}
N -780 -1240 -300 -1240 {lab=qbx}
N -300 -1240 -300 -1200 {lab=qbx}
N -300 -1200 360 -1200 {lab=qbx}
N 300 -1240 780 -1240 {lab=qx}
N 300 -1240 300 -1180 {lab=qx}
N -360 -1180 300 -1180 {lab=qx}
N -3950 -1900 -3950 860 {lab=phi2}
N -3950 -1900 -520 -1900 {lab=phi2}
N -520 -1900 520 -1900 {lab=phi2}
N -620 -2450 -620 -2430 {lab=vdd}
N -630 -2400 -620 -2400 {lab=vdd}
N -630 -2430 -630 -2400 {lab=vdd}
N -630 -2430 -620 -2430 {lab=vdd}
N -620 -2370 -620 -2340 {lab=da}
N -620 -2340 -620 -2290 {lab=da}
N -620 -2260 -610 -2260 {lab=vdd}
N -610 -2305 -610 -2260 {lab=vdd}
N -620 -2230 -620 -2200 {lab=d}
N -620 -2200 -620 -2160 {lab=d}
N -820 -2160 -820 -2130 {lab=d}
N -820 -2160 -620 -2160 {lab=d}
N -620 -2160 -420 -2160 {lab=d}
N -420 -2160 -420 -2130 {lab=d}
N -820 -2070 -820 -2050 {lab=vss}
N -820 -2100 -810 -2100 {lab=vss}
N -810 -2100 -810 -2070 {lab=vss}
N -820 -2070 -810 -2070 {lab=vss}
N -420 -2070 -420 -2050 {lab=vss}
N -430 -2100 -420 -2100 {lab=vss}
N -430 -2100 -430 -2070 {lab=vss}
N -430 -2070 -420 -2070 {lab=vss}
N -2300 -2260 -660 -2260 {lab=qb}
N -2300 -2100 -860 -2100 {lab=qb}
N -580 -2400 -340 -2400 {lab=dn}
N -340 -2400 -340 -2180 {lab=dn}
N -340 -2180 -340 -2100 {lab=dn}
N -380 -2100 -340 -2100 {lab=dn}
N -760 -2340 -620 -2340 {lab=da}
N 620 -2450 620 -2430 {lab=vdd}
N 620 -2400 630 -2400 {lab=vdd}
N 630 -2430 630 -2400 {lab=vdd}
N 620 -2430 630 -2430 {lab=vdd}
N 620 -2370 620 -2340 {lab=na}
N 620 -2340 620 -2290 {lab=na}
N 610 -2260 620 -2260 {lab=vdd}
N 610 -2305 610 -2260 {lab=vdd}
N 620 -2230 620 -2200 {lab=dn}
N 620 -2200 620 -2160 {lab=dn}
N 820 -2160 820 -2130 {lab=dn}
N 420 -2160 620 -2160 {lab=dn}
N 620 -2160 820 -2160 {lab=dn}
N 420 -2160 420 -2130 {lab=dn}
N 820 -2070 820 -2050 {lab=vss}
N 810 -2100 820 -2100 {lab=vss}
N 810 -2100 810 -2070 {lab=vss}
N 810 -2070 820 -2070 {lab=vss}
N 420 -2070 420 -2050 {lab=vss}
N 420 -2100 430 -2100 {lab=vss}
N 430 -2100 430 -2070 {lab=vss}
N 420 -2070 430 -2070 {lab=vss}
N 660 -2260 2300 -2260 {lab=q}
N 860 -2100 2300 -2100 {lab=q}
N 340 -2400 580 -2400 {lab=d}
N 340 -2400 340 -2140 {lab=d}
N 340 -2140 340 -2100 {lab=d}
N 340 -2100 380 -2100 {lab=d}
N 620 -2340 760 -2340 {lab=na}
N -420 -2160 -300 -2160 {lab=d}
N -300 -2160 -300 -2140 {lab=d}
N -300 -2140 340 -2140 {lab=d}
N 300 -2160 420 -2160 {lab=dn}
N 300 -2180 300 -2160 {lab=dn}
N -340 -2180 300 -2180 {lab=dn}
N -2300 -2260 -2300 -2100 {lab=qb}
N -2300 -2100 -2300 -1460 {lab=qb}
N 2300 -2260 2300 -2100 {lab=q}
N 2300 -2100 2300 -1460 {lab=q}
N 900 -1080 1020 -1080 {lab=qa}
N 900 -880 1020 -880 {lab=qc}
N 1620 -1410 1850 -1410 {lab=qd}
N 2300 -1240 2450 -1240 {lab=q}
N 2450 -1240 2600 -1240 {lab=q}
N -1020 -1080 -900 -1080 {lab=ba}
N -1020 -880 -900 -880 {lab=bc}
N -1850 -1550 -1620 -1550 {lab=be}
N -1850 -1410 -1620 -1410 {lab=bd}
N -2600 -1240 -2450 -1240 {lab=qb}
N -2450 -1240 -2300 -1240 {lab=qb}
N -1100 -2200 -1000 -2200 {lab=d}
N -1000 -2200 -620 -2200 {lab=d}
N 620 -2200 960 -2200 {lab=dn}
N -2600 -1600 -2400 -1600 {lab=dl}
C {ipin.sym} -1380 540 3 0 {name=p0 lab=vinp}
C {ipin.sym} 1380 540 3 0 {name=p1 lab=vinn}
C {ipin.sym} -3280 300 1 0 {name=p2 lab=thp}
C {ipin.sym} 3280 300 1 0 {name=p3 lab=thn}
C {ipin.sym} -1440 540 3 0 {name=p4 lab=gatep}
C {ipin.sym} 1440 540 3 0 {name=p5 lab=gaten}
C {ipin.sym} -4000 920 0 0 {name=p7 lab=phi1ab}
C {ipin.sym} -4000 860 0 0 {name=p8 lab=phi2}
C {ipin.sym} -4000 890 0 0 {name=p9 lab=phi2b}
C {ipin.sym} -4000 950 0 0 {name=p10 lab=clkc}
C {ipin.sym} -2600 -1600 0 0 {name=p12 lab=dl}
C {opin.sym} 2600 -1240 0 0 {name=p14 lab=q}
C {opin.sym} -2600 -1240 0 1 {name=p15 lab=qb}
C {opin.sym} -1100 -2200 0 1 {name=p16 lab=d}
C {iopin.sym} -4000 -2480 0 0 {name=p17 lab=vdd}
C {iopin.sym} -4000 -2440 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 1 {name=Mxpp
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 0 1 {name=Mxnp
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 100 0 0 {name=Mip
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=0.35u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -200 0 1 {name=Mrop
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -20 0 1 {name=Mrip
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} -600 -120 0 0 {name=Ccw_op
value=4f
m=1}
C {capa.sym} -600 50 0 0 {name=Ccw_ip
value=3f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 0 0 1 {name=Mrp
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {capa.sym} -1300 130 0 0 {name=Ccw_tp
value=3f
m=1}
C {sg13g2_pr/cap_cmim.sym} -1600 160 0 0 {name=Cp
model=cap_cmim
spiceprefix=X
w=11.5u
l=11.5u
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 360 0 0 {name=Msp
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} -1700 290 0 0 {name=Ccw_bp
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 360 0 0 {name=Mtpn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -2480 360 2 1 {name=Mtpp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -2820 560 0 0 {name=Mdpn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -3120 560 2 1 {name=Mdpp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/rppd.sym} -3280 400 0 1 {name=Rfp
model=rppd
spiceprefix=X
w=0.5u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/cap_cmim.sym} -3380 490 0 0 {name=Cfp
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {capa.sym} -2300 490 0 0 {name=Ccw_thpl
value=2f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mxpn
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=Mxnn
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 1 {name=Min
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=0.35u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -200 0 0 {name=Mron
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -20 0 0 {name=Mrin
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} 600 -120 0 1 {name=Ccw_on
value=4f
m=1}
C {capa.sym} 600 50 0 1 {name=Ccw_in
value=3f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=Mrn
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {capa.sym} 1300 130 0 1 {name=Ccw_tn
value=3f
m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 160 0 1 {name=Cn
model=cap_cmim
spiceprefix=X
w=11.5u
l=11.5u
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 1 {name=Msn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} 1700 290 0 1 {name=Ccw_bn
value=3f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 360 0 1 {name=Mtnn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 360 2 0 {name=Mtnp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 560 0 1 {name=Mdnn
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 560 2 0 {name=Mdnp
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/rppd.sym} 3280 400 0 0 {name=Rfn
model=rppd
spiceprefix=X
w=0.5u
l=77u
b=0
m=1
body=vss}
C {sg13g2_pr/cap_cmim.sym} 3380 490 0 1 {name=Cfn
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {capa.sym} 2300 490 0 1 {name=Ccw_thnl
value=2f
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 260 0 0 {name=Mtail
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {capa.sym} 120 190 0 0 {name=Ccw_s
value=3f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -640 0 0 {name=Msetpp
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -520 0 0 {name=Msetpn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} 560 -670 0 1 {name=Ccw_setq
value=3f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1460 0 0 {name=Mqpa
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -1460 0 0 {name=Mqpx
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -1460 0 1 {name=Mqph
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1320 0 0 {name=Mqps
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -1120 0 0 {name=Mqa
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -960 0 0 {name=Mqs
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -960 0 1 {name=Mqh
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -760 0 0 {name=Mqx
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1300 0 0 {name=Mqop
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1180 0 0 {name=Mqon
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -640 0 1 {name=Msetnp
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -520 0 1 {name=Msetnn
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {capa.sym} -560 -670 0 0 {name=Ccw_setqb
value=3f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1460 0 1 {name=Mbpa
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -1460 0 1 {name=Mbpx
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1640 -1600 0 0 {name=Mbpd
model=sg13_lv_pmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1640 -1460 0 0 {name=Mbph
model=sg13_lv_pmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -1320 0 1 {name=Mbps
model=sg13_lv_pmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -1120 0 1 {name=Mba
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -960 0 1 {name=Mbs
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 -960 0 0 {name=Mbh
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 -960 0 0 {name=Mbd
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -760 0 1 {name=Mbx
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -1300 0 1 {name=Mbop
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -1180 0 1 {name=Mbon
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -2400 0 1 {name=Mdbp
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -2260 0 0 {name=Mdap
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 -2100 0 0 {name=Mdan
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -2100 0 1 {name=Mdbn
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {capa.sym} -760 -2310 0 0 {name=Ccw_da
value=1f
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -2400 0 0 {name=Mnbp
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -2260 0 1 {name=Mnap
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -2100 0 1 {name=Mnan
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -2100 0 0 {name=Mnbn
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {capa.sym} 760 -2310 0 1 {name=Ccw_na
value=1f
m=1}
C {capa.sym} 1760 -1210 0 1 {name=Ccw_qx
value=4f
m=1}
C {capa.sym} 900 -1050 0 1 {name=Ccw_qa
value=1f
m=1}
C {capa.sym} 900 -850 0 1 {name=Ccw_qc
value=1f
m=1}
C {capa.sym} 1850 -1380 0 1 {name=Ccw_qd
value=1f
m=1}
C {capa.sym} 2450 -1210 0 1 {name=Ccw_q
value=5f
m=1}
C {capa.sym} -1760 -1210 0 0 {name=Ccw_qbx
value=4f
m=1}
C {capa.sym} -900 -1050 0 0 {name=Ccw_ba
value=1f
m=1}
C {capa.sym} -900 -850 0 0 {name=Ccw_bc
value=1f
m=1}
C {capa.sym} -1850 -1520 0 0 {name=Ccw_be
value=1f
m=1}
C {capa.sym} -1850 -1380 0 0 {name=Ccw_bd
value=1f
m=1}
C {capa.sym} -2450 -1210 0 0 {name=Ccw_qb
value=5f
m=1}
C {capa.sym} -1000 -2170 0 0 {name=Ccw_d
value=5f
m=1}
C {capa.sym} 960 -2170 0 1 {name=Ccw_dn
value=3f
m=1}
C {lab_pin.sym} -220 -250 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 -15 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -210 55 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -760 -250 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -760 -70 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -90 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 80 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 -50 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1300 160 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1370 315 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1700 320 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1890 315 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2450 315 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2790 515 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -3090 515 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3380 540 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2300 520 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -250 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 -15 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 55 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -250 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -90 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 80 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -50 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 160 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 315 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1890 315 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2450 315 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2790 515 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3090 515 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 540 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 520 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 310 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 220 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -690 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -470 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -640 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -1510 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -1510 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -1510 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 -1365 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -915 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -915 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -710 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 -1075 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -1350 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -1130 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 -690 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 -470 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -640 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 -1510 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1140 -1510 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1620 -1650 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1610 -1505 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1630 -1365 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1030 -915 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1470 -915 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2070 -915 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1140 -710 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1150 -1075 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2020 -1350 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2020 -1130 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -2450 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -610 -2305 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -2050 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -2050 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} -760 -2280 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -2450 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 610 -2305 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -2050 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -2050 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -2280 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -1180 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -1020 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -820 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 -1350 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1760 -1410 0 0 {name=l78 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2450 -1180 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1760 -1180 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} -900 -1020 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} -900 -820 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1850 -1490 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1760 -1550 0 0 {name=l84 sig_type=std_logic lab=be}
C {lab_pin.sym} -1850 -1350 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1760 -1410 0 0 {name=l86 sig_type=std_logic lab=bd}
C {lab_pin.sym} -2450 -1180 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 -2140 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -2140 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_wire.sym} -500 -150 0 0 {name=l90 sig_type=std_logic lab=op}
C {lab_wire.sym} -400 20 0 0 {name=l91 sig_type=std_logic lab=ip}
C {lab_wire.sym} -500 100 0 0 {name=l92 sig_type=std_logic lab=tp}
C {lab_wire.sym} -2040 260 0 0 {name=l93 sig_type=std_logic lab=bp}
C {lab_wire.sym} -2660 460 0 0 {name=l94 sig_type=std_logic lab=thpl}
C {lab_wire.sym} -760 -700 0 0 {name=l95 sig_type=std_logic lab=setqb}
C {lab_wire.sym} -1300 -1240 0 0 {name=l96 sig_type=std_logic lab=qbx}
C {lab_wire.sym} -1300 -1080 0 0 {name=l97 sig_type=std_logic lab=ba}
C {lab_wire.sym} -1300 -880 0 0 {name=l98 sig_type=std_logic lab=bc}
C {lab_wire.sym} -700 -2340 0 0 {name=l99 sig_type=std_logic lab=da}
C {lab_wire.sym} 500 -150 0 0 {name=l100 sig_type=std_logic lab=on}
C {lab_wire.sym} 400 20 0 0 {name=l101 sig_type=std_logic lab=in}
C {lab_wire.sym} 500 100 0 0 {name=l102 sig_type=std_logic lab=tn}
C {lab_wire.sym} 2040 260 0 0 {name=l103 sig_type=std_logic lab=bn}
C {lab_wire.sym} 2660 460 0 0 {name=l104 sig_type=std_logic lab=thnl}
C {lab_wire.sym} 760 -700 0 0 {name=l105 sig_type=std_logic lab=setq}
C {lab_wire.sym} 1300 -1240 0 0 {name=l106 sig_type=std_logic lab=qx}
C {lab_wire.sym} 1300 -1080 0 0 {name=l107 sig_type=std_logic lab=qa}
C {lab_wire.sym} 1300 -880 0 0 {name=l108 sig_type=std_logic lab=qc}
C {lab_wire.sym} 700 -2340 0 0 {name=l109 sig_type=std_logic lab=na}
C {lab_wire.sym} -120 160 0 0 {name=l110 sig_type=std_logic lab=s}
C {lab_wire.sym} 760 -2200 0 0 {name=l111 sig_type=std_logic lab=dn}
T {2 um2, latch offset well below the pair's} -518.2 -206 0 0 0.2 0.2 {layer=8}
T {2 um2, latch offset well below the pair's} -518.2 -66 0 0 0.2 0.2 {layer=8}
T {2.1 um2, offset against gate charge kicked through the plates} -597.2 196 0 0 0.2 0.2 {layer=8}
T {precharge within the 2 ns non-overlap} -1037.4 -206 0 0 0.2 0.2 {layer=8}
T {precharge within the 2 ns non-overlap} -1037.4 -26 0 0 0.2 0.2 {layer=8}
T {eight terminals} -585 -98 0 0 0.2 0.2 {layer=8}
T {three terminals} -585 72 0 0 0.2 0.2 {layer=8}
T {small, for little charge injection onto the top plate} -1540.6 -6 0 0 0.2 0.2 {layer=8}
T {plate route and three terminals} -1285 152 0 0 0.2 0.2 {layer=8}
T {200 fF keeps the latch gate to 15% of the top plate} -1585 200 0 0 0.2 0.2 {layer=8}
T {bootstrapped gate, Ron times C near 0.5 ns at ss_cold} -1275 354 0 0 0.2 0.2 {layer=8}
T {plate route and four terminals} -1685 312 0 0 0.2 0.2 {layer=8}
T {lengthened for a lower threshold at mid-rail} -1815 354 0 0 0.2 0.2 {layer=8}
T {balances the NMOS, near-equal Ron on paired taps at ss_cold} -2375 354 0 0 0.2 0.2 {layer=8}
T {same area as XMtpn} -2780 660 0 0 0.2 0.2 {layer=8}
T {same area as XMtpp} -3080 680 0 0 0.2 0.2 {layer=8}
T {40 kOhm, 20 ns with Cfp, so the plate charge and kickback of the comparator on the same taps miss this decision} -3877.2 280 0 0 0.2 0.2 {layer=8}
T {0.5 pF, 25 times the plate in series with the gate} -3660.0 580 0 0 0.2 0.2 {layer=8}
T {filter node, route from Rfp to Cfp and the input switch} -2285 512 0 0 0.2 0.2 {layer=8}
T {2 um2, latch offset well below the pair's} 305 -206 0 0 0.2 0.2 {layer=8}
T {2 um2, latch offset well below the pair's} 305 -66 0 0 0.2 0.2 {layer=8}
T {2.1 um2, offset against gate charge kicked through the plates} 280 196 0 0 0.2 0.2 {layer=8}
T {precharge within the 2 ns non-overlap} 845 -206 0 0 0.2 0.2 {layer=8}
T {precharge within the 2 ns non-overlap} 845 -26 0 0 0.2 0.2 {layer=8}
T {eight terminals} 507.0 -98 0 0 0.2 0.2 {layer=8}
T {three terminals} 507.0 72 0 0 0.2 0.2 {layer=8}
T {small, for little charge injection onto the top plate} 1265 -6 0 0 0.2 0.2 {layer=8}
T {plate route and three terminals} 1123.8 152 0 0 0.2 0.2 {layer=8}
T {200 fF keeps the latch gate to 15% of the top plate} 1319.8 200 0 0 0.2 0.2 {layer=8}
T {bootstrapped gate, Ron times C near 0.5 ns at ss_cold} 999.4 354 0 0 0.2 0.2 {layer=8}
T {plate route and four terminals} 1529.0 312 0 0 0.2 0.2 {layer=8}
T {lengthened for a lower threshold at mid-rail} 1586.2 354 0 0 0.2 0.2 {layer=8}
T {balances the NMOS, near-equal Ron on paired taps at ss_cold} 2068.2 354 0 0 0.2 0.2 {layer=8}
T {same area as XMtnn} 2686.4 660 0 0 0.2 0.2 {layer=8}
T {same area as XMtnp} 2986.4 680 0 0 0.2 0.2 {layer=8}
T {40 kOhm, 20 ns with Cfn, so the plate charge and kickback of the comparator on the same taps miss this decision} 3300 280 0 0 0.2 0.2 {layer=8}
T {0.5 pF, 25 times the plate in series with the gate} 3400 580 0 0 0.2 0.2 {layer=8}
T {filter node, route from Rfn to Cfn and the input switch} 1999.0 512 0 0 0.2 0.2 {layer=8}
T {slow pair discharge, op and on split before ip and in collapse} 85 254 0 0 0.2 0.2 {layer=8}
T {tail and four terminals} 135 212 0 0 0.2 0.2 {layer=8}
T {weak pull-up for a low threshold} 825 -646 0 0 0.2 0.2 {layer=8}
T {strong pull-down for a low threshold} 825 -526 0 0 0.2 0.2 {layer=8}
T {four terminals} 472.2 -648 0 0 0.2 0.2 {layer=8}
T {clears q outside hold} 905 -1466 0 0 0.2 0.2 {layer=8}
T {clears q once qb is set} 1225 -1466 0 0 0.2 0.2 {layer=8}
T {series pair, sized up} 1425.8 -1466 0 0 0.2 0.2 {layer=8}
T {series pair, sized up} 1705 -1326 0 0 0.2 0.2 {layer=8}
T {three-high stack, sized up} 1105 -966 0 0 0.2 0.2 {layer=8}
T {holds q once set} 1311.8 -966 0 0 0.2 0.2 {layer=8}
T {three-high stack, sized up} 1225 -1126 0 0 0.2 0.2 {layer=8}
T {locks out q after qb} 1225 -766 0 0 0.2 0.2 {layer=8}
T {drives a 10 fF switch gate} 2105 -1306 0 0 0.2 0.2 {layer=8}
T {drives a 10 fF switch gate} 2105 -1186 0 0 0.2 0.2 {layer=8}
T {weak pull-up for a low threshold} -991.4 -646 0 0 0.2 0.2 {layer=8}
T {strong pull-down for a low threshold} -1012.2 -526 0 0 0.2 0.2 {layer=8}
T {four terminals} -545 -648 0 0 0.2 0.2 {layer=8}
T {clears qb outside hold} -1019.4 -1466 0 0 0.2 0.2 {layer=8}
T {clears qb once q is set} -1344.6 -1466 0 0 0.2 0.2 {layer=8}
T {series three, sized up} -1535 -1606 0 0 0.2 0.2 {layer=8}
T {series three, sized up} -1535 -1466 0 0 0.2 0.2 {layer=8}
T {series three, sized up} -1819.4 -1326 0 0 0.2 0.2 {layer=8}
T {three-high stack, sized up} -1240.2 -966 0 0 0.2 0.2 {layer=8}
T {holds qb once set} -1395 -966 0 0 0.2 0.2 {layer=8}
T {default at the deadline, locked out once q is set} -1995 -966 0 0 0.2 0.2 {layer=8}
T {three-high stack, sized up} -1360.2 -1126 0 0 0.2 0.2 {layer=8}
T {locks out qb after q} -1329.0 -766 0 0 0.2 0.2 {layer=8}
T {drives a 10 fF switch gate} -2240.2 -1306 0 0 0.2 0.2 {layer=8}
T {drives a 10 fF switch gate} -2240.2 -1186 0 0 0.2 0.2 {layer=8}
T {series pair, sized up} -814.2 -2406 0 0 0.2 0.2 {layer=8}
T {series pair, sized up} -535 -2266 0 0 0.2 0.2 {layer=8}
T {minimum logic} -735 -2106 0 0 0.2 0.2 {layer=8}
T {minimum logic} -572.6 -2106 0 0 0.2 0.2 {layer=8}
T {stack net} -745 -2288 0 0 0.2 0.2 {layer=8}
T {series pair, sized up} 705 -2406 0 0 0.2 0.2 {layer=8}
T {series pair, sized up} 425.8 -2266 0 0 0.2 0.2 {layer=8}
T {minimum logic} 667.4 -2106 0 0 0.2 0.2 {layer=8}
T {minimum logic} 505 -2106 0 0 0.2 0.2 {layer=8}
T {stack net} 698.2 -2288 0 0 0.2 0.2 {layer=8}
T {eight terminals} 1667.0 -1188 0 0 0.2 0.2 {layer=8}
T {stack net} 838.2 -1028 0 0 0.2 0.2 {layer=8}
T {stack net} 838.2 -828 0 0 0.2 0.2 {layer=8}
T {stack net} 1788.2 -1358 0 0 0.2 0.2 {layer=8}
T {route to a dac_switch} 2325.8 -1188 0 0 0.2 0.2 {layer=8}
T {eight terminals} -1745 -1188 0 0 0.2 0.2 {layer=8}
T {stack net} -885 -1028 0 0 0.2 0.2 {layer=8}
T {stack net} -885 -828 0 0 0.2 0.2 {layer=8}
T {stack net} -1835 -1498 0 0 0.2 0.2 {layer=8}
T {stack net} -1835 -1358 0 0 0.2 0.2 {layer=8}
T {route to a dac_switch} -2435 -1188 0 0 0.2 0.2 {layer=8}
T {route to the code output} -985 -2148 0 0 0.2 0.2 {layer=8}
T {four terminals} 872.2 -2148 0 0 0.2 0.2 {layer=8}
