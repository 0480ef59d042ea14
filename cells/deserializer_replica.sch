v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampler replica clock} -40 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=clock}
C {devices/opin.sym} -300 -280 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vss}
T {StrongARM copy with d tied high and d_b tied low} 0 -160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=8 note="tail: 8 fins and low threshold, a fast start keeps the hold time short"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clock}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=3 note="input pair: 3 fins, low threshold like the tail; a rail input needs no more and kickback stays small"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=stack_d}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=3 note="input pair: matched to N2"}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=stack_db}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4 note="cross-coupled NMOS: 4 fins and low threshold regenerate before a late input change can overturn the decision"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=set_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=stack_d}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=reset_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 note="cross-coupled NMOS: matched to N4"}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=reset_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=stack_db}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=set_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_rvt l=20n nfin=2 note="cross-coupled PMOS: 2 fins hold the decision while the clock is high"}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=set_b}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=reset_b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {asap7/pfet.sym} 1200 0 0 0 {name=N7 model=pmos_rvt l=20n nfin=2 note="cross-coupled PMOS: matched to N6"}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=reset_b}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=set_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {asap7/pfet.sym} 1400 0 0 0 {name=N8 model=pmos_rvt l=20n nfin=1 note="precharge: one fin resets within the low half of a 4 GHz clock"}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 lab=set_b}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=clock}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {asap7/pfet.sym} 1600 0 0 0 {name=N9 model=pmos_rvt l=20n nfin=1 note="precharge: matched to N8"}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=reset_b}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=clock}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 1800 0 0 0 {name=N10 model=pmos_rvt l=20n nfin=1 note="precharge of the stack node: removes memory of the last decision"}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l37 lab=stack_d}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 lab=clock}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
C {asap7/pfet.sym} 2000 0 0 0 {name=N11 model=pmos_rvt l=20n nfin=1 note="precharge of the stack node: matched to N10"}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l41 lab=stack_db}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l43 lab=clock}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=vdd}
T {NAND copies: the set side makes the replica edge} 2300 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2300 0 0 0 {name=N12pa model=pmos_rvt l=20n nfin=3 note="same NAND as the sampler's set side"}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l45 lab=raw}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l47 lab=set_b}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l48 lab=vdd}
C {asap7/pfet.sym} 2500 0 0 0 {name=N12pb model=pmos_rvt l=20n nfin=3 note="same NAND as the sampler's set side"}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l49 lab=raw}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l52 lab=vdd}
C {asap7/nfet.sym} 2700 0 0 0 {name=N12na model=nmos_rvt l=20n nfin=3 note="same NAND as the sampler's set side, series pair"}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l53 lab=raw}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l54 lab=nand_q}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l55 lab=set_b}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l56 lab=vss}
C {asap7/nfet.sym} 2900 0 0 0 {name=N12nb model=nmos_rvt l=20n nfin=3 note="same NAND as the sampler's set side, series pair"}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l57 lab=nand_q}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l60 lab=vss}
C {asap7/pfet.sym} 3100 0 0 0 {name=N16pa model=pmos_rvt l=20n nfin=3 note="dummy NAND loads reset_b as in the sampler"}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l61 lab=dummy}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l63 lab=reset_b}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l64 lab=vdd}
C {asap7/pfet.sym} 3300 0 0 0 {name=N16pb model=pmos_rvt l=20n nfin=3 note="dummy NAND loads reset_b as in the sampler"}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l65 lab=dummy}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l68 lab=vdd}
C {asap7/nfet.sym} 3500 0 0 0 {name=N16na model=nmos_rvt l=20n nfin=3 note="dummy NAND loads reset_b as in the sampler, series pair"}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l69 lab=dummy}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l70 lab=nand_qb}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l71 lab=reset_b}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l72 lab=vss}
C {asap7/nfet.sym} 3700 0 0 0 {name=N16nb model=nmos_rvt l=20n nfin=3 note="dummy NAND loads reset_b as in the sampler, series pair"}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l73 lab=nand_qb}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l76 lab=vss}
T {setup allowance and drive} 4000 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4000 0 0 0 {name=N20p model=pmos_rvt l=20n nfin=2 note="first buffer: 2 fins, part of the flip-flop setup allowance"}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l77 lab=raw_b}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l79 lab=raw}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l80 lab=vdd}
C {asap7/nfet.sym} 4200 0 0 0 {name=N20n model=nmos_rvt l=20n nfin=2 note="first buffer: 2 fins, part of the flip-flop setup allowance"}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l81 lab=raw_b}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l83 lab=raw}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l84 lab=vss}
C {asap7/pfet.sym} 4400 0 0 0 {name=N22p model=pmos_rvt l=20n nfin=4 note="second buffer: 4 fins drive eight flip-flop clock inputs"}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l85 lab=out}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l87 lab=delay_b}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l88 lab=vdd}
C {asap7/nfet.sym} 4600 0 0 0 {name=N22n model=nmos_rvt l=20n nfin=4 note="second buffer: 4 fins drive eight flip-flop clock inputs"}
C {devices/lab_pin.sym} 4620 -30 0 0 {name=l89 lab=out}
C {devices/lab_pin.sym} 4620 30 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l91 lab=delay_b}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l92 lab=vss}
C {asap7/pfet.sym} 4800 0 0 0 {name=N21p model=pmos_rvt l=20n nfin=1 note="capture delay: 1 fin, so the shift flip-flops clock after the sampler's slower falling q"}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l117 lab=delay_a}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l119 lab=raw_b}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l120 lab=vdd}
C {asap7/nfet.sym} 5000 0 0 0 {name=N21n model=nmos_rvt l=20n nfin=1 note="capture delay: 1 fin, same as N21p"}
C {devices/lab_pin.sym} 5020 -30 0 0 {name=l121 lab=delay_a}
C {devices/lab_pin.sym} 5020 30 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l123 lab=raw_b}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l124 lab=vss}
C {asap7/pfet.sym} 5200 0 0 0 {name=N23p model=pmos_rvt l=20n nfin=1 note="capture delay: 1 fin into the 4-fin buffer"}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l125 lab=delay_b}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l127 lab=delay_a}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l128 lab=vdd}
C {asap7/nfet.sym} 5400 0 0 0 {name=N23n model=nmos_rvt l=20n nfin=1 note="capture delay: 1 fin, same as N23p"}
C {devices/lab_pin.sym} 5420 -30 0 0 {name=l129 lab=delay_b}
C {devices/lab_pin.sym} 5420 30 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l131 lab=delay_a}
C {devices/lab_pin.sym} 5420 0 0 0 {name=l132 lab=vss}
T {wire estimate on every local net} 0 240 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 300 0 0 {name=C1 factor=wire_sampler}
C {devices/lab_pin.sym} 0 270 0 0 {name=l93 lab=clock}
C {devices/lab_pin.sym} 0 330 0 0 {name=l94 lab=vss}
C {asap7/wire_cap.sym} 100 300 0 0 {name=C2 factor=wire_sampler}
C {devices/lab_pin.sym} 100 270 0 0 {name=l95 lab=out}
C {devices/lab_pin.sym} 100 330 0 0 {name=l96 lab=vss}
C {asap7/wire_cap.sym} 200 300 0 0 {name=C3 factor=wire_sampler}
C {devices/lab_pin.sym} 200 270 0 0 {name=l97 lab=tail}
C {devices/lab_pin.sym} 200 330 0 0 {name=l98 lab=vss}
C {asap7/wire_cap.sym} 300 300 0 0 {name=C4 factor=wire_sampler}
C {devices/lab_pin.sym} 300 270 0 0 {name=l99 lab=stack_d}
C {devices/lab_pin.sym} 300 330 0 0 {name=l100 lab=vss}
C {asap7/wire_cap.sym} 400 300 0 0 {name=C5 factor=wire_sampler}
C {devices/lab_pin.sym} 400 270 0 0 {name=l101 lab=stack_db}
C {devices/lab_pin.sym} 400 330 0 0 {name=l102 lab=vss}
C {asap7/wire_cap.sym} 500 300 0 0 {name=C6 factor=wire_sampler}
C {devices/lab_pin.sym} 500 270 0 0 {name=l103 lab=set_b}
C {devices/lab_pin.sym} 500 330 0 0 {name=l104 lab=vss}
C {asap7/wire_cap.sym} 600 300 0 0 {name=C7 factor=wire_sampler}
C {devices/lab_pin.sym} 600 270 0 0 {name=l105 lab=reset_b}
C {devices/lab_pin.sym} 600 330 0 0 {name=l106 lab=vss}
C {asap7/wire_cap.sym} 700 300 0 0 {name=C8 factor=wire_sampler}
C {devices/lab_pin.sym} 700 270 0 0 {name=l107 lab=raw}
C {devices/lab_pin.sym} 700 330 0 0 {name=l108 lab=vss}
C {asap7/wire_cap.sym} 800 300 0 0 {name=C9 factor=wire_sampler}
C {devices/lab_pin.sym} 800 270 0 0 {name=l109 lab=nand_q}
C {devices/lab_pin.sym} 800 330 0 0 {name=l110 lab=vss}
C {asap7/wire_cap.sym} 900 300 0 0 {name=C10 factor=wire_sampler}
C {devices/lab_pin.sym} 900 270 0 0 {name=l111 lab=dummy}
C {devices/lab_pin.sym} 900 330 0 0 {name=l112 lab=vss}
C {asap7/wire_cap.sym} 1000 300 0 0 {name=C11 factor=wire_sampler}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l113 lab=nand_qb}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l114 lab=vss}
C {asap7/wire_cap.sym} 1100 300 0 0 {name=C12 factor=wire_sampler}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l115 lab=raw_b}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l116 lab=vss}
C {asap7/wire_cap.sym} 1200 300 0 0 {name=C13 factor=wire_sampler}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l133 lab=delay_a}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l134 lab=vss}
C {asap7/wire_cap.sym} 1300 300 0 0 {name=C14 factor=wire_sampler}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l135 lab=delay_b}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l136 lab=vss}
