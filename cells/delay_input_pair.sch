v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} -300 -360 0 0 {name=p3 lab=a}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=b}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=4 m=4 note="true side from in_b, drives the parallel fine stages"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=6 m=4 note="true side from in_b, drives the parallel fine stages, 6 fins lower its trip point so rising data, which arrives as a falling in_b, is held back about 1.8 ps at ss and meets falling data"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=in_b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=4 m=4 note="complement side from in, matched to N1 so both edges see one inversion"}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=4 m=4 note="complement side from in, 4 fins like N1 and N3, so falling data keeps its delay"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=in}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {asap7/wire_cap.sym} 0 400 0 0 {name=C1 factor=wire_delay}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 lab=vss}
C {asap7/wire_cap.sym} 100 400 0 0 {name=C2 factor=wire_delay}
C {devices/lab_pin.sym} 100 370 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 100 430 0 0 {name=l20 lab=vss}
