v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock gate AND} -40 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -280 0 0 {name=p2 lab=b}
C {devices/opin.sym} -300 -260 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=vss}
T {NAND} 0 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1pa model=pmos_rvt l=20n nfin=2 note="2 fins"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=out_b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 200 0 0 0 {name=N1pb model=pmos_rvt l=20n nfin=2 note="2 fins"}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=out_b}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 400 0 0 0 {name=N1na model=nmos_rvt l=20n nfin=2 note="2 fins, series pair"}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=out_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=stack}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=N1nb model=nmos_rvt l=20n nfin=2 note="2 fins, series pair"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=stack}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {output inverter} 900 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 0 0 0 {name=N5p model=pmos_rvt l=20n nfin=4 note="4 fins drive ten flip-flop clock inputs"}
C {devices/lab_pin.sym} 920 30 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l19 lab=out_b}
C {devices/lab_pin.sym} 920 0 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1100 0 0 0 {name=N5n model=nmos_rvt l=20n nfin=4 note="4 fins drive ten flip-flop clock inputs"}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l23 lab=out_b}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 lab=vss}
T {wire estimate on every local net} 0 240 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 300 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=vss}
C {asap7/wire_cap.sym} 100 300 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 100 330 0 0 {name=l28 lab=vss}
C {asap7/wire_cap.sym} 200 300 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 200 330 0 0 {name=l30 lab=vss}
C {asap7/wire_cap.sym} 300 300 0 0 {name=C4 factor=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l31 lab=out_b}
C {devices/lab_pin.sym} 300 330 0 0 {name=l32 lab=vss}
C {asap7/wire_cap.sym} 400 300 0 0 {name=C5 factor=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l33 lab=stack}
C {devices/lab_pin.sym} 400 330 0 0 {name=l34 lab=vss}
