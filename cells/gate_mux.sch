v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverting 2:1 mux: out = not (select ? in1 : in0)} 40 -360 0 0 0.2 0.2 {}
T {wire estimate on every local net} 40 -320 0 0 0.2 0.2 {}
N 260 140 280 140 {lab=vdd}
N 260 260 280 260 {lab=vss}
N 260 110 260 80 {lab=vdd}
N 260 290 260 320 {lab=vss}
N 260 170 260 200 {lab=select_b}
N 260 200 260 230 {lab=select_b}
N 220 140 200 140 {lab=select}
N 200 140 200 200 {lab=select}
N 200 200 200 260 {lab=select}
N 200 260 220 260 {lab=select}
N 40 200 120 200 {lab=select}
N 120 200 200 200 {lab=select}
N 120 200 120 230 {lab=select}
N 120 290 120 320 {lab=vss}
N 260 200 320 200 {lab=select_b}
N 320 200 400 200 {lab=select_b}
N 400 200 560 200 {lab=select_b}
N 400 200 400 230 {lab=select_b}
N 400 290 400 320 {lab=vss}
N 530 -100 500 -100 {lab=in0}
N 500 -100 500 0 {lab=in0}
N 500 0 500 100 {lab=in0}
N 500 100 530 100 {lab=in0}
N 590 -100 620 -100 {lab=join}
N 620 -100 620 100 {lab=join}
N 620 100 590 100 {lab=join}
N 560 -100 560 -20 {lab=vdd}
N 560 100 560 20 {lab=vss}
N 530 300 500 300 {lab=in1}
N 500 300 500 400 {lab=in1}
N 500 400 500 500 {lab=in1}
N 500 500 530 500 {lab=in1}
N 590 300 620 300 {lab=join}
N 620 300 620 500 {lab=join}
N 620 500 590 500 {lab=join}
N 560 300 560 380 {lab=vdd}
N 560 500 560 420 {lab=vss}
N 560 140 560 200 {lab=select_b}
N 560 200 560 260 {lab=select_b}
N 560 -140 560 -160 {lab=select}
N 560 540 560 560 {lab=select}
N 40 0 400 0 {lab=in0}
N 400 0 500 0 {lab=in0}
N 400 0 400 30 {lab=in0}
N 400 90 400 120 {lab=vss}
N 40 400 400 400 {lab=in1}
N 400 400 500 400 {lab=in1}
N 400 400 400 430 {lab=in1}
N 400 490 400 620 {lab=vss}
N 620 100 620 200 {lab=join}
N 620 200 620 300 {lab=join}
N 620 200 680 200 {lab=join}
N 680 200 720 200 {lab=join}
N 720 200 760 200 {lab=join}
N 680 200 680 230 {lab=join}
N 680 290 680 620 {lab=vss}
N 820 140 840 140 {lab=vdd}
N 820 260 840 260 {lab=vss}
N 820 110 820 -220 {lab=vdd}
N 820 290 820 620 {lab=vss}
N 820 170 820 200 {lab=out}
N 820 200 820 230 {lab=out}
N 780 140 760 140 {lab=join}
N 760 140 760 200 {lab=join}
N 760 200 760 260 {lab=join}
N 760 260 780 260 {lab=join}
N 820 200 920 200 {lab=out}
N 920 200 1000 200 {lab=out}
N 920 200 920 230 {lab=out}
N 920 290 920 620 {lab=vss}
N 40 -220 820 -220 {lab=vdd}
N 40 620 400 620 {lab=vss}
N 400 620 680 620 {lab=vss}
N 680 620 820 620 {lab=vss}
N 820 620 920 620 {lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} 40 400 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} 40 200 0 0 {name=p3 lab=select}
C {devices/opin.sym} 1000 200 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 40 -220 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 620 0 1 {name=p6 lab=vss}
C {asap7/pfet.sym} 240 140 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 note="one fin, static select only"}
C {asap7/nfet.sym} 240 260 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 note="one fin, static select only"}
C {asap7/nfet.sym} 560 120 3 0 {name=N3 model=nmos_rvt l=20n nfin=1 note="one fin, the same on every input so each path is equal"}
C {asap7/pfet.sym} 560 -120 3 1 {name=N4 model=pmos_rvt l=20n nfin=1 note="one fin, pairs with N3"}
C {asap7/nfet.sym} 560 520 3 0 {name=N5 model=nmos_rvt l=20n nfin=1 note="one fin, same as N3"}
C {asap7/pfet.sym} 560 280 3 1 {name=N6 model=pmos_rvt l=20n nfin=1 note="one fin, same as N4"}
C {asap7/pfet.sym} 800 140 0 0 {name=N7 model=pmos_rvt l=20n nfin=2 note="two fins, drives the next level's pass gates and restores the edge"}
C {asap7/nfet.sym} 800 260 0 0 {name=N8 model=nmos_rvt l=20n nfin=2 note="two fins, drives the next level's pass gates and restores the edge"}
C {asap7/wire_cap.sym} 400 260 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} 120 260 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} 400 60 0 0 {name=C3 factor=1}
C {asap7/wire_cap.sym} 680 260 0 0 {name=C4 factor=1}
C {asap7/wire_cap.sym} 400 460 0 0 {name=C5 factor=1}
C {asap7/wire_cap.sym} 920 260 0 0 {name=C6 factor=1}
C {devices/lab_pin.sym} 280 140 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 260 80 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 260 320 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 120 320 0 0 {name=l5 lab=vss}
C {devices/lab_wire.sym} 320 200 0 0 {name=l6 lab=select_b}
C {devices/lab_pin.sym} 400 320 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 560 20 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 560 380 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 560 420 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l12 lab=select}
C {devices/lab_pin.sym} 560 560 0 0 {name=l13 lab=select}
C {devices/lab_pin.sym} 400 120 0 0 {name=l14 lab=vss}
C {devices/lab_wire.sym} 720 200 0 0 {name=l15 lab=join}
C {devices/lab_pin.sym} 840 140 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 840 260 0 1 {name=l17 lab=vss}
