v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
T {smallest gate, so the chain node sees little extra load} -60 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
T {smallest gate, so the chain node sees little extra load} 140 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7/wire_cap.sym} 400 0 0 0 {name=C1 factor=wire_delay}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
