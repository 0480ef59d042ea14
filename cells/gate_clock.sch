v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {devices/opin.sym} 640 -160 0 0 {name=p2 lab=ck_rise}
C {devices/opin.sym} 640 0 0 0 {name=p3 lab=ck_fall}
C {devices/iopin.sym} -200 -340 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 200 0 1 {name=p5 lab=vss}
T {ck_rise through an always-on pass gate matches the ck_fall inverter} 120 -380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 -220 0 0 {name=N1 model=nmos_rvt l=20n nfin=2 note="two fins, passes ck to the rising-edge flop with about one gate delay"}
C {asap7/pfet.sym} 400 -220 0 0 {name=N2 model=pmos_rvt l=20n nfin=2 note="two fins, pairs with N1"}
C {asap7/pfet.sym} 0 -60 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 note="one fin, its slower edge evens out the two flops' clock-to-q so the half step stays near T/2"}
C {asap7/nfet.sym} 0 60 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 note="one fin, pairs with N3"}
T {wire estimate on every local net} 300 220 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} -140 60 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} 560 -110 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} 560 60 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 40 60 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 160 -220 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 440 -220 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 560 -60 3 0 {name=l7 lab=vss}
N -200 -340 20 -340 {lab=vdd}
N -200 200 -140 200 {lab=vss}
N -140 200 20 200 {lab=vss}
N 20 200 560 200 {lab=vss}
N -200 0 -140 0 {lab=ck}
N -140 0 -100 0 {lab=ck}
N -100 0 -60 0 {lab=ck}
N -60 0 -60 -60 {lab=ck}
N -60 -60 -20 -60 {lab=ck}
N -60 0 -60 60 {lab=ck}
N -60 60 -20 60 {lab=ck}
N 20 -30 20 0 {lab=ck_fall}
N 20 0 20 30 {lab=ck_fall}
N 20 0 560 0 {lab=ck_fall}
N 560 0 640 0 {lab=ck_fall}
N 20 -340 20 -90 {lab=vdd}
N 20 200 20 90 {lab=vss}
N 20 -60 40 -60 {lab=vdd}
N 20 60 40 60 {lab=vss}
N -100 0 -100 -280 {lab=ck}
N -100 -280 220 -280 {lab=ck}
N 220 -250 220 -280 {lab=ck}
N 220 -280 420 -280 {lab=ck}
N 420 -280 420 -250 {lab=ck}
N 220 -190 220 -160 {lab=ck_rise}
N 220 -160 420 -160 {lab=ck_rise}
N 420 -160 420 -190 {lab=ck_rise}
N 420 -160 560 -160 {lab=ck_rise}
N 560 -160 640 -160 {lab=ck_rise}
N 180 -220 160 -220 {lab=vdd}
N 220 -220 240 -220 {lab=vss}
N 380 -220 360 -220 {lab=vss}
N 420 -220 440 -220 {lab=vdd}
N -140 0 -140 30 {lab=ck}
N -140 90 -140 200 {lab=vss}
N 560 -160 560 -140 {lab=ck_rise}
N 560 -80 560 -60 {lab=vss}
N 560 0 560 30 {lab=ck_fall}
N 560 90 560 200 {lab=vss}
