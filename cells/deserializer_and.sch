v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock gate AND} -200 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -200 120 0 0 {name=p2 lab=b}
C {devices/opin.sym} 820 -80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 -280 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p5 lab=vss}
T {NAND} 40 -330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -150 0 0 {name=N1pa model=pmos_rvt l=20n nfin=2 note="2 fins"}
C {asap7/pfet.sym} 200 -150 0 0 {name=N1pb model=pmos_rvt l=20n nfin=2 note="2 fins"}
C {asap7/nfet.sym} 200 0 0 0 {name=N1na model=nmos_rvt l=20n nfin=2 note="2 fins, series pair"}
C {asap7/nfet.sym} 200 120 0 0 {name=N1nb model=nmos_rvt l=20n nfin=2 note="2 fins, series pair"}
T {output inverter} 480 -330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 -140 0 0 {name=N5p model=pmos_rvt l=20n nfin=4 note="4 fins drive ten flip-flop clock inputs"}
C {asap7/nfet.sym} 560 -20 0 0 {name=N5n model=nmos_rvt l=20n nfin=4 note="4 fins drive ten flip-flop clock inputs"}
T {wire estimate on every local net} 200 320 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 60 50 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} -100 180 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} 720 -20 0 0 {name=C3 factor=1}
C {asap7/wire_cap.sym} 420 -20 0 0 {name=C4 factor=1}
C {asap7/wire_cap.sym} 320 90 0 0 {name=C5 factor=1}
C {devices/lab_pin.sym} 40 -150 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l2 lab=vdd}
C {devices/lab_wire.sym} 220 60 3 0 {name=l3 lab=stack}
C {devices/lab_pin.sym} 240 0 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 240 120 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 600 -140 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l7 lab=vss}
C {devices/lab_wire.sym} 300 -80 0 0 {name=l8 lab=out_b}
C {devices/lab_pin.sym} 60 90 0 1 {name=l9 lab=vss}
N -200 -280 20 -280 {lab=vdd}
N 20 -280 220 -280 {lab=vdd}
N 220 -280 580 -280 {lab=vdd}
N -200 300 -100 300 {lab=vss}
N -100 300 220 300 {lab=vss}
N 220 300 320 300 {lab=vss}
N 320 300 420 300 {lab=vss}
N 420 300 580 300 {lab=vss}
N 580 300 720 300 {lab=vss}
N 20 -280 20 -180 {lab=vdd}
N 220 -280 220 -180 {lab=vdd}
N 20 -120 20 -80 {lab=out_b}
N 20 -80 220 -80 {lab=out_b}
N 220 -120 220 -80 {lab=out_b}
N 220 -80 220 -30 {lab=out_b}
N 20 -150 40 -150 {lab=vdd}
N 220 -150 240 -150 {lab=vdd}
N 220 30 220 60 {lab=stack}
N 220 60 220 90 {lab=stack}
N 220 150 220 300 {lab=vss}
N 220 0 240 0 {lab=vss}
N 220 120 240 120 {lab=vss}
N -200 0 -60 0 {lab=a}
N -60 0 60 0 {lab=a}
N 60 0 180 0 {lab=a}
N -60 0 -60 -150 {lab=a}
N -60 -150 -20 -150 {lab=a}
N -200 120 -140 120 {lab=b}
N -140 120 -100 120 {lab=b}
N -100 120 180 120 {lab=b}
N -140 120 -140 -230 {lab=b}
N -140 -230 140 -230 {lab=b}
N 140 -230 140 -150 {lab=b}
N 140 -150 180 -150 {lab=b}
N 220 -80 300 -80 {lab=out_b}
N 300 -80 420 -80 {lab=out_b}
N 420 -80 500 -80 {lab=out_b}
N 540 -140 500 -140 {lab=out_b}
N 500 -140 500 -80 {lab=out_b}
N 500 -80 500 -20 {lab=out_b}
N 500 -20 540 -20 {lab=out_b}
N 580 -110 580 -80 {lab=out}
N 580 -80 580 -50 {lab=out}
N 580 -80 720 -80 {lab=out}
N 720 -80 820 -80 {lab=out}
N 580 -280 580 -170 {lab=vdd}
N 580 10 580 300 {lab=vss}
N 580 -140 600 -140 {lab=vdd}
N 580 -20 600 -20 {lab=vss}
N 60 0 60 20 {lab=a}
N 60 80 60 90 {lab=vss}
N -100 120 -100 150 {lab=b}
N -100 210 -100 300 {lab=vss}
N 720 -80 720 -50 {lab=out}
N 720 10 720 300 {lab=vss}
N 420 -80 420 -50 {lab=out_b}
N 420 10 420 300 {lab=vss}
N 220 60 320 60 {lab=stack}
N 320 120 320 300 {lab=vss}
