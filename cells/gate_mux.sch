v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=select}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
T {inverting 2:1 mux: out = not (select ? in1 : in0)} 0 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 note="one fin, static select only"}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=select_b}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=select}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 note="one fin, static select only"}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=select_b}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=select}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 200 100 0 0 {name=N3 model=nmos_rvt l=20n nfin=1 note="one fin, the same on every input so each path is equal"}
C {devices/lab_pin.sym} 220 70 0 0 {name=l9 lab=in0}
C {devices/lab_pin.sym} 220 130 0 0 {name=l10 lab=join}
C {devices/lab_pin.sym} 180 100 0 0 {name=l11 lab=select_b}
C {devices/lab_pin.sym} 220 100 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=N4 model=pmos_rvt l=20n nfin=1 note="one fin, pairs with N3"}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l13 lab=join}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l14 lab=in0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l15 lab=select}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l16 lab=vdd}
C {asap7/nfet.sym} 400 100 0 0 {name=N5 model=nmos_rvt l=20n nfin=1 note="one fin, same as N3"}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 lab=in1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l18 lab=join}
C {devices/lab_pin.sym} 380 100 0 0 {name=l19 lab=select}
C {devices/lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 400 -100 0 0 {name=N6 model=pmos_rvt l=20n nfin=1 note="one fin, same as N4"}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l21 lab=join}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l22 lab=in1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=select_b}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l24 lab=vdd}
C {asap7/pfet.sym} 600 -100 0 0 {name=N7 model=pmos_rvt l=20n nfin=2 note="two fins, drives the next level's pass gates and restores the edge"}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l27 lab=join}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 600 100 0 0 {name=N8 model=nmos_rvt l=20n nfin=2 note="two fins, drives the next level's pass gates and restores the edge"}
C {devices/lab_pin.sym} 620 70 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 620 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l31 lab=join}
C {devices/lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
T {wire estimate on every local net} 0 440 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 500 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l33 lab=select_b}
C {devices/lab_pin.sym} 0 530 0 0 {name=l34 lab=vss}
C {asap7/wire_cap.sym} 100 500 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l35 lab=select}
C {devices/lab_pin.sym} 100 530 0 0 {name=l36 lab=vss}
C {asap7/wire_cap.sym} 200 500 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l37 lab=in0}
C {devices/lab_pin.sym} 200 530 0 0 {name=l38 lab=vss}
C {asap7/wire_cap.sym} 300 500 0 0 {name=C4 factor=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l39 lab=join}
C {devices/lab_pin.sym} 300 530 0 0 {name=l40 lab=vss}
C {asap7/wire_cap.sym} 400 500 0 0 {name=C5 factor=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l41 lab=in1}
C {devices/lab_pin.sym} 400 530 0 0 {name=l42 lab=vss}
C {asap7/wire_cap.sym} 500 500 0 0 {name=C6 factor=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 500 530 0 0 {name=l44 lab=vss}
