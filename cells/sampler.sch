v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sampler} -600 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 80 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -600 300 0 0 {name=p2 lab=d_b}
C {devices/ipin.sym} -600 240 0 0 {name=p3 lab=clock}
C {devices/opin.sym} 1560 -130 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -600 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 330 0 1 {name=p6 lab=vss}
T {StrongARM latch, outputs precharged while clock is low, stack nodes left free} -400 -350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -20 240 0 0 {name=N1 model=nmos_lvt l=20n nfin=2 m=5 note="tail: 10 fins lvt in five instances; with the stack precharge gone the clock load stays that of the first cut"}
C {asap7/nfet.sym} -190 80 0 0 {name=N2 model=nmos_lvt l=20n nfin=1 m=5 note="input pair: 5 fins lvt as five 1-fin instances, so its mismatch shifts the sampling instant by a third as much"}
C {asap7/nfet.sym} 190 80 0 1 {name=N3 model=nmos_lvt l=20n nfin=1 m=5 note="input pair: matched to N2"}
C {asap7/nfet.sym} -150 -40 0 1 {name=N4 model=nmos_lvt l=20n nfin=1 m=4 note="cross-coupled NMOS: 4 fins lvt as four instances"}
C {asap7/nfet.sym} 150 -40 0 0 {name=N5 model=nmos_lvt l=20n nfin=1 m=4 note="cross-coupled NMOS: matched to N4"}
C {asap7/pfet.sym} -150 -200 0 1 {name=N6 model=pmos_rvt l=20n nfin=1 note="cross-coupled PMOS: one fin holds the decision and loads set_b least"}
C {asap7/pfet.sym} 150 -200 0 0 {name=N7 model=pmos_rvt l=20n nfin=1 note="cross-coupled PMOS: matched to N6"}
C {asap7/pfet.sym} -350 -200 0 0 {name=N8 model=pmos_rvt l=20n nfin=1 note="precharge: one fin resets within the low half of a 4 GHz clock"}
C {asap7/pfet.sym} 350 -200 0 1 {name=N9 model=pmos_rvt l=20n nfin=1 note="precharge: matched to N8"}
T {NAND latch holds q through the precharge} 700 -350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1300 -200 0 1 {name=N12 model=pmos_rvt l=20n nfin=1 m=2 note="set NAND: 2 fins in two instances drive q into two flip-flop inputs and the other NAND"}
C {asap7/pfet.sym} 1100 -200 0 0 {name=N13 model=pmos_rvt l=20n nfin=1 m=2 note="set NAND: feedback side"}
C {asap7/nfet.sym} 1220 -40 0 1 {name=N14 model=nmos_rvt l=20n nfin=1 m=2 note="set NAND: series pair"}
C {asap7/nfet.sym} 1180 80 0 0 {name=N15 model=nmos_rvt l=20n nfin=1 m=2 note="set NAND: series pair"}
C {asap7/pfet.sym} 700 -200 0 0 {name=N16 model=pmos_rvt l=20n nfin=1 m=2 note="reset NAND: mirrors the set NAND so both StrongARM nodes see the same load"}
C {asap7/pfet.sym} 900 -200 0 1 {name=N17 model=pmos_rvt l=20n nfin=1 m=2 note="reset NAND: feedback side"}
C {asap7/nfet.sym} 780 -40 0 0 {name=N18 model=nmos_rvt l=20n nfin=1 m=2 note="reset NAND: series pair"}
C {asap7/nfet.sym} 820 80 0 1 {name=N19 model=nmos_rvt l=20n nfin=1 m=2 note="reset NAND: series pair"}
T {wire estimate on every local net} 400 350 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} -500 130 0 0 {name=C1 factor=wire_sampler}
C {asap7/wire_cap.sym} 300 230 0 0 {name=C2 factor=wire_sampler}
C {asap7/wire_cap.sym} -540 -70 0 0 {name=C3 factor=wire_sampler}
C {asap7/wire_cap.sym} 1480 -70 0 0 {name=C4 factor=wire_sampler}
C {asap7/wire_cap.sym} 100 210 0 0 {name=C5 factor=wire_sampler}
C {asap7/wire_cap.sym} -340 -10 2 0 {name=C6 factor=wire_sampler}
C {asap7/wire_cap.sym} 340 -10 2 0 {name=C7 factor=wire_sampler}
C {asap7/wire_cap.sym} -260 -70 0 0 {name=C8 factor=wire_sampler}
C {asap7/wire_cap.sym} 480 -70 0 0 {name=C9 factor=wire_sampler}
C {asap7/wire_cap.sym} 940 -50 0 0 {name=C10 factor=wire_sampler}
C {asap7/wire_cap.sym} 1300 50 0 0 {name=C11 factor=wire_sampler}
C {asap7/wire_cap.sym} 700 50 0 0 {name=C12 factor=wire_sampler}
C {devices/lab_pin.sym} -310 -200 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -190 -200 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 190 -200 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 310 -200 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 190 -40 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -150 80 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -190 -40 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 150 80 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l9 lab=vss}
C {devices/lab_wire.sym} -200 -130 0 0 {name=l10 lab=set_b}
C {devices/lab_wire.sym} 300 -130 0 0 {name=l11 lab=reset_b}
C {devices/lab_wire.sym} -60 150 0 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} 390 -200 0 1 {name=l13 lab=clock}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 780 80 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=l22 lab=set_b}
C {devices/lab_pin.sym} 1260 -40 0 1 {name=l23 lab=set_b}
C {devices/lab_wire.sym} 980 -110 0 0 {name=l24 lab=q_b}
C {devices/lab_pin.sym} -500 170 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} -540 -30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 100 250 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -340 -50 0 1 {name=l28 lab=vss}
C {devices/lab_wire.sym} -220 20 0 0 {name=l29 lab=stack_d}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l30 lab=vss}
C {devices/lab_wire.sym} 300 20 0 0 {name=l31 lab=stack_db}
C {devices/lab_pin.sym} -260 -30 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l35 lab=vss}
C {devices/lab_wire.sym} 1290 20 0 0 {name=l36 lab=nand_q}
C {devices/lab_wire.sym} 760 20 0 0 {name=l37 lab=nand_qb}
N -600 -300 -330 -300 {lab=vdd}
N -330 -300 -170 -300 {lab=vdd}
N -170 -300 170 -300 {lab=vdd}
N 170 -300 330 -300 {lab=vdd}
N 330 -300 720 -300 {lab=vdd}
N 720 -300 880 -300 {lab=vdd}
N 880 -300 1120 -300 {lab=vdd}
N 1120 -300 1280 -300 {lab=vdd}
N -600 330 0 330 {lab=vss}
N 0 330 300 330 {lab=vss}
N 300 330 700 330 {lab=vss}
N 700 330 800 330 {lab=vss}
N 800 330 1200 330 {lab=vss}
N 1200 330 1480 330 {lab=vss}
N -330 -300 -330 -230 {lab=vdd}
N -330 -200 -310 -200 {lab=vdd}
N -170 -300 -170 -230 {lab=vdd}
N -170 -200 -190 -200 {lab=vdd}
N 170 -300 170 -230 {lab=vdd}
N 170 -200 190 -200 {lab=vdd}
N 330 -300 330 -230 {lab=vdd}
N 330 -200 310 -200 {lab=vdd}
N 170 -40 190 -40 {lab=vss}
N -170 80 -150 80 {lab=vss}
N -170 -40 -190 -40 {lab=vss}
N 170 80 150 80 {lab=vss}
N 0 240 20 240 {lab=vss}
N -170 -170 -170 -150 {lab=set_b}
N -170 -150 -170 -130 {lab=set_b}
N -170 -130 -170 -70 {lab=set_b}
N -330 -170 -330 -130 {lab=set_b}
N -330 -130 -260 -130 {lab=set_b}
N -260 -130 -200 -130 {lab=set_b}
N -200 -130 -170 -130 {lab=set_b}
N 170 -170 170 -130 {lab=reset_b}
N 170 -130 170 -90 {lab=reset_b}
N 170 -90 170 -70 {lab=reset_b}
N 330 -170 330 -130 {lab=reset_b}
N 330 -130 300 -130 {lab=reset_b}
N 300 -130 170 -130 {lab=reset_b}
N -130 -200 -110 -200 {lab=reset_b}
N -110 -200 -110 -90 {lab=reset_b}
N -110 -90 -110 -40 {lab=reset_b}
N -110 -40 -130 -40 {lab=reset_b}
N -110 -90 170 -90 {lab=reset_b}
N 130 -200 110 -200 {lab=set_b}
N 110 -200 110 -150 {lab=set_b}
N 110 -150 110 -40 {lab=set_b}
N 110 -40 130 -40 {lab=set_b}
N 110 -150 -170 -150 {lab=set_b}
N -170 -10 -170 20 {lab=stack_d}
N -170 20 -170 50 {lab=stack_d}
N 170 -10 170 20 {lab=stack_db}
N 170 20 170 50 {lab=stack_db}
N -170 110 -170 150 {lab=tail}
N -170 150 -60 150 {lab=tail}
N -60 150 0 150 {lab=tail}
N 0 150 170 150 {lab=tail}
N 170 150 170 110 {lab=tail}
N 0 150 0 180 {lab=tail}
N 0 180 0 210 {lab=tail}
N 0 270 0 330 {lab=vss}
N -600 80 -500 80 {lab=d}
N -500 80 -210 80 {lab=d}
N -600 240 -460 240 {lab=clock}
N -460 240 -40 240 {lab=clock}
N -460 240 -460 -100 {lab=clock}
N -460 -100 -460 -200 {lab=clock}
N -460 -200 -370 -200 {lab=clock}
N 370 -200 390 -200 {lab=clock}
N -600 300 240 300 {lab=d_b}
N 240 300 240 200 {lab=d_b}
N 240 200 240 80 {lab=d_b}
N 240 80 210 80 {lab=d_b}
N 720 -300 720 -230 {lab=vdd}
N 720 -200 740 -200 {lab=vdd}
N 880 -300 880 -230 {lab=vdd}
N 880 -200 860 -200 {lab=vdd}
N 1120 -300 1120 -230 {lab=vdd}
N 1120 -200 1140 -200 {lab=vdd}
N 1280 -300 1280 -230 {lab=vdd}
N 1280 -200 1260 -200 {lab=vdd}
N 800 -40 820 -40 {lab=vss}
N 800 80 780 80 {lab=vss}
N 1200 -40 1180 -40 {lab=vss}
N 1200 80 1220 80 {lab=vss}
N 330 -130 480 -130 {lab=reset_b}
N 480 -130 640 -130 {lab=reset_b}
N 640 -130 640 -200 {lab=reset_b}
N 640 -200 680 -200 {lab=reset_b}
N 640 -130 640 -40 {lab=reset_b}
N 640 -40 760 -40 {lab=reset_b}
N 720 -170 720 -110 {lab=q_b}
N 720 -110 800 -110 {lab=q_b}
N 800 -110 880 -110 {lab=q_b}
N 880 -110 880 -170 {lab=q_b}
N 800 -110 800 -70 {lab=q_b}
N 800 -10 800 20 {lab=nand_qb}
N 800 20 800 50 {lab=nand_qb}
N 800 110 800 330 {lab=vss}
N 1120 -170 1120 -130 {lab=q}
N 1120 -130 1200 -130 {lab=q}
N 1200 -130 1280 -130 {lab=q}
N 1280 -130 1280 -170 {lab=q}
N 1200 -130 1200 -70 {lab=q}
N 1200 -10 1200 20 {lab=nand_q}
N 1200 20 1200 50 {lab=nand_q}
N 1200 110 1200 330 {lab=vss}
N 1320 -200 1340 -200 {lab=set_b}
N 1240 -40 1260 -40 {lab=set_b}
N 880 -110 940 -110 {lab=q_b}
N 940 -110 980 -110 {lab=q_b}
N 980 -110 1040 -110 {lab=q_b}
N 1040 -110 1040 -200 {lab=q_b}
N 1040 -200 1080 -200 {lab=q_b}
N 1040 -110 1040 80 {lab=q_b}
N 1040 80 1160 80 {lab=q_b}
N 1120 -130 1000 -130 {lab=q}
N 1000 -130 1000 -200 {lab=q}
N 1000 -200 920 -200 {lab=q}
N 1000 -130 1000 140 {lab=q}
N 1000 140 860 140 {lab=q}
N 860 140 860 80 {lab=q}
N 860 80 840 80 {lab=q}
N 1280 -130 1480 -130 {lab=q}
N 1480 -130 1560 -130 {lab=q}
N -500 80 -500 100 {lab=d}
N -500 160 -500 170 {lab=vss}
N 240 200 300 200 {lab=d_b}
N 300 260 300 330 {lab=vss}
N -460 -100 -540 -100 {lab=clock}
N -540 -40 -540 -30 {lab=vss}
N 1480 -130 1480 -100 {lab=q}
N 1480 -40 1480 330 {lab=vss}
N 0 180 100 180 {lab=tail}
N 100 240 100 250 {lab=vss}
N -170 20 -220 20 {lab=stack_d}
N -220 20 -340 20 {lab=stack_d}
N -340 -40 -340 -50 {lab=vss}
N 170 20 300 20 {lab=stack_db}
N 300 20 340 20 {lab=stack_db}
N 340 -40 340 -50 {lab=vss}
N -260 -130 -260 -100 {lab=set_b}
N -260 -40 -260 -30 {lab=vss}
N 480 -130 480 -100 {lab=reset_b}
N 480 -40 480 -30 {lab=vss}
N 940 -110 940 -80 {lab=q_b}
N 940 -20 940 -10 {lab=vss}
N 1200 20 1290 20 {lab=nand_q}
N 1290 20 1300 20 {lab=nand_q}
N 1300 80 1300 90 {lab=vss}
N 800 20 760 20 {lab=nand_qb}
N 760 20 700 20 {lab=nand_qb}
N 700 80 700 330 {lab=vss}
