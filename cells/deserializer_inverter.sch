v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Small inverter} -160 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 200 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -160 -100 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -160 100 0 1 {name=p4 lab=vss}
T {inverter} -20 -140 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -40 0 0 {name=N1p model=pmos_rvt l=20n nfin=1 note="one fin: drives one or two flip-flop inputs"}
C {asap7/nfet.sym} 0 40 0 0 {name=N1n model=nmos_rvt l=20n nfin=1 note="one fin: drives one or two flip-flop inputs"}
T {wire estimate on every local net} -160 120 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} -100 70 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} 140 70 0 0 {name=C2 factor=1}
N -160 -100 20 -100 {lab=vdd}
N -160 100 -100 100 {lab=vss}
N -100 100 20 100 {lab=vss}
N 20 100 140 100 {lab=vss}
N 20 -70 20 -100 {lab=vdd}
N 20 70 20 100 {lab=vss}
N -160 0 -100 0 {lab=in}
N -100 0 -50 0 {lab=in}
N -20 -40 -50 -40 {lab=in}
N -50 -40 -50 0 {lab=in}
N -50 0 -50 40 {lab=in}
N -50 40 -20 40 {lab=in}
N -100 0 -100 40 {lab=in}
N 20 -10 20 0 {lab=out}
N 20 0 20 10 {lab=out}
N 20 0 140 0 {lab=out}
N 140 0 200 0 {lab=out}
N 140 0 140 40 {lab=out}
C {devices/lab_pin.sym} 20 -40 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 40 2 0 {name=l2 sig_type=std_logic lab=vss}
