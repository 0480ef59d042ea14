v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=enable_b}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=strobe_in}
C {devices/opin.sym} -300 -360 0 0 {name=p3 lab=strobe_out}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=gate_open}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
T {latch transparent while strobe_in is low, then strobe_in AND gate_open} 0 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 note="one fin, restores the tap mux output into the pass gate"}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=enable}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=enable_b}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 note="one fin, restores the tap mux output into the pass gate"}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=enable}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=enable_b}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=N3 model=pmos_rvt l=20n nfin=2 note="two fins, drives the pass gate and keeper gates"}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l9 lab=strobe_b}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 lab=strobe_in}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 200 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=2 note="two fins, drives the pass gate and keeper gates"}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 lab=strobe_b}
C {devices/lab_pin.sym} 220 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l15 lab=strobe_in}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 400 100 0 0 {name=N5 model=nmos_rvt l=20n nfin=1 note="one fin, opens only while strobe_in is low"}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 lab=enable}
C {devices/lab_pin.sym} 420 130 0 0 {name=l18 lab=hold}
C {devices/lab_pin.sym} 380 100 0 0 {name=l19 lab=strobe_b}
C {devices/lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 400 -100 0 0 {name=N6 model=pmos_rvt l=20n nfin=1 note="one fin, pairs with N5"}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l22 lab=enable}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=strobe_in}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l24 lab=vdd}
C {asap7/pfet.sym} 600 -100 0 0 {name=N7 model=pmos_rvt l=20n nfin=1 note="one fin, storage node and keeper input"}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l25 lab=hold_b}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l27 lab=hold}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 600 100 0 0 {name=N8 model=nmos_rvt l=20n nfin=1 note="one fin, storage node and keeper input"}
C {devices/lab_pin.sym} 620 70 0 0 {name=l29 lab=hold_b}
C {devices/lab_pin.sym} 620 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l31 lab=hold}
C {devices/lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 800 -100 0 0 {name=N9 model=pmos_rvt l=20n nfin=1 note="one fin keeper, weaker than the pass gate and its driver"}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l33 lab=keep_p}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l35 lab=hold_b}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 1000 -100 0 0 {name=N10 model=pmos_rvt l=20n nfin=1 note="one fin, keeper on only while strobe_in is high"}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l37 lab=hold}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l38 lab=keep_p}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l39 lab=strobe_b}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l40 lab=vdd}
C {asap7/nfet.sym} 1000 100 0 0 {name=N11 model=nmos_rvt l=20n nfin=1 note="one fin, keeper on only while strobe_in is high"}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l41 lab=hold}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l42 lab=keep_n}
C {devices/lab_pin.sym} 980 100 0 0 {name=l43 lab=strobe_in}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l44 lab=vss}
C {asap7/nfet.sym} 800 100 0 0 {name=N12 model=nmos_rvt l=20n nfin=1 note="one fin keeper, pairs with N9"}
C {devices/lab_pin.sym} 820 70 0 0 {name=l45 lab=keep_n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=l47 lab=hold_b}
C {devices/lab_pin.sym} 820 100 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 1200 -100 0 0 {name=N13 model=pmos_rvt l=20n nfin=2 note="two fins, drives the deserializer input and the NAND"}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l49 lab=gate_open}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l51 lab=hold_b}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l52 lab=vdd}
C {asap7/nfet.sym} 1200 100 0 0 {name=N14 model=nmos_rvt l=20n nfin=2 note="two fins, drives the deserializer input and the NAND"}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l53 lab=gate_open}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l55 lab=hold_b}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 1400 -100 0 0 {name=N15 model=pmos_rvt l=20n nfin=2 note="two fins, strobe edge of the NAND"}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l57 lab=strobe_nand}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l59 lab=strobe_in}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l60 lab=vdd}
C {asap7/pfet.sym} 1600 -100 0 0 {name=N16 model=pmos_rvt l=20n nfin=2 note="two fins, same as N15"}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l61 lab=strobe_nand}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l63 lab=gate_open}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l64 lab=vdd}
C {asap7/nfet.sym} 1400 100 0 0 {name=N17 model=nmos_rvt l=20n nfin=2 note="two fins, strobe_in at the output side for the faster edge"}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l65 lab=strobe_nand}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l66 lab=nand_stack}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l67 lab=strobe_in}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l68 lab=vss}
C {asap7/nfet.sym} 1600 100 0 0 {name=N18 model=nmos_rvt l=20n nfin=2 note="two fins, static while the gate is open"}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l69 lab=nand_stack}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l71 lab=gate_open}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 1800 -100 0 0 {name=N19 model=pmos_rvt l=20n nfin=4 note="four fins, drives the delay line input of four fins and its wire"}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l73 lab=strobe_out}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l75 lab=strobe_nand}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l76 lab=vdd}
C {asap7/nfet.sym} 1800 100 0 0 {name=N20 model=nmos_rvt l=20n nfin=4 note="four fins, drives the delay line input of four fins and its wire"}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l77 lab=strobe_out}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l79 lab=strobe_nand}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l80 lab=vss}
T {wire estimate on every local net} 0 440 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 500 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l81 lab=enable}
C {devices/lab_pin.sym} 0 530 0 0 {name=l82 lab=vss}
C {asap7/wire_cap.sym} 100 500 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l83 lab=enable_b}
C {devices/lab_pin.sym} 100 530 0 0 {name=l84 lab=vss}
C {asap7/wire_cap.sym} 200 500 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l85 lab=strobe_b}
C {devices/lab_pin.sym} 200 530 0 0 {name=l86 lab=vss}
C {asap7/wire_cap.sym} 300 500 0 0 {name=C4 factor=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l87 lab=strobe_in}
C {devices/lab_pin.sym} 300 530 0 0 {name=l88 lab=vss}
C {asap7/wire_cap.sym} 400 500 0 0 {name=C5 factor=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l89 lab=hold}
C {devices/lab_pin.sym} 400 530 0 0 {name=l90 lab=vss}
C {asap7/wire_cap.sym} 500 500 0 0 {name=C6 factor=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l91 lab=hold_b}
C {devices/lab_pin.sym} 500 530 0 0 {name=l92 lab=vss}
C {asap7/wire_cap.sym} 600 500 0 0 {name=C7 factor=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l93 lab=keep_p}
C {devices/lab_pin.sym} 600 530 0 0 {name=l94 lab=vss}
C {asap7/wire_cap.sym} 700 500 0 0 {name=C8 factor=1}
C {devices/lab_pin.sym} 700 470 0 0 {name=l95 lab=keep_n}
C {devices/lab_pin.sym} 700 530 0 0 {name=l96 lab=vss}
C {asap7/wire_cap.sym} 800 500 0 0 {name=C9 factor=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l97 lab=gate_open}
C {devices/lab_pin.sym} 800 530 0 0 {name=l98 lab=vss}
C {asap7/wire_cap.sym} 900 500 0 0 {name=C10 factor=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l99 lab=strobe_nand}
C {devices/lab_pin.sym} 900 530 0 0 {name=l100 lab=vss}
C {asap7/wire_cap.sym} 1000 500 0 0 {name=C11 factor=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l101 lab=nand_stack}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l102 lab=vss}
C {asap7/wire_cap.sym} 1100 500 0 0 {name=C12 factor=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l103 lab=strobe_out}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l104 lab=vss}
