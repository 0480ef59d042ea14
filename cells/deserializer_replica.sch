v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampler replica clock} -500 -430 0 0 0.4 0.4 {}
T {StrongARM copy with d tied high and d_b tied low} -400 -300 0 0 0.2 0.2 {}
T {NAND copies: the set side makes the replica edge} 700 -300 0 0 0.2 0.2 {}
T {setup allowance and drive} 1440 -300 0 0 0.2 0.2 {}
T {wire estimate on every local net} -500 330 0 0 0.2 0.2 {}
N -500 -230 2520 -230 {lab=vdd}
N -500 300 2600 300 {lab=vss}
N 0 -180 0 -230 {lab=vdd}
N 200 -180 200 -230 {lab=vdd}
N -160 -180 -160 -230 {lab=vdd}
N 360 -180 360 -230 {lab=vdd}
N 100 240 100 300 {lab=vss}
N -340 -30 -340 -50 {lab=vdd}
N 540 -30 540 -50 {lab=vdd}
N -500 210 -450 210 {lab=clock}
N -450 210 -400 210 {lab=clock}
N -400 210 -400 0 {lab=clock}
N -400 0 -400 -150 {lab=clock}
N -400 -150 -200 -150 {lab=clock}
N -400 0 -380 0 {lab=clock}
N -400 210 60 210 {lab=clock}
N 0 -120 0 -100 {lab=set_b}
N 0 -100 0 -90 {lab=set_b}
N 0 -90 0 -60 {lab=set_b}
N -160 -120 -160 -90 {lab=set_b}
N -160 -90 0 -90 {lab=set_b}
N 0 -100 140 -100 {lab=set_b}
N 140 -150 140 -100 {lab=set_b}
N 140 -100 140 -30 {lab=set_b}
N 140 -150 160 -150 {lab=set_b}
N 140 -30 160 -30 {lab=set_b}
N 200 -120 200 -90 {lab=reset_b}
N 200 -90 200 -80 {lab=reset_b}
N 200 -80 200 -60 {lab=reset_b}
N 200 -80 60 -80 {lab=reset_b}
N 60 -150 60 -80 {lab=reset_b}
N 60 -80 60 -30 {lab=reset_b}
N 60 -150 40 -150 {lab=reset_b}
N 60 -30 40 -30 {lab=reset_b}
N 200 -90 360 -90 {lab=reset_b}
N 360 -90 360 -120 {lab=reset_b}
N 360 -90 680 -90 {lab=reset_b}
N 680 -90 720 -90 {lab=reset_b}
N 0 0 0 30 {lab=stack_d}
N 0 30 0 60 {lab=stack_d}
N -340 30 -250 30 {lab=stack_d}
N -250 30 0 30 {lab=stack_d}
N 200 0 200 30 {lab=stack_db}
N 200 30 200 60 {lab=stack_db}
N 200 30 450 30 {lab=stack_db}
N 450 30 540 30 {lab=stack_db}
N 0 120 0 150 {lab=tail}
N 0 150 100 150 {lab=tail}
N 100 150 200 150 {lab=tail}
N 200 150 200 120 {lab=tail}
N 100 150 100 180 {lab=tail}
N 200 150 250 150 {lab=tail}
N 1160 -180 1160 -230 {lab=vdd}
N 1360 -180 1360 -230 {lab=vdd}
N 1160 120 1160 300 {lab=vss}
N 1100 -90 1100 -150 {lab=set_b}
N 1100 -150 1120 -150 {lab=set_b}
N 1100 -90 1100 -30 {lab=set_b}
N 1100 -30 1120 -30 {lab=set_b}
N 1160 -120 1160 -90 {lab=raw}
N 1160 -90 1160 -60 {lab=raw}
N 1160 -90 1360 -90 {lab=raw}
N 1360 -90 1360 -120 {lab=raw}
N 1160 0 1160 30 {lab=nand_q}
N 1160 30 1160 60 {lab=nand_q}
N 1160 30 1240 30 {lab=nand_q}
N 1360 -90 1400 -90 {lab=raw}
N 1400 -90 1460 -90 {lab=raw}
N 780 -180 780 -230 {lab=vdd}
N 980 -180 980 -230 {lab=vdd}
N 780 120 780 300 {lab=vss}
N 720 -90 720 -150 {lab=reset_b}
N 720 -150 740 -150 {lab=reset_b}
N 720 -90 720 -30 {lab=reset_b}
N 720 -30 740 -30 {lab=reset_b}
N 780 -120 780 -90 {lab=dummy}
N 780 -90 780 -60 {lab=dummy}
N 780 -90 980 -90 {lab=dummy}
N 980 -90 980 -120 {lab=dummy}
N 780 0 780 30 {lab=nand_qb}
N 780 30 780 60 {lab=nand_qb}
N 780 30 860 30 {lab=nand_qb}
N 980 -90 1020 -90 {lab=dummy}
N 1520 -180 1520 -230 {lab=vdd}
N 1520 0 1520 300 {lab=vss}
N 1460 -90 1460 -150 {lab=raw}
N 1460 -150 1480 -150 {lab=raw}
N 1460 -90 1460 -30 {lab=raw}
N 1460 -30 1480 -30 {lab=raw}
N 1520 -120 1520 -90 {lab=raw_b}
N 1520 -90 1520 -60 {lab=raw_b}
N 2520 -180 2520 -230 {lab=vdd}
N 2520 0 2520 300 {lab=vss}
N 2460 -90 2460 -150 {lab=delay_d}
N 2460 -150 2480 -150 {lab=delay_d}
N 2460 -90 2460 -30 {lab=delay_d}
N 2460 -30 2480 -30 {lab=delay_d}
N 2520 -120 2520 -90 {lab=out}
N 2520 -90 2520 -60 {lab=out}
N 1720 -180 1720 -230 {lab=vdd}
N 1720 0 1720 300 {lab=vss}
N 1660 -90 1660 -150 {lab=raw_b}
N 1660 -150 1680 -150 {lab=raw_b}
N 1660 -90 1660 -30 {lab=raw_b}
N 1660 -30 1680 -30 {lab=raw_b}
N 1720 -120 1720 -90 {lab=delay_a}
N 1720 -90 1720 -60 {lab=delay_a}
N 1920 -180 1920 -230 {lab=vdd}
N 1920 0 1920 300 {lab=vss}
N 1860 -90 1860 -150 {lab=delay_a}
N 1860 -150 1880 -150 {lab=delay_a}
N 1860 -90 1860 -30 {lab=delay_a}
N 1860 -30 1880 -30 {lab=delay_a}
N 1920 -120 1920 -90 {lab=delay_b}
N 1920 -90 1920 -60 {lab=delay_b}
N 1520 -90 1600 -90 {lab=raw_b}
N 1600 -90 1660 -90 {lab=raw_b}
N 1720 -90 1800 -90 {lab=delay_a}
N 1800 -90 1860 -90 {lab=delay_a}
N 1920 -90 2000 -90 {lab=delay_b}
N 2000 -90 2060 -90 {lab=delay_b}
N 2520 -90 2600 -90 {lab=out}
N 2600 -90 2660 -90 {lab=out}
N -450 210 -450 240 {lab=clock}
N 2600 -90 2600 240 {lab=out}
N 250 150 250 240 {lab=tail}
N -250 30 -250 60 {lab=stack_d}
N 450 30 450 240 {lab=stack_db}
N -160 -90 -230 -90 {lab=set_b}
N -230 -90 -230 -60 {lab=set_b}
N 680 -90 680 240 {lab=reset_b}
N 1400 -90 1400 240 {lab=raw}
N 1240 30 1240 240 {lab=nand_q}
N 1020 -90 1020 240 {lab=dummy}
N 860 30 860 240 {lab=nand_qb}
N 1600 -90 1600 240 {lab=raw_b}
N 1800 -90 1800 240 {lab=delay_a}
N 2000 -90 2000 240 {lab=delay_b}
N 2260 -90 2260 -150 {lab=delay_c}
N 2260 -90 2260 -30 {lab=delay_c}
N 2120 -180 2120 -230 {lab=vdd}
N 2120 0 2120 300 {lab=vss}
N 2060 -90 2060 -150 {lab=delay_b}
N 2060 -150 2080 -150 {lab=delay_b}
N 2060 -90 2060 -30 {lab=delay_b}
N 2060 -30 2080 -30 {lab=delay_b}
N 2120 -120 2120 -90 {lab=delay_c}
N 2120 -90 2120 -60 {lab=delay_c}
N 2120 -90 2200 -90 {lab=delay_c}
N 2200 -90 2260 -90 {lab=delay_c}
N 2200 -90 2200 240 {lab=delay_c}
N 2320 -180 2320 -230 {lab=vdd}
N 2320 0 2320 300 {lab=vss}
N 2260 -150 2280 -150 {lab=delay_c}
N 2260 -30 2280 -30 {lab=delay_c}
N 2320 -120 2320 -90 {lab=delay_d}
N 2320 -90 2320 -60 {lab=delay_d}
N 2320 -90 2400 -90 {lab=delay_d}
N 2400 -90 2460 -90 {lab=delay_d}
N 2400 -90 2400 240 {lab=delay_d}
C {devices/ipin.sym} -500 210 0 0 {name=p1 lab=clock}
C {devices/opin.sym} 2660 -90 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -500 -230 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -500 300 0 1 {name=p4 lab=vss}
C {asap7/nfet.sym} 80 210 0 0 {name=N1 model=nmos_lvt l=20n nfin=8 note="tail: 8 fins and low threshold, a fast start keeps the hold time short"}
C {asap7/nfet.sym} 20 90 0 1 {name=N2 model=nmos_lvt l=20n nfin=3 note="input pair: 3 fins, low threshold like the tail; a rail input needs no more and kickback stays small"}
C {asap7/nfet.sym} 180 90 0 0 {name=N3 model=nmos_lvt l=20n nfin=3 note="input pair: matched to N2"}
C {asap7/nfet.sym} 20 -30 0 1 {name=N4 model=nmos_lvt l=20n nfin=4 note="cross-coupled NMOS: 4 fins and low threshold regenerate before a late input change can overturn the decision"}
C {asap7/nfet.sym} 180 -30 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 note="cross-coupled NMOS: matched to N4"}
C {asap7/pfet.sym} 20 -150 0 1 {name=N6 model=pmos_rvt l=20n nfin=2 note="cross-coupled PMOS: 2 fins hold the decision while the clock is high"}
C {asap7/pfet.sym} 180 -150 0 0 {name=N7 model=pmos_rvt l=20n nfin=2 note="cross-coupled PMOS: matched to N6"}
C {asap7/pfet.sym} -180 -150 0 0 {name=N8 model=pmos_rvt l=20n nfin=1 note="precharge: one fin resets within the low half of a 4 GHz clock"}
C {asap7/pfet.sym} 380 -150 0 1 {name=N9 model=pmos_rvt l=20n nfin=1 note="precharge: matched to N8"}
C {asap7/pfet.sym} -360 0 0 0 {name=N10 model=pmos_rvt l=20n nfin=1 note="precharge of the stack node: removes memory of the last decision"}
C {asap7/pfet.sym} 560 0 0 1 {name=N11 model=pmos_rvt l=20n nfin=1 note="precharge of the stack node: matched to N10"}
C {asap7/pfet.sym} 1140 -150 0 0 {name=N12pa model=pmos_rvt l=20n nfin=3 note="same NAND as the sampler's set side"}
C {asap7/pfet.sym} 1340 -150 0 0 {name=N12pb model=pmos_rvt l=20n nfin=3 note="same NAND as the sampler's set side"}
C {asap7/nfet.sym} 1140 -30 0 0 {name=N12na model=nmos_rvt l=20n nfin=3 note="same NAND as the sampler's set side, series pair"}
C {asap7/nfet.sym} 1140 90 0 0 {name=N12nb model=nmos_rvt l=20n nfin=3 note="same NAND as the sampler's set side, series pair"}
C {asap7/pfet.sym} 760 -150 0 0 {name=N16pa model=pmos_rvt l=20n nfin=3 note="dummy NAND loads reset_b as in the sampler"}
C {asap7/pfet.sym} 960 -150 0 0 {name=N16pb model=pmos_rvt l=20n nfin=3 note="dummy NAND loads reset_b as in the sampler"}
C {asap7/nfet.sym} 760 -30 0 0 {name=N16na model=nmos_rvt l=20n nfin=3 note="dummy NAND loads reset_b as in the sampler, series pair"}
C {asap7/nfet.sym} 760 90 0 0 {name=N16nb model=nmos_rvt l=20n nfin=3 note="dummy NAND loads reset_b as in the sampler, series pair"}
C {asap7/pfet.sym} 1500 -150 0 0 {name=N20p model=pmos_rvt l=20n nfin=2 note="first buffer: 2 fins, part of the flip-flop setup allowance"}
C {asap7/nfet.sym} 1500 -30 0 0 {name=N20n model=nmos_rvt l=20n nfin=2 note="first buffer: 2 fins, part of the flip-flop setup allowance"}
C {asap7/pfet.sym} 2500 -150 0 0 {name=N22p model=pmos_rvt l=20n nfin=4 note="second buffer: 4 fins drive eight flip-flop clock inputs"}
C {asap7/nfet.sym} 2500 -30 0 0 {name=N22n model=nmos_rvt l=20n nfin=4 note="second buffer: 4 fins drive eight flip-flop clock inputs"}
C {asap7/pfet.sym} 1700 -150 0 0 {name=N21p model=pmos_rvt l=20n nfin=2 m=4 note="capture delay: 2 fins at m = 4, which halves the threshold sigma of a 2-fin device"}
C {asap7/nfet.sym} 1700 -30 0 0 {name=N21n model=nmos_rvt l=20n nfin=2 m=4 note="capture delay: same as N21p"}
C {asap7/pfet.sym} 1900 -150 0 0 {name=N23p model=pmos_rvt l=20n nfin=2 m=4 note="capture delay: same as N21p"}
C {asap7/nfet.sym} 1900 -30 0 0 {name=N23n model=nmos_rvt l=20n nfin=2 m=4 note="capture delay: same as N21p"}
C {asap7/pfet.sym} 2100 -150 0 0 {name=N24p model=pmos_rvt l=20n nfin=2 m=4 note="capture delay: same as N21p"}
C {asap7/nfet.sym} 2100 -30 0 0 {name=N24n model=nmos_rvt l=20n nfin=2 m=4 note="capture delay: same as N21p"}
C {asap7/wire_cap.sym} 2200 270 0 0 {name=C15 factor=wire_sampler}
C {asap7/pfet.sym} 2300 -150 0 0 {name=N25p model=pmos_rvt l=20n nfin=2 m=4 note="capture delay: same as N21p"}
C {asap7/nfet.sym} 2300 -30 0 0 {name=N25n model=nmos_rvt l=20n nfin=2 m=4 note="capture delay: same as N21p"}
C {asap7/wire_cap.sym} 2400 270 0 0 {name=C16 factor=wire_sampler}
C {asap7/wire_cap.sym} -450 270 0 0 {name=C1 factor=wire_sampler}
C {asap7/wire_cap.sym} 2600 270 0 0 {name=C2 factor=wire_sampler}
C {asap7/wire_cap.sym} 250 270 0 0 {name=C3 factor=wire_sampler}
C {asap7/wire_cap.sym} -250 90 0 0 {name=C4 factor=wire_sampler}
C {asap7/wire_cap.sym} 450 270 0 0 {name=C5 factor=wire_sampler}
C {asap7/wire_cap.sym} -230 -30 0 0 {name=C6 factor=wire_sampler}
C {asap7/wire_cap.sym} 680 270 0 0 {name=C7 factor=wire_sampler}
C {asap7/wire_cap.sym} 1400 270 0 0 {name=C8 factor=wire_sampler}
C {asap7/wire_cap.sym} 1240 270 0 0 {name=C9 factor=wire_sampler}
C {asap7/wire_cap.sym} 1020 270 0 0 {name=C10 factor=wire_sampler}
C {asap7/wire_cap.sym} 860 270 0 0 {name=C11 factor=wire_sampler}
C {asap7/wire_cap.sym} 1600 270 0 0 {name=C12 factor=wire_sampler}
C {asap7/wire_cap.sym} 1800 270 0 0 {name=C13 factor=wire_sampler}
C {asap7/wire_cap.sym} 2000 270 0 0 {name=C14 factor=wire_sampler}
C {devices/lab_pin.sym} 100 210 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 90 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 200 90 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -160 -150 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -340 0 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -340 -50 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 40 90 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 160 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 400 -150 0 1 {name=l16 lab=clock}
C {devices/lab_pin.sym} 580 0 0 1 {name=l17 lab=clock}
C {devices/lab_wire.sym} -60 -90 0 0 {name=l18 lab=set_b}
C {devices/lab_wire.sym} 300 -90 0 0 {name=l19 lab=reset_b}
C {devices/lab_wire.sym} -60 30 0 0 {name=l20 lab=stack_d}
C {devices/lab_wire.sym} 330 30 0 0 {name=l21 lab=stack_db}
C {devices/lab_wire.sym} 60 150 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1360 -150 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l28 lab=vdd}
C {devices/lab_wire.sym} 1235 30 0 0 {name=l29 lab=nand_q}
C {devices/lab_wire.sym} 1395 -90 0 0 {name=l30 lab=raw}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l31 lab=set_b}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 780 90 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 940 -150 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 740 90 0 0 {name=l37 lab=vdd}
C {devices/lab_wire.sym} 855 30 0 0 {name=l38 lab=nand_qb}
C {devices/lab_wire.sym} 900 -90 0 0 {name=l39 lab=dummy}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l47 lab=vss}
C {devices/lab_wire.sym} 1595 -90 0 0 {name=l48 lab=raw_b}
C {devices/lab_wire.sym} 1795 -90 0 0 {name=l49 lab=delay_a}
C {devices/lab_wire.sym} 1995 -90 0 0 {name=l50 lab=delay_b}
C {devices/lab_pin.sym} -250 120 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} -230 0 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l54 lab=vss}
C {devices/lab_wire.sym} 2195 -90 0 0 {name=l55 lab=delay_c}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l57 lab=vss}
C {devices/lab_wire.sym} 2395 -90 0 0 {name=l58 lab=delay_d}
