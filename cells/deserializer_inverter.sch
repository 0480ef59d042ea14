v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Small inverter} -40 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -280 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vss}
T {inverter} 0 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt l=20n nfin=1 note="one fin: drives one or two flip-flop inputs"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N1n model=nmos_rvt l=20n nfin=1 note="one fin: drives one or two flip-flop inputs"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {wire estimate on every local net} 0 240 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 300 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 lab=vss}
C {asap7/wire_cap.sym} 100 300 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 100 330 0 0 {name=l12 lab=vss}
