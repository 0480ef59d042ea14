v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flip_flop: static master-slave, rising edge, reset to 0 (asynchronous, active high)} -40 -260 0 0 0.4 0.4 {}
T {two fins on the data path (about 25 ps clock-to-q at tt from a 200 ohm clock source); one-fin keepers so that the 2-fin transmission gates always win} -40 -230 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=clock}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=reset}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
T {clock buffer} 0 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=clock}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=clock_b}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=clock_b}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=clock}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=clock_b}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l11 lab=clock_i}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 200 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 lab=clock_i}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 lab=clock_b}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
T {reset inverter, one fin: reset is slow and lightly loaded} 400 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 -100 0 0 {name=N5 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=reset}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l19 lab=reset_b}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 400 100 0 0 {name=N6 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l21 lab=reset_b}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=reset}
C {devices/lab_pin.sym} 420 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
T {master input gate, open while clock is low} 600 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 -100 0 0 {name=N7 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l25 lab=d}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l26 lab=clock_i}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l27 lab=master}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 600 100 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 70 0 0 {name=l29 lab=master}
C {devices/lab_pin.sym} 580 100 0 0 {name=l30 lab=clock_b}
C {devices/lab_pin.sym} 620 130 0 0 {name=l31 lab=d}
C {devices/lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
T {master NAND: reset forces master_b high, so the slave stores 0} 800 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 -100 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l34 lab=master}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l35 lab=master_b}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 1000 -100 0 0 {name=N10 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l38 lab=reset_b}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l39 lab=master_b}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l40 lab=vdd}
C {asap7/nfet.sym} 800 100 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 70 0 0 {name=l41 lab=master_b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l42 lab=master}
C {devices/lab_pin.sym} 820 130 0 0 {name=l43 lab=master_stack}
C {devices/lab_pin.sym} 820 100 0 0 {name=l44 lab=vss}
C {asap7/nfet.sym} 1000 100 0 0 {name=N12 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l45 lab=master_stack}
C {devices/lab_pin.sym} 980 100 0 0 {name=l46 lab=reset_b}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l48 lab=vss}
T {master keeper, one fin} 1200 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 -100 0 0 {name=N13 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l50 lab=master_b}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l51 lab=master_hold}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l52 lab=vdd}
C {asap7/nfet.sym} 1200 100 0 0 {name=N14 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l53 lab=master_hold}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l54 lab=master_b}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 1400 -100 0 0 {name=N15 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l57 lab=master_hold}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l58 lab=clock_b}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l59 lab=master}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l60 lab=vdd}
C {asap7/nfet.sym} 1400 100 0 0 {name=N16 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l61 lab=master}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l62 lab=clock_i}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l63 lab=master_hold}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l64 lab=vss}
T {slave input gate, open while clock is high} 1600 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 -100 0 0 {name=N17 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l65 lab=master_b}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l66 lab=clock_b}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l67 lab=slave}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1600 100 0 0 {name=N18 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l69 lab=slave}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l70 lab=clock_i}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l71 lab=master_b}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l72 lab=vss}
T {output NOR: q = 0 while reset is high; series pull-up gets three fins} 1800 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 -100 0 0 {name=N19 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l74 lab=reset}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l75 lab=slave_stack}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l76 lab=vdd}
C {asap7/pfet.sym} 2000 -100 0 0 {name=N20 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l77 lab=slave_stack}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l78 lab=slave}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l80 lab=vdd}
C {asap7/nfet.sym} 1800 100 0 0 {name=N21 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l82 lab=slave}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l84 lab=vss}
C {asap7/nfet.sym} 2000 100 0 0 {name=N22 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l86 lab=reset}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l88 lab=vss}
T {slave keeper, one fin} 2200 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 -100 0 0 {name=N23 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l91 lab=slave_hold}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l92 lab=vdd}
C {asap7/nfet.sym} 2200 100 0 0 {name=N24 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l93 lab=slave_hold}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l96 lab=vss}
C {asap7/pfet.sym} 2400 -100 0 0 {name=N25 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l97 lab=slave_hold}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l98 lab=clock_i}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l99 lab=slave}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l100 lab=vdd}
C {asap7/nfet.sym} 2400 100 0 0 {name=N26 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l101 lab=slave}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l102 lab=clock_b}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l103 lab=slave_hold}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l104 lab=vss}
T {wire estimate on every local net} 0 240 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 300 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l105 lab=d}
C {devices/lab_pin.sym} 0 330 0 0 {name=l106 lab=vss}
C {asap7/wire_cap.sym} 100 300 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l107 lab=clock}
C {devices/lab_pin.sym} 100 330 0 0 {name=l108 lab=vss}
C {asap7/wire_cap.sym} 200 300 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l109 lab=reset}
C {devices/lab_pin.sym} 200 330 0 0 {name=l110 lab=vss}
C {asap7/wire_cap.sym} 300 300 0 0 {name=C4 factor=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l111 lab=q}
C {devices/lab_pin.sym} 300 330 0 0 {name=l112 lab=vss}
C {asap7/wire_cap.sym} 400 300 0 0 {name=C5 factor=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l113 lab=clock_b}
C {devices/lab_pin.sym} 400 330 0 0 {name=l114 lab=vss}
C {asap7/wire_cap.sym} 500 300 0 0 {name=C6 factor=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l115 lab=clock_i}
C {devices/lab_pin.sym} 500 330 0 0 {name=l116 lab=vss}
C {asap7/wire_cap.sym} 600 300 0 0 {name=C7 factor=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l117 lab=reset_b}
C {devices/lab_pin.sym} 600 330 0 0 {name=l118 lab=vss}
C {asap7/wire_cap.sym} 700 300 0 0 {name=C8 factor=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l119 lab=master}
C {devices/lab_pin.sym} 700 330 0 0 {name=l120 lab=vss}
C {asap7/wire_cap.sym} 800 300 0 0 {name=C9 factor=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l121 lab=master_b}
C {devices/lab_pin.sym} 800 330 0 0 {name=l122 lab=vss}
C {asap7/wire_cap.sym} 900 300 0 0 {name=C10 factor=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l123 lab=master_stack}
C {devices/lab_pin.sym} 900 330 0 0 {name=l124 lab=vss}
C {asap7/wire_cap.sym} 1000 300 0 0 {name=C11 factor=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l125 lab=master_hold}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l126 lab=vss}
C {asap7/wire_cap.sym} 1100 300 0 0 {name=C12 factor=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l127 lab=slave}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l128 lab=vss}
C {asap7/wire_cap.sym} 1200 300 0 0 {name=C13 factor=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l129 lab=slave_stack}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l130 lab=vss}
C {asap7/wire_cap.sym} 1300 300 0 0 {name=C14 factor=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l131 lab=slave_hold}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l132 lab=vss}
