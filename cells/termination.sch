v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -150 0 1 {name=p1 lab=pad}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=enable}
C {devices/iopin.sym} -200 80 0 1 {name=p3 lab=vss}
C {devices/res.sym} 20 -120 0 0 {name=R1 value=\{30*rscale\} footprint=1206 device=resistor m=1 note="three quarters of 40 ohm, so the I-V stays near linear"}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=128 m=4 note="512 fins in four instances give about 10 ohm at vdd gate drive, the last quarter of 40 ohm"}
C {asap7/wire_cap.sym} 220 50 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} -120 50 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} 100 50 0 0 {name=C3 factor=1}
N -200 -150 20 -150 {lab=pad}
N 20 -150 220 -150 {lab=pad}
N 220 -150 220 20 {lab=pad}
N 20 -90 20 -60 {lab=middle}
N 20 -60 20 -30 {lab=middle}
N 20 -60 60 -60 {lab=middle}
N 60 -60 100 -60 {lab=middle}
N 100 -60 100 20 {lab=middle}
N -200 0 -120 0 {lab=enable}
N -120 0 -20 0 {lab=enable}
N -120 0 -120 20 {lab=enable}
N -200 80 -120 80 {lab=vss}
N -120 80 20 80 {lab=vss}
N 20 80 100 80 {lab=vss}
N 100 80 220 80 {lab=vss}
N 20 30 20 80 {lab=vss}
C {devices/lab_wire.sym} 60 -60 0 0 {name=l1 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 20 0 2 0 {name=l2 sig_type=std_logic lab=vss}
