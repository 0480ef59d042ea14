v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=vref}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=out}
C {devices/opin.sym} -400 -150 0 0 {name=p7 lab=out_b}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=bias_p}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 -300 0 0 {name=N1 model=pmos_rvt l=20n nfin=4 m=26 note="tail, 52x the bias diode"}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=bias_p}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} -150 -150 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 m=96 note="input pair, 96 instances a side hold the pair to 2.2 mV sigma; lvt keeps tail headroom with the gates near 0 V"}
C {devices/lab_pin.sym} -130 -120 0 0 {name=l5 lab=left}
C {devices/lab_pin.sym} -170 -150 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -130 -180 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} -130 -150 0 0 {name=l8 lab=vdd}
C {asap7/pfet.sym} 150 -150 0 0 {name=N3 model=pmos_lvt l=20n nfin=2 m=96 note="input pair, matched to N2"}
C {devices/lab_pin.sym} 170 -120 0 0 {name=l9 lab=right}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 170 -180 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 170 -150 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} -300 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1 m=96 note="1-fin diode load, 96 instances; low gm/I so its mismatch adds less to the offset"}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l13 lab=left}
C {devices/lab_pin.sym} -320 0 0 0 {name=l14 lab=left}
C {devices/lab_pin.sym} -280 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -280 0 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=1 m=96 note="1-fin diode load, matched to N4"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 lab=right}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=right}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} -150 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1 m=66 note="cross-coupled at 0.69 of the diode for gain without hysteresis"}
C {devices/lab_pin.sym} -130 -30 0 0 {name=l21 lab=left}
C {devices/lab_pin.sym} -170 0 0 0 {name=l22 lab=right}
C {devices/lab_pin.sym} -130 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -130 0 0 0 {name=l24 lab=vss}
C {asap7/nfet.sym} 150 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=1 m=66 note="cross-coupled, matched to N6"}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l25 lab=right}
C {devices/lab_pin.sym} 130 0 0 0 {name=l26 lab=left}
C {devices/lab_pin.sym} 170 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 170 0 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 500 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=1 m=48 note="1:2 mirror of the left diode, so the two second stages together draw what one 1:1 stage did"}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 480 0 0 0 {name=l30 lab=left}
C {devices/lab_pin.sym} 520 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 500 -150 0 0 {name=N9 model=pmos_lvt l=20n nfin=1 m=48 note="mirror diode, sized with N8"}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l33 lab=mirror}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 700 -150 0 0 {name=N10 model=pmos_lvt l=20n nfin=1 m=48 note="1:1 with N9, pulls stage up"}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l37 lab=stage}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l38 lab=mirror}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l40 lab=vdd}
C {asap7/nfet.sym} 700 0 0 0 {name=N11 model=nmos_lvt l=20n nfin=1 m=48 note="1:2 mirror of the right diode, pulls stage down"}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l41 lab=stage}
C {devices/lab_pin.sym} 680 0 0 0 {name=l42 lab=right}
C {devices/lab_pin.sym} 720 30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l44 lab=vss}
C {asap7/pfet.sym} 900 -150 0 0 {name=N12 model=pmos_rvt l=20n nfin=4 note="output inverter, drives one 32-fin match delay input"}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l46 lab=stage}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l48 lab=vdd}
C {asap7/nfet.sym} 900 0 0 0 {name=N13 model=nmos_rvt l=20n nfin=8 note="2x the PMOS so it trips early on the slower rising stage edge, which holds the duty-cycle error under 1 ps"}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l50 lab=stage}
C {devices/lab_pin.sym} 920 30 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l52 lab=vss}
C {asap7/wire_cap.sym} 0 200 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l53 lab=in}
C {devices/lab_pin.sym} 0 230 0 0 {name=l54 lab=vss}
C {asap7/wire_cap.sym} 100 200 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l55 lab=vref}
C {devices/lab_pin.sym} 100 230 0 0 {name=l56 lab=vss}
C {asap7/wire_cap.sym} 200 200 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l57 lab=bias_p}
C {devices/lab_pin.sym} 200 230 0 0 {name=l58 lab=vss}
C {asap7/wire_cap.sym} 300 200 0 0 {name=C4 factor=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l59 lab=tail}
C {devices/lab_pin.sym} 300 230 0 0 {name=l60 lab=vss}
C {asap7/wire_cap.sym} 400 200 0 0 {name=C5 factor=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l61 lab=left}
C {devices/lab_pin.sym} 400 230 0 0 {name=l62 lab=vss}
C {asap7/wire_cap.sym} 500 200 0 0 {name=C6 factor=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l63 lab=right}
C {devices/lab_pin.sym} 500 230 0 0 {name=l64 lab=vss}
C {asap7/wire_cap.sym} 600 200 0 0 {name=C7 factor=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l65 lab=mirror}
C {devices/lab_pin.sym} 600 230 0 0 {name=l66 lab=vss}
C {asap7/wire_cap.sym} 700 200 0 0 {name=C8 factor=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l67 lab=stage}
C {devices/lab_pin.sym} 700 230 0 0 {name=l68 lab=vss}
C {asap7/wire_cap.sym} 800 200 0 0 {name=C9 factor=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 800 230 0 0 {name=l70 lab=vss}
C {asap7/nfet.sym} 1100 0 0 0 {name=N14 model=nmos_lvt l=20n nfin=1 m=48 note="1:2 mirror of the right diode, the complement of N8"}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l71 lab=mirror_b}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l72 lab=right}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l74 lab=vss}
C {asap7/pfet.sym} 1100 -150 0 0 {name=N15 model=pmos_lvt l=20n nfin=1 m=48 note="mirror diode, matched to N9"}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l75 lab=mirror_b}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l76 lab=mirror_b}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l78 lab=vdd}
C {asap7/pfet.sym} 1300 -150 0 0 {name=N16 model=pmos_lvt l=20n nfin=1 m=48 note="1:1 with N15, pulls stage_b up"}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l79 lab=stage_b}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l80 lab=mirror_b}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l82 lab=vdd}
C {asap7/nfet.sym} 1300 0 0 0 {name=N17 model=nmos_lvt l=20n nfin=1 m=48 note="1:2 mirror of the left diode, pulls stage_b down"}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l83 lab=stage_b}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l84 lab=left}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l86 lab=vss}
C {asap7/pfet.sym} 1500 -150 0 0 {name=N18 model=pmos_rvt l=20n nfin=4 note="output inverter, matched to N12"}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l87 lab=out_b}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l88 lab=stage_b}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l90 lab=vdd}
C {asap7/nfet.sym} 1500 0 0 0 {name=N19 model=nmos_rvt l=20n nfin=8 note="matched to N13"}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l91 lab=out_b}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l92 lab=stage_b}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l94 lab=vss}
C {asap7/wire_cap.sym} 900 200 0 0 {name=C10 factor=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l95 lab=mirror_b}
C {devices/lab_pin.sym} 900 230 0 0 {name=l96 lab=vss}
C {asap7/wire_cap.sym} 1000 200 0 0 {name=C11 factor=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l97 lab=stage_b}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l98 lab=vss}
C {asap7/wire_cap.sym} 1100 200 0 0 {name=C12 factor=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l99 lab=out_b}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l100 lab=vss}
