v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -180 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} 640 180 0 0 {name=p3 lab=a}
C {devices/opin.sym} 640 0 0 0 {name=p4 lab=b}
C {devices/iopin.sym} -200 -260 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 260 0 1 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_rvt l=20n nfin=4 m=4 note="true side from in_b, drives the parallel fine stages"}
C {asap7/nfet.sym} 0 60 0 0 {name=N2 model=nmos_rvt l=20n nfin=6 m=4 note="true side from in_b, drives the parallel fine stages, 6 fins lower its trip point so rising data, which arrives as a falling in_b, is held back about 1.8 ps at ss and meets falling data"}
C {asap7/pfet.sym} 300 -60 0 0 {name=N3 model=pmos_rvt l=20n nfin=4 m=4 note="complement side from in, matched to N1 so both edges see one inversion"}
C {asap7/nfet.sym} 300 60 0 0 {name=N4 model=nmos_rvt l=20n nfin=4 m=4 note="complement side from in, 4 fins like N1 and N3, so falling data keeps its delay"}
C {asap7/wire_cap.sym} 500 220 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 440 60 0 0 {name=C2 factor=wire_delay}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 40 60 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 340 60 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 440 110 3 0 {name=l5 lab=vss}
N -200 -260 20 -260 {lab=vdd}
N 20 -260 320 -260 {lab=vdd}
N -200 260 20 260 {lab=vss}
N 20 260 320 260 {lab=vss}
N 320 260 500 260 {lab=vss}
N -60 -60 -60 0 {lab=in_b}
N -60 0 -60 60 {lab=in_b}
N -60 -60 -20 -60 {lab=in_b}
N -60 60 -20 60 {lab=in_b}
N 20 -30 20 0 {lab=a}
N 20 0 20 30 {lab=a}
N 20 -260 20 -90 {lab=vdd}
N 20 260 20 90 {lab=vss}
N 20 -60 40 -60 {lab=vdd}
N 20 60 40 60 {lab=vss}
N -200 0 -60 0 {lab=in_b}
N 20 0 120 0 {lab=a}
N 120 0 120 180 {lab=a}
N 120 180 500 180 {lab=a}
N 500 180 640 180 {lab=a}
N 240 -60 240 60 {lab=in}
N 240 -60 280 -60 {lab=in}
N 240 60 280 60 {lab=in}
N 320 -30 320 0 {lab=b}
N 320 0 320 30 {lab=b}
N 320 -260 320 -90 {lab=vdd}
N 320 260 320 90 {lab=vss}
N 320 -60 340 -60 {lab=vdd}
N 320 60 340 60 {lab=vss}
N -200 -180 240 -180 {lab=in}
N 240 -180 240 -60 {lab=in}
N 320 0 440 0 {lab=b}
N 440 0 640 0 {lab=b}
N 500 180 500 190 {lab=a}
N 500 250 500 260 {lab=vss}
N 440 0 440 30 {lab=b}
N 440 90 440 110 {lab=vss}
