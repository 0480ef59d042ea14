v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=20n nfin=1}
T {switch, minimum size to keep its diffusion small} -60 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=load_a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=node_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=select}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=1}
T {switch, minimum size to keep its diffusion small} 140 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=load_a}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=node_a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=select_b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_rvt l=20n nfin=1}
T {holds the idle load at ground, minimum size} 340 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=load_a}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=select_b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_rvt l=20n nfin=2}
T {load gate of the stage type, p 2 and n 1 set seven loads near 0.8 coarse step} 540 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=dump_a}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=load_a}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_rvt l=20n nfin=1}
T {load gate of the stage type, p 2 and n 1 set seven loads near 0.8 coarse step} 740 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=dump_a}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=load_a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_rvt l=20n nfin=1}
T {switch, minimum size to keep its diffusion small} 940 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=load_b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=node_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=select}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
T {switch, minimum size to keep its diffusion small} -60 245 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=load_b}
C {devices/lab_pin.sym} 20 170 0 0 {name=l26 lab=node_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=select_b}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 200 200 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
T {holds the idle load at ground, minimum size} 140 245 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 170 0 0 {name=l29 lab=load_b}
C {devices/lab_pin.sym} 220 230 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l31 lab=select_b}
C {devices/lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 400 200 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
T {load gate of the stage type, p 2 and n 1 set seven loads near 0.8 coarse step} 340 245 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 230 0 0 {name=l33 lab=dump_b}
C {devices/lab_pin.sym} 420 170 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l35 lab=load_b}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 600 200 0 0 {name=N10 model=nmos_rvt l=20n nfin=1}
T {load gate of the stage type, p 2 and n 1 set seven loads near 0.8 coarse step} 540 245 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l37 lab=dump_b}
C {devices/lab_pin.sym} 620 230 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l39 lab=load_b}
C {devices/lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
C {asap7/wire_cap.sym} 800 200 0 0 {name=C1 factor=wire_delay}
C {devices/lab_pin.sym} 800 170 0 0 {name=l41 lab=load_a}
C {devices/lab_pin.sym} 800 230 0 0 {name=l42 lab=vss}
C {asap7/wire_cap.sym} 1000 200 0 0 {name=C2 factor=wire_delay}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l43 lab=load_b}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l44 lab=vss}
C {asap7/wire_cap.sym} 0 400 0 0 {name=C3 factor=wire_delay}
C {devices/lab_pin.sym} 0 370 0 0 {name=l45 lab=dump_a}
C {devices/lab_pin.sym} 0 430 0 0 {name=l46 lab=vss}
C {asap7/wire_cap.sym} 200 400 0 0 {name=C4 factor=wire_delay}
C {devices/lab_pin.sym} 200 370 0 0 {name=l47 lab=dump_b}
C {devices/lab_pin.sym} 200 430 0 0 {name=l48 lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=node_a}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=node_b}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=select}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=select_b}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
