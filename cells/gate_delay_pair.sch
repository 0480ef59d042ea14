v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -380 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=vss}
T {one tap step: two one-fin inverters} 0 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 note="one fin, the smallest and slowest, so 15 steps span T/2 at ff"}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=middle}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 note="one fin, the smallest and slowest, so 15 steps span T/2 at ff"}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=middle}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 note="one fin, same as the first so rise and fall steps match"}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 lab=middle}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 200 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 note="one fin, same as the first so rise and fall steps match"}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 220 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l15 lab=middle}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
T {wire estimate on every local net} 0 440 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 500 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l17 lab=middle}
C {devices/lab_pin.sym} 0 530 0 0 {name=l18 lab=vss}
C {asap7/wire_cap.sym} 100 500 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 100 530 0 0 {name=l20 lab=vss}
C {asap7/wire_cap.sym} 200 500 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 200 530 0 0 {name=l22 lab=vss}
