v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
T {chain A inverter, 2 fins set a coarse step near 10 ps at tt} -60 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=out_a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in_a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
T {chain A inverter, 2 fins set a coarse step near 10 ps at tt} 140 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=out_a}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=in_a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
T {chain B inverter, same as chain A} 340 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=out_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=in_b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
T {chain B inverter, same as chain A} 540 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=out_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=in_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_rvt l=20n nfin=2}
T {cross-coupling as strong as the chain, so the chains cannot drift apart} 740 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=out_b}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=out_a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_rvt l=20n nfin=2}
T {cross-coupling as strong as the chain, so the chains cannot drift apart} 940 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=out_b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=out_a}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_rvt l=20n nfin=2}
T {cross-coupling as strong as the chain} -60 245 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=out_a}
C {devices/lab_pin.sym} 20 170 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=out_b}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 200 200 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
T {cross-coupling as strong as the chain} 140 245 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 170 0 0 {name=l29 lab=out_a}
C {devices/lab_pin.sym} 220 230 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l31 lab=out_b}
C {devices/lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}
C {asap7/wire_cap.sym} 400 200 0 0 {name=C1 factor=wire_delay}
C {devices/lab_pin.sym} 400 170 0 0 {name=l33 lab=out_a}
C {devices/lab_pin.sym} 400 230 0 0 {name=l34 lab=vss}
C {asap7/wire_cap.sym} 600 200 0 0 {name=C2 factor=wire_delay}
C {devices/lab_pin.sym} 600 170 0 0 {name=l35 lab=out_b}
C {devices/lab_pin.sym} 600 230 0 0 {name=l36 lab=vss}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in_a}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=out_a}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=out_b}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
