v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clear pulse generator} -40 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=gate_open}
C {devices/opin.sym} -300 -280 0 0 {name=p2 lab=clear}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vss}
T {delay chain, odd count} 0 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=delayed1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=gate_open}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N1n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=delayed1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=gate_open}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N3p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=delayed2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=delayed1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N3n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=delayed2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=delayed1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 800 0 0 0 {name=N5p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=delayed3}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=delayed2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1000 0 0 0 {name=N5n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=delayed3}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=delayed2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 1200 0 0 0 {name=N7p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=delayed4}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=delayed3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 1400 0 0 0 {name=N7n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=delayed4}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=delayed3}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 1600 0 0 0 {name=N9p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=delayed5}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=delayed4}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 1800 0 0 0 {name=N9n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=delayed5}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 lab=delayed4}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {asap7/pfet.sym} 2000 0 0 0 {name=N11p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l41 lab=delayed6}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l43 lab=delayed5}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=vdd}
C {asap7/nfet.sym} 2200 0 0 0 {name=N11n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 lab=delayed6}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l47 lab=delayed5}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 2400 0 0 0 {name=N13p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l49 lab=delayed7}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l51 lab=delayed6}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 lab=vdd}
C {asap7/nfet.sym} 2600 0 0 0 {name=N13n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l53 lab=delayed7}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l55 lab=delayed6}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l56 lab=vss}
T {rising edge detect} 2900 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2900 0 0 0 {name=N15pa model=pmos_rvt l=20n nfin=2 note="2 fins"}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l57 lab=clear_b}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l59 lab=gate_open}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l60 lab=vdd}
C {asap7/pfet.sym} 3100 0 0 0 {name=N15pb model=pmos_rvt l=20n nfin=2 note="2 fins"}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l61 lab=clear_b}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l63 lab=delayed7}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l64 lab=vdd}
C {asap7/nfet.sym} 3300 0 0 0 {name=N15na model=nmos_rvt l=20n nfin=2 note="2 fins, series pair"}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l65 lab=clear_b}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l66 lab=stack}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l67 lab=gate_open}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l68 lab=vss}
C {asap7/nfet.sym} 3500 0 0 0 {name=N15nb model=nmos_rvt l=20n nfin=2 note="2 fins, series pair"}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l69 lab=stack}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l71 lab=delayed7}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 3700 0 0 0 {name=N19p model=pmos_rvt l=20n nfin=2 note="2 fins drive four reset inputs"}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l73 lab=clear}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l75 lab=clear_b}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l76 lab=vdd}
C {asap7/nfet.sym} 3900 0 0 0 {name=N19n model=nmos_rvt l=20n nfin=2 note="2 fins drive four reset inputs"}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l77 lab=clear}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l79 lab=clear_b}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l80 lab=vss}
T {wire estimate on every local net} 0 240 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 300 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l81 lab=gate_open}
C {devices/lab_pin.sym} 0 330 0 0 {name=l82 lab=vss}
C {asap7/wire_cap.sym} 100 300 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l83 lab=clear}
C {devices/lab_pin.sym} 100 330 0 0 {name=l84 lab=vss}
C {asap7/wire_cap.sym} 200 300 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l85 lab=delayed1}
C {devices/lab_pin.sym} 200 330 0 0 {name=l86 lab=vss}
C {asap7/wire_cap.sym} 300 300 0 0 {name=C4 factor=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l87 lab=delayed2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l88 lab=vss}
C {asap7/wire_cap.sym} 400 300 0 0 {name=C5 factor=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l89 lab=delayed3}
C {devices/lab_pin.sym} 400 330 0 0 {name=l90 lab=vss}
C {asap7/wire_cap.sym} 500 300 0 0 {name=C6 factor=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l91 lab=delayed4}
C {devices/lab_pin.sym} 500 330 0 0 {name=l92 lab=vss}
C {asap7/wire_cap.sym} 600 300 0 0 {name=C7 factor=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l93 lab=delayed5}
C {devices/lab_pin.sym} 600 330 0 0 {name=l94 lab=vss}
C {asap7/wire_cap.sym} 700 300 0 0 {name=C8 factor=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l95 lab=delayed6}
C {devices/lab_pin.sym} 700 330 0 0 {name=l96 lab=vss}
C {asap7/wire_cap.sym} 800 300 0 0 {name=C9 factor=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l97 lab=delayed7}
C {devices/lab_pin.sym} 800 330 0 0 {name=l98 lab=vss}
C {asap7/wire_cap.sym} 900 300 0 0 {name=C10 factor=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l99 lab=clear_b}
C {devices/lab_pin.sym} 900 330 0 0 {name=l100 lab=vss}
C {asap7/wire_cap.sym} 1000 300 0 0 {name=C11 factor=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l101 lab=stack}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l102 lab=vss}
