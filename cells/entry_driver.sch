v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -130 1220 -130 {lab=vdd}
N -140 670 1660 670 {lab=vss}
N -140 0 -40 0 {lab=fine_a}
N -140 520 -40 520 {lab=fine_b}
N 20 -90 20 -130 {lab=vdd}
N 20 90 20 110 {lab=vss}
N -20 -60 -40 -60 {lab=fine_a}
N -40 -60 -40 0 {lab=fine_a}
N -40 0 -40 60 {lab=fine_a}
N -40 60 -20 60 {lab=fine_a}
N 20 -30 20 0 {lab=first_a}
N 20 0 20 30 {lab=first_a}
N 20 430 20 410 {lab=vdd}
N 20 610 20 670 {lab=vss}
N -20 460 -40 460 {lab=fine_b}
N -40 460 -40 520 {lab=fine_b}
N -40 520 -40 580 {lab=fine_b}
N -40 580 -20 580 {lab=fine_b}
N 20 490 20 520 {lab=first_b}
N 20 520 20 550 {lab=first_b}
N 160 190 160 170 {lab=vdd}
N 160 370 160 390 {lab=vss}
N 120 220 100 220 {lab=first_a}
N 100 220 100 280 {lab=first_a}
N 100 280 100 340 {lab=first_a}
N 100 340 120 340 {lab=first_a}
N 160 250 160 280 {lab=first_b}
N 160 280 160 310 {lab=first_b}
N 100 0 100 220 {lab=first_a}
N 160 280 240 280 {lab=first_b}
N 240 280 240 520 {lab=first_b}
N 340 190 340 170 {lab=vdd}
N 340 370 340 390 {lab=vss}
N 300 220 280 220 {lab=first_b}
N 280 220 280 280 {lab=first_b}
N 280 280 280 340 {lab=first_b}
N 280 340 300 340 {lab=first_b}
N 340 250 340 280 {lab=first_a}
N 340 280 340 310 {lab=first_a}
N 280 520 280 340 {lab=first_b}
N 340 280 420 280 {lab=first_a}
N 420 280 420 0 {lab=first_a}
N 20 0 100 0 {lab=first_a}
N 100 0 420 0 {lab=first_a}
N 420 0 460 0 {lab=first_a}
N 460 0 560 0 {lab=first_a}
N 20 520 240 520 {lab=first_b}
N 240 520 280 520 {lab=first_b}
N 280 520 460 520 {lab=first_b}
N 460 520 560 520 {lab=first_b}
N 620 -90 620 -130 {lab=vdd}
N 620 90 620 110 {lab=vss}
N 580 -60 560 -60 {lab=first_a}
N 560 -60 560 0 {lab=first_a}
N 560 0 560 60 {lab=first_a}
N 560 60 580 60 {lab=first_a}
N 620 -30 620 0 {lab=second_a}
N 620 0 620 30 {lab=second_a}
N 620 430 620 410 {lab=vdd}
N 620 610 620 670 {lab=vss}
N 580 460 560 460 {lab=first_b}
N 560 460 560 520 {lab=first_b}
N 560 520 560 580 {lab=first_b}
N 560 580 580 580 {lab=first_b}
N 620 490 620 520 {lab=second_b}
N 620 520 620 550 {lab=second_b}
N 760 190 760 170 {lab=vdd}
N 760 370 760 390 {lab=vss}
N 720 220 700 220 {lab=second_a}
N 700 220 700 280 {lab=second_a}
N 700 280 700 340 {lab=second_a}
N 700 340 720 340 {lab=second_a}
N 760 250 760 280 {lab=second_b}
N 760 280 760 310 {lab=second_b}
N 700 0 700 220 {lab=second_a}
N 760 280 840 280 {lab=second_b}
N 840 280 840 520 {lab=second_b}
N 940 190 940 170 {lab=vdd}
N 940 370 940 390 {lab=vss}
N 900 220 880 220 {lab=second_b}
N 880 220 880 280 {lab=second_b}
N 880 280 880 340 {lab=second_b}
N 880 340 900 340 {lab=second_b}
N 940 250 940 280 {lab=second_a}
N 940 280 940 310 {lab=second_a}
N 880 520 880 340 {lab=second_b}
N 940 280 1020 280 {lab=second_a}
N 1020 280 1020 0 {lab=second_a}
N 620 0 700 0 {lab=second_a}
N 700 0 1020 0 {lab=second_a}
N 1020 0 1060 0 {lab=second_a}
N 1060 0 1160 0 {lab=second_a}
N 620 520 840 520 {lab=second_b}
N 840 520 880 520 {lab=second_b}
N 880 520 1060 520 {lab=second_b}
N 1060 520 1160 520 {lab=second_b}
N 1220 -90 1220 -130 {lab=vdd}
N 1220 90 1220 110 {lab=vss}
N 1180 -60 1160 -60 {lab=second_a}
N 1160 -60 1160 0 {lab=second_a}
N 1160 0 1160 60 {lab=second_a}
N 1160 60 1180 60 {lab=second_a}
N 1220 -30 1220 0 {lab=entry_t}
N 1220 0 1220 30 {lab=entry_t}
N 1220 430 1220 410 {lab=vdd}
N 1220 610 1220 670 {lab=vss}
N 1180 460 1160 460 {lab=second_b}
N 1160 460 1160 520 {lab=second_b}
N 1160 520 1160 580 {lab=second_b}
N 1160 580 1180 580 {lab=second_b}
N 1220 490 1220 520 {lab=entry_c}
N 1220 520 1220 550 {lab=entry_c}
N 1360 190 1360 170 {lab=vdd}
N 1360 370 1360 390 {lab=vss}
N 1320 220 1300 220 {lab=entry_t}
N 1300 220 1300 280 {lab=entry_t}
N 1300 280 1300 340 {lab=entry_t}
N 1300 340 1320 340 {lab=entry_t}
N 1360 250 1360 280 {lab=entry_c}
N 1360 280 1360 310 {lab=entry_c}
N 1300 0 1300 220 {lab=entry_t}
N 1360 280 1440 280 {lab=entry_c}
N 1440 280 1440 520 {lab=entry_c}
N 1540 190 1540 170 {lab=vdd}
N 1540 370 1540 390 {lab=vss}
N 1500 220 1480 220 {lab=entry_c}
N 1480 220 1480 280 {lab=entry_c}
N 1480 280 1480 340 {lab=entry_c}
N 1480 340 1500 340 {lab=entry_c}
N 1540 250 1540 280 {lab=entry_t}
N 1540 280 1540 310 {lab=entry_t}
N 1480 520 1480 340 {lab=entry_c}
N 1540 280 1620 280 {lab=entry_t}
N 1620 280 1620 0 {lab=entry_t}
N 1220 0 1300 0 {lab=entry_t}
N 1300 0 1620 0 {lab=entry_t}
N 1620 0 1660 0 {lab=entry_t}
N 1660 0 1740 0 {lab=entry_t}
N 1220 520 1440 520 {lab=entry_c}
N 1440 520 1480 520 {lab=entry_c}
N 1480 520 1660 520 {lab=entry_c}
N 1660 520 1740 520 {lab=entry_c}
N 460 0 460 60 {lab=first_a}
N 460 520 460 610 {lab=first_b}
N 1060 0 1060 60 {lab=second_a}
N 1060 520 1060 610 {lab=second_b}
N 1660 0 1660 60 {lab=entry_t}
N 1660 520 1660 610 {lab=entry_c}
C {devices/ipin.sym} -140 0 0 0 {name=p1 lab=fine_a}
C {devices/ipin.sym} -140 520 0 0 {name=p2 lab=fine_b}
C {devices/opin.sym} 1740 0 0 0 {name=p3 lab=entry_t}
C {devices/opin.sym} 1740 520 0 0 {name=p4 lab=entry_c}
C {devices/iopin.sym} -140 -130 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -140 670 0 1 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 m=4 note="same input as a chain stage so the fine node sees a stage load"}
C {asap7/nfet.sym} 0 60 0 0 {name=N2 model=nmos_rvt l=20n nfin=2 m=4 note="same input as a chain stage so the fine node sees a stage load"}
C {asap7/pfet.sym} 0 460 0 0 {name=N3 model=pmos_rvt l=20n nfin=2 m=4 note="same as N1"}
C {asap7/nfet.sym} 0 580 0 0 {name=N4 model=nmos_rvt l=20n nfin=2 m=4 note="same as N1"}
C {asap7/pfet.sym} 600 -60 0 0 {name=N5 model=pmos_rvt l=20n nfin=6 m=4 note="taper"}
C {asap7/nfet.sym} 600 60 0 0 {name=N6 model=nmos_rvt l=20n nfin=6 m=4 note="taper"}
C {asap7/pfet.sym} 600 460 0 0 {name=N7 model=pmos_rvt l=20n nfin=6 m=4 note="taper"}
C {asap7/nfet.sym} 600 580 0 0 {name=N8 model=nmos_rvt l=20n nfin=6 m=4 note="taper"}
C {asap7/pfet.sym} 1200 -60 0 0 {name=N9 model=pmos_rvt l=20n nfin=20 m=4 note="drives every entry gate of its polarity with fast edges, which keeps the entry mismatch low"}
C {asap7/nfet.sym} 1200 60 0 0 {name=N10 model=nmos_rvt l=20n nfin=20 m=4 note="drives every entry gate of its polarity with fast edges, which keeps the entry mismatch low"}
C {asap7/pfet.sym} 1200 460 0 0 {name=N11 model=pmos_rvt l=20n nfin=20 m=4 note="same as N9"}
C {asap7/nfet.sym} 1200 580 0 0 {name=N12 model=nmos_rvt l=20n nfin=20 m=4 note="same as N9"}
C {asap7/pfet.sym} 140 220 0 0 {name=N13 model=pmos_rvt l=20n nfin=1 m=4 note="cross-coupling"}
C {asap7/nfet.sym} 140 340 0 0 {name=N14 model=nmos_rvt l=20n nfin=1 m=4 note="cross-coupling"}
C {asap7/pfet.sym} 320 220 0 0 {name=N15 model=pmos_rvt l=20n nfin=1 m=4 note="cross-coupling"}
C {asap7/nfet.sym} 320 340 0 0 {name=N16 model=nmos_rvt l=20n nfin=1 m=4 note="cross-coupling"}
C {asap7/pfet.sym} 740 220 0 0 {name=N17 model=pmos_rvt l=20n nfin=2 m=4 note="cross-coupling"}
C {asap7/nfet.sym} 740 340 0 0 {name=N18 model=nmos_rvt l=20n nfin=2 m=4 note="cross-coupling"}
C {asap7/pfet.sym} 920 220 0 0 {name=N19 model=pmos_rvt l=20n nfin=2 m=4 note="cross-coupling"}
C {asap7/nfet.sym} 920 340 0 0 {name=N20 model=nmos_rvt l=20n nfin=2 m=4 note="cross-coupling"}
C {asap7/pfet.sym} 1340 220 0 0 {name=N21 model=pmos_rvt l=20n nfin=4 m=4 note="cross-coupling holds the two entry nets complementary"}
C {asap7/nfet.sym} 1340 340 0 0 {name=N22 model=nmos_rvt l=20n nfin=4 m=4 note="cross-coupling holds the two entry nets complementary"}
C {asap7/pfet.sym} 1520 220 0 0 {name=N23 model=pmos_rvt l=20n nfin=4 m=4 note="cross-coupling"}
C {asap7/nfet.sym} 1520 340 0 0 {name=N24 model=nmos_rvt l=20n nfin=4 m=4 note="cross-coupling"}
C {asap7/wire_cap.sym} 460 90 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 460 640 0 0 {name=C2 factor=wire_delay}
C {asap7/wire_cap.sym} 1060 90 0 0 {name=C3 factor=wire_delay}
C {asap7/wire_cap.sym} 1060 640 0 0 {name=C4 factor=wire_delay}
C {asap7/wire_cap.sym} 1660 90 0 0 {name=C5 factor=wire_delay}
C {asap7/wire_cap.sym} 1660 640 0 0 {name=C6 factor=wire_delay}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 460 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 580 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 410 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 160 220 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 160 340 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 160 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 160 390 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 340 220 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 340 340 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 340 170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 340 390 0 1 {name=l14 lab=vss}
C {devices/lab_wire.sym} 95 0 0 0 {name=l15 lab=first_a}
C {devices/lab_wire.sym} 235 520 0 0 {name=l16 lab=first_b}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 60 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 110 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 460 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 620 580 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 410 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 760 220 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 760 340 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 760 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 760 390 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 940 220 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 940 340 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 940 170 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 940 390 0 1 {name=l30 lab=vss}
C {devices/lab_wire.sym} 695 0 0 0 {name=l31 lab=second_a}
C {devices/lab_wire.sym} 835 520 0 0 {name=l32 lab=second_b}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1220 460 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1360 220 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1360 340 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1360 390 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1540 220 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1540 340 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1540 170 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1540 390 0 1 {name=l46 lab=vss}
C {devices/lab_wire.sym} 1295 0 0 0 {name=l47 lab=entry_t}
C {devices/lab_wire.sym} 1435 520 0 0 {name=l48 lab=entry_c}
C {devices/lab_pin.sym} 460 120 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1660 120 0 1 {name=l51 lab=vss}
