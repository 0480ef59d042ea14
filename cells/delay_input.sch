v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -60 240 -60 {lab=vdd}
N 220 60 240 60 {lab=vss}
N 220 -90 220 -140 {lab=vdd}
N 220 90 220 140 {lab=vss}
N 180 -60 160 -60 {lab=in}
N 160 -60 160 0 {lab=in}
N 160 0 160 60 {lab=in}
N 160 60 180 60 {lab=in}
N 220 -30 220 0 {lab=middle}
N 220 0 220 30 {lab=middle}
N 340 0 340 30 {lab=middle}
N 340 90 340 140 {lab=vss}
N 540 -60 560 -60 {lab=vdd}
N 540 60 560 60 {lab=vss}
N 540 -90 540 -140 {lab=vdd}
N 540 90 540 140 {lab=vss}
N 500 -60 480 -60 {lab=middle}
N 480 -60 480 0 {lab=middle}
N 480 0 480 60 {lab=middle}
N 480 60 500 60 {lab=middle}
N 540 -30 540 0 {lab=a}
N 540 0 540 30 {lab=a}
N 220 0 280 0 {lab=middle}
N 280 0 340 0 {lab=middle}
N 340 0 480 0 {lab=middle}
N 640 0 640 30 {lab=a}
N 640 90 640 140 {lab=vss}
N 540 0 640 0 {lab=a}
N 640 0 760 0 {lab=a}
N 210 360 180 360 {lab=in}
N 180 360 180 460 {lab=in}
N 180 460 180 560 {lab=in}
N 180 560 210 560 {lab=in}
N 270 360 300 360 {lab=pass}
N 300 360 300 460 {lab=pass}
N 300 460 300 560 {lab=pass}
N 300 560 270 560 {lab=pass}
N 240 360 240 440 {lab=vdd}
N 240 560 240 480 {lab=vss}
N 240 320 240 300 {lab=vss}
N 240 600 240 620 {lab=vdd}
N 340 460 340 490 {lab=pass}
N 340 550 340 660 {lab=vss}
N 540 400 560 400 {lab=vdd}
N 540 520 560 520 {lab=vss}
N 540 370 540 260 {lab=vdd}
N 540 550 540 660 {lab=vss}
N 500 400 480 400 {lab=pass}
N 480 400 480 460 {lab=pass}
N 480 460 480 520 {lab=pass}
N 480 520 500 520 {lab=pass}
N 540 430 540 460 {lab=b}
N 540 460 540 490 {lab=b}
N 300 460 340 460 {lab=pass}
N 340 460 400 460 {lab=pass}
N 400 460 480 460 {lab=pass}
N 640 460 640 490 {lab=b}
N 640 550 640 660 {lab=vss}
N 540 460 640 460 {lab=b}
N 640 460 760 460 {lab=b}
N 40 0 100 0 {lab=in}
N 100 0 160 0 {lab=in}
N 100 0 100 460 {lab=in}
N 100 460 180 460 {lab=in}
N 40 -140 220 -140 {lab=vdd}
N 220 -140 540 -140 {lab=vdd}
N 160 140 220 140 {lab=vss}
N 220 140 340 140 {lab=vss}
N 340 140 540 140 {lab=vss}
N 540 140 640 140 {lab=vss}
N 420 260 540 260 {lab=vdd}
N 40 660 340 660 {lab=vss}
N 340 660 540 660 {lab=vss}
N 540 660 640 660 {lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 760 0 0 0 {name=p2 lab=a}
C {devices/opin.sym} 760 460 0 0 {name=p3 lab=b}
C {devices/iopin.sym} 40 -140 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 660 0 1 {name=p5 lab=vss}
C {asap7/pfet.sym} 200 -60 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 m=4 note="first inversion of the true side, a delay near that of the pass gate N5 and N6"}
C {asap7/nfet.sym} 200 60 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 m=7 note="three fins more than N1, so the true side rises early by the amount the line alone lets strobe_b lead"}
C {asap7/pfet.sym} 520 -60 0 0 {name=N3 model=pmos_rvt l=20n nfin=4 m=4 note="drives the parallel fine stages"}
C {asap7/nfet.sym} 520 60 0 0 {name=N4 model=nmos_rvt l=20n nfin=4 m=4 note="drives the parallel fine stages"}
C {asap7/pfet.sym} 240 340 3 1 {name=N5 model=pmos_rvt l=20n nfin=1 m=3 note="always-on pass gate, the complement side's non-inverting match for N1 and N2"}
C {asap7/nfet.sym} 240 580 1 1 {name=N6 model=nmos_rvt l=20n nfin=1 m=3 note="always-on pass gate, same as N5"}
C {asap7/pfet.sym} 520 400 0 0 {name=N7 model=pmos_rvt l=20n nfin=4 m=4 note="the complement side's only inversion, same as N3"}
C {asap7/nfet.sym} 520 520 0 0 {name=N8 model=nmos_rvt l=20n nfin=4 m=4 note="the complement side's only inversion, same as N4"}
C {asap7/wire_cap.sym} 340 60 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 340 520 0 0 {name=C2 factor=wire_delay}
C {asap7/wire_cap.sym} 640 60 0 0 {name=C3 factor=wire_delay}
C {asap7/wire_cap.sym} 640 520 0 0 {name=C4 factor=wire_delay}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 240 60 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 560 60 0 1 {name=l4 lab=vss}
C {devices/lab_wire.sym} 280 0 0 0 {name=l5 lab=middle}
C {devices/lab_pin.sym} 240 440 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 480 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 300 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 240 620 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 560 400 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 560 520 0 1 {name=l11 lab=vss}
C {devices/lab_wire.sym} 400 460 0 0 {name=l12 lab=pass}
C {devices/lab_pin.sym} 160 140 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 420 260 0 0 {name=l14 lab=vdd}
