v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -220 20 -220 {lab=vdd}
N 20 -220 20 -190 {lab=vdd}
N 20 -130 20 -110 {lab=stack_p}
N 20 -110 20 -90 {lab=stack_p}
N 20 -110 100 -110 {lab=stack_p}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 200 0 {lab=out}
N 20 90 20 110 {lab=stack_n}
N 20 110 20 130 {lab=stack_n}
N 20 110 100 110 {lab=stack_n}
N 20 190 20 220 {lab=vss}
N -200 220 20 220 {lab=vss}
N -200 0 -60 0 {lab=in}
N -60 -60 -60 0 {lab=in}
N -60 0 -60 60 {lab=in}
N -60 -60 -20 -60 {lab=in}
N -60 60 -20 60 {lab=in}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 200 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -220 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 220 0 1 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -160 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 m=3 note="enable at the rail, always on, so the trim has the stack of a chain stage and tracks it over the corners"}
C {asap7/pfet.sym} 0 -60 0 0 {name=N2 model=pmos_rvt l=20n nfin=1 m=3 note="three instances set the true edge's fine span near 0.84 of a coarse step"}
C {asap7/nfet.sym} 0 160 0 0 {name=N3 model=nmos_rvt l=20n nfin=1 m=2 note="enable at the rail, same as N1"}
C {asap7/nfet.sym} 0 60 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 m=2 note="two instances set the complement edge's fine span near 0.84 of a coarse step"}
C {asap7/wire_cap.sym} 100 -80 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 100 140 0 0 {name=C2 factor=wire_delay}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -160 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 60 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 160 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 100 -50 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 100 170 2 0 {name=l8 lab=vss}
C {devices/lab_wire.sym} 60 -110 0 0 {name=l9 sig_type=std_logic lab=stack_p}
C {devices/lab_wire.sym} 60 110 0 0 {name=l10 sig_type=std_logic lab=stack_n}
