v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DQS gate latch} 40 -420 0 0 0.4 0.4 {}
T {latch transparent while strobe_in is low} 40 -340 0 0 0.2 0.2 {}
T {wire estimate on every local net} 40 -310 0 0 0.2 0.2 {}
T {strobe_in AND gate_open} 1400 -340 0 0 0.2 0.2 {}
T {forced close: gate_open needs enable or its delayed copy} 40 320 0 0 0.2 0.2 {}
N 40 0 100 0 {lab=enable_b}
N 100 0 160 0 {lab=enable_b}
N 100 0 100 30 {lab=enable_b}
N 100 90 100 240 {lab=vss}
N 220 -60 240 -60 {lab=vdd}
N 220 60 240 60 {lab=vss}
N 220 -90 220 -240 {lab=vdd}
N 220 90 220 240 {lab=vss}
N 220 -30 220 0 {lab=enable}
N 220 0 220 30 {lab=enable}
N 180 -60 160 -60 {lab=enable_b}
N 160 -60 160 0 {lab=enable_b}
N 160 0 160 60 {lab=enable_b}
N 160 60 180 60 {lab=enable_b}
N 220 0 320 0 {lab=enable}
N 320 0 410 0 {lab=enable}
N 410 0 420 0 {lab=enable}
N 320 0 320 30 {lab=enable}
N 320 90 320 240 {lab=vss}
N 450 -100 420 -100 {lab=enable}
N 420 -100 420 0 {lab=enable}
N 420 0 420 100 {lab=enable}
N 420 100 450 100 {lab=enable}
N 510 -100 540 -100 {lab=hold}
N 540 -100 540 0 {lab=hold}
N 540 0 540 100 {lab=hold}
N 540 100 510 100 {lab=hold}
N 480 -100 480 -20 {lab=vdd}
N 480 100 480 20 {lab=vss}
N 480 -140 480 -180 {lab=strobe_in}
N 480 140 480 180 {lab=strobe_b}
N 540 0 580 0 {lab=hold}
N 580 0 640 0 {lab=hold}
N 640 0 700 0 {lab=hold}
N 640 0 640 30 {lab=hold}
N 640 90 640 240 {lab=vss}
N 760 -60 780 -60 {lab=vdd}
N 760 60 780 60 {lab=vss}
N 760 -90 760 -120 {lab=vdd}
N 760 90 760 240 {lab=vss}
N 760 -30 760 0 {lab=hold_b}
N 760 0 760 30 {lab=hold_b}
N 720 -60 700 -60 {lab=hold}
N 700 -60 700 0 {lab=hold}
N 700 0 700 60 {lab=hold}
N 700 60 720 60 {lab=hold}
N 760 0 860 0 {lab=hold_b}
N 860 0 950 0 {lab=hold_b}
N 950 0 960 0 {lab=hold_b}
N 860 0 860 30 {lab=hold_b}
N 860 90 860 240 {lab=vss}
N 1120 -120 1140 -120 {lab=vdd}
N 1120 -40 1140 -40 {lab=vdd}
N 1120 40 1140 40 {lab=vss}
N 1120 120 1140 120 {lab=vss}
N 1120 -150 1120 -170 {lab=vdd}
N 1120 150 1120 240 {lab=vss}
N 1120 -90 1120 -80 {lab=keep_p}
N 1120 -80 1120 -70 {lab=keep_p}
N 1120 -10 1120 0 {lab=hold}
N 1120 0 1120 10 {lab=hold}
N 1120 70 1120 80 {lab=keep_n}
N 1120 80 1120 90 {lab=keep_n}
N 960 -120 960 0 {lab=hold_b}
N 960 0 960 120 {lab=hold_b}
N 960 -120 1080 -120 {lab=hold_b}
N 960 120 1080 120 {lab=hold_b}
N 1080 -40 1060 -40 {lab=strobe_b}
N 1080 40 1060 40 {lab=strobe_in}
N 1120 0 1200 0 {lab=hold}
N 1200 0 1200 -200 {lab=hold}
N 1200 -200 860 -200 {lab=hold}
N 860 -200 580 -200 {lab=hold}
N 580 -200 580 0 {lab=hold}
N 1120 -80 1190 -80 {lab=keep_p}
N 1190 -80 1280 -80 {lab=keep_p}
N 1280 -80 1280 -50 {lab=keep_p}
N 1280 10 1280 240 {lab=vss}
N 1120 80 1190 80 {lab=keep_n}
N 1190 80 1240 80 {lab=keep_n}
N 1240 80 1240 110 {lab=keep_n}
N 1240 170 1240 240 {lab=vss}
N 1480 -60 1500 -60 {lab=vdd}
N 1780 -60 1800 -60 {lab=vdd}
N 1480 60 1500 60 {lab=vss}
N 1480 140 1500 140 {lab=vss}
N 1480 -90 1480 -240 {lab=vdd}
N 1780 -90 1780 -240 {lab=vdd}
N 1480 170 1480 240 {lab=vss}
N 1480 -30 1480 0 {lab=strobe_nand}
N 1480 0 1480 30 {lab=strobe_nand}
N 1480 0 1780 0 {lab=strobe_nand}
N 1780 0 1780 -30 {lab=strobe_nand}
N 1480 90 1480 100 {lab=nand_stack}
N 1480 100 1480 110 {lab=nand_stack}
N 1480 100 1590 100 {lab=nand_stack}
N 1590 100 1600 100 {lab=nand_stack}
N 1600 100 1600 130 {lab=nand_stack}
N 1600 190 1600 240 {lab=vss}
N 1440 -60 1400 -60 {lab=strobe_in}
N 1440 60 1400 60 {lab=strobe_in}
N 1740 -60 1700 -60 {lab=gate_open}
N 1440 140 1400 140 {lab=gate_open}
N 1780 0 1840 0 {lab=strobe_nand}
N 1840 0 1900 0 {lab=strobe_nand}
N 1900 0 1920 0 {lab=strobe_nand}
N 1840 0 1840 30 {lab=strobe_nand}
N 1840 90 1840 240 {lab=vss}
N 1980 -60 2000 -60 {lab=vdd}
N 1980 60 2000 60 {lab=vss}
N 1980 -90 1980 -240 {lab=vdd}
N 1980 90 1980 240 {lab=vss}
N 1980 -30 1980 0 {lab=strobe_out}
N 1980 0 1980 30 {lab=strobe_out}
N 1940 -60 1920 -60 {lab=strobe_nand}
N 1920 -60 1920 0 {lab=strobe_nand}
N 1920 0 1920 60 {lab=strobe_nand}
N 1920 60 1940 60 {lab=strobe_nand}
N 1980 0 2080 0 {lab=strobe_out}
N 2080 0 2180 0 {lab=strobe_out}
N 2080 0 2080 30 {lab=strobe_out}
N 2080 90 2080 240 {lab=vss}
N 40 -240 220 -240 {lab=vdd}
N 220 -240 1480 -240 {lab=vdd}
N 1480 -240 1780 -240 {lab=vdd}
N 1780 -240 1980 -240 {lab=vdd}
N 80 240 100 240 {lab=vss}
N 100 240 220 240 {lab=vss}
N 220 240 320 240 {lab=vss}
N 320 240 640 240 {lab=vss}
N 640 240 760 240 {lab=vss}
N 760 240 860 240 {lab=vss}
N 860 240 1120 240 {lab=vss}
N 1120 240 1240 240 {lab=vss}
N 1240 240 1280 240 {lab=vss}
N 1280 240 1480 240 {lab=vss}
N 1480 240 1600 240 {lab=vss}
N 1600 240 1840 240 {lab=vss}
N 1840 240 1980 240 {lab=vss}
N 1980 240 2080 240 {lab=vss}
N 40 640 100 640 {lab=strobe_in}
N 100 640 160 640 {lab=strobe_in}
N 100 640 100 670 {lab=strobe_in}
N 100 730 100 880 {lab=vss}
N 220 580 240 580 {lab=vdd}
N 220 700 240 700 {lab=vss}
N 220 550 220 520 {lab=vdd}
N 220 730 220 880 {lab=vss}
N 220 610 220 640 {lab=strobe_b}
N 220 640 220 670 {lab=strobe_b}
N 180 580 160 580 {lab=strobe_in}
N 160 580 160 640 {lab=strobe_in}
N 160 640 160 700 {lab=strobe_in}
N 160 700 180 700 {lab=strobe_in}
N 220 640 330 640 {lab=strobe_b}
N 330 640 340 640 {lab=strobe_b}
N 340 640 340 670 {lab=strobe_b}
N 340 730 340 880 {lab=vss}
N 40 480 420 480 {lab=late_b}
N 420 480 500 480 {lab=late_b}
N 500 480 500 640 {lab=late_b}
N 500 640 540 640 {lab=late_b}
N 420 480 420 510 {lab=late_b}
N 420 570 420 590 {lab=vss}
N 600 580 620 580 {lab=vdd}
N 600 700 620 700 {lab=vss}
N 600 550 600 400 {lab=vdd}
N 600 730 600 880 {lab=vss}
N 600 610 600 640 {lab=late}
N 600 640 600 670 {lab=late}
N 560 580 540 580 {lab=late_b}
N 540 580 540 640 {lab=late_b}
N 540 640 540 700 {lab=late_b}
N 540 700 560 700 {lab=late_b}
N 600 640 700 640 {lab=late}
N 700 640 770 640 {lab=late}
N 770 640 780 640 {lab=late}
N 700 640 700 670 {lab=late}
N 700 730 700 880 {lab=vss}
N 840 480 860 480 {lab=vdd}
N 840 560 860 560 {lab=vdd}
N 840 720 860 720 {lab=vss}
N 1040 720 1060 720 {lab=vss}
N 840 450 840 400 {lab=vdd}
N 840 750 840 880 {lab=vss}
N 1040 750 1040 880 {lab=vss}
N 840 510 840 520 {lab=closed_stack}
N 840 520 840 530 {lab=closed_stack}
N 840 590 840 640 {lab=closed}
N 840 640 840 690 {lab=closed}
N 840 640 1040 640 {lab=closed}
N 1040 640 1040 690 {lab=closed}
N 840 520 970 520 {lab=closed_stack}
N 970 520 980 520 {lab=closed_stack}
N 980 520 980 550 {lab=closed_stack}
N 980 610 980 630 {lab=vss}
N 780 560 780 640 {lab=late}
N 780 640 780 720 {lab=late}
N 780 560 800 560 {lab=late}
N 780 720 800 720 {lab=late}
N 800 480 760 480 {lab=enable}
N 1000 720 980 720 {lab=enable}
N 1040 640 1120 640 {lab=closed}
N 1120 640 1170 640 {lab=closed}
N 1170 640 1180 640 {lab=closed}
N 1120 640 1120 670 {lab=closed}
N 1120 730 1120 880 {lab=vss}
N 1280 480 1300 480 {lab=vdd}
N 1280 560 1300 560 {lab=vdd}
N 1280 720 1300 720 {lab=vss}
N 1480 720 1500 720 {lab=vss}
N 1280 450 1280 400 {lab=vdd}
N 1280 750 1280 880 {lab=vss}
N 1480 750 1480 880 {lab=vss}
N 1280 510 1280 520 {lab=open_stack}
N 1280 520 1280 530 {lab=open_stack}
N 1280 590 1280 640 {lab=gate_open}
N 1280 640 1280 690 {lab=gate_open}
N 1280 640 1480 640 {lab=gate_open}
N 1480 640 1480 690 {lab=gate_open}
N 1280 520 1410 520 {lab=open_stack}
N 1410 520 1420 520 {lab=open_stack}
N 1420 520 1420 550 {lab=open_stack}
N 1420 610 1420 630 {lab=vss}
N 1180 480 1180 640 {lab=closed}
N 1180 640 1180 720 {lab=closed}
N 1180 480 1240 480 {lab=closed}
N 1180 720 1240 720 {lab=closed}
N 1240 560 1220 560 {lab=hold_b}
N 1440 720 1420 720 {lab=hold_b}
N 1480 640 1580 640 {lab=gate_open}
N 1580 640 1680 640 {lab=gate_open}
N 1580 640 1580 670 {lab=gate_open}
N 1580 730 1580 880 {lab=vss}
N 560 400 600 400 {lab=vdd}
N 600 400 840 400 {lab=vdd}
N 840 400 1280 400 {lab=vdd}
N 40 880 100 880 {lab=vss}
N 100 880 220 880 {lab=vss}
N 220 880 340 880 {lab=vss}
N 340 880 600 880 {lab=vss}
N 600 880 700 880 {lab=vss}
N 700 880 840 880 {lab=vss}
N 840 880 1040 880 {lab=vss}
N 1040 880 1120 880 {lab=vss}
N 1120 880 1280 880 {lab=vss}
N 1280 880 1480 880 {lab=vss}
N 1480 880 1580 880 {lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=enable_b}
C {devices/ipin.sym} 40 480 0 0 {name=p2 lab=late_b}
C {devices/ipin.sym} 40 640 0 0 {name=p3 lab=strobe_in}
C {devices/opin.sym} 2180 0 0 0 {name=p4 lab=strobe_out}
C {devices/opin.sym} 1680 640 0 0 {name=p5 lab=gate_open}
C {devices/iopin.sym} 40 -240 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 880 0 1 {name=p7 lab=vss}
C {asap7/pfet.sym} 200 -60 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 note="one fin, restores the tap mux output"}
C {asap7/nfet.sym} 200 60 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 note="one fin, restores the tap mux output"}
C {asap7/pfet.sym} 200 580 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 note="one fin, light on strobe_in; only the latch and keeper see it"}
C {asap7/nfet.sym} 200 700 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 note="one fin, light on strobe_in; only the latch and keeper see it"}
C {asap7/nfet.sym} 480 120 1 1 {name=N5 model=nmos_rvt l=20n nfin=1 note="one fin, passes enable only while strobe_in is low"}
C {asap7/pfet.sym} 480 -120 3 1 {name=N6 model=pmos_rvt l=20n nfin=1 note="one fin, pairs with N5"}
C {asap7/pfet.sym} 740 -60 0 0 {name=N7 model=pmos_rvt l=20n nfin=1 note="one fin, storage node and keeper input"}
C {asap7/nfet.sym} 740 60 0 0 {name=N8 model=nmos_rvt l=20n nfin=1 note="one fin, storage node and keeper input"}
C {asap7/pfet.sym} 1100 -120 0 0 {name=N9 model=pmos_rvt l=20n nfin=1 note="one fin keeper, weaker than the pass gate and its driver"}
C {asap7/pfet.sym} 1100 -40 0 0 {name=N10 model=pmos_rvt l=20n nfin=1 note="one fin, keeper on only while strobe_in is high"}
C {asap7/nfet.sym} 1100 40 0 0 {name=N11 model=nmos_rvt l=20n nfin=1 note="one fin, keeper on only while strobe_in is high"}
C {asap7/nfet.sym} 1100 120 0 0 {name=N12 model=nmos_rvt l=20n nfin=1 note="one fin keeper, pairs with N9"}
C {asap7/pfet.sym} 580 580 0 0 {name=N13 model=pmos_rvt l=20n nfin=1 note="one fin, restores the delayed enable"}
C {asap7/nfet.sym} 580 700 0 0 {name=N14 model=nmos_rvt l=20n nfin=1 note="one fin, restores the delayed enable"}
C {asap7/pfet.sym} 820 480 0 0 {name=N15 model=pmos_rvt l=20n nfin=2 note="two fins in series, static during a read"}
C {asap7/pfet.sym} 820 560 0 0 {name=N16 model=pmos_rvt l=20n nfin=2 note="two fins in series, static during a read"}
C {asap7/nfet.sym} 1020 720 0 0 {name=N17 model=nmos_rvt l=20n nfin=1 note="one fin"}
C {asap7/nfet.sym} 820 720 0 0 {name=N18 model=nmos_rvt l=20n nfin=1 note="one fin"}
C {asap7/pfet.sym} 1260 480 0 0 {name=N19 model=pmos_rvt l=20n nfin=4 note="four fins in series, drive the NAND, the deserializer and the receiver's idle switch"}
C {asap7/pfet.sym} 1260 560 0 0 {name=N20 model=pmos_rvt l=20n nfin=4 note="four fins in series, hold_b at the output side"}
C {asap7/nfet.sym} 1460 720 0 0 {name=N21 model=nmos_rvt l=20n nfin=2 note="two fins"}
C {asap7/nfet.sym} 1260 720 0 0 {name=N22 model=nmos_rvt l=20n nfin=2 note="two fins"}
C {asap7/pfet.sym} 1460 -60 0 0 {name=N23 model=pmos_rvt l=20n nfin=3 note="NAND pull-up, same strength as its series pull-down so both edges match"}
C {asap7/pfet.sym} 1760 -60 0 0 {name=N24 model=pmos_rvt l=20n nfin=3 note="static during a read"}
C {asap7/nfet.sym} 1460 60 0 0 {name=N25 model=nmos_rvt l=20n nfin=6 note="series pair at twice the fins of N23, strobe_in at the output side"}
C {asap7/nfet.sym} 1460 140 0 0 {name=N26 model=nmos_rvt l=20n nfin=6 note="static during a read"}
C {asap7/pfet.sym} 1960 -60 0 0 {name=N27 model=pmos_rvt l=20n nfin=4 m=2 note="output, same fan-out and P to N ratio as the NAND so the stage asymmetries cancel"}
C {asap7/nfet.sym} 1960 60 0 0 {name=N28 model=nmos_rvt l=20n nfin=4 m=2 note="output, same fan-out and P to N ratio as the NAND so the stage asymmetries cancel"}
C {asap7/wire_cap.sym} 320 60 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} 100 60 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} 340 700 0 0 {name=C3 factor=1}
C {asap7/wire_cap.sym} 100 700 0 0 {name=C4 factor=1}
C {asap7/wire_cap.sym} 640 60 0 0 {name=C5 factor=1}
C {asap7/wire_cap.sym} 860 60 0 0 {name=C6 factor=1}
C {asap7/wire_cap.sym} 1280 -20 0 0 {name=C7 factor=1}
C {asap7/wire_cap.sym} 1240 140 0 0 {name=C8 factor=1}
C {asap7/wire_cap.sym} 700 700 0 0 {name=C9 factor=1}
C {asap7/wire_cap.sym} 420 540 0 0 {name=C10 factor=1}
C {asap7/wire_cap.sym} 1120 700 0 0 {name=C11 factor=1}
C {asap7/wire_cap.sym} 980 580 0 0 {name=C12 factor=1}
C {asap7/wire_cap.sym} 1420 580 0 0 {name=C13 factor=1}
C {asap7/wire_cap.sym} 1580 700 0 0 {name=C14 factor=1}
C {asap7/wire_cap.sym} 1840 60 0 0 {name=C15 factor=1}
C {asap7/wire_cap.sym} 1600 160 0 0 {name=C16 factor=1}
C {asap7/wire_cap.sym} 2080 60 0 0 {name=C17 factor=1}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 240 60 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 410 0 0 0 {name=l3 lab=enable}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 480 20 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l6 lab=strobe_in}
C {devices/lab_pin.sym} 480 180 0 0 {name=l7 lab=strobe_b}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 780 60 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l10 lab=vdd}
C {devices/lab_wire.sym} 950 0 0 0 {name=l11 lab=hold_b}
C {devices/lab_pin.sym} 1140 -120 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1140 -40 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1140 40 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1060 -40 0 0 {name=l17 lab=strobe_b}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l18 lab=strobe_in}
C {devices/lab_wire.sym} 860 -200 0 0 {name=l19 lab=hold}
C {devices/lab_wire.sym} 1190 -80 0 0 {name=l20 lab=keep_p}
C {devices/lab_wire.sym} 1190 80 0 0 {name=l21 lab=keep_n}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1800 -60 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1500 140 0 1 {name=l25 lab=vss}
C {devices/lab_wire.sym} 1590 100 0 0 {name=l26 lab=nand_stack}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l27 lab=strobe_in}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l28 lab=strobe_in}
C {devices/lab_pin.sym} 1700 -60 0 0 {name=l29 lab=gate_open}
C {devices/lab_pin.sym} 1400 140 0 0 {name=l30 lab=gate_open}
C {devices/lab_wire.sym} 1900 0 0 0 {name=l31 lab=strobe_nand}
C {devices/lab_pin.sym} 2000 -60 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 80 240 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 240 580 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 240 700 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 220 520 0 0 {name=l37 lab=vdd}
C {devices/lab_wire.sym} 330 640 0 0 {name=l38 lab=strobe_b}
C {devices/lab_pin.sym} 420 590 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 580 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 620 700 0 1 {name=l41 lab=vss}
C {devices/lab_wire.sym} 770 640 0 0 {name=l42 lab=late}
C {devices/lab_pin.sym} 860 480 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 860 560 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 860 720 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l46 lab=vss}
C {devices/lab_wire.sym} 970 520 0 0 {name=l47 lab=closed_stack}
C {devices/lab_pin.sym} 980 630 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 760 480 0 0 {name=l49 lab=enable}
C {devices/lab_pin.sym} 980 720 0 0 {name=l50 lab=enable}
C {devices/lab_wire.sym} 1170 640 0 0 {name=l51 lab=closed}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1300 560 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l55 lab=vss}
C {devices/lab_wire.sym} 1410 520 0 0 {name=l56 lab=open_stack}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l58 lab=hold_b}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l59 lab=hold_b}
C {devices/lab_pin.sym} 560 400 0 0 {name=l60 lab=vdd}
