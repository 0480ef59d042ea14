v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -40 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -800 -410 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 1480 -40 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -800 -140 0 0 {name=p7 lab=gate_open}
C {devices/ipin.sym} -800 -370 0 0 {name=p4 lab=bias_p}
C {devices/ipin.sym} -800 -330 0 0 {name=p8 lab=power_down}
C {devices/iopin.sym} -800 -440 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -800 220 0 1 {name=p6 lab=vss}
C {asap7/pfet.sym} -20 -300 0 0 {name=N1 model=pmos_rvt l=20n nfin=4 m=26 note="tail, 52x the bias diode"}
C {asap7/pfet.sym} -150 -160 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 m=96 note="input pair, 96 instances a side hold the pair to 2.2 mV sigma; lvt keeps tail headroom with both pads at 0 V"}
C {asap7/pfet.sym} 150 -160 0 1 {name=N3 model=pmos_lvt l=20n nfin=2 m=96 note="input pair, matched to N2"}
C {asap7/nfet.sym} -300 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=1 m=96 note="1-fin diode load, 96 instances; low gm/I so its mismatch adds less to the offset"}
C {asap7/nfet.sym} 300 60 0 1 {name=N5 model=nmos_lvt l=20n nfin=1 m=96 note="1-fin diode load, matched to N4"}
C {asap7/nfet.sym} -110 60 0 1 {name=N6 model=nmos_lvt l=20n nfin=1 m=66 note="cross-coupled at 0.69 of the diode for gain without hysteresis"}
C {asap7/nfet.sym} 110 60 0 0 {name=N7 model=nmos_lvt l=20n nfin=1 m=66 note="cross-coupled, matched to N6"}
C {asap7/nfet.sym} 720 60 0 0 {name=N8 model=nmos_lvt l=20n nfin=1 m=96 note="1:1 mirror of the left diode, 96 instances for matching"}
C {asap7/pfet.sym} 760 -160 0 1 {name=N9 model=pmos_lvt l=20n nfin=1 m=96 note="mirror diode, 96 instances for matching"}
C {asap7/pfet.sym} 960 -160 0 0 {name=N10 model=pmos_lvt l=20n nfin=1 m=96 note="1:1 with N9, pulls stage up"}
C {asap7/nfet.sym} 960 60 0 0 {name=N11 model=nmos_lvt l=20n nfin=1 m=96 note="1:1 mirror of the right diode, pulls stage down"}
C {asap7/pfet.sym} 1240 -100 0 0 {name=N12 model=pmos_rvt l=20n nfin=3 note="output inverter, drives the gate latch input"}
C {asap7/nfet.sym} 1240 20 0 0 {name=N13 model=nmos_rvt l=20n nfin=4 note="output inverter, sized for equal rise and fall delay into the gate latch"}
C {asap7/wire_cap.sym} -700 20 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} 280 -270 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} -700 -310 0 0 {name=C3 factor=1}
C {asap7/wire_cap.sym} 0 -170 0 0 {name=C4 factor=1}
C {asap7/wire_cap.sym} -420 60 0 0 {name=C5 factor=1}
C {asap7/wire_cap.sym} 420 60 0 0 {name=C6 factor=1}
C {asap7/wire_cap.sym} 800 -40 0 0 {name=C7 factor=1}
C {asap7/wire_cap.sym} 1080 20 0 0 {name=C8 factor=1}
C {asap7/wire_cap.sym} 1360 20 0 0 {name=C9 factor=1}
T {idle offset, on only while gate_open is low} -760 -500 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -500 -320 0 0 {name=N14 model=pmos_rvt l=20n nfin=4 m=4 note="4/26 of the tail into the left load while the gate is closed, for an idle threshold of 34 to 46 mV nominal and 26 mV or more at 8 seeds of every corner, small enough to clear within a few ps of gate_open rising"}
C {asap7/pfet.sym} -500 -140 0 0 {name=N15 model=pmos_rvt l=20n nfin=4 m=16 note="switch, off while gate_open is high so the pair is symmetric in the burst. rvt lets go earlier on the gate_open edge, and 16 instances keep the gate_open load that the gate is timed with"}
C {asap7/pfet.sym} 500 -320 0 1 {name=N16 model=pmos_rvt l=20n nfin=4 m=4 note="dummy of N14 for the right side"}
C {asap7/pfet.sym} 500 -140 0 1 {name=N17 model=pmos_rvt l=20n nfin=4 m=16 note="dummy of N15, always off, gives the right node the same drain load"}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l34 lab=tail_gate}
C {devices/lab_pin.sym} -540 -320 0 0 {name=l35 lab=tail_gate}
C {asap7/wire_cap.sym} -620 -200 2 0 {name=C10 factor=1}
C {asap7/wire_cap.sym} -380 -200 0 0 {name=C11 factor=1}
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
C {devices/lab_wire.sym} -480 -280 3 0 {name=l11 lab=idle_source}
C {devices/lab_pin.sym} -460 -320 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -460 -140 0 1 {name=l13 lab=vdd}
C {devices/lab_wire.sym} 480 -180 1 0 {name=l14 lab=dummy_source}
C {devices/lab_pin.sym} 540 -320 0 1 {name=l15 lab=tail_gate}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 460 -140 0 0 {name=l18 lab=vdd}
C {devices/lab_wire.sym} 880 -160 0 0 {name=l19 lab=mirror}
C {devices/lab_pin.sym} 680 60 0 0 {name=l20 lab=left}
C {devices/lab_wire.sym} 1140 -40 0 0 {name=l21 lab=stage}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1000 -160 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 760 60 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1280 20 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} -700 -270 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -620 -240 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} -380 -150 3 0 {name=l33 lab=vss}
N -800 -440 -480 -440 {lab=vdd}
N -480 -440 0 -440 {lab=vdd}
N 0 -440 480 -440 {lab=vdd}
N 480 -440 740 -440 {lab=vdd}
N 740 -440 980 -440 {lab=vdd}
N 980 -440 1260 -440 {lab=vdd}
N -800 220 -700 220 {lab=vss}
N -700 220 -420 220 {lab=vss}
N -420 220 -280 220 {lab=vss}
N -280 220 -130 220 {lab=vss}
N -130 220 130 220 {lab=vss}
N 130 220 280 220 {lab=vss}
N 280 220 420 220 {lab=vss}
N 420 220 740 220 {lab=vss}
N 740 220 980 220 {lab=vss}
N 980 220 1080 220 {lab=vss}
N 1080 220 1260 220 {lab=vss}
N 1260 220 1360 220 {lab=vss}
N 0 -440 0 -330 {lab=vdd}
N 0 -270 0 -230 {lab=tail}
N -130 -190 -130 -230 {lab=tail}
N -130 -230 0 -230 {lab=tail}
N 0 -230 80 -230 {lab=tail}
N 80 -230 130 -230 {lab=tail}
N 130 -230 130 -190 {lab=tail}
N -800 -370 -700 -370 {lab=bias_p}
N -800 -330 -740 -330 {lab=power_down}
N -700 -370 -540 -370 {lab=bias_p}
N -60 -300 -40 -300 {lab=tail_gate}
N -800 -410 200 -410 {lab=in_n}
N 200 -410 200 -300 {lab=in_n}
N 200 -300 200 -160 {lab=in_n}
N 200 -160 170 -160 {lab=in_n}
N -800 -40 -700 -40 {lab=in_p}
N -700 -40 -200 -40 {lab=in_p}
N -200 -40 -200 -160 {lab=in_p}
N -200 -160 -170 -160 {lab=in_p}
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
N -420 0 -480 0 {lab=left}
N -280 30 -280 0 {lab=left}
N -320 60 -340 60 {lab=left}
N -340 60 -340 0 {lab=left}
N 130 -130 130 -60 {lab=right}
N 130 -60 130 0 {lab=right}
N 130 0 130 30 {lab=right}
N 130 0 220 0 {lab=right}
N 220 0 280 0 {lab=right}
N 280 0 340 0 {lab=right}
N 340 0 420 0 {lab=right}
N 420 0 480 0 {lab=right}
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
N -480 -440 -480 -350 {lab=vdd}
N -540 -320 -520 -320 {lab=tail_gate}
N -480 -290 -480 -280 {lab=idle_source}
N -480 -280 -480 -230 {lab=idle_source}
N -480 -230 -480 -170 {lab=idle_source}
N -800 -140 -620 -140 {lab=gate_open}
N -620 -140 -520 -140 {lab=gate_open}
N -480 -110 -480 0 {lab=left}
N -480 -320 -460 -320 {lab=vdd}
N -480 -140 -460 -140 {lab=vdd}
N 480 -440 480 -350 {lab=vdd}
N 480 -290 480 -180 {lab=dummy_source}
N 480 -180 480 -170 {lab=dummy_source}
N 480 -110 480 0 {lab=right}
N 520 -320 540 -320 {lab=bias_p}
N 520 -140 540 -140 {lab=vdd}
N 480 -320 460 -320 {lab=vdd}
N 480 -140 460 -140 {lab=vdd}
N 740 -440 740 -190 {lab=vdd}
N 980 -440 980 -190 {lab=vdd}
N 740 -130 740 -100 {lab=mirror}
N 740 -100 740 30 {lab=mirror}
N 780 -160 820 -160 {lab=mirror}
N 820 -160 880 -160 {lab=mirror}
N 880 -160 940 -160 {lab=mirror}
N 740 -100 800 -100 {lab=mirror}
N 800 -100 820 -100 {lab=mirror}
N 820 -100 820 -160 {lab=mirror}
N 700 60 680 60 {lab=left}
N 480 0 480 150 {lab=right}
N 480 150 900 150 {lab=right}
N 900 150 900 60 {lab=right}
N 900 60 940 60 {lab=right}
N 980 -130 980 -40 {lab=stage}
N 980 -40 980 30 {lab=stage}
N 980 -40 1080 -40 {lab=stage}
N 1080 -40 1140 -40 {lab=stage}
N 1140 -40 1180 -40 {lab=stage}
N 740 90 740 220 {lab=vss}
N 980 90 980 220 {lab=vss}
N 740 -160 720 -160 {lab=vdd}
N 980 -160 1000 -160 {lab=vdd}
N 740 60 760 60 {lab=vss}
N 980 60 1000 60 {lab=vss}
N 1220 -100 1180 -100 {lab=stage}
N 1180 -100 1180 -40 {lab=stage}
N 1180 -40 1180 20 {lab=stage}
N 1180 20 1220 20 {lab=stage}
N 1260 -70 1260 -40 {lab=out}
N 1260 -40 1260 -10 {lab=out}
N 1260 -40 1360 -40 {lab=out}
N 1360 -40 1480 -40 {lab=out}
N 1260 -440 1260 -130 {lab=vdd}
N 1260 50 1260 220 {lab=vss}
N 1260 -100 1280 -100 {lab=vdd}
N 1260 20 1280 20 {lab=vss}
N -700 -40 -700 -10 {lab=in_p}
N -700 50 -700 220 {lab=vss}
N 200 -300 280 -300 {lab=in_n}
N 280 -240 280 -230 {lab=vss}
N -700 -370 -700 -340 {lab=bias_p}
N -700 -280 -700 -270 {lab=vss}
N 0 -230 0 -200 {lab=tail}
N 0 -140 0 -130 {lab=vss}
N -420 0 -420 30 {lab=left}
N -420 90 -420 220 {lab=vss}
N 420 0 420 30 {lab=right}
N 420 90 420 220 {lab=vss}
N 800 -100 800 -70 {lab=mirror}
N 800 -10 800 0 {lab=vss}
N 1080 -40 1080 -10 {lab=stage}
N 1080 50 1080 220 {lab=vss}
N 1360 -40 1360 -10 {lab=out}
N 1360 50 1360 220 {lab=vss}
N -620 -140 -620 -170 {lab=gate_open}
N -620 -230 -620 -240 {lab=vss}
N -480 -230 -380 -230 {lab=idle_source}
N -380 -170 -380 -150 {lab=vss}
C {asap7/pfet.sym} -600 420 0 0 {name=N18 model=pmos_rvt l=20n nfin=2 note="inverter for the switches, 2 fins set awake within a few ps of power_down"}
N -580 450 -580 470 {lab=awake}
C {devices/lab_pin.sym} -580 470 0 0 {name=lN18d lab=awake}
N -620 420 -640 420 {lab=power_down}
C {devices/lab_pin.sym} -640 420 0 0 {name=lN18g lab=power_down}
N -580 390 -580 370 {lab=vdd}
C {devices/lab_pin.sym} -580 370 0 0 {name=lN18s lab=vdd}
N -580 420 -560 420 {lab=vdd}
C {devices/lab_pin.sym} -560 420 0 1 {name=lN18b lab=vdd}
C {asap7/nfet.sym} -600 540 0 0 {name=N19 model=nmos_rvt l=20n nfin=2 note="inverter, matched to the PMOS"}
N -580 510 -580 490 {lab=awake}
C {devices/lab_pin.sym} -580 490 0 0 {name=lN19d lab=awake}
N -620 540 -640 540 {lab=power_down}
C {devices/lab_pin.sym} -640 540 0 0 {name=lN19g lab=power_down}
N -580 570 -580 590 {lab=vss}
C {devices/lab_pin.sym} -580 590 0 0 {name=lN19s lab=vss}
N -580 540 -560 540 {lab=vss}
C {devices/lab_pin.sym} -560 540 0 1 {name=lN19b lab=vss}
C {asap7/nfet.sym} -400 420 0 0 {name=N20 model=nmos_lvt l=20n nfin=2 m=4 note="tail gate switch, lvt with the PMOS beside it because both ends sit at the bias level near mid-supply; 8 fins a side bring the tail gate down in tens of ps"}
N -380 390 -380 370 {lab=tail_gate}
C {devices/lab_pin.sym} -380 370 0 0 {name=lN20d lab=tail_gate}
N -420 420 -440 420 {lab=awake}
C {devices/lab_pin.sym} -440 420 0 0 {name=lN20g lab=awake}
N -380 450 -380 470 {lab=bias_p}
C {devices/lab_pin.sym} -380 470 0 0 {name=lN20s lab=bias_p}
N -380 420 -360 420 {lab=vss}
C {devices/lab_pin.sym} -360 420 0 1 {name=lN20b lab=vss}
C {asap7/pfet.sym} -400 540 0 0 {name=N21 model=pmos_lvt l=20n nfin=2 m=4 note="tail gate switch, the PMOS half"}
N -380 570 -380 590 {lab=tail_gate}
C {devices/lab_pin.sym} -380 590 0 0 {name=lN21d lab=tail_gate}
N -420 540 -440 540 {lab=power_down}
C {devices/lab_pin.sym} -440 540 0 0 {name=lN21g lab=power_down}
N -380 510 -380 490 {lab=bias_p}
C {devices/lab_pin.sym} -380 490 0 0 {name=lN21s lab=bias_p}
N -380 540 -360 540 {lab=vdd}
C {devices/lab_pin.sym} -360 540 0 1 {name=lN21b lab=vdd}
C {asap7/pfet.sym} -200 420 0 0 {name=N22 model=pmos_rvt l=20n nfin=1 note="holds the tail gates at vdd while powered down, 1 fin is enough against the open switch's leakage"}
N -180 450 -180 470 {lab=tail_gate}
C {devices/lab_pin.sym} -180 470 0 0 {name=lN22d lab=tail_gate}
N -220 420 -240 420 {lab=awake}
C {devices/lab_pin.sym} -240 420 0 0 {name=lN22g lab=awake}
N -180 390 -180 370 {lab=vdd}
C {devices/lab_pin.sym} -180 370 0 0 {name=lN22s lab=vdd}
N -180 420 -160 420 {lab=vdd}
C {devices/lab_pin.sym} -160 420 0 1 {name=lN22b lab=vdd}
C {asap7/pfet.sym} 0 420 0 0 {name=N23 model=pmos_rvt l=20n nfin=1 note="holds stage high, so out low, while powered down; 1 fin adds little load to stage"}
N 20 450 20 470 {lab=stage}
C {devices/lab_pin.sym} 20 470 0 0 {name=lN23d lab=stage}
N -20 420 -40 420 {lab=awake}
C {devices/lab_pin.sym} -40 420 0 0 {name=lN23g lab=awake}
N 20 390 20 370 {lab=vdd}
C {devices/lab_pin.sym} 20 370 0 0 {name=lN23s lab=vdd}
N 20 420 40 420 {lab=vdd}
C {devices/lab_pin.sym} 40 420 0 1 {name=lN23b lab=vdd}
C {asap7/pfet.sym} -600 740 0 0 {name=N24 model=pmos_rvt l=20n nfin=4 m=52 note="charge store for the wake-up kick, as in dq_receiver: about 1.5 times the fins of the tail and the idle offset sources, which all switch with the tail gate"}
N -580 770 -580 790 {lab=vdd}
C {devices/lab_pin.sym} -580 790 0 0 {name=lN24d lab=vdd}
N -620 740 -640 740 {lab=comp}
C {devices/lab_pin.sym} -640 740 0 0 {name=lN24g lab=comp}
N -580 710 -580 690 {lab=vdd}
C {devices/lab_pin.sym} -580 690 0 0 {name=lN24s lab=vdd}
N -580 740 -560 740 {lab=vdd}
C {devices/lab_pin.sym} -560 740 0 1 {name=lN24b lab=vdd}
C {asap7/nfet.sym} -400 740 0 0 {name=N25 model=nmos_lvt l=20n nfin=2 m=4 note="connects comp to bias_p on wake-up with the tail gate switch, sized like it"}
N -380 710 -380 690 {lab=comp}
C {devices/lab_pin.sym} -380 690 0 0 {name=lN25d lab=comp}
N -420 740 -440 740 {lab=awake}
C {devices/lab_pin.sym} -440 740 0 0 {name=lN25g lab=awake}
N -380 770 -380 790 {lab=bias_p}
C {devices/lab_pin.sym} -380 790 0 0 {name=lN25s lab=bias_p}
N -380 740 -360 740 {lab=vss}
C {devices/lab_pin.sym} -360 740 0 1 {name=lN25b lab=vss}
C {asap7/nfet.sym} -200 740 0 0 {name=N26 model=nmos_rvt l=20n nfin=1 note="clears comp to 0 V while powered down, 1 fin because the clear has the whole idle time"}
N -180 710 -180 690 {lab=comp}
C {devices/lab_pin.sym} -180 690 0 0 {name=lN26d lab=comp}
N -220 740 -240 740 {lab=power_down}
C {devices/lab_pin.sym} -240 740 0 0 {name=lN26g lab=power_down}
N -180 770 -180 790 {lab=vss}
C {devices/lab_pin.sym} -180 790 0 0 {name=lN26s lab=vss}
N -180 740 -160 740 {lab=vss}
C {devices/lab_pin.sym} -160 740 0 1 {name=lN26b lab=vss}
C {asap7/wire_cap.sym} 400 740 0 0 {name=C12 factor=1}
N 400 710 400 690 {lab=power_down}
C {devices/lab_pin.sym} 400 690 0 0 {name=lC12p lab=power_down}
N 400 770 400 790 {lab=vss}
C {devices/lab_pin.sym} 400 790 0 0 {name=lC12m lab=vss}
C {asap7/wire_cap.sym} 520 740 0 0 {name=C13 factor=1}
N 520 710 520 690 {lab=awake}
C {devices/lab_pin.sym} 520 690 0 0 {name=lC13p lab=awake}
N 520 770 520 790 {lab=vss}
C {devices/lab_pin.sym} 520 790 0 0 {name=lC13m lab=vss}
C {asap7/wire_cap.sym} 640 740 0 0 {name=C14 factor=1}
N 640 710 640 690 {lab=tail_gate}
C {devices/lab_pin.sym} 640 690 0 0 {name=lC14p lab=tail_gate}
N 640 770 640 790 {lab=vss}
C {devices/lab_pin.sym} 640 790 0 0 {name=lC14m lab=vss}
C {asap7/wire_cap.sym} 760 740 0 0 {name=C15 factor=1}
N 760 710 760 690 {lab=comp}
C {devices/lab_pin.sym} 760 690 0 0 {name=lC15p lab=comp}
N 760 770 760 790 {lab=vss}
C {devices/lab_pin.sym} 760 790 0 0 {name=lC15m lab=vss}
