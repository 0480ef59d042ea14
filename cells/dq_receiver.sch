v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -160 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -600 -410 0 0 {name=p2 lab=vref}
C {devices/opin.sym} 2000 -300 0 0 {name=p3 lab=out}
C {devices/opin.sym} 2000 -40 0 0 {name=p7 lab=out_b}
C {devices/ipin.sym} -600 -370 0 0 {name=p4 lab=bias_p}
C {devices/ipin.sym} -600 -330 0 0 {name=p8 lab=power_down}
C {devices/iopin.sym} -600 -440 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 220 0 1 {name=p6 lab=vss}
C {asap7/pfet.sym} -20 -300 0 0 {name=N1 model=pmos_rvt l=20n nfin=4 m=26 note="tail, 52x the bias diode"}
C {asap7/pfet.sym} -150 -160 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 m=96 note="input pair, 96 instances a side hold the pair to 2.2 mV sigma; lvt keeps tail headroom with the gates near 0 V"}
C {asap7/pfet.sym} 150 -160 0 1 {name=N3 model=pmos_lvt l=20n nfin=2 m=96 note="input pair, matched to N2"}
C {asap7/nfet.sym} -300 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=1 m=96 note="1-fin diode load, 96 instances; low gm/I so its mismatch adds less to the offset"}
C {asap7/nfet.sym} 300 60 0 1 {name=N5 model=nmos_lvt l=20n nfin=1 m=96 note="1-fin diode load, matched to N4"}
C {asap7/nfet.sym} -110 60 0 1 {name=N6 model=nmos_lvt l=20n nfin=1 m=66 note="cross-coupled at 0.69 of the diode for gain without hysteresis"}
C {asap7/nfet.sym} 110 60 0 0 {name=N7 model=nmos_lvt l=20n nfin=1 m=66 note="cross-coupled, matched to N6"}
C {asap7/nfet.sym} 520 60 0 0 {name=N8 model=nmos_lvt l=20n nfin=1 m=48 note="1:2 mirror of the left diode, so the two second stages together draw what one 1:1 stage did"}
C {asap7/pfet.sym} 560 -160 0 1 {name=N9 model=pmos_lvt l=20n nfin=1 m=48 note="mirror diode, sized with N8"}
C {asap7/pfet.sym} 760 -160 0 0 {name=N10 model=pmos_lvt l=20n nfin=1 m=48 note="1:1 with N9, pulls stage up"}
C {asap7/nfet.sym} 760 60 0 0 {name=N11 model=nmos_lvt l=20n nfin=1 m=48 note="1:2 mirror of the right diode, pulls stage down"}
C {asap7/pfet.sym} 1040 -100 0 0 {name=N12 model=pmos_rvt l=20n nfin=4 note="output inverter, drives one 32-fin match delay input"}
C {asap7/nfet.sym} 1040 20 0 0 {name=N13 model=nmos_rvt l=20n nfin=8 note="2x the PMOS so it trips early on the slower rising stage edge, which holds the duty-cycle error under 1 ps"}
C {asap7/wire_cap.sym} -500 -100 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} 280 -270 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} -500 -310 0 0 {name=C3 factor=1}
C {asap7/wire_cap.sym} 0 -170 0 0 {name=C4 factor=1}
C {asap7/wire_cap.sym} -420 60 0 0 {name=C5 factor=1}
C {asap7/wire_cap.sym} 400 60 0 0 {name=C6 factor=1}
C {asap7/wire_cap.sym} 600 -40 0 0 {name=C7 factor=1}
C {asap7/wire_cap.sym} 880 20 0 0 {name=C8 factor=1}
C {asap7/wire_cap.sym} 1900 -240 0 0 {name=C9 factor=1}
C {asap7/nfet.sym} 1240 60 0 0 {name=N14 model=nmos_lvt l=20n nfin=1 m=48 note="1:2 mirror of the right diode, the complement of N8"}
C {asap7/pfet.sym} 1280 -160 0 1 {name=N15 model=pmos_lvt l=20n nfin=1 m=48 note="mirror diode, matched to N9"}
C {asap7/pfet.sym} 1480 -160 0 0 {name=N16 model=pmos_lvt l=20n nfin=1 m=48 note="1:1 with N15, pulls stage_b up"}
C {asap7/nfet.sym} 1480 60 0 0 {name=N17 model=nmos_lvt l=20n nfin=1 m=48 note="1:2 mirror of the left diode, pulls stage_b down"}
C {asap7/pfet.sym} 1760 -100 0 0 {name=N18 model=pmos_rvt l=20n nfin=4 note="output inverter, matched to N12"}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l37 lab=tail_gate}
C {asap7/nfet.sym} 1760 20 0 0 {name=N19 model=nmos_rvt l=20n nfin=8 note="matched to N13"}
C {asap7/wire_cap.sym} 1320 -40 0 0 {name=C10 factor=1}
C {asap7/wire_cap.sym} 1600 20 0 0 {name=C11 factor=1}
C {asap7/wire_cap.sym} 1900 20 0 0 {name=C12 factor=1}
C {devices/lab_wire.sym} 80 -230 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -110 -160 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 110 -160 0 0 {name=l4 lab=vdd}
C {devices/lab_wire.sym} -220 0 0 0 {name=l5 lab=left}
C {devices/lab_wire.sym} 220 0 0 0 {name=l6 lab=right}
C {devices/lab_pin.sym} -260 60 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -150 60 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 150 60 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 260 60 0 0 {name=l10 lab=vss}
C {devices/lab_wire.sym} 680 -160 0 0 {name=l11 lab=mirror}
C {devices/lab_pin.sym} 600 0 0 1 {name=l12 lab=vss}
C {devices/lab_wire.sym} 940 -40 0 0 {name=l13 lab=stage}
C {devices/lab_pin.sym} 1100 -40 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 560 60 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 800 60 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1080 20 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 480 60 0 0 {name=l21 lab=left}
C {devices/lab_wire.sym} 1400 -160 0 0 {name=l22 lab=mirror_b}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l23 lab=vss}
C {devices/lab_wire.sym} 1660 -40 0 0 {name=l24 lab=stage_b}
C {devices/lab_pin.sym} 1240 -160 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1800 -100 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1800 20 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l31 lab=right}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l32 lab=left}
C {devices/lab_pin.sym} 1900 -200 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} -500 -270 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l36 lab=vss}
N -600 -440 0 -440 {lab=vdd}
N 0 -440 540 -440 {lab=vdd}
N 540 -440 780 -440 {lab=vdd}
N 780 -440 1060 -440 {lab=vdd}
N 1060 -440 1260 -440 {lab=vdd}
N 1260 -440 1500 -440 {lab=vdd}
N 1500 -440 1780 -440 {lab=vdd}
N -600 220 -500 220 {lab=vss}
N -500 220 -420 220 {lab=vss}
N -420 220 -280 220 {lab=vss}
N -280 220 -130 220 {lab=vss}
N -130 220 130 220 {lab=vss}
N 130 220 280 220 {lab=vss}
N 280 220 400 220 {lab=vss}
N 400 220 540 220 {lab=vss}
N 540 220 780 220 {lab=vss}
N 780 220 880 220 {lab=vss}
N 880 220 1060 220 {lab=vss}
N 1060 220 1260 220 {lab=vss}
N 1260 220 1500 220 {lab=vss}
N 1500 220 1600 220 {lab=vss}
N 1600 220 1780 220 {lab=vss}
N 1780 220 1900 220 {lab=vss}
N 0 -440 0 -330 {lab=vdd}
N 0 -270 0 -230 {lab=tail}
N -130 -190 -130 -230 {lab=tail}
N -130 -230 0 -230 {lab=tail}
N 0 -230 80 -230 {lab=tail}
N 80 -230 130 -230 {lab=tail}
N 130 -230 130 -190 {lab=tail}
N -600 -370 -500 -370 {lab=bias_p}
N -600 -330 -540 -330 {lab=power_down}
N -60 -300 -40 -300 {lab=tail_gate}
N -600 -410 200 -410 {lab=vref}
N 200 -410 200 -300 {lab=vref}
N 200 -300 200 -160 {lab=vref}
N 200 -160 170 -160 {lab=vref}
N -600 -160 -500 -160 {lab=in}
N -500 -160 -170 -160 {lab=in}
N 0 -300 20 -300 {lab=vdd}
N -130 -160 -110 -160 {lab=vdd}
N 130 -160 110 -160 {lab=vdd}
N -130 -130 -130 -40 {lab=left}
N -130 -40 -130 0 {lab=left}
N -130 0 -130 30 {lab=left}
N -130 0 -220 0 {lab=left}
N -220 0 -280 0 {lab=left}
N -280 0 -340 0 {lab=left}
N -340 0 -420 0 {lab=left}
N -280 30 -280 0 {lab=left}
N -320 60 -340 60 {lab=left}
N -340 60 -340 0 {lab=left}
N 130 -130 130 -60 {lab=right}
N 130 -60 130 0 {lab=right}
N 130 0 130 30 {lab=right}
N 130 0 220 0 {lab=right}
N 220 0 280 0 {lab=right}
N 280 0 340 0 {lab=right}
N 340 0 400 0 {lab=right}
N 400 0 440 0 {lab=right}
N 280 30 280 0 {lab=right}
N 320 60 340 60 {lab=right}
N 340 60 340 0 {lab=right}
N -90 60 -70 60 {lab=right}
N -70 60 -70 -60 {lab=right}
N -70 -60 130 -60 {lab=right}
N 90 60 70 60 {lab=left}
N 70 60 70 -40 {lab=left}
N 70 -40 -130 -40 {lab=left}
N -280 90 -280 220 {lab=vss}
N 280 90 280 220 {lab=vss}
N -130 90 -130 220 {lab=vss}
N 130 90 130 220 {lab=vss}
N -280 60 -260 60 {lab=vss}
N -130 60 -150 60 {lab=vss}
N 130 60 150 60 {lab=vss}
N 280 60 260 60 {lab=vss}
N 540 -440 540 -190 {lab=vdd}
N 780 -440 780 -190 {lab=vdd}
N 540 -130 540 -100 {lab=mirror}
N 540 -100 540 30 {lab=mirror}
N 580 -160 620 -160 {lab=mirror}
N 620 -160 680 -160 {lab=mirror}
N 680 -160 740 -160 {lab=mirror}
N 540 -100 600 -100 {lab=mirror}
N 600 -100 620 -100 {lab=mirror}
N 620 -100 620 -160 {lab=mirror}
N 600 -100 600 -70 {lab=mirror}
N 600 -10 600 0 {lab=vss}
N 540 90 540 220 {lab=vss}
N 780 90 780 220 {lab=vss}
N 780 -130 780 -40 {lab=stage}
N 780 -40 780 30 {lab=stage}
N 780 -40 880 -40 {lab=stage}
N 880 -40 940 -40 {lab=stage}
N 940 -40 980 -40 {lab=stage}
N 880 -40 880 -10 {lab=stage}
N 880 50 880 220 {lab=vss}
N 1020 -100 980 -100 {lab=stage}
N 980 -100 980 -40 {lab=stage}
N 980 -40 980 20 {lab=stage}
N 980 20 1020 20 {lab=stage}
N 1060 -70 1060 -40 {lab=out}
N 1060 -40 1060 -10 {lab=out}
N 1060 -440 1060 -130 {lab=vdd}
N 1060 50 1060 220 {lab=vss}
N 1060 -40 1100 -40 {lab=out}
N 540 -160 520 -160 {lab=vdd}
N 780 -160 800 -160 {lab=vdd}
N 540 60 560 60 {lab=vss}
N 780 60 800 60 {lab=vss}
N 1060 -100 1080 -100 {lab=vdd}
N 1060 20 1080 20 {lab=vss}
N 500 60 480 60 {lab=left}
N 440 0 440 150 {lab=right}
N 440 150 700 150 {lab=right}
N 700 150 700 60 {lab=right}
N 700 60 740 60 {lab=right}
N 1260 -440 1260 -190 {lab=vdd}
N 1500 -440 1500 -190 {lab=vdd}
N 1260 -130 1260 -100 {lab=mirror_b}
N 1260 -100 1260 30 {lab=mirror_b}
N 1300 -160 1340 -160 {lab=mirror_b}
N 1340 -160 1400 -160 {lab=mirror_b}
N 1400 -160 1460 -160 {lab=mirror_b}
N 1260 -100 1320 -100 {lab=mirror_b}
N 1320 -100 1340 -100 {lab=mirror_b}
N 1340 -100 1340 -160 {lab=mirror_b}
N 1320 -100 1320 -70 {lab=mirror_b}
N 1320 -10 1320 0 {lab=vss}
N 1260 90 1260 220 {lab=vss}
N 1500 90 1500 220 {lab=vss}
N 1500 -130 1500 -40 {lab=stage_b}
N 1500 -40 1500 30 {lab=stage_b}
N 1500 -40 1600 -40 {lab=stage_b}
N 1600 -40 1660 -40 {lab=stage_b}
N 1660 -40 1700 -40 {lab=stage_b}
N 1600 -40 1600 -10 {lab=stage_b}
N 1600 50 1600 220 {lab=vss}
N 1740 -100 1700 -100 {lab=stage_b}
N 1700 -100 1700 -40 {lab=stage_b}
N 1700 -40 1700 20 {lab=stage_b}
N 1700 20 1740 20 {lab=stage_b}
N 1780 -70 1780 -40 {lab=out_b}
N 1780 -40 1780 -10 {lab=out_b}
N 1780 -440 1780 -130 {lab=vdd}
N 1780 50 1780 220 {lab=vss}
N 1780 -40 1900 -40 {lab=out_b}
N 1900 -40 2000 -40 {lab=out_b}
N 1900 -40 1900 -10 {lab=out_b}
N 1900 50 1900 220 {lab=vss}
N 1260 -160 1240 -160 {lab=vdd}
N 1500 -160 1520 -160 {lab=vdd}
N 1260 60 1280 60 {lab=vss}
N 1500 60 1520 60 {lab=vss}
N 1780 -100 1800 -100 {lab=vdd}
N 1780 20 1800 20 {lab=vss}
N 1220 60 1200 60 {lab=right}
N 1460 60 1440 60 {lab=left}
N 2000 -300 1900 -300 {lab=out}
N 1900 -300 1900 -270 {lab=out}
N 1900 -210 1900 -200 {lab=vss}
N -500 -160 -500 -130 {lab=in}
N -500 -70 -500 220 {lab=vss}
N 200 -300 280 -300 {lab=vref}
N 280 -240 280 -230 {lab=vss}
N -500 -370 -500 -340 {lab=bias_p}
N -500 -280 -500 -270 {lab=vss}
N 0 -230 0 -200 {lab=tail}
N 0 -140 0 -130 {lab=vss}
N -420 0 -420 30 {lab=left}
N -420 90 -420 220 {lab=vss}
N 400 0 400 30 {lab=right}
N 400 90 400 220 {lab=vss}
C {asap7/pfet.sym} -400 420 0 0 {name=N20 model=pmos_rvt l=20n nfin=2 note="inverter for the switches, 2 fins set awake within a few ps of power_down"}
N -380 450 -380 470 {lab=awake}
C {devices/lab_pin.sym} -380 470 0 0 {name=lN20d lab=awake}
N -420 420 -440 420 {lab=power_down}
C {devices/lab_pin.sym} -440 420 0 0 {name=lN20g lab=power_down}
N -380 390 -380 370 {lab=vdd}
C {devices/lab_pin.sym} -380 370 0 0 {name=lN20s lab=vdd}
N -380 420 -360 420 {lab=vdd}
C {devices/lab_pin.sym} -360 420 0 1 {name=lN20b lab=vdd}
C {asap7/nfet.sym} -400 540 0 0 {name=N21 model=nmos_rvt l=20n nfin=2 note="inverter, matched to the PMOS"}
N -380 510 -380 490 {lab=awake}
C {devices/lab_pin.sym} -380 490 0 0 {name=lN21d lab=awake}
N -420 540 -440 540 {lab=power_down}
C {devices/lab_pin.sym} -440 540 0 0 {name=lN21g lab=power_down}
N -380 570 -380 590 {lab=vss}
C {devices/lab_pin.sym} -380 590 0 0 {name=lN21s lab=vss}
N -380 540 -360 540 {lab=vss}
C {devices/lab_pin.sym} -360 540 0 1 {name=lN21b lab=vss}
C {asap7/nfet.sym} -200 420 0 0 {name=N22 model=nmos_lvt l=20n nfin=2 m=4 note="tail gate switch, lvt with the PMOS beside it because both ends sit at the bias level near mid-supply; 8 fins a side bring the tail gate down in tens of ps"}
N -180 390 -180 370 {lab=tail_gate}
C {devices/lab_pin.sym} -180 370 0 0 {name=lN22d lab=tail_gate}
N -220 420 -240 420 {lab=awake}
C {devices/lab_pin.sym} -240 420 0 0 {name=lN22g lab=awake}
N -180 450 -180 470 {lab=bias_p}
C {devices/lab_pin.sym} -180 470 0 0 {name=lN22s lab=bias_p}
N -180 420 -160 420 {lab=vss}
C {devices/lab_pin.sym} -160 420 0 1 {name=lN22b lab=vss}
C {asap7/pfet.sym} -200 540 0 0 {name=N23 model=pmos_lvt l=20n nfin=2 m=4 note="tail gate switch, the PMOS half"}
N -180 570 -180 590 {lab=tail_gate}
C {devices/lab_pin.sym} -180 590 0 0 {name=lN23d lab=tail_gate}
N -220 540 -240 540 {lab=power_down}
C {devices/lab_pin.sym} -240 540 0 0 {name=lN23g lab=power_down}
N -180 510 -180 490 {lab=bias_p}
C {devices/lab_pin.sym} -180 490 0 0 {name=lN23s lab=bias_p}
N -180 540 -160 540 {lab=vdd}
C {devices/lab_pin.sym} -160 540 0 1 {name=lN23b lab=vdd}
C {asap7/pfet.sym} 0 420 0 0 {name=N24 model=pmos_rvt l=20n nfin=1 note="holds the tail gates at vdd while powered down, 1 fin is enough against the open switch's leakage"}
N 20 450 20 470 {lab=tail_gate}
C {devices/lab_pin.sym} 20 470 0 0 {name=lN24d lab=tail_gate}
N -20 420 -40 420 {lab=awake}
C {devices/lab_pin.sym} -40 420 0 0 {name=lN24g lab=awake}
N 20 390 20 370 {lab=vdd}
C {devices/lab_pin.sym} 20 370 0 0 {name=lN24s lab=vdd}
N 20 420 40 420 {lab=vdd}
C {devices/lab_pin.sym} 40 420 0 1 {name=lN24b lab=vdd}
C {asap7/pfet.sym} 200 420 0 0 {name=N25 model=pmos_rvt l=20n nfin=1 note="holds stage high, so out low, while powered down; 1 fin adds little load to stage"}
N 220 450 220 470 {lab=stage}
C {devices/lab_pin.sym} 220 470 0 0 {name=lN25d lab=stage}
N 180 420 160 420 {lab=awake}
C {devices/lab_pin.sym} 160 420 0 0 {name=lN25g lab=awake}
N 220 390 220 370 {lab=vdd}
C {devices/lab_pin.sym} 220 370 0 0 {name=lN25s lab=vdd}
N 220 420 240 420 {lab=vdd}
C {devices/lab_pin.sym} 240 420 0 1 {name=lN25b lab=vdd}
C {asap7/nfet.sym} 400 420 0 0 {name=N26 model=nmos_rvt l=20n nfin=1 note="holds stage_b low, so out_b high, while powered down; matched in load to the stage pull-up"}
N 420 390 420 370 {lab=stage_b}
C {devices/lab_pin.sym} 420 370 0 0 {name=lN26d lab=stage_b}
N 380 420 360 420 {lab=power_down}
C {devices/lab_pin.sym} 360 420 0 0 {name=lN26g lab=power_down}
N 420 450 420 470 {lab=vss}
C {devices/lab_pin.sym} 420 470 0 0 {name=lN26s lab=vss}
N 420 420 440 420 {lab=vss}
C {devices/lab_pin.sym} 440 420 0 1 {name=lN26b lab=vss}
C {asap7/pfet.sym} -400 740 0 0 {name=N27 model=pmos_rvt l=20n nfin=4 m=40 note="charge store for the wake-up kick: cleared to 0 V while powered down and shared with bias_p on wake-up, it takes back the charge that the tail gate brings from vdd. 160 fins, about 1.5 times the tail, hold the kick to 5 to 10 mV at ss, tt and ff"}
N -380 770 -380 790 {lab=vdd}
C {devices/lab_pin.sym} -380 790 0 0 {name=lN27d lab=vdd}
N -420 740 -440 740 {lab=comp}
C {devices/lab_pin.sym} -440 740 0 0 {name=lN27g lab=comp}
N -380 710 -380 690 {lab=vdd}
C {devices/lab_pin.sym} -380 690 0 0 {name=lN27s lab=vdd}
N -380 740 -360 740 {lab=vdd}
C {devices/lab_pin.sym} -360 740 0 1 {name=lN27b lab=vdd}
C {asap7/nfet.sym} -200 740 0 0 {name=N28 model=nmos_lvt l=20n nfin=2 m=4 note="connects comp to bias_p on wake-up with the tail gate switch, sized like it"}
N -180 710 -180 690 {lab=comp}
C {devices/lab_pin.sym} -180 690 0 0 {name=lN28d lab=comp}
N -220 740 -240 740 {lab=awake}
C {devices/lab_pin.sym} -240 740 0 0 {name=lN28g lab=awake}
N -180 770 -180 790 {lab=bias_p}
C {devices/lab_pin.sym} -180 790 0 0 {name=lN28s lab=bias_p}
N -180 740 -160 740 {lab=vss}
C {devices/lab_pin.sym} -160 740 0 1 {name=lN28b lab=vss}
C {asap7/nfet.sym} 0 740 0 0 {name=N29 model=nmos_rvt l=20n nfin=1 note="clears comp to 0 V while powered down, 1 fin because the clear has the whole idle time"}
N 20 710 20 690 {lab=comp}
C {devices/lab_pin.sym} 20 690 0 0 {name=lN29d lab=comp}
N -20 740 -40 740 {lab=power_down}
C {devices/lab_pin.sym} -40 740 0 0 {name=lN29g lab=power_down}
N 20 770 20 790 {lab=vss}
C {devices/lab_pin.sym} 20 790 0 0 {name=lN29s lab=vss}
N 20 740 40 740 {lab=vss}
C {devices/lab_pin.sym} 40 740 0 1 {name=lN29b lab=vss}
C {asap7/wire_cap.sym} 600 740 0 0 {name=C13 factor=1}
N 600 710 600 690 {lab=power_down}
C {devices/lab_pin.sym} 600 690 0 0 {name=lC13p lab=power_down}
N 600 770 600 790 {lab=vss}
C {devices/lab_pin.sym} 600 790 0 0 {name=lC13m lab=vss}
C {asap7/wire_cap.sym} 720 740 0 0 {name=C14 factor=1}
N 720 710 720 690 {lab=awake}
C {devices/lab_pin.sym} 720 690 0 0 {name=lC14p lab=awake}
N 720 770 720 790 {lab=vss}
C {devices/lab_pin.sym} 720 790 0 0 {name=lC14m lab=vss}
C {asap7/wire_cap.sym} 840 740 0 0 {name=C15 factor=1}
N 840 710 840 690 {lab=tail_gate}
C {devices/lab_pin.sym} 840 690 0 0 {name=lC15p lab=tail_gate}
N 840 770 840 790 {lab=vss}
C {devices/lab_pin.sym} 840 790 0 0 {name=lC15m lab=vss}
C {asap7/wire_cap.sym} 960 740 0 0 {name=C16 factor=1}
N 960 710 960 690 {lab=comp}
C {devices/lab_pin.sym} 960 690 0 0 {name=lC16p lab=comp}
N 960 770 960 790 {lab=vss}
C {devices/lab_pin.sym} 960 790 0 0 {name=lC16m lab=vss}
