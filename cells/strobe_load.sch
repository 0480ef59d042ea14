v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_load: one other bit's load on one strobe phase (its sampler and deserializer replica clock gates)} -400 -230 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=clock}
C {devices/iopin.sym} -400 -140 0 1 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 140 0 1 {name=p3 lab=vss}
T {18 fins lvt: the sampler tail of 10 fins and the replica tail of 8} 160 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 60 0 0 {name=N1 model=nmos_lvt l=20n nfin=18}
T {6 fins: the sampler's two and the replica's four 1-fin precharge devices} 160 -70 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -60 0 0 {name=N2 model=pmos_rvt l=20n nfin=6}
T {two clock pins of wire} -300 160 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} -300 60 0 0 {name=C1 factor=wire_sampler}
C {asap7/wire_cap.sym} -180 60 0 0 {name=C2 factor=wire_sampler}
N -400 -140 20 -140 {lab=vdd}
N 20 -140 120 -140 {lab=vdd}
N -400 140 -300 140 {lab=vss}
N -300 140 -180 140 {lab=vss}
N -180 140 20 140 {lab=vss}
N 20 140 120 140 {lab=vss}
N 20 -90 20 -140 {lab=vdd}
N 20 -30 120 -30 {lab=vdd}
N 120 -30 120 -140 {lab=vdd}
N 20 90 20 140 {lab=vss}
N 20 30 120 30 {lab=vss}
N 120 30 120 140 {lab=vss}
N -400 0 -300 0 {lab=clock}
N -300 0 -180 0 {lab=clock}
N -180 0 -60 0 {lab=clock}
N -20 -60 -60 -60 {lab=clock}
N -60 -60 -60 0 {lab=clock}
N -60 0 -60 60 {lab=clock}
N -60 60 -20 60 {lab=clock}
N -300 0 -300 30 {lab=clock}
N -300 90 -300 140 {lab=vss}
N -180 0 -180 30 {lab=clock}
N -180 90 -180 140 {lab=vss}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 60 2 0 {name=l2 sig_type=std_logic lab=vss}
