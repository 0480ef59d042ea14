v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 330 -100 300 -100 {lab=node_a}
N 300 -100 300 0 {lab=node_a}
N 300 0 300 100 {lab=node_a}
N 300 100 330 100 {lab=node_a}
N 390 -100 420 -100 {lab=load_a}
N 420 -100 420 0 {lab=load_a}
N 420 0 420 100 {lab=load_a}
N 420 100 390 100 {lab=load_a}
N 360 -100 360 -20 {lab=vdd}
N 360 100 360 20 {lab=vss}
N 40 0 300 0 {lab=node_a}
N 420 0 480 0 {lab=load_a}
N 480 0 600 0 {lab=load_a}
N 600 0 680 0 {lab=load_a}
N 680 0 760 0 {lab=load_a}
N 600 -50 600 0 {lab=load_a}
N 600 -110 600 -200 {lab=vdd}
N 600 -80 620 -80 {lab=vdd}
N 560 -80 520 -80 {lab=select}
N 680 0 680 30 {lab=load_a}
N 680 90 680 200 {lab=vss}
N 820 -60 840 -60 {lab=vdd}
N 820 60 840 60 {lab=vss}
N 820 -90 820 -200 {lab=vdd}
N 820 90 820 200 {lab=vss}
N 820 -30 820 0 {lab=dump_a}
N 820 0 820 30 {lab=dump_a}
N 780 -60 760 -60 {lab=load_a}
N 760 -60 760 0 {lab=load_a}
N 760 0 760 60 {lab=load_a}
N 760 60 780 60 {lab=load_a}
N 820 0 920 0 {lab=dump_a}
N 920 0 960 0 {lab=dump_a}
N 960 0 960 30 {lab=dump_a}
N 960 90 960 200 {lab=vss}
N 330 380 300 380 {lab=node_b}
N 300 380 300 480 {lab=node_b}
N 300 480 300 580 {lab=node_b}
N 300 580 330 580 {lab=node_b}
N 390 380 420 380 {lab=load_b}
N 420 380 420 480 {lab=load_b}
N 420 480 420 580 {lab=load_b}
N 420 580 390 580 {lab=load_b}
N 360 380 360 460 {lab=vdd}
N 360 580 360 500 {lab=vss}
N 40 480 300 480 {lab=node_b}
N 420 480 480 480 {lab=load_b}
N 480 480 600 480 {lab=load_b}
N 600 480 680 480 {lab=load_b}
N 680 480 760 480 {lab=load_b}
N 600 530 600 480 {lab=load_b}
N 600 590 600 680 {lab=vss}
N 600 560 620 560 {lab=vss}
N 560 560 520 560 {lab=select_b}
N 680 480 680 510 {lab=load_b}
N 680 570 680 680 {lab=vss}
N 820 420 840 420 {lab=vdd}
N 820 540 840 540 {lab=vss}
N 820 390 820 280 {lab=vdd}
N 820 570 820 680 {lab=vss}
N 820 450 820 480 {lab=dump_b}
N 820 480 820 510 {lab=dump_b}
N 780 420 760 420 {lab=load_b}
N 760 420 760 480 {lab=load_b}
N 760 480 760 540 {lab=load_b}
N 760 540 780 540 {lab=load_b}
N 820 480 920 480 {lab=dump_b}
N 920 480 960 480 {lab=dump_b}
N 960 480 960 510 {lab=dump_b}
N 960 570 960 680 {lab=vss}
N 40 180 360 180 {lab=select}
N 360 180 360 140 {lab=select}
N 40 300 360 300 {lab=select_b}
N 360 300 360 340 {lab=select_b}
N 360 -140 360 -160 {lab=select_b}
N 360 620 360 640 {lab=select}
N 40 -200 600 -200 {lab=vdd}
N 600 -200 820 -200 {lab=vdd}
N 640 200 680 200 {lab=vss}
N 680 200 820 200 {lab=vss}
N 820 200 960 200 {lab=vss}
N 640 280 820 280 {lab=vdd}
N 40 680 600 680 {lab=vss}
N 600 680 680 680 {lab=vss}
N 680 680 820 680 {lab=vss}
N 820 680 960 680 {lab=vss}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=node_a}
C {devices/iopin.sym} 40 480 0 1 {name=p2 lab=node_b}
C {devices/ipin.sym} 40 180 0 0 {name=p3 lab=select}
C {devices/ipin.sym} 40 300 0 0 {name=p4 lab=select_b}
C {devices/iopin.sym} 40 -200 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 680 0 1 {name=p6 lab=vss}
C {asap7/nfet.sym} 360 120 1 1 {name=N1 model=nmos_rvt l=20n nfin=1 m=4 note="switch, one fin keeps its diffusion small"}
C {asap7/pfet.sym} 360 -120 3 1 {name=N2 model=pmos_rvt l=20n nfin=1 m=4 note="switch, pairs with the NMOS"}
C {asap7/pfet.sym} 580 -80 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 m=4 note="holds the idle load at the node's idle level (high)"}
C {asap7/pfet.sym} 800 -60 0 0 {name=N4 model=pmos_rvt l=20n nfin=1 m=8 note="load gate of the stage type, drawn as the stage devices are, so seven loads span about 0.85 of a coarse step"}
C {asap7/nfet.sym} 800 60 0 0 {name=N5 model=nmos_rvt l=20n nfin=1 m=8 note="load gate of the stage type, drawn as the stage devices are, so seven loads span about 0.85 of a coarse step"}
C {asap7/nfet.sym} 360 600 1 1 {name=N6 model=nmos_rvt l=20n nfin=1 m=4 note="switch, one fin keeps its diffusion small"}
C {asap7/pfet.sym} 360 360 3 1 {name=N7 model=pmos_rvt l=20n nfin=1 m=4 note="switch, pairs with the NMOS"}
C {asap7/nfet.sym} 580 560 0 0 {name=N8 model=nmos_rvt l=20n nfin=1 m=4 note="holds the idle load at the node's idle level (low)"}
C {asap7/pfet.sym} 800 420 0 0 {name=N9 model=pmos_rvt l=20n nfin=1 m=8 note="load gate of the stage type, drawn as the stage devices are, so seven loads span about 0.85 of a coarse step"}
C {asap7/nfet.sym} 800 540 0 0 {name=N10 model=nmos_rvt l=20n nfin=1 m=8 note="load gate of the stage type, drawn as the stage devices are, so seven loads span about 0.85 of a coarse step"}
C {asap7/wire_cap.sym} 680 60 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 680 540 0 0 {name=C2 factor=wire_delay}
C {asap7/wire_cap.sym} 960 60 0 0 {name=C3 factor=wire_delay}
C {asap7/wire_cap.sym} 960 540 0 0 {name=C4 factor=wire_delay}
C {devices/lab_pin.sym} 360 -20 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 360 20 0 0 {name=l2 lab=vss}
C {devices/lab_wire.sym} 480 0 0 0 {name=l3 lab=load_a}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l5 lab=select}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 840 60 0 1 {name=l7 lab=vss}
C {devices/lab_wire.sym} 920 0 0 0 {name=l8 lab=dump_a}
C {devices/lab_pin.sym} 360 460 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 360 500 0 0 {name=l10 lab=vss}
C {devices/lab_wire.sym} 480 480 0 0 {name=l11 lab=load_b}
C {devices/lab_pin.sym} 620 560 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 520 560 0 0 {name=l13 lab=select_b}
C {devices/lab_pin.sym} 840 420 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 840 540 0 1 {name=l15 lab=vss}
C {devices/lab_wire.sym} 920 480 0 0 {name=l16 lab=dump_b}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l17 lab=select_b}
C {devices/lab_pin.sym} 360 640 0 0 {name=l18 lab=select}
C {devices/lab_pin.sym} 640 200 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 640 280 0 0 {name=l20 lab=vdd}
