v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 320 0 0 0 {name=p1 lab=bias_p}
C {devices/iopin.sym} -160 -120 0 1 {name=p2 lab=vdd}
C {devices/iopin.sym} -160 120 0 1 {name=p3 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 note="2-fin diode at about 16 uA at tt, mirrored 40x by each receiver tail"}
C {devices/res.sym} 20 60 0 0 {name=R1 value=\{15k*rscale\} footprint=1206 device=resistor m=1 note="sets the diode current near 16 uA at tt"}
C {devices/capa.sym} 120 -60 0 0 {name=C1 value=\{100f*cscale\} m=1 footprint=1206 device="ceramic capacitor" note="holds bias_p against the tails' gate-drain kick"}
C {asap7/wire_cap.sym} 220 60 0 0 {name=C2 factor=1}
N -160 -120 20 -120 {lab=vdd}
N 20 -120 120 -120 {lab=vdd}
N 20 -90 20 -120 {lab=vdd}
N 120 -90 120 -120 {lab=vdd}
N 20 -30 20 0 {lab=bias_p}
N 20 0 20 30 {lab=bias_p}
N -20 -60 -60 -60 {lab=bias_p}
N -60 -60 -60 0 {lab=bias_p}
N -60 0 20 0 {lab=bias_p}
N 20 0 120 0 {lab=bias_p}
N 120 0 220 0 {lab=bias_p}
N 220 0 320 0 {lab=bias_p}
N 120 -30 120 0 {lab=bias_p}
N 220 0 220 30 {lab=bias_p}
N -160 120 20 120 {lab=vss}
N 20 120 220 120 {lab=vss}
N 20 90 20 120 {lab=vss}
N 220 90 220 120 {lab=vss}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l1 sig_type=std_logic lab=vdd}
