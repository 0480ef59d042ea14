v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1600 1640 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} -1600 1700 0 0 {name=p2 lab=code1}
C {devices/ipin.sym} -1600 1760 0 0 {name=p3 lab=code2}
C {devices/ipin.sym} -1600 1820 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -1600 1880 0 0 {name=p5 lab=code4}
C {devices/ipin.sym} -1600 1940 0 0 {name=p6 lab=code5}
C {devices/ipin.sym} -1600 880 0 0 {name=p7 lab=code6}
C {devices/ipin.sym} -1600 440 0 0 {name=p8 lab=code7}
C {devices/ipin.sym} -1600 0 0 0 {name=p9 lab=code8}
C {devices/opin.sym} 960 0 0 0 {name=p10 lab=limit0}
C {devices/opin.sym} 960 440 0 0 {name=p11 lab=limit1}
C {devices/opin.sym} 960 880 0 0 {name=p12 lab=limit2}
C {devices/opin.sym} 960 1320 0 0 {name=p13 lab=limit3}
C {devices/opin.sym} 960 1760 0 0 {name=p14 lab=limit4}
C {devices/opin.sym} 960 2200 0 0 {name=p15 lab=limit5}
C {devices/opin.sym} 960 2460 0 0 {name=p16 lab=limit6}
C {devices/opin.sym} 960 2520 0 0 {name=p17 lab=limit7}
C {devices/iopin.sym} -1600 -220 0 1 {name=p18 lab=vdd}
C {devices/iopin.sym} -1600 2380 0 1 {name=p19 lab=vss}
C {asap7/pfet.sym} -1300 -60 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} -1300 60 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} -1300 380 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} -1300 500 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} -1300 820 0 0 {name=N5 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} -1300 940 0 0 {name=N6 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} -760 300 0 0 {name=N7 model=pmos_rvt l=20n nfin=1 m=4 note="entry bit 4 cleared above entry 39"}
C {asap7/pfet.sym} -760 380 0 0 {name=N8 model=pmos_rvt l=20n nfin=1 m=4 note="entry bit 4 cleared above entry 39"}
C {asap7/nfet.sym} -760 520 0 0 {name=N9 model=nmos_rvt l=20n nfin=1 m=4 note="entry bit 4 cleared above entry 39"}
C {asap7/nfet.sym} -560 520 0 0 {name=N10 model=nmos_rvt l=20n nfin=1 m=4 note="entry bit 4 cleared above entry 39"}
C {asap7/pfet.sym} -760 740 0 0 {name=N11 model=pmos_rvt l=20n nfin=1 m=4 note="entry bit 3 cleared above entry 39"}
C {asap7/pfet.sym} -760 820 0 0 {name=N12 model=pmos_rvt l=20n nfin=1 m=4 note="entry bit 3 cleared above entry 39"}
C {asap7/nfet.sym} -760 960 0 0 {name=N13 model=nmos_rvt l=20n nfin=1 m=4 note="entry bit 3 cleared above entry 39"}
C {asap7/nfet.sym} -560 960 0 0 {name=N14 model=nmos_rvt l=20n nfin=1 m=4 note="entry bit 3 cleared above entry 39"}
C {asap7/pfet.sym} -760 1180 0 0 {name=N15 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} -760 1260 0 0 {name=N16 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} -760 1400 0 0 {name=N17 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} -560 1400 0 0 {name=N18 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} -760 -140 0 0 {name=N19 model=pmos_rvt l=20n nfin=1 m=4 note="high for entries 40 to 63"}
C {asap7/pfet.sym} -760 -60 0 0 {name=N20 model=pmos_rvt l=20n nfin=1 m=4 note="high for entries 40 to 63"}
C {asap7/nfet.sym} -760 80 0 0 {name=N21 model=nmos_rvt l=20n nfin=1 m=4 note="high for entries 40 to 63"}
C {asap7/nfet.sym} -560 80 0 0 {name=N22 model=nmos_rvt l=20n nfin=1 m=4 note="high for entries 40 to 63"}
C {asap7/pfet.sym} 240 -140 0 0 {name=N23 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 240 -60 0 0 {name=N24 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 240 80 0 0 {name=N25 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 440 80 0 0 {name=N26 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 700 -60 0 0 {name=N27 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} 700 60 0 0 {name=N28 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} 240 300 0 0 {name=N29 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 240 380 0 0 {name=N30 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 240 520 0 0 {name=N31 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 440 520 0 0 {name=N32 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 700 380 0 0 {name=N33 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} 700 500 0 0 {name=N34 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} 240 740 0 0 {name=N35 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 240 820 0 0 {name=N36 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 240 960 0 0 {name=N37 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 440 960 0 0 {name=N38 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 700 820 0 0 {name=N39 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} 700 940 0 0 {name=N40 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} 240 1180 0 0 {name=N41 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 240 1260 0 0 {name=N42 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 240 1400 0 0 {name=N43 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 440 1400 0 0 {name=N44 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 700 1260 0 0 {name=N45 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} 700 1380 0 0 {name=N46 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} 240 1620 0 0 {name=N47 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 240 1700 0 0 {name=N48 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 240 1840 0 0 {name=N49 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 440 1840 0 0 {name=N50 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 700 1700 0 0 {name=N51 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} 700 1820 0 0 {name=N52 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/pfet.sym} 240 2060 0 0 {name=N53 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 240 2140 0 0 {name=N54 model=pmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 240 2280 0 0 {name=N55 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/nfet.sym} 440 2280 0 0 {name=N56 model=nmos_rvt l=20n nfin=1 m=4 note="forces the bit high above entry 39"}
C {asap7/pfet.sym} 700 2140 0 0 {name=N57 model=pmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/nfet.sym} 700 2260 0 0 {name=N58 model=nmos_rvt l=20n nfin=1 m=4 note="static"}
C {asap7/wire_cap.sym} -1180 60 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} -1180 500 0 0 {name=C2 factor=wire_delay}
C {asap7/wire_cap.sym} -1180 940 0 0 {name=C3 factor=wire_delay}
C {asap7/wire_cap.sym} -440 500 0 0 {name=C4 factor=wire_delay}
C {asap7/wire_cap.sym} -440 940 0 0 {name=C5 factor=wire_delay}
C {asap7/wire_cap.sym} -440 1380 0 0 {name=C6 factor=wire_delay}
C {asap7/wire_cap.sym} -440 60 0 0 {name=C7 factor=wire_delay}
C {asap7/wire_cap.sym} -600 370 0 0 {name=C8 factor=wire_delay}
C {asap7/wire_cap.sym} -600 810 0 0 {name=C9 factor=wire_delay}
C {asap7/wire_cap.sym} -600 1250 0 0 {name=C10 factor=wire_delay}
C {asap7/wire_cap.sym} -600 -70 0 0 {name=C11 factor=wire_delay}
C {asap7/wire_cap.sym} 560 60 0 0 {name=C12 factor=wire_delay}
C {asap7/wire_cap.sym} 820 60 0 0 {name=C13 factor=wire_delay}
C {asap7/wire_cap.sym} 400 -70 0 0 {name=C14 factor=wire_delay}
C {asap7/wire_cap.sym} 560 500 0 0 {name=C15 factor=wire_delay}
C {asap7/wire_cap.sym} 820 500 0 0 {name=C16 factor=wire_delay}
C {asap7/wire_cap.sym} 400 370 0 0 {name=C17 factor=wire_delay}
C {asap7/wire_cap.sym} 560 940 0 0 {name=C18 factor=wire_delay}
C {asap7/wire_cap.sym} 820 940 0 0 {name=C19 factor=wire_delay}
C {asap7/wire_cap.sym} 400 810 0 0 {name=C20 factor=wire_delay}
C {asap7/wire_cap.sym} 560 1380 0 0 {name=C21 factor=wire_delay}
C {asap7/wire_cap.sym} 820 1380 0 0 {name=C22 factor=wire_delay}
C {asap7/wire_cap.sym} 400 1250 0 0 {name=C23 factor=wire_delay}
C {asap7/wire_cap.sym} 560 1820 0 0 {name=C24 factor=wire_delay}
C {asap7/wire_cap.sym} 820 1820 0 0 {name=C25 factor=wire_delay}
C {asap7/wire_cap.sym} 400 1690 0 0 {name=C26 factor=wire_delay}
C {asap7/wire_cap.sym} 560 2260 0 0 {name=C27 factor=wire_delay}
C {asap7/wire_cap.sym} 820 2260 0 0 {name=C28 factor=wire_delay}
C {asap7/wire_cap.sym} 400 2130 0 0 {name=C29 factor=wire_delay}
N -1600 0 -1360 0 {lab=code8}
N -1320 -60 -1360 -60 {lab=code8}
N -1360 -60 -1360 0 {lab=code8}
N -1360 0 -1360 60 {lab=code8}
N -1360 60 -1320 60 {lab=code8}
N -1280 -90 -1280 -220 {lab=vdd}
N -1280 90 -1280 180 {lab=vss}
N -1280 -30 -1280 0 {lab=code8_b}
N -1280 0 -1280 30 {lab=code8_b}
N -1280 0 -1230 0 {lab=code8_b}
N -1230 0 -1180 0 {lab=code8_b}
N -1180 0 -1180 30 {lab=code8_b}
N -1180 90 -1180 180 {lab=vss}
N -1180 0 -1060 0 {lab=code8_b}
N -740 -170 -740 -220 {lab=vdd}
N -740 110 -740 180 {lab=vss}
N -540 110 -540 180 {lab=vss}
N -440 90 -440 180 {lab=vss}
N -740 -110 -740 -100 {lab=stack_saturate}
N -740 -100 -740 -90 {lab=stack_saturate}
N -740 -100 -730 -100 {lab=stack_saturate}
N -730 -100 -600 -100 {lab=stack_saturate}
N -740 -30 -740 0 {lab=saturate}
N -740 0 -740 50 {lab=saturate}
N -740 0 -540 0 {lab=saturate}
N -540 0 -490 0 {lab=saturate}
N -490 0 -440 0 {lab=saturate}
N -440 0 -440 30 {lab=saturate}
N -540 0 -540 50 {lab=saturate}
N -1060 -140 -780 -140 {lab=code8_b}
N -1060 -140 -1060 0 {lab=code8_b}
N -1060 0 -1060 80 {lab=code8_b}
N -1060 80 -780 80 {lab=code8_b}
N -900 -60 -880 -60 {lab=low_entries}
N -880 -60 -780 -60 {lab=low_entries}
N -880 -60 -880 25 {lab=low_entries}
N -880 25 -620 25 {lab=low_entries}
N -620 25 -620 80 {lab=low_entries}
N -620 80 -580 80 {lab=low_entries}
N -440 0 -260 0 {lab=saturate}
N -1600 -220 -1280 -220 {lab=vdd}
N -1280 -220 -740 -220 {lab=vdd}
N -740 -220 260 -220 {lab=vdd}
N 260 -220 720 -220 {lab=vdd}
N -1340 180 -1280 180 {lab=vss}
N -1280 180 -1180 180 {lab=vss}
N -1180 180 -740 180 {lab=vss}
N -740 180 -540 180 {lab=vss}
N -540 180 -440 180 {lab=vss}
N -1600 440 -1450 440 {lab=code7}
N -1450 440 -1360 440 {lab=code7}
N -1320 380 -1360 380 {lab=code7}
N -1360 380 -1360 440 {lab=code7}
N -1360 440 -1360 500 {lab=code7}
N -1360 500 -1320 500 {lab=code7}
N -1280 350 -1280 220 {lab=vdd}
N -1280 530 -1280 620 {lab=vss}
N -1280 410 -1280 440 {lab=code7_b}
N -1280 440 -1280 470 {lab=code7_b}
N -1280 440 -1230 440 {lab=code7_b}
N -1230 440 -1180 440 {lab=code7_b}
N -1180 440 -1180 470 {lab=code7_b}
N -1180 530 -1180 620 {lab=vss}
N -1180 440 -1060 440 {lab=code7_b}
N -740 270 -740 220 {lab=vdd}
N -740 550 -740 620 {lab=vss}
N -540 550 -540 620 {lab=vss}
N -440 530 -440 620 {lab=vss}
N -740 330 -740 340 {lab=stack7}
N -740 340 -740 350 {lab=stack7}
N -740 340 -730 340 {lab=stack7}
N -730 340 -600 340 {lab=stack7}
N -740 410 -740 440 {lab=limit7}
N -740 440 -740 490 {lab=limit7}
N -740 440 -540 440 {lab=limit7}
N -540 440 -490 440 {lab=limit7}
N -490 440 -440 440 {lab=limit7}
N -440 440 -440 470 {lab=limit7}
N -540 440 -540 490 {lab=limit7}
N -1060 300 -780 300 {lab=code7_b}
N -1060 300 -1060 440 {lab=code7_b}
N -1060 440 -1060 520 {lab=code7_b}
N -1060 520 -780 520 {lab=code7_b}
N -900 380 -880 380 {lab=code8}
N -880 380 -780 380 {lab=code8}
N -880 380 -880 465 {lab=code8}
N -880 465 -620 465 {lab=code8}
N -620 465 -620 520 {lab=code8}
N -620 520 -580 520 {lab=code8}
N -440 440 -380 440 {lab=limit7}
N -1340 220 -1280 220 {lab=vdd}
N -1280 220 -740 220 {lab=vdd}
N -1340 620 -1280 620 {lab=vss}
N -1280 620 -1180 620 {lab=vss}
N -1180 620 -740 620 {lab=vss}
N -740 620 -540 620 {lab=vss}
N -540 620 -440 620 {lab=vss}
N -1600 880 -1500 880 {lab=code6}
N -1500 880 -1360 880 {lab=code6}
N -1320 820 -1360 820 {lab=code6}
N -1360 820 -1360 880 {lab=code6}
N -1360 880 -1360 940 {lab=code6}
N -1360 940 -1320 940 {lab=code6}
N -1280 790 -1280 660 {lab=vdd}
N -1280 970 -1280 1060 {lab=vss}
N -1280 850 -1280 880 {lab=code6_b}
N -1280 880 -1280 910 {lab=code6_b}
N -1280 880 -1230 880 {lab=code6_b}
N -1230 880 -1180 880 {lab=code6_b}
N -1180 880 -1180 910 {lab=code6_b}
N -1180 970 -1180 1060 {lab=vss}
N -1180 880 -1060 880 {lab=code6_b}
N -740 710 -740 660 {lab=vdd}
N -740 990 -740 1060 {lab=vss}
N -540 990 -540 1060 {lab=vss}
N -440 970 -440 1060 {lab=vss}
N -740 770 -740 780 {lab=stack6}
N -740 780 -740 790 {lab=stack6}
N -740 780 -730 780 {lab=stack6}
N -730 780 -600 780 {lab=stack6}
N -740 850 -740 880 {lab=limit6}
N -740 880 -740 930 {lab=limit6}
N -740 880 -540 880 {lab=limit6}
N -540 880 -490 880 {lab=limit6}
N -490 880 -440 880 {lab=limit6}
N -440 880 -440 910 {lab=limit6}
N -540 880 -540 930 {lab=limit6}
N -1060 740 -780 740 {lab=code6_b}
N -1060 740 -1060 880 {lab=code6_b}
N -1060 880 -1060 960 {lab=code6_b}
N -1060 960 -780 960 {lab=code6_b}
N -900 820 -880 820 {lab=code8}
N -880 820 -780 820 {lab=code8}
N -880 820 -880 905 {lab=code8}
N -880 905 -620 905 {lab=code8}
N -620 905 -620 960 {lab=code8}
N -620 960 -580 960 {lab=code8}
N -440 880 -380 880 {lab=limit6}
N -1340 660 -1280 660 {lab=vdd}
N -1280 660 -740 660 {lab=vdd}
N -1340 1060 -1280 1060 {lab=vss}
N -1280 1060 -1180 1060 {lab=vss}
N -1180 1060 -740 1060 {lab=vss}
N -740 1060 -540 1060 {lab=vss}
N -540 1060 -440 1060 {lab=vss}
N -740 1150 -740 1100 {lab=vdd}
N -740 1430 -740 1500 {lab=vss}
N -540 1430 -540 1500 {lab=vss}
N -440 1410 -440 1500 {lab=vss}
N -740 1210 -740 1220 {lab=stack_low}
N -740 1220 -740 1230 {lab=stack_low}
N -740 1220 -730 1220 {lab=stack_low}
N -730 1220 -600 1220 {lab=stack_low}
N -740 1290 -740 1320 {lab=low_entries}
N -740 1320 -740 1370 {lab=low_entries}
N -740 1320 -540 1320 {lab=low_entries}
N -540 1320 -490 1320 {lab=low_entries}
N -490 1320 -440 1320 {lab=low_entries}
N -440 1320 -440 1350 {lab=low_entries}
N -540 1320 -540 1370 {lab=low_entries}
N -1060 1180 -780 1180 {lab=code7}
N -1060 1180 -1060 1400 {lab=code7}
N -1060 1400 -780 1400 {lab=code7}
N -1500 1260 -880 1260 {lab=code6}
N -880 1260 -780 1260 {lab=code6}
N -880 1260 -880 1345 {lab=code6}
N -880 1345 -620 1345 {lab=code6}
N -620 1345 -620 1400 {lab=code6}
N -620 1400 -580 1400 {lab=code6}
N -1450 440 -1450 1180 {lab=code7}
N -1450 1180 -1060 1180 {lab=code7}
N -1500 880 -1500 1260 {lab=code6}
N -440 1320 -380 1320 {lab=low_entries}
N -1340 1100 -740 1100 {lab=vdd}
N -1340 1500 -740 1500 {lab=vss}
N -740 1500 -540 1500 {lab=vss}
N -540 1500 -440 1500 {lab=vss}
N -260 -60 -260 0 {lab=saturate}
N -260 0 -260 380 {lab=saturate}
N -260 380 -260 820 {lab=saturate}
N -260 820 -260 1260 {lab=saturate}
N -260 1260 -260 1700 {lab=saturate}
N -260 1700 -260 2140 {lab=saturate}
N 260 -170 260 -220 {lab=vdd}
N 260 110 260 180 {lab=vss}
N 460 110 460 180 {lab=vss}
N 560 90 560 180 {lab=vss}
N 260 -110 260 -100 {lab=stack0}
N 260 -100 260 -90 {lab=stack0}
N 260 -100 270 -100 {lab=stack0}
N 270 -100 400 -100 {lab=stack0}
N 260 -30 260 0 {lab=limit0_b}
N 260 0 260 50 {lab=limit0_b}
N 260 0 460 0 {lab=limit0_b}
N 460 0 510 0 {lab=limit0_b}
N 510 0 560 0 {lab=limit0_b}
N 560 0 560 30 {lab=limit0_b}
N 460 0 460 50 {lab=limit0_b}
N -60 -140 220 -140 {lab=code0}
N -60 -140 -60 80 {lab=code0}
N -60 80 220 80 {lab=code0}
N -260 -60 120 -60 {lab=saturate}
N 120 -60 220 -60 {lab=saturate}
N 120 -60 120 25 {lab=saturate}
N 120 25 380 25 {lab=saturate}
N 380 25 380 80 {lab=saturate}
N 380 80 420 80 {lab=saturate}
N 560 0 640 0 {lab=limit0_b}
N 680 -60 640 -60 {lab=limit0_b}
N 640 -60 640 0 {lab=limit0_b}
N 640 0 640 60 {lab=limit0_b}
N 640 60 680 60 {lab=limit0_b}
N 720 -90 720 -220 {lab=vdd}
N 720 90 720 180 {lab=vss}
N 720 -30 720 0 {lab=limit0}
N 720 0 720 30 {lab=limit0}
N 720 0 820 0 {lab=limit0}
N 820 0 820 30 {lab=limit0}
N 820 90 820 180 {lab=vss}
N 820 0 960 0 {lab=limit0}
N -200 180 260 180 {lab=vss}
N 260 180 460 180 {lab=vss}
N 460 180 560 180 {lab=vss}
N 560 180 720 180 {lab=vss}
N 720 180 820 180 {lab=vss}
N 260 270 260 220 {lab=vdd}
N 260 550 260 620 {lab=vss}
N 460 550 460 620 {lab=vss}
N 560 530 560 620 {lab=vss}
N 260 330 260 340 {lab=stack1}
N 260 340 260 350 {lab=stack1}
N 260 340 270 340 {lab=stack1}
N 270 340 400 340 {lab=stack1}
N 260 410 260 440 {lab=limit1_b}
N 260 440 260 490 {lab=limit1_b}
N 260 440 460 440 {lab=limit1_b}
N 460 440 510 440 {lab=limit1_b}
N 510 440 560 440 {lab=limit1_b}
N 560 440 560 470 {lab=limit1_b}
N 460 440 460 490 {lab=limit1_b}
N -60 300 220 300 {lab=code1}
N -60 300 -60 520 {lab=code1}
N -60 520 220 520 {lab=code1}
N -260 380 120 380 {lab=saturate}
N 120 380 220 380 {lab=saturate}
N 120 380 120 465 {lab=saturate}
N 120 465 380 465 {lab=saturate}
N 380 465 380 520 {lab=saturate}
N 380 520 420 520 {lab=saturate}
N 560 440 640 440 {lab=limit1_b}
N 680 380 640 380 {lab=limit1_b}
N 640 380 640 440 {lab=limit1_b}
N 640 440 640 500 {lab=limit1_b}
N 640 500 680 500 {lab=limit1_b}
N 720 350 720 220 {lab=vdd}
N 720 530 720 620 {lab=vss}
N 720 410 720 440 {lab=limit1}
N 720 440 720 470 {lab=limit1}
N 720 440 820 440 {lab=limit1}
N 820 440 820 470 {lab=limit1}
N 820 530 820 620 {lab=vss}
N 820 440 960 440 {lab=limit1}
N -200 220 260 220 {lab=vdd}
N 260 220 720 220 {lab=vdd}
N -200 620 260 620 {lab=vss}
N 260 620 460 620 {lab=vss}
N 460 620 560 620 {lab=vss}
N 560 620 720 620 {lab=vss}
N 720 620 820 620 {lab=vss}
N 260 710 260 660 {lab=vdd}
N 260 990 260 1060 {lab=vss}
N 460 990 460 1060 {lab=vss}
N 560 970 560 1060 {lab=vss}
N 260 770 260 780 {lab=stack2}
N 260 780 260 790 {lab=stack2}
N 260 780 270 780 {lab=stack2}
N 270 780 400 780 {lab=stack2}
N 260 850 260 880 {lab=limit2_b}
N 260 880 260 930 {lab=limit2_b}
N 260 880 460 880 {lab=limit2_b}
N 460 880 510 880 {lab=limit2_b}
N 510 880 560 880 {lab=limit2_b}
N 560 880 560 910 {lab=limit2_b}
N 460 880 460 930 {lab=limit2_b}
N -60 740 220 740 {lab=code2}
N -60 740 -60 960 {lab=code2}
N -60 960 220 960 {lab=code2}
N -260 820 120 820 {lab=saturate}
N 120 820 220 820 {lab=saturate}
N 120 820 120 905 {lab=saturate}
N 120 905 380 905 {lab=saturate}
N 380 905 380 960 {lab=saturate}
N 380 960 420 960 {lab=saturate}
N 560 880 640 880 {lab=limit2_b}
N 680 820 640 820 {lab=limit2_b}
N 640 820 640 880 {lab=limit2_b}
N 640 880 640 940 {lab=limit2_b}
N 640 940 680 940 {lab=limit2_b}
N 720 790 720 660 {lab=vdd}
N 720 970 720 1060 {lab=vss}
N 720 850 720 880 {lab=limit2}
N 720 880 720 910 {lab=limit2}
N 720 880 820 880 {lab=limit2}
N 820 880 820 910 {lab=limit2}
N 820 970 820 1060 {lab=vss}
N 820 880 960 880 {lab=limit2}
N -200 660 260 660 {lab=vdd}
N 260 660 720 660 {lab=vdd}
N -200 1060 260 1060 {lab=vss}
N 260 1060 460 1060 {lab=vss}
N 460 1060 560 1060 {lab=vss}
N 560 1060 720 1060 {lab=vss}
N 720 1060 820 1060 {lab=vss}
N 260 1150 260 1100 {lab=vdd}
N 260 1430 260 1500 {lab=vss}
N 460 1430 460 1500 {lab=vss}
N 560 1410 560 1500 {lab=vss}
N 260 1210 260 1220 {lab=stack3}
N 260 1220 260 1230 {lab=stack3}
N 260 1220 270 1220 {lab=stack3}
N 270 1220 400 1220 {lab=stack3}
N 260 1290 260 1320 {lab=limit3_b}
N 260 1320 260 1370 {lab=limit3_b}
N 260 1320 460 1320 {lab=limit3_b}
N 460 1320 510 1320 {lab=limit3_b}
N 510 1320 560 1320 {lab=limit3_b}
N 560 1320 560 1350 {lab=limit3_b}
N 460 1320 460 1370 {lab=limit3_b}
N -60 1180 220 1180 {lab=code3}
N -60 1180 -60 1400 {lab=code3}
N -60 1400 220 1400 {lab=code3}
N -260 1260 120 1260 {lab=saturate}
N 120 1260 220 1260 {lab=saturate}
N 120 1260 120 1345 {lab=saturate}
N 120 1345 380 1345 {lab=saturate}
N 380 1345 380 1400 {lab=saturate}
N 380 1400 420 1400 {lab=saturate}
N 560 1320 640 1320 {lab=limit3_b}
N 680 1260 640 1260 {lab=limit3_b}
N 640 1260 640 1320 {lab=limit3_b}
N 640 1320 640 1380 {lab=limit3_b}
N 640 1380 680 1380 {lab=limit3_b}
N 720 1230 720 1100 {lab=vdd}
N 720 1410 720 1500 {lab=vss}
N 720 1290 720 1320 {lab=limit3}
N 720 1320 720 1350 {lab=limit3}
N 720 1320 820 1320 {lab=limit3}
N 820 1320 820 1350 {lab=limit3}
N 820 1410 820 1500 {lab=vss}
N 820 1320 960 1320 {lab=limit3}
N -200 1100 260 1100 {lab=vdd}
N 260 1100 720 1100 {lab=vdd}
N -200 1500 260 1500 {lab=vss}
N 260 1500 460 1500 {lab=vss}
N 460 1500 560 1500 {lab=vss}
N 560 1500 720 1500 {lab=vss}
N 720 1500 820 1500 {lab=vss}
N 260 1590 260 1540 {lab=vdd}
N 260 1870 260 1940 {lab=vss}
N 460 1870 460 1940 {lab=vss}
N 560 1850 560 1940 {lab=vss}
N 260 1650 260 1660 {lab=stack4}
N 260 1660 260 1670 {lab=stack4}
N 260 1660 270 1660 {lab=stack4}
N 270 1660 400 1660 {lab=stack4}
N 260 1730 260 1760 {lab=limit4_b}
N 260 1760 260 1810 {lab=limit4_b}
N 260 1760 460 1760 {lab=limit4_b}
N 460 1760 510 1760 {lab=limit4_b}
N 510 1760 560 1760 {lab=limit4_b}
N 560 1760 560 1790 {lab=limit4_b}
N 460 1760 460 1810 {lab=limit4_b}
N -60 1620 220 1620 {lab=code4}
N -60 1620 -60 1840 {lab=code4}
N -60 1840 220 1840 {lab=code4}
N -260 1700 120 1700 {lab=saturate}
N 120 1700 220 1700 {lab=saturate}
N 120 1700 120 1785 {lab=saturate}
N 120 1785 380 1785 {lab=saturate}
N 380 1785 380 1840 {lab=saturate}
N 380 1840 420 1840 {lab=saturate}
N 560 1760 640 1760 {lab=limit4_b}
N 680 1700 640 1700 {lab=limit4_b}
N 640 1700 640 1760 {lab=limit4_b}
N 640 1760 640 1820 {lab=limit4_b}
N 640 1820 680 1820 {lab=limit4_b}
N 720 1670 720 1540 {lab=vdd}
N 720 1850 720 1940 {lab=vss}
N 720 1730 720 1760 {lab=limit4}
N 720 1760 720 1790 {lab=limit4}
N 720 1760 820 1760 {lab=limit4}
N 820 1760 820 1790 {lab=limit4}
N 820 1850 820 1940 {lab=vss}
N 820 1760 960 1760 {lab=limit4}
N -200 1540 260 1540 {lab=vdd}
N 260 1540 720 1540 {lab=vdd}
N -200 1940 260 1940 {lab=vss}
N 260 1940 460 1940 {lab=vss}
N 460 1940 560 1940 {lab=vss}
N 560 1940 720 1940 {lab=vss}
N 720 1940 820 1940 {lab=vss}
N 260 2030 260 1980 {lab=vdd}
N 260 2310 260 2380 {lab=vss}
N 460 2310 460 2380 {lab=vss}
N 560 2290 560 2380 {lab=vss}
N 260 2090 260 2100 {lab=stack5}
N 260 2100 260 2110 {lab=stack5}
N 260 2100 270 2100 {lab=stack5}
N 270 2100 400 2100 {lab=stack5}
N 260 2170 260 2200 {lab=limit5_b}
N 260 2200 260 2250 {lab=limit5_b}
N 260 2200 460 2200 {lab=limit5_b}
N 460 2200 510 2200 {lab=limit5_b}
N 510 2200 560 2200 {lab=limit5_b}
N 560 2200 560 2230 {lab=limit5_b}
N 460 2200 460 2250 {lab=limit5_b}
N -60 2060 220 2060 {lab=code5}
N -60 2060 -60 2280 {lab=code5}
N -60 2280 220 2280 {lab=code5}
N -260 2140 120 2140 {lab=saturate}
N 120 2140 220 2140 {lab=saturate}
N 120 2140 120 2225 {lab=saturate}
N 120 2225 380 2225 {lab=saturate}
N 380 2225 380 2280 {lab=saturate}
N 380 2280 420 2280 {lab=saturate}
N 560 2200 640 2200 {lab=limit5_b}
N 680 2140 640 2140 {lab=limit5_b}
N 640 2140 640 2200 {lab=limit5_b}
N 640 2200 640 2260 {lab=limit5_b}
N 640 2260 680 2260 {lab=limit5_b}
N 720 2110 720 1980 {lab=vdd}
N 720 2290 720 2380 {lab=vss}
N 720 2170 720 2200 {lab=limit5}
N 720 2200 720 2230 {lab=limit5}
N 720 2200 820 2200 {lab=limit5}
N 820 2200 820 2230 {lab=limit5}
N 820 2290 820 2380 {lab=vss}
N 820 2200 960 2200 {lab=limit5}
N -200 1980 260 1980 {lab=vdd}
N 260 1980 720 1980 {lab=vdd}
N -1600 2380 260 2380 {lab=vss}
N 260 2380 460 2380 {lab=vss}
N 460 2380 560 2380 {lab=vss}
N 560 2380 720 2380 {lab=vss}
N 720 2380 820 2380 {lab=vss}
N -1600 1640 -1520 1640 {lab=code0}
N -1600 1700 -1520 1700 {lab=code1}
N -1600 1760 -1520 1760 {lab=code2}
N -1600 1820 -1520 1820 {lab=code3}
N -1600 1880 -1520 1880 {lab=code4}
N -1600 1940 -1520 1940 {lab=code5}
N 880 2460 960 2460 {lab=limit6}
N 880 2520 960 2520 {lab=limit7}
C {devices/lab_pin.sym} -1280 -60 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1280 60 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -1230 0 0 0 {name=l3 sig_type=std_logic lab=code8_b}
C {devices/lab_pin.sym} -740 -140 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -740 -60 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -740 80 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -540 80 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -730 -100 0 1 {name=l8 sig_type=std_logic lab=stack_saturate}
C {devices/lab_pin.sym} -600 -40 2 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -490 0 0 0 {name=l10 sig_type=std_logic lab=saturate}
C {devices/lab_pin.sym} -900 -60 0 0 {name=l11 sig_type=std_logic lab=low_entries}
C {devices/lab_pin.sym} -1340 180 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1280 380 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1280 500 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -1230 440 0 0 {name=l15 sig_type=std_logic lab=code7_b}
C {devices/lab_pin.sym} -740 300 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -740 380 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -740 520 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -540 520 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -730 340 0 1 {name=l20 sig_type=std_logic lab=stack7}
C {devices/lab_pin.sym} -600 400 2 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -490 440 0 0 {name=l22 sig_type=std_logic lab=limit7}
C {devices/lab_pin.sym} -900 380 0 0 {name=l23 sig_type=std_logic lab=code8}
C {devices/lab_pin.sym} -380 440 2 0 {name=l24 sig_type=std_logic lab=limit7}
C {devices/lab_pin.sym} -1340 220 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1340 620 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1280 820 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1280 940 2 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -1230 880 0 0 {name=l29 sig_type=std_logic lab=code6_b}
C {devices/lab_pin.sym} -740 740 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -740 820 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -740 960 2 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -540 960 2 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -730 780 0 1 {name=l34 sig_type=std_logic lab=stack6}
C {devices/lab_pin.sym} -600 840 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -490 880 0 0 {name=l36 sig_type=std_logic lab=limit6}
C {devices/lab_pin.sym} -900 820 0 0 {name=l37 sig_type=std_logic lab=code8}
C {devices/lab_pin.sym} -380 880 2 0 {name=l38 sig_type=std_logic lab=limit6}
C {devices/lab_pin.sym} -1340 660 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1340 1060 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -740 1180 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -740 1260 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -740 1400 2 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -540 1400 2 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -730 1220 0 1 {name=l45 sig_type=std_logic lab=stack_low}
C {devices/lab_pin.sym} -600 1280 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -490 1320 0 0 {name=l47 sig_type=std_logic lab=low_entries}
C {devices/lab_pin.sym} -380 1320 2 0 {name=l48 sig_type=std_logic lab=low_entries}
C {devices/lab_pin.sym} -1340 1100 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1340 1500 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -140 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -60 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 80 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 80 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 270 -100 0 1 {name=l55 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 400 -40 2 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 510 0 0 0 {name=l57 sig_type=std_logic lab=limit0_b}
C {devices/lab_pin.sym} -60 -140 0 0 {name=l58 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 720 -60 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 60 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 180 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 300 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 380 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 520 2 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 520 2 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 270 340 0 1 {name=l66 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 400 400 2 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 510 440 0 0 {name=l68 sig_type=std_logic lab=limit1_b}
C {devices/lab_pin.sym} -60 300 0 0 {name=l69 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 720 380 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 500 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 220 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 620 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 740 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 820 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 960 2 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 960 2 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 270 780 0 1 {name=l78 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 400 840 2 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 510 880 0 0 {name=l80 sig_type=std_logic lab=limit2_b}
C {devices/lab_pin.sym} -60 740 0 0 {name=l81 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 720 820 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 940 2 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 660 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 1060 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1180 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1260 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1400 2 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1400 2 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 270 1220 0 1 {name=l90 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 400 1280 2 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 510 1320 0 0 {name=l92 sig_type=std_logic lab=limit3_b}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l93 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 720 1260 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1380 2 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 1100 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 1500 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1620 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1700 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1840 2 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1840 2 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 270 1660 0 1 {name=l102 sig_type=std_logic lab=stack4}
C {devices/lab_pin.sym} 400 1720 2 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 510 1760 0 0 {name=l104 sig_type=std_logic lab=limit4_b}
C {devices/lab_pin.sym} -60 1620 0 0 {name=l105 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 720 1700 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1820 2 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 1540 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 1940 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 2060 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 2140 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 2280 2 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2280 2 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 270 2100 0 1 {name=l114 sig_type=std_logic lab=stack5}
C {devices/lab_pin.sym} 400 2160 2 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 510 2200 0 0 {name=l116 sig_type=std_logic lab=limit5_b}
C {devices/lab_pin.sym} -60 2060 0 0 {name=l117 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 720 2140 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 2260 2 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 1980 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1520 1640 2 0 {name=l121 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -1520 1700 2 0 {name=l122 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} -1520 1760 2 0 {name=l123 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} -1520 1820 2 0 {name=l124 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} -1520 1880 2 0 {name=l125 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} -1520 1940 2 0 {name=l126 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 880 2460 0 0 {name=l127 sig_type=std_logic lab=limit6}
C {devices/lab_pin.sym} 880 2520 0 0 {name=l128 sig_type=std_logic lab=limit7}
