v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 560 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -120 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 1 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -50 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 m=4 note="same input as a chain stage so the last node sees a stage load"}
C {asap7/nfet.sym} 0 50 0 0 {name=N2 model=nmos_rvt l=20n nfin=2 m=4 note="same input as a chain stage so the last node sees a stage load"}
C {asap7/pfet.sym} 300 -50 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 m=4 note="fan-out under 4 into the next block"}
C {asap7/nfet.sym} 300 50 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 m=4 note="fan-out under 4 into the next block"}
C {asap7/wire_cap.sym} 160 60 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 440 60 0 0 {name=C2 factor=wire_delay}
N -200 -120 20 -120 {lab=vdd}
N 20 -120 320 -120 {lab=vdd}
N -200 120 20 120 {lab=vss}
N 20 120 160 120 {lab=vss}
N 160 120 320 120 {lab=vss}
N 320 120 440 120 {lab=vss}
N 20 -80 20 -120 {lab=vdd}
N 20 80 20 120 {lab=vss}
N 20 -20 20 0 {lab=middle}
N 20 0 20 20 {lab=middle}
N 320 -80 320 -120 {lab=vdd}
N 320 80 320 120 {lab=vss}
N 320 -20 320 0 {lab=out}
N 320 0 320 20 {lab=out}
N -200 0 -60 0 {lab=in}
N -20 -50 -60 -50 {lab=in}
N -60 -50 -60 0 {lab=in}
N -60 0 -60 50 {lab=in}
N -60 50 -20 50 {lab=in}
N 20 0 100 0 {lab=middle}
N 100 0 160 0 {lab=middle}
N 160 0 240 0 {lab=middle}
N 280 -50 240 -50 {lab=middle}
N 240 -50 240 0 {lab=middle}
N 240 0 240 50 {lab=middle}
N 240 50 280 50 {lab=middle}
N 160 0 160 30 {lab=middle}
N 160 90 160 120 {lab=vss}
N 320 0 440 0 {lab=out}
N 440 0 560 0 {lab=out}
N 440 0 440 30 {lab=out}
N 440 90 440 120 {lab=vss}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 50 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -50 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 50 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 100 0 0 0 {name=l5 sig_type=std_logic lab=middle}
