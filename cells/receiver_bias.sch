v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=bias_p}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vss}
C {asap7/pfet.sym} 0 -150 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 note="2-fin diode at about 16 uA at tt, mirrored 40x by each receiver tail"}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l1 lab=bias_p}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=bias_p}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
C {devices/res.sym} 0 50 0 0 {name=R1 value=\{15k*rscale\} footprint=1206 device=resistor m=1 note="sets the diode current near 16 uA at tt"}
C {devices/lab_pin.sym} 0 20 0 0 {name=l5 lab=bias_p}
C {devices/lab_pin.sym} 0 80 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 200 -150 0 0 {name=C1 value=\{100f*cscale\} m=1 footprint=1206 device="ceramic capacitor" note="holds bias_p against the tails' gate-drain kick"}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l8 lab=bias_p}
C {asap7/wire_cap.sym} 400 -150 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l9 lab=bias_p}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l10 lab=vss}
