v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -320 -140 0 0 {name=p1 lab=high_b}
C {devices/ipin.sym} -320 -60 0 0 {name=p2 lab=low_b}
C {devices/opin.sym} 680 -160 0 0 {name=p3 lab=select}
C {devices/opin.sym} 680 0 0 0 {name=p4 lab=select_b}
C {devices/iopin.sym} -320 -220 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -320 180 0 1 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 -140 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 m=4 note="2 fins so an entry is selected within a strobe cycle at ss"}
C {asap7/pfet.sym} 0 -60 0 0 {name=N2 model=pmos_rvt l=20n nfin=2 m=4 note="same as N1"}
C {asap7/nfet.sym} 0 80 0 0 {name=N3 model=nmos_rvt l=20n nfin=1 m=4 note="static NOR2"}
C {asap7/nfet.sym} 200 80 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 m=4 note="static NOR2"}
C {asap7/pfet.sym} 460 -60 0 0 {name=N5 model=pmos_rvt l=20n nfin=2 m=4 note="complement enable, drives four enable gates"}
C {asap7/nfet.sym} 460 60 0 0 {name=N6 model=nmos_rvt l=20n nfin=2 m=4 note="complement enable, drives four enable gates"}
C {asap7/wire_cap.sym} 120 -70 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 320 60 0 0 {name=C2 factor=wire_delay}
C {asap7/wire_cap.sym} 600 60 0 0 {name=C3 factor=wire_delay}
N -320 -220 20 -220 {lab=vdd}
N 20 -220 480 -220 {lab=vdd}
N -320 180 20 180 {lab=vss}
N 20 180 220 180 {lab=vss}
N 220 180 320 180 {lab=vss}
N 320 180 480 180 {lab=vss}
N 480 180 600 180 {lab=vss}
N 20 -170 20 -220 {lab=vdd}
N 480 -90 480 -220 {lab=vdd}
N 20 110 20 180 {lab=vss}
N 220 110 220 180 {lab=vss}
N 320 90 320 180 {lab=vss}
N 480 90 480 180 {lab=vss}
N 600 90 600 180 {lab=vss}
N -320 -140 -200 -140 {lab=high_b}
N -200 -140 -20 -140 {lab=high_b}
N -200 -140 -200 80 {lab=high_b}
N -200 80 -20 80 {lab=high_b}
N -320 -60 -120 -60 {lab=low_b}
N -120 -60 -20 -60 {lab=low_b}
N -120 -60 -120 25 {lab=low_b}
N -120 25 140 25 {lab=low_b}
N 140 25 140 80 {lab=low_b}
N 140 80 180 80 {lab=low_b}
N 20 -110 20 -100 {lab=stack}
N 20 -100 20 -90 {lab=stack}
N 20 -100 70 -100 {lab=stack}
N 70 -100 120 -100 {lab=stack}
N 20 -30 20 0 {lab=select}
N 20 0 20 50 {lab=select}
N 20 0 220 0 {lab=select}
N 220 0 280 0 {lab=select}
N 280 0 320 0 {lab=select}
N 320 0 400 0 {lab=select}
N 220 0 220 50 {lab=select}
N 320 0 320 30 {lab=select}
N 440 -60 400 -60 {lab=select}
N 400 -60 400 0 {lab=select}
N 400 0 400 60 {lab=select}
N 400 60 440 60 {lab=select}
N 620 -160 680 -160 {lab=select}
N 480 -30 480 0 {lab=select_b}
N 480 0 480 30 {lab=select_b}
N 480 0 600 0 {lab=select_b}
N 600 0 680 0 {lab=select_b}
N 600 0 600 30 {lab=select_b}
C {devices/lab_wire.sym} 70 -100 0 0 {name=l1 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 120 -40 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l3 sig_type=std_logic lab=select}
C {devices/lab_wire.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 20 -140 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 80 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 80 2 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -60 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 60 2 0 {name=l10 sig_type=std_logic lab=vss}
