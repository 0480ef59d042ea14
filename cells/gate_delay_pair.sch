v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 520 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -160 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 160 0 1 {name=p4 lab=vss}
T {one tap step: two one-fin inverters} 0 -220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 note="one fin, the smallest and slowest, so 15 steps span T/2 at ff"}
C {asap7/nfet.sym} 0 60 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 note="one fin, the smallest and slowest, so 15 steps span T/2 at ff"}
C {asap7/pfet.sym} 260 -60 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 note="one fin, same as the first so rise and fall steps match"}
C {asap7/nfet.sym} 260 60 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 note="one fin, same as the first so rise and fall steps match"}
T {wire estimate on every local net} 200 180 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 120 60 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} -130 60 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} 440 60 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 40 60 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 300 60 0 1 {name=l4 lab=vss}
C {devices/lab_wire.sym} 160 0 0 0 {name=l5 lab=middle}
N -200 -160 20 -160 {lab=vdd}
N 20 -160 280 -160 {lab=vdd}
N -200 160 -130 160 {lab=vss}
N -130 160 20 160 {lab=vss}
N 20 160 120 160 {lab=vss}
N 120 160 280 160 {lab=vss}
N 280 160 440 160 {lab=vss}
N -60 -60 -60 0 {lab=in}
N -60 0 -60 60 {lab=in}
N -60 -60 -20 -60 {lab=in}
N -60 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=middle}
N 20 0 20 30 {lab=middle}
N 20 -160 20 -90 {lab=vdd}
N 20 160 20 90 {lab=vss}
N 20 -60 40 -60 {lab=vdd}
N 20 60 40 60 {lab=vss}
N -200 0 -130 0 {lab=in}
N -130 0 -60 0 {lab=in}
N 200 -60 200 0 {lab=middle}
N 200 0 200 60 {lab=middle}
N 200 -60 240 -60 {lab=middle}
N 200 60 240 60 {lab=middle}
N 280 -30 280 0 {lab=out}
N 280 0 280 30 {lab=out}
N 280 -160 280 -90 {lab=vdd}
N 280 160 280 90 {lab=vss}
N 280 -60 300 -60 {lab=vdd}
N 280 60 300 60 {lab=vss}
N 20 0 120 0 {lab=middle}
N 120 0 160 0 {lab=middle}
N 160 0 200 0 {lab=middle}
N 280 0 440 0 {lab=out}
N 440 0 520 0 {lab=out}
N -130 0 -130 30 {lab=in}
N -130 90 -130 160 {lab=vss}
N 120 0 120 30 {lab=middle}
N 120 90 120 160 {lab=vss}
N 440 0 440 30 {lab=out}
N 440 90 440 160 {lab=vss}
