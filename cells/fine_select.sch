v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=code}
C {devices/opin.sym} 560 0 0 0 {name=p2 lab=select}
C {devices/opin.sym} 560 -180 0 0 {name=p3 lab=select_b}
C {devices/iopin.sym} -200 -120 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 120 0 1 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -50 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 m=4 note="static code, one fin"}
C {asap7/nfet.sym} 0 50 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 m=4 note="static code, one fin"}
C {asap7/pfet.sym} 300 -50 0 0 {name=N3 model=pmos_rvt l=20n nfin=2 m=4 note="drives the fine switches of both chains, static"}
C {asap7/nfet.sym} 300 50 0 0 {name=N4 model=nmos_rvt l=20n nfin=2 m=4 note="drives the fine switches of both chains, static"}
C {asap7/wire_cap.sym} 440 60 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 160 60 0 0 {name=C2 factor=wire_delay}
N -200 -120 20 -120 {lab=vdd}
N 20 -120 320 -120 {lab=vdd}
N -200 120 20 120 {lab=vss}
N 20 120 160 120 {lab=vss}
N 160 120 320 120 {lab=vss}
N 320 120 440 120 {lab=vss}
N 20 -80 20 -120 {lab=vdd}
N 20 80 20 120 {lab=vss}
N 20 -20 20 0 {lab=select_b}
N 20 0 20 20 {lab=select_b}
N 320 -80 320 -120 {lab=vdd}
N 320 80 320 120 {lab=vss}
N 320 -20 320 0 {lab=select}
N 320 0 320 20 {lab=select}
N -200 0 -60 0 {lab=code}
N -20 -50 -60 -50 {lab=code}
N -60 -50 -60 0 {lab=code}
N -60 0 -60 50 {lab=code}
N -60 50 -20 50 {lab=code}
N 20 0 100 0 {lab=select_b}
N 100 0 160 0 {lab=select_b}
N 160 0 240 0 {lab=select_b}
N 280 -50 240 -50 {lab=select_b}
N 240 -50 240 0 {lab=select_b}
N 240 0 240 50 {lab=select_b}
N 240 50 280 50 {lab=select_b}
N 160 0 160 30 {lab=select_b}
N 160 90 160 120 {lab=vss}
N 320 0 440 0 {lab=select}
N 440 0 560 0 {lab=select}
N 440 0 440 30 {lab=select}
N 440 90 440 120 {lab=vss}
N 500 -180 560 -180 {lab=select_b}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 50 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -50 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 50 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l5 sig_type=std_logic lab=select_b}
C {devices/lab_wire.sym} 100 0 0 0 {name=l6 sig_type=std_logic lab=select_b}
