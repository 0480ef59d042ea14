v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=a_in}
C {devices/ipin.sym} -300 -480 0 0 {name=p2 lab=b_in}
C {devices/ipin.sym} -300 -460 0 0 {name=p3 lab=entry_a}
C {devices/ipin.sym} -300 -440 0 0 {name=p4 lab=entry_b}
C {devices/ipin.sym} -300 -420 0 0 {name=p5 lab=select}
C {devices/ipin.sym} -300 -400 0 0 {name=p6 lab=select_b}
C {devices/opin.sym} -300 -380 0 0 {name=p7 lab=a}
C {devices/opin.sym} -300 -360 0 0 {name=p8 lab=b}
C {devices/iopin.sym} -300 -340 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p10 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 m=8 note="chain enable at the rail, so the inner node of an idle stage stays at the rail"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=chain_a_p}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=select}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=1 m=8 note="chain input at the output, eight 1-fin instances set the coarse step with 0.71 of the spread of four 2-fin ones"}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=chain_a_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=a_in}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_rvt l=20n nfin=1 m=8 note="chain enable at the rail, same as N1"}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=chain_a_n}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=select_b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 m=8 note="chain input at the output, eight 1-fin instances set the coarse step with 0.71 of the spread of four 2-fin ones"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=chain_a_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=a_in}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_rvt l=20n nfin=1 m=8 note="chain enable, same as chain A"}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=chain_b_p}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=select}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_rvt l=20n nfin=1 m=8 note="chain input, same as chain A"}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l22 lab=chain_b_p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=b_in}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 1200 0 0 0 {name=N7 model=nmos_rvt l=20n nfin=1 m=8 note="chain enable, same as chain A"}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=chain_b_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=select_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_rvt l=20n nfin=1 m=8 note="chain input, same as chain A"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=chain_b_n}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=b_in}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 1600 0 0 0 {name=N9 model=pmos_rvt l=20n nfin=1 m=8 note="entry input at the rail, same instances as the chain so every entry matches"}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=entry_a_p}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=entry_a}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 1800 0 0 0 {name=N10 model=pmos_rvt l=20n nfin=1 m=8 note="entry enable at the output, so an unselected stage's output never sees the toggling entry nets"}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l38 lab=entry_a_p}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 lab=select_b}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
C {asap7/nfet.sym} 0 200 0 0 {name=N11 model=nmos_rvt l=20n nfin=1 m=8 note="entry input at the rail, same instances as the chain so every entry matches"}
C {devices/lab_pin.sym} 20 170 0 0 {name=l41 lab=entry_a_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l43 lab=entry_a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {asap7/nfet.sym} 200 200 0 0 {name=N12 model=nmos_rvt l=20n nfin=1 m=8 note="entry enable at the output, same as N10"}
C {devices/lab_pin.sym} 220 170 0 0 {name=l45 lab=a}
C {devices/lab_pin.sym} 220 230 0 0 {name=l46 lab=entry_a_n}
C {devices/lab_pin.sym} 180 200 0 0 {name=l47 lab=select}
C {devices/lab_pin.sym} 220 200 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 400 200 0 0 {name=N13 model=pmos_rvt l=20n nfin=1 m=8 note="entry input, same as entry A"}
C {devices/lab_pin.sym} 420 230 0 0 {name=l49 lab=entry_b_p}
C {devices/lab_pin.sym} 420 170 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l51 lab=entry_b}
C {devices/lab_pin.sym} 420 200 0 0 {name=l52 lab=vdd}
C {asap7/pfet.sym} 600 200 0 0 {name=N14 model=pmos_rvt l=20n nfin=1 m=8 note="entry enable, same as entry A"}
C {devices/lab_pin.sym} 620 230 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 620 170 0 0 {name=l54 lab=entry_b_p}
C {devices/lab_pin.sym} 580 200 0 0 {name=l55 lab=select_b}
C {devices/lab_pin.sym} 620 200 0 0 {name=l56 lab=vdd}
C {asap7/nfet.sym} 800 200 0 0 {name=N15 model=nmos_rvt l=20n nfin=1 m=8 note="entry input, same as entry A"}
C {devices/lab_pin.sym} 820 170 0 0 {name=l57 lab=entry_b_n}
C {devices/lab_pin.sym} 820 230 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l59 lab=entry_b}
C {devices/lab_pin.sym} 820 200 0 0 {name=l60 lab=vss}
C {asap7/nfet.sym} 1000 200 0 0 {name=N16 model=nmos_rvt l=20n nfin=1 m=8 note="entry enable, same as entry A"}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l61 lab=b}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l62 lab=entry_b_n}
C {devices/lab_pin.sym} 980 200 0 0 {name=l63 lab=select}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l64 lab=vss}
C {asap7/pfet.sym} 1200 200 0 0 {name=N17 model=pmos_rvt l=20n nfin=1 m=4 note="cross-coupling, half the chain so it never stalls an edge"}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l65 lab=a}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l67 lab=b}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1400 200 0 0 {name=N18 model=nmos_rvt l=20n nfin=1 m=4 note="cross-coupling, half the chain so it never stalls an edge"}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l69 lab=a}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l71 lab=b}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 1600 200 0 0 {name=N19 model=pmos_rvt l=20n nfin=1 m=4 note="cross-coupling, same as N17"}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l73 lab=b}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l75 lab=a}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l76 lab=vdd}
C {asap7/nfet.sym} 1800 200 0 0 {name=N20 model=nmos_rvt l=20n nfin=1 m=4 note="cross-coupling, same as N17"}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l77 lab=b}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l79 lab=a}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l80 lab=vss}
C {asap7/wire_cap.sym} 0 600 0 0 {name=C1 factor=wire_delay}
C {devices/lab_pin.sym} 0 570 0 0 {name=l81 lab=a}
C {devices/lab_pin.sym} 0 630 0 0 {name=l82 lab=vss}
C {asap7/wire_cap.sym} 100 600 0 0 {name=C2 factor=wire_delay}
C {devices/lab_pin.sym} 100 570 0 0 {name=l83 lab=b}
C {devices/lab_pin.sym} 100 630 0 0 {name=l84 lab=vss}
C {asap7/wire_cap.sym} 200 600 0 0 {name=C3 factor=wire_delay}
C {devices/lab_pin.sym} 200 570 0 0 {name=l85 lab=chain_a_p}
C {devices/lab_pin.sym} 200 630 0 0 {name=l86 lab=vss}
C {asap7/wire_cap.sym} 300 600 0 0 {name=C4 factor=wire_delay}
C {devices/lab_pin.sym} 300 570 0 0 {name=l87 lab=chain_a_n}
C {devices/lab_pin.sym} 300 630 0 0 {name=l88 lab=vss}
C {asap7/wire_cap.sym} 400 600 0 0 {name=C5 factor=wire_delay}
C {devices/lab_pin.sym} 400 570 0 0 {name=l89 lab=chain_b_p}
C {devices/lab_pin.sym} 400 630 0 0 {name=l90 lab=vss}
C {asap7/wire_cap.sym} 500 600 0 0 {name=C6 factor=wire_delay}
C {devices/lab_pin.sym} 500 570 0 0 {name=l91 lab=chain_b_n}
C {devices/lab_pin.sym} 500 630 0 0 {name=l92 lab=vss}
C {asap7/wire_cap.sym} 600 600 0 0 {name=C7 factor=wire_delay}
C {devices/lab_pin.sym} 600 570 0 0 {name=l93 lab=entry_a_p}
C {devices/lab_pin.sym} 600 630 0 0 {name=l94 lab=vss}
C {asap7/wire_cap.sym} 700 600 0 0 {name=C8 factor=wire_delay}
C {devices/lab_pin.sym} 700 570 0 0 {name=l95 lab=entry_a_n}
C {devices/lab_pin.sym} 700 630 0 0 {name=l96 lab=vss}
C {asap7/wire_cap.sym} 800 600 0 0 {name=C9 factor=wire_delay}
C {devices/lab_pin.sym} 800 570 0 0 {name=l97 lab=entry_b_p}
C {devices/lab_pin.sym} 800 630 0 0 {name=l98 lab=vss}
C {asap7/wire_cap.sym} 900 600 0 0 {name=C10 factor=wire_delay}
C {devices/lab_pin.sym} 900 570 0 0 {name=l99 lab=entry_b_n}
C {devices/lab_pin.sym} 900 630 0 0 {name=l100 lab=vss}
