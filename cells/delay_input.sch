v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -380 0 0 {name=p2 lab=a}
C {devices/opin.sym} -300 -360 0 0 {name=p3 lab=b}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 m=4 note="first inversion of the true side, a delay near that of the pass gate N5 and N6"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=middle}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 m=7 note="three fins more than N1, so the true side rises early by the amount the line alone lets strobe_b lead"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=middle}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=4 m=4 note="drives the parallel fine stages"}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=middle}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=4 m=4 note="drives the parallel fine stages"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=middle}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_rvt l=20n nfin=1 m=3 note="always-on pass gate, the complement side's non-inverting match for N1 and N2"}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=pass}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_rvt l=20n nfin=1 m=3 note="always-on pass gate, same as N5"}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=pass}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 1200 0 0 0 {name=N7 model=pmos_rvt l=20n nfin=4 m=4 note="the complement side's only inversion, same as N3"}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=pass}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_rvt l=20n nfin=4 m=4 note="the complement side's only inversion, same as N4"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=pass}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {asap7/wire_cap.sym} 0 400 0 0 {name=C1 factor=wire_delay}
C {devices/lab_pin.sym} 0 370 0 0 {name=l33 lab=middle}
C {devices/lab_pin.sym} 0 430 0 0 {name=l34 lab=vss}
C {asap7/wire_cap.sym} 100 400 0 0 {name=C2 factor=wire_delay}
C {devices/lab_pin.sym} 100 370 0 0 {name=l35 lab=pass}
C {devices/lab_pin.sym} 100 430 0 0 {name=l36 lab=vss}
C {asap7/wire_cap.sym} 200 400 0 0 {name=C3 factor=wire_delay}
C {devices/lab_pin.sym} 200 370 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 200 430 0 0 {name=l38 lab=vss}
C {asap7/wire_cap.sym} 300 400 0 0 {name=C4 factor=wire_delay}
C {devices/lab_pin.sym} 300 370 0 0 {name=l39 lab=b}
C {devices/lab_pin.sym} 300 430 0 0 {name=l40 lab=vss}
