v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=ck}
C {devices/opin.sym} -300 -380 0 0 {name=p2 lab=ck_rise}
C {devices/opin.sym} -300 -360 0 0 {name=p3 lab=ck_fall}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=vss}
T {ck_rise through an always-on pass gate matches the ck_fall inverter} 0 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 100 0 0 {name=N1 model=nmos_rvt l=20n nfin=2 note="two fins, passes ck to the rising-edge flop with about one gate delay"}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 lab=ck_rise}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {asap7/pfet.sym} 0 -100 0 0 {name=N2 model=pmos_rvt l=20n nfin=2 note="two fins, pairs with N1"}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l5 lab=ck_rise}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {asap7/pfet.sym} 200 -100 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 note="one fin, its slower edge evens out the two flops' clock-to-q so the half step stays near T/2"}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l9 lab=ck_fall}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 200 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 note="one fin, pairs with N3"}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 lab=ck_fall}
C {devices/lab_pin.sym} 220 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l15 lab=ck}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
T {wire estimate on every local net} 0 440 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 500 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l17 lab=ck}
C {devices/lab_pin.sym} 0 530 0 0 {name=l18 lab=vss}
C {asap7/wire_cap.sym} 100 500 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l19 lab=ck_rise}
C {devices/lab_pin.sym} 100 530 0 0 {name=l20 lab=vss}
C {asap7/wire_cap.sym} 200 500 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l21 lab=ck_fall}
C {devices/lab_pin.sym} 200 530 0 0 {name=l22 lab=vss}
