v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flip_flop: static master-slave, rising edge, reset to 0 (asynchronous, active high)} -900 -420 0 0 0.4 0.4 {}
T {two fins on the data path (about 25 ps clock-to-q at tt from a 200 ohm clock source); one-fin keepers so that the 2-fin transmission gates always win} -900 -380 0 0 0.25 0.25 {}
T {clock buffer} -760 260 0 0 0.2 0.2 {}
T {reset inverter, one fin: reset is slow and lightly loaded} -760 600 0 0 0.2 0.2 {}
T {master input gate, open while clock is low} -160 -250 0 0 0.2 0.2 {}
T {master NAND: reset forces master_b high, so the slave stores 0} 280 -290 0 0 0.2 0.2 {}
T {master keeper, one fin} 320 560 0 0 0.2 0.2 {}
T {slave input gate, open while clock is high} 620 -250 0 0 0.2 0.2 {}
T {output NOR: q = 0 while reset is high; series pull-up gets three fins} 980 -290 0 0 0.2 0.2 {}
T {slave keeper, one fin} 920 560 0 0 0.2 0.2 {}
T {wire estimate on every local net} -900 940 0 0 0.2 0.2 {}
N -900 -210 1040 -210 {lab=vdd}
N -900 910 1380 910 {lab=vss}
N -680 330 -680 310 {lab=vdd}
N -680 510 -680 530 {lab=vss}
N -720 360 -740 360 {lab=clock}
N -740 360 -740 420 {lab=clock}
N -740 420 -740 480 {lab=clock}
N -740 480 -720 480 {lab=clock}
N -680 390 -680 420 {lab=clock_b}
N -680 420 -680 450 {lab=clock_b}
N -440 330 -440 310 {lab=vdd}
N -440 510 -440 530 {lab=vss}
N -480 360 -500 360 {lab=clock_b}
N -500 360 -500 420 {lab=clock_b}
N -500 420 -500 480 {lab=clock_b}
N -500 480 -480 480 {lab=clock_b}
N -440 390 -440 420 {lab=clock_i}
N -440 420 -440 450 {lab=clock_i}
N -900 420 -820 420 {lab=clock}
N -820 420 -740 420 {lab=clock}
N -680 420 -600 420 {lab=clock_b}
N -600 420 -500 420 {lab=clock_b}
N -440 420 -360 420 {lab=clock_i}
N -360 420 -300 420 {lab=clock_i}
N -680 670 -680 650 {lab=vdd}
N -680 850 -680 910 {lab=vss}
N -720 700 -740 700 {lab=reset}
N -740 700 -740 760 {lab=reset}
N -740 760 -740 820 {lab=reset}
N -740 820 -720 820 {lab=reset}
N -680 730 -680 760 {lab=reset_b}
N -680 760 -680 790 {lab=reset_b}
N -900 760 -820 760 {lab=reset}
N -820 760 -740 760 {lab=reset}
N -680 760 -600 760 {lab=reset_b}
N -600 760 -540 760 {lab=reset_b}
N 20 -90 20 -110 {lab=d}
N 20 -110 -120 -110 {lab=d}
N -120 -110 -120 0 {lab=d}
N -120 0 -120 110 {lab=d}
N -120 110 20 110 {lab=d}
N 20 110 20 90 {lab=d}
N 20 -30 20 0 {lab=master}
N 20 0 20 30 {lab=master}
N -900 0 -800 0 {lab=d}
N -800 0 -120 0 {lab=d}
N 20 0 200 0 {lab=master}
N 200 0 300 0 {lab=master}
N 360 -90 360 -210 {lab=vdd}
N 560 -90 560 -210 {lab=vdd}
N 360 200 360 220 {lab=vss}
N 320 -60 300 -60 {lab=master}
N 300 -60 300 0 {lab=master}
N 300 0 300 60 {lab=master}
N 300 60 320 60 {lab=master}
N 360 -30 360 0 {lab=master_b}
N 360 0 360 30 {lab=master_b}
N 360 0 560 0 {lab=master_b}
N 560 0 560 -30 {lab=master_b}
N 560 0 600 0 {lab=master_b}
N 600 0 660 0 {lab=master_b}
N 360 90 360 115 {lab=master_stack}
N 360 115 360 140 {lab=master_stack}
N 360 115 480 115 {lab=master_stack}
N 540 330 540 310 {lab=vdd}
N 540 510 540 910 {lab=vss}
N 580 360 600 360 {lab=master_b}
N 600 360 600 420 {lab=master_b}
N 600 420 600 480 {lab=master_b}
N 600 480 580 480 {lab=master_b}
N 540 390 540 420 {lab=master_hold}
N 540 420 540 450 {lab=master_hold}
N 600 0 600 360 {lab=master_b}
N 320 330 320 310 {lab=master_hold}
N 320 310 460 310 {lab=master_hold}
N 460 310 460 420 {lab=master_hold}
N 460 420 460 530 {lab=master_hold}
N 460 530 320 530 {lab=master_hold}
N 320 530 320 510 {lab=master_hold}
N 320 390 320 420 {lab=master}
N 320 420 320 450 {lab=master}
N 540 420 460 420 {lab=master_hold}
N 320 420 200 420 {lab=master}
N 200 420 200 0 {lab=master}
N 800 -90 800 -110 {lab=master_b}
N 800 -110 660 -110 {lab=master_b}
N 660 -110 660 0 {lab=master_b}
N 660 0 660 110 {lab=master_b}
N 660 110 800 110 {lab=master_b}
N 800 110 800 90 {lab=master_b}
N 800 -30 800 0 {lab=slave}
N 800 0 800 30 {lab=slave}
N 800 0 900 0 {lab=slave}
N 900 0 980 0 {lab=slave}
N 1040 -180 1040 -210 {lab=vdd}
N 1040 90 1040 110 {lab=vss}
N 1240 90 1240 110 {lab=vss}
N 1000 -60 980 -60 {lab=slave}
N 980 -60 980 0 {lab=slave}
N 980 0 980 60 {lab=slave}
N 980 60 1000 60 {lab=slave}
N 1040 -120 1040 -105 {lab=slave_stack}
N 1040 -105 1040 -90 {lab=slave_stack}
N 1040 -105 1140 -105 {lab=slave_stack}
N 1040 -30 1040 0 {lab=q}
N 1040 0 1040 30 {lab=q}
N 1040 0 1240 0 {lab=q}
N 1240 0 1240 30 {lab=q}
N 1240 0 1320 0 {lab=q}
N 1320 0 1380 0 {lab=q}
N 1380 0 1460 0 {lab=q}
N 1260 330 1260 310 {lab=vdd}
N 1260 510 1260 910 {lab=vss}
N 1300 360 1320 360 {lab=q}
N 1320 360 1320 420 {lab=q}
N 1320 420 1320 480 {lab=q}
N 1320 480 1300 480 {lab=q}
N 1260 390 1260 420 {lab=slave_hold}
N 1260 420 1260 450 {lab=slave_hold}
N 1320 0 1320 360 {lab=q}
N 1000 330 1000 310 {lab=slave_hold}
N 1000 310 1140 310 {lab=slave_hold}
N 1140 310 1140 420 {lab=slave_hold}
N 1140 420 1140 530 {lab=slave_hold}
N 1140 530 1000 530 {lab=slave_hold}
N 1000 530 1000 510 {lab=slave_hold}
N 1000 390 1000 420 {lab=slave}
N 1000 420 1000 450 {lab=slave}
N 1260 420 1140 420 {lab=slave_hold}
N 1000 420 900 420 {lab=slave}
N 900 420 900 0 {lab=slave}
N -800 0 -800 60 {lab=d}
N -820 420 -820 480 {lab=clock}
N -820 760 -820 850 {lab=reset}
N 1380 0 1380 850 {lab=q}
N -600 420 -600 480 {lab=clock_b}
N -360 420 -360 480 {lab=clock_i}
N -600 760 -600 850 {lab=reset_b}
N 200 420 200 850 {lab=master}
N 600 480 600 850 {lab=master_b}
N 480 115 480 175 {lab=master_stack}
N 460 530 460 850 {lab=master_hold}
N 900 420 900 850 {lab=slave}
N 1140 -105 1140 -80 {lab=slave_stack}
N 1140 530 1140 850 {lab=slave_hold}
C {devices/ipin.sym} -900 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -900 420 0 0 {name=p2 lab=clock}
C {devices/ipin.sym} -900 760 0 0 {name=p3 lab=reset}
C {devices/opin.sym} 1460 0 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -900 -210 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -900 910 0 1 {name=p6 lab=vss}
C {asap7/pfet.sym} -700 360 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {asap7/nfet.sym} -700 480 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {asap7/pfet.sym} -460 360 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
C {asap7/nfet.sym} -460 480 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {asap7/pfet.sym} -700 700 0 0 {name=N5 model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} -700 820 0 0 {name=N6 model=nmos_rvt l=20n nfin=1}
C {asap7/pfet.sym} 0 -60 0 0 {name=N7 model=pmos_rvt l=20n nfin=2}
C {asap7/nfet.sym} 0 60 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
C {asap7/pfet.sym} 340 -60 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
C {asap7/pfet.sym} 540 -60 0 0 {name=N10 model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 340 60 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
C {asap7/nfet.sym} 340 170 0 0 {name=N12 model=nmos_rvt l=20n nfin=2}
C {asap7/pfet.sym} 560 360 0 1 {name=N13 model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 560 480 0 1 {name=N14 model=nmos_rvt l=20n nfin=1}
C {asap7/pfet.sym} 340 360 0 1 {name=N15 model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 340 480 0 1 {name=N16 model=nmos_rvt l=20n nfin=1}
C {asap7/pfet.sym} 780 -60 0 0 {name=N17 model=pmos_rvt l=20n nfin=2}
C {asap7/nfet.sym} 780 60 0 0 {name=N18 model=nmos_rvt l=20n nfin=2}
C {asap7/pfet.sym} 1020 -150 0 0 {name=N19 model=pmos_rvt l=20n nfin=3}
C {asap7/pfet.sym} 1020 -60 0 0 {name=N20 model=pmos_rvt l=20n nfin=3}
C {asap7/nfet.sym} 1020 60 0 0 {name=N21 model=nmos_rvt l=20n nfin=2}
C {asap7/nfet.sym} 1220 60 0 0 {name=N22 model=nmos_rvt l=20n nfin=1}
C {asap7/pfet.sym} 1280 360 0 1 {name=N23 model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 1280 480 0 1 {name=N24 model=nmos_rvt l=20n nfin=1}
C {asap7/pfet.sym} 1020 360 0 1 {name=N25 model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 1020 480 0 1 {name=N26 model=nmos_rvt l=20n nfin=1}
C {asap7/wire_cap.sym} -800 90 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} -820 510 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} -820 880 0 0 {name=C3 factor=1}
C {asap7/wire_cap.sym} 1380 880 0 0 {name=C4 factor=1}
C {asap7/wire_cap.sym} -600 510 0 0 {name=C5 factor=1}
C {asap7/wire_cap.sym} -360 510 0 0 {name=C6 factor=1}
C {asap7/wire_cap.sym} -600 880 0 0 {name=C7 factor=1}
C {asap7/wire_cap.sym} 200 880 0 0 {name=C8 factor=1}
C {asap7/wire_cap.sym} 600 880 0 0 {name=C9 factor=1}
C {asap7/wire_cap.sym} 480 205 0 0 {name=C10 factor=1}
C {asap7/wire_cap.sym} 460 880 0 0 {name=C11 factor=1}
C {asap7/wire_cap.sym} 900 880 0 0 {name=C12 factor=1}
C {asap7/wire_cap.sym} 1140 -50 0 0 {name=C13 factor=1}
C {asap7/wire_cap.sym} 1140 880 0 0 {name=C14 factor=1}
C {devices/lab_pin.sym} -680 360 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -680 480 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -680 310 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -680 530 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} -440 360 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -440 480 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -440 310 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -440 530 0 1 {name=l8 lab=vss}
C {devices/lab_wire.sym} -605 420 0 0 {name=l9 lab=clock_b}
C {devices/lab_pin.sym} -300 420 0 1 {name=l10 lab=clock_i}
C {devices/lab_pin.sym} -680 700 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -680 820 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} -680 650 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -540 760 0 1 {name=l14 lab=reset_b}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 60 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l17 lab=clock_i}
C {devices/lab_pin.sym} -20 60 0 0 {name=l18 lab=clock_b}
C {devices/lab_wire.sym} 195 0 0 0 {name=l19 lab=master}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 360 60 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 360 170 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 360 220 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l25 lab=reset_b}
C {devices/lab_pin.sym} 320 170 0 0 {name=l26 lab=reset_b}
C {devices/lab_wire.sym} 595 0 0 0 {name=l27 lab=master_b}
C {devices/lab_wire.sym} 475 115 0 0 {name=l28 lab=master_stack}
C {devices/lab_pin.sym} 540 360 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 540 480 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 540 310 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 320 360 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 320 480 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 360 360 0 1 {name=l34 lab=clock_b}
C {devices/lab_pin.sym} 360 480 0 1 {name=l35 lab=clock_i}
C {devices/lab_wire.sym} 535 420 0 0 {name=l36 lab=master_hold}
C {devices/lab_pin.sym} 800 -60 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 800 60 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l39 lab=clock_b}
C {devices/lab_pin.sym} 760 60 0 0 {name=l40 lab=clock_i}
C {devices/lab_wire.sym} 895 0 0 0 {name=l41 lab=slave}
C {devices/lab_pin.sym} 1040 -150 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1240 60 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1240 110 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l48 lab=reset}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l49 lab=reset}
C {devices/lab_wire.sym} 1135 -105 0 0 {name=l50 lab=slave_stack}
C {devices/lab_pin.sym} 1260 360 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1260 310 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1000 360 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1040 360 0 1 {name=l56 lab=clock_i}
C {devices/lab_pin.sym} 1040 480 0 1 {name=l57 lab=clock_b}
C {devices/lab_wire.sym} 1255 420 0 0 {name=l58 lab=slave_hold}
C {devices/lab_pin.sym} -800 120 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} -820 540 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} -600 540 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} -360 540 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 480 235 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1140 -20 0 1 {name=l64 lab=vss}
