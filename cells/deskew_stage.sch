v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a_in}
C {devices/ipin.sym} -400 640 0 0 {name=p2 lab=b_in}
C {devices/ipin.sym} -400 -230 0 0 {name=p3 lab=entry_a}
C {devices/ipin.sym} -400 410 0 0 {name=p4 lab=entry_b}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=select}
C {devices/ipin.sym} -400 180 0 0 {name=p6 lab=select_b}
C {devices/opin.sym} 960 0 0 0 {name=p7 lab=a}
C {devices/opin.sym} 960 640 0 0 {name=p8 lab=b}
C {devices/iopin.sym} -400 -260 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 900 0 1 {name=p10 lab=vss}
C {asap7/pfet.sym} -20 -180 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 m=7 note="chain enable at the rail, so the inner node of an idle stage stays at the rail"}
C {asap7/pfet.sym} -20 -60 0 0 {name=N2 model=pmos_rvt l=20n nfin=1 m=7 note="chain input at the output, seven 1-fin instances against the strobe stage's eight make the deskew step 1.10 strobe steps, a vernier for the centring frames"}
C {asap7/nfet.sym} -20 180 0 0 {name=N3 model=nmos_rvt l=20n nfin=1 m=7 note="chain enable at the rail, same as N1"}
C {asap7/nfet.sym} -20 60 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 m=7 note="chain input at the output, same as N2"}
C {asap7/pfet.sym} -20 460 0 0 {name=N5 model=pmos_rvt l=20n nfin=1 m=7 note="chain enable, same as chain A"}
C {asap7/pfet.sym} -20 580 0 0 {name=N6 model=pmos_rvt l=20n nfin=1 m=7 note="chain input, same as chain A"}
C {asap7/nfet.sym} -20 820 0 0 {name=N7 model=nmos_rvt l=20n nfin=1 m=7 note="chain enable, same as chain A"}
C {asap7/nfet.sym} -20 700 0 0 {name=N8 model=nmos_rvt l=20n nfin=1 m=7 note="chain input, same as chain A"}
C {asap7/pfet.sym} 400 -180 0 0 {name=N9 model=pmos_rvt l=20n nfin=1 m=16 note="entry input at the rail, sixteen 1-fin instances because each carry compares two entry tri-states, which set most of its spread"}
C {asap7/pfet.sym} 400 -60 0 0 {name=N10 model=pmos_rvt l=20n nfin=1 m=16 note="entry enable at the output, so an unselected stage's output never sees the toggling entry nets. At sixteen instances its drain load lengthens the coarse step by about 8 %"}
C {asap7/nfet.sym} 400 180 0 0 {name=N11 model=nmos_rvt l=20n nfin=1 m=16 note="entry input at the rail, same as N9"}
C {asap7/nfet.sym} 400 60 0 0 {name=N12 model=nmos_rvt l=20n nfin=1 m=16 note="entry enable at the output, same as N10"}
C {asap7/pfet.sym} 400 460 0 0 {name=N13 model=pmos_rvt l=20n nfin=1 m=16 note="entry input, same as entry A"}
C {asap7/pfet.sym} 400 580 0 0 {name=N14 model=pmos_rvt l=20n nfin=1 m=16 note="entry enable, same as entry A"}
C {asap7/nfet.sym} 400 820 0 0 {name=N15 model=nmos_rvt l=20n nfin=1 m=16 note="entry input, same as entry A"}
C {asap7/nfet.sym} 400 700 0 0 {name=N16 model=nmos_rvt l=20n nfin=1 m=16 note="entry enable, same as entry A"}
C {asap7/pfet.sym} 700 -60 0 0 {name=N17 model=pmos_rvt l=20n nfin=1 m=4 note="cross-coupling, the strobe stage's own, so both lines' chains are held alike"}
C {asap7/nfet.sym} 700 60 0 0 {name=N18 model=nmos_rvt l=20n nfin=1 m=4 note="cross-coupling, the strobe stage's own, so both lines' chains are held alike"}
C {asap7/pfet.sym} 700 580 0 0 {name=N19 model=pmos_rvt l=20n nfin=1 m=4 note="cross-coupling, same as N17"}
C {asap7/nfet.sym} 700 700 0 0 {name=N20 model=nmos_rvt l=20n nfin=1 m=4 note="cross-coupling, same as N17"}
C {asap7/wire_cap.sym} 860 60 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 860 700 0 0 {name=C2 factor=wire_delay}
C {asap7/wire_cap.sym} 120 -90 0 0 {name=C3 factor=wire_delay}
C {asap7/wire_cap.sym} 120 150 0 0 {name=C4 factor=wire_delay}
C {asap7/wire_cap.sym} 120 550 0 0 {name=C5 factor=wire_delay}
C {asap7/wire_cap.sym} 120 790 0 0 {name=C6 factor=wire_delay}
C {asap7/wire_cap.sym} 540 -90 0 0 {name=C7 factor=wire_delay}
C {asap7/wire_cap.sym} 540 150 0 0 {name=C8 factor=wire_delay}
C {asap7/wire_cap.sym} 540 550 0 0 {name=C9 factor=wire_delay}
C {asap7/wire_cap.sym} 540 790 0 0 {name=C10 factor=wire_delay}
C {devices/lab_pin.sym} -360 260 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 360 -60 0 0 {name=l2 lab=select_b}
C {devices/lab_pin.sym} 360 60 0 0 {name=l3 lab=select}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l4 lab=b}
C {devices/lab_pin.sym} 660 60 0 0 {name=l5 lab=b}
C {devices/lab_wire.sym} 200 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 180 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 440 180 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 440 60 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 60 0 1 {name=l16 lab=vss}
C {devices/lab_wire.sym} 100 -120 0 0 {name=l17 lab=chain_a_p}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l18 lab=vss}
C {devices/lab_wire.sym} 520 -120 0 0 {name=l19 lab=entry_a_p}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l20 lab=vss}
C {devices/lab_wire.sym} 100 120 0 0 {name=l21 lab=chain_a_n}
C {devices/lab_wire.sym} 520 120 0 0 {name=l22 lab=entry_a_n}
C {devices/lab_pin.sym} -360 380 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 360 580 0 0 {name=l24 lab=select_b}
C {devices/lab_pin.sym} 360 700 0 0 {name=l25 lab=select}
C {devices/lab_pin.sym} 660 580 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 660 700 0 0 {name=l27 lab=a}
C {devices/lab_wire.sym} 200 640 0 0 {name=l28 lab=b}
C {devices/lab_pin.sym} 20 460 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 20 580 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 440 460 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 440 580 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 740 580 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 820 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 440 820 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 440 700 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 740 700 0 1 {name=l38 lab=vss}
C {devices/lab_wire.sym} 100 520 0 0 {name=l39 lab=chain_b_p}
C {devices/lab_pin.sym} 120 590 0 1 {name=l40 lab=vss}
C {devices/lab_wire.sym} 520 520 0 0 {name=l41 lab=entry_b_p}
C {devices/lab_pin.sym} 540 590 0 1 {name=l42 lab=vss}
C {devices/lab_wire.sym} 100 760 0 0 {name=l43 lab=chain_b_n}
C {devices/lab_wire.sym} 520 760 0 0 {name=l44 lab=entry_b_n}
C {devices/lab_pin.sym} -60 460 0 0 {name=l45 lab=select}
C {devices/lab_pin.sym} -60 820 0 0 {name=l46 lab=select_b}
N -400 -260 0 -260 {lab=vdd}
N 0 -260 420 -260 {lab=vdd}
N 420 -260 720 -260 {lab=vdd}
N -360 260 0 260 {lab=vss}
N 0 260 120 260 {lab=vss}
N 120 260 420 260 {lab=vss}
N 420 260 540 260 {lab=vss}
N 540 260 720 260 {lab=vss}
N 720 260 860 260 {lab=vss}
N 0 -260 0 -210 {lab=vdd}
N 0 -150 0 -120 {lab=chain_a_p}
N 0 -120 0 -90 {lab=chain_a_p}
N 0 -30 0 0 {lab=a}
N 0 0 0 30 {lab=a}
N 0 90 0 120 {lab=chain_a_n}
N 0 120 0 150 {lab=chain_a_n}
N 0 210 0 260 {lab=vss}
N -400 0 -80 0 {lab=a_in}
N -80 -60 -80 0 {lab=a_in}
N -80 0 -80 60 {lab=a_in}
N -80 -60 -40 -60 {lab=a_in}
N -80 60 -40 60 {lab=a_in}
N 420 -260 420 -210 {lab=vdd}
N 420 -150 420 -120 {lab=entry_a_p}
N 420 -120 420 -90 {lab=entry_a_p}
N 420 -30 420 0 {lab=a}
N 420 0 420 30 {lab=a}
N 420 90 420 120 {lab=entry_a_n}
N 420 120 420 150 {lab=entry_a_n}
N 420 210 420 260 {lab=vss}
N -400 -230 260 -230 {lab=entry_a}
N 260 -230 260 -180 {lab=entry_a}
N 260 -180 380 -180 {lab=entry_a}
N 260 -180 260 180 {lab=entry_a}
N 260 180 380 180 {lab=entry_a}
N 380 -60 360 -60 {lab=select_b}
N 380 60 360 60 {lab=select}
N 720 -260 720 -90 {lab=vdd}
N 720 -30 720 0 {lab=a}
N 720 0 720 30 {lab=a}
N 720 90 720 260 {lab=vss}
N 680 -60 660 -60 {lab=b}
N 680 60 660 60 {lab=b}
N 0 0 200 0 {lab=a}
N 200 0 420 0 {lab=a}
N 420 0 720 0 {lab=a}
N 720 0 860 0 {lab=a}
N 860 0 960 0 {lab=a}
N 0 -180 20 -180 {lab=vdd}
N 0 -60 20 -60 {lab=vdd}
N 420 -180 440 -180 {lab=vdd}
N 420 -60 440 -60 {lab=vdd}
N 720 -60 740 -60 {lab=vdd}
N 0 180 20 180 {lab=vss}
N 0 60 20 60 {lab=vss}
N 420 180 440 180 {lab=vss}
N 420 60 440 60 {lab=vss}
N 720 60 740 60 {lab=vss}
N 860 0 860 30 {lab=a}
N 860 90 860 260 {lab=vss}
N 0 -120 100 -120 {lab=chain_a_p}
N 100 -120 120 -120 {lab=chain_a_p}
N 120 -60 120 -50 {lab=vss}
N 420 -120 520 -120 {lab=entry_a_p}
N 520 -120 540 -120 {lab=entry_a_p}
N 540 -60 540 -50 {lab=vss}
N 0 120 100 120 {lab=chain_a_n}
N 100 120 120 120 {lab=chain_a_n}
N 120 180 120 260 {lab=vss}
N 420 120 520 120 {lab=entry_a_n}
N 520 120 540 120 {lab=entry_a_n}
N 540 180 540 260 {lab=vss}
N -400 -180 -40 -180 {lab=select}
N -400 180 -40 180 {lab=select_b}
N -360 380 0 380 {lab=vdd}
N 0 380 420 380 {lab=vdd}
N 420 380 720 380 {lab=vdd}
N -400 900 0 900 {lab=vss}
N 0 900 120 900 {lab=vss}
N 120 900 420 900 {lab=vss}
N 420 900 540 900 {lab=vss}
N 540 900 720 900 {lab=vss}
N 720 900 860 900 {lab=vss}
N 0 380 0 430 {lab=vdd}
N 0 490 0 520 {lab=chain_b_p}
N 0 520 0 550 {lab=chain_b_p}
N 0 610 0 640 {lab=b}
N 0 640 0 670 {lab=b}
N 0 730 0 760 {lab=chain_b_n}
N 0 760 0 790 {lab=chain_b_n}
N 0 850 0 900 {lab=vss}
N -400 640 -80 640 {lab=b_in}
N -80 580 -80 640 {lab=b_in}
N -80 640 -80 700 {lab=b_in}
N -80 580 -40 580 {lab=b_in}
N -80 700 -40 700 {lab=b_in}
N 420 380 420 430 {lab=vdd}
N 420 490 420 520 {lab=entry_b_p}
N 420 520 420 550 {lab=entry_b_p}
N 420 610 420 640 {lab=b}
N 420 640 420 670 {lab=b}
N 420 730 420 760 {lab=entry_b_n}
N 420 760 420 790 {lab=entry_b_n}
N 420 850 420 900 {lab=vss}
N -400 410 260 410 {lab=entry_b}
N 260 410 260 460 {lab=entry_b}
N 260 460 380 460 {lab=entry_b}
N 260 460 260 820 {lab=entry_b}
N 260 820 380 820 {lab=entry_b}
N 380 580 360 580 {lab=select_b}
N 380 700 360 700 {lab=select}
N 720 380 720 550 {lab=vdd}
N 720 610 720 640 {lab=b}
N 720 640 720 670 {lab=b}
N 720 730 720 900 {lab=vss}
N 680 580 660 580 {lab=a}
N 680 700 660 700 {lab=a}
N 0 640 200 640 {lab=b}
N 200 640 420 640 {lab=b}
N 420 640 720 640 {lab=b}
N 720 640 860 640 {lab=b}
N 860 640 960 640 {lab=b}
N 0 460 20 460 {lab=vdd}
N 0 580 20 580 {lab=vdd}
N 420 460 440 460 {lab=vdd}
N 420 580 440 580 {lab=vdd}
N 720 580 740 580 {lab=vdd}
N 0 820 20 820 {lab=vss}
N 0 700 20 700 {lab=vss}
N 420 820 440 820 {lab=vss}
N 420 700 440 700 {lab=vss}
N 720 700 740 700 {lab=vss}
N 860 640 860 670 {lab=b}
N 860 730 860 900 {lab=vss}
N 0 520 100 520 {lab=chain_b_p}
N 100 520 120 520 {lab=chain_b_p}
N 120 580 120 590 {lab=vss}
N 420 520 520 520 {lab=entry_b_p}
N 520 520 540 520 {lab=entry_b_p}
N 540 580 540 590 {lab=vss}
N 0 760 100 760 {lab=chain_b_n}
N 100 760 120 760 {lab=chain_b_n}
N 120 820 120 900 {lab=vss}
N 420 760 520 760 {lab=entry_b_n}
N 520 760 540 760 {lab=entry_b_n}
N 540 820 540 900 {lab=vss}
N -40 460 -60 460 {lab=select}
N -40 820 -60 820 {lab=select_b}
