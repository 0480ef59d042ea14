v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=node_a}
C {devices/iopin.sym} -300 -400 0 0 {name=p2 lab=node_b}
C {devices/ipin.sym} -300 -380 0 0 {name=p3 lab=select}
C {devices/ipin.sym} -300 -360 0 0 {name=p4 lab=select_b}
C {devices/iopin.sym} -300 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p6 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=20n nfin=1 m=4 note="switch, one fin keeps its diffusion small"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=load_a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=node_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=select}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=1 m=4 note="switch, pairs with the NMOS"}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=load_a}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=node_a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=select_b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 m=4 note="holds the idle load at the node's idle level (high)"}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=load_a}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=select}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_rvt l=20n nfin=1 m=8 note="load gate of the stage type, drawn as the stage devices are, so seven loads span about 0.85 of a coarse step"}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=dump_a}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=load_a}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_rvt l=20n nfin=1 m=8 note="load gate of the stage type, drawn as the stage devices are, so seven loads span about 0.85 of a coarse step"}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=dump_a}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=load_a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_rvt l=20n nfin=1 m=4 note="switch, one fin keeps its diffusion small"}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=load_b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=node_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=select}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 1200 0 0 0 {name=N7 model=pmos_rvt l=20n nfin=1 m=4 note="switch, pairs with the NMOS"}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=load_b}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 lab=node_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=select_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_rvt l=20n nfin=1 m=4 note="holds the idle load at the node's idle level (low)"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=load_b}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=select_b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 1600 0 0 0 {name=N9 model=pmos_rvt l=20n nfin=1 m=8 note="load gate of the stage type, drawn as the stage devices are, so seven loads span about 0.85 of a coarse step"}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=dump_b}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=load_b}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 1800 0 0 0 {name=N10 model=nmos_rvt l=20n nfin=1 m=8 note="load gate of the stage type, drawn as the stage devices are, so seven loads span about 0.85 of a coarse step"}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=dump_b}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 lab=load_b}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {asap7/wire_cap.sym} 0 400 0 0 {name=C1 factor=wire_delay}
C {devices/lab_pin.sym} 0 370 0 0 {name=l41 lab=load_a}
C {devices/lab_pin.sym} 0 430 0 0 {name=l42 lab=vss}
C {asap7/wire_cap.sym} 100 400 0 0 {name=C2 factor=wire_delay}
C {devices/lab_pin.sym} 100 370 0 0 {name=l43 lab=load_b}
C {devices/lab_pin.sym} 100 430 0 0 {name=l44 lab=vss}
C {asap7/wire_cap.sym} 200 400 0 0 {name=C3 factor=wire_delay}
C {devices/lab_pin.sym} 200 370 0 0 {name=l45 lab=dump_a}
C {devices/lab_pin.sym} 200 430 0 0 {name=l46 lab=vss}
C {asap7/wire_cap.sym} 300 400 0 0 {name=C4 factor=wire_delay}
C {devices/lab_pin.sym} 300 370 0 0 {name=l47 lab=dump_b}
C {devices/lab_pin.sym} 300 430 0 0 {name=l48 lab=vss}
