v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clear pulse generator} -200 -330 0 0 0.4 0.4 {}
T {delay chain, odd count} -40 -200 0 0 0.2 0.2 {}
T {rising edge detect} 1220 -200 0 0 0.2 0.2 {}
T {wire estimate on every local net} -200 250 0 0 0.2 0.2 {}
N -200 -130 1760 -130 {lab=vdd}
N -200 220 1840 220 {lab=vss}
N -200 0 -100 0 {lab=gate_open}
N -100 0 -40 0 {lab=gate_open}
N 20 -90 20 -130 {lab=vdd}
N 20 90 20 220 {lab=vss}
N -20 -60 -40 -60 {lab=gate_open}
N -40 -60 -40 0 {lab=gate_open}
N -40 0 -40 60 {lab=gate_open}
N -40 60 -20 60 {lab=gate_open}
N 20 -30 20 0 {lab=delayed1}
N 20 0 20 30 {lab=delayed1}
N 20 0 100 0 {lab=delayed1}
N 100 0 140 0 {lab=delayed1}
N 200 -90 200 -130 {lab=vdd}
N 200 90 200 220 {lab=vss}
N 160 -60 140 -60 {lab=delayed1}
N 140 -60 140 0 {lab=delayed1}
N 140 0 140 60 {lab=delayed1}
N 140 60 160 60 {lab=delayed1}
N 200 -30 200 0 {lab=delayed2}
N 200 0 200 30 {lab=delayed2}
N 200 0 280 0 {lab=delayed2}
N 280 0 320 0 {lab=delayed2}
N 380 -90 380 -130 {lab=vdd}
N 380 90 380 220 {lab=vss}
N 340 -60 320 -60 {lab=delayed2}
N 320 -60 320 0 {lab=delayed2}
N 320 0 320 60 {lab=delayed2}
N 320 60 340 60 {lab=delayed2}
N 380 -30 380 0 {lab=delayed3}
N 380 0 380 30 {lab=delayed3}
N 380 0 460 0 {lab=delayed3}
N 460 0 500 0 {lab=delayed3}
N 560 -90 560 -130 {lab=vdd}
N 560 90 560 220 {lab=vss}
N 520 -60 500 -60 {lab=delayed3}
N 500 -60 500 0 {lab=delayed3}
N 500 0 500 60 {lab=delayed3}
N 500 60 520 60 {lab=delayed3}
N 560 -30 560 0 {lab=delayed4}
N 560 0 560 30 {lab=delayed4}
N 560 0 640 0 {lab=delayed4}
N 640 0 680 0 {lab=delayed4}
N 740 -90 740 -130 {lab=vdd}
N 740 90 740 220 {lab=vss}
N 700 -60 680 -60 {lab=delayed4}
N 680 -60 680 0 {lab=delayed4}
N 680 0 680 60 {lab=delayed4}
N 680 60 700 60 {lab=delayed4}
N 740 -30 740 0 {lab=delayed5}
N 740 0 740 30 {lab=delayed5}
N 740 0 820 0 {lab=delayed5}
N 820 0 860 0 {lab=delayed5}
N 920 -90 920 -130 {lab=vdd}
N 920 90 920 220 {lab=vss}
N 880 -60 860 -60 {lab=delayed5}
N 860 -60 860 0 {lab=delayed5}
N 860 0 860 60 {lab=delayed5}
N 860 60 880 60 {lab=delayed5}
N 920 -30 920 0 {lab=delayed6}
N 920 0 920 30 {lab=delayed6}
N 920 0 1000 0 {lab=delayed6}
N 1000 0 1040 0 {lab=delayed6}
N 1100 -90 1100 -130 {lab=vdd}
N 1100 90 1100 220 {lab=vss}
N 1060 -60 1040 -60 {lab=delayed6}
N 1040 -60 1040 0 {lab=delayed6}
N 1040 0 1040 60 {lab=delayed6}
N 1040 60 1060 60 {lab=delayed6}
N 1100 -30 1100 0 {lab=delayed7}
N 1100 0 1100 30 {lab=delayed7}
N 1100 0 1180 0 {lab=delayed7}
N 1180 0 1220 0 {lab=delayed7}
N 1280 -90 1280 -130 {lab=vdd}
N 1500 -90 1500 -130 {lab=vdd}
N 1500 190 1500 220 {lab=vss}
N 1220 0 1220 -60 {lab=delayed7}
N 1220 -60 1240 -60 {lab=delayed7}
N 1220 0 1220 160 {lab=delayed7}
N 1220 160 1460 160 {lab=delayed7}
N 1280 -30 1280 0 {lab=clear_b}
N 1280 0 1500 0 {lab=clear_b}
N 1500 -30 1500 0 {lab=clear_b}
N 1500 0 1500 30 {lab=clear_b}
N 1500 0 1660 0 {lab=clear_b}
N 1660 0 1700 0 {lab=clear_b}
N 1500 90 1500 110 {lab=stack}
N 1500 110 1500 130 {lab=stack}
N 1500 110 1600 110 {lab=stack}
N 1760 -90 1760 -130 {lab=vdd}
N 1760 90 1760 220 {lab=vss}
N 1720 -60 1700 -60 {lab=clear_b}
N 1700 -60 1700 0 {lab=clear_b}
N 1700 0 1700 60 {lab=clear_b}
N 1700 60 1720 60 {lab=clear_b}
N 1760 -30 1760 0 {lab=clear}
N 1760 0 1760 30 {lab=clear}
N 1760 0 1840 0 {lab=clear}
N 1840 0 1920 0 {lab=clear}
N -100 0 -100 160 {lab=gate_open}
N 1840 0 1840 160 {lab=clear}
N 100 0 100 160 {lab=delayed1}
N 280 0 280 160 {lab=delayed2}
N 460 0 460 160 {lab=delayed3}
N 640 0 640 160 {lab=delayed4}
N 820 0 820 160 {lab=delayed5}
N 1000 0 1000 160 {lab=delayed6}
N 1180 0 1180 160 {lab=delayed7}
N 1660 0 1660 160 {lab=clear_b}
N 1600 110 1600 160 {lab=stack}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=gate_open}
C {devices/opin.sym} 1920 0 0 0 {name=p2 lab=clear}
C {devices/iopin.sym} -200 -130 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 220 0 1 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/nfet.sym} 0 60 0 0 {name=N1n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/pfet.sym} 180 -60 0 0 {name=N3p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/nfet.sym} 180 60 0 0 {name=N3n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/pfet.sym} 360 -60 0 0 {name=N5p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/nfet.sym} 360 60 0 0 {name=N5n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/pfet.sym} 540 -60 0 0 {name=N7p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/nfet.sym} 540 60 0 0 {name=N7n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/pfet.sym} 720 -60 0 0 {name=N9p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/nfet.sym} 720 60 0 0 {name=N9n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/pfet.sym} 900 -60 0 0 {name=N11p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/nfet.sym} 900 60 0 0 {name=N11n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/pfet.sym} 1080 -60 0 0 {name=N13p model=pmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/nfet.sym} 1080 60 0 0 {name=N13n model=nmos_rvt l=20n nfin=1 note="one fin: the chain sets the clear pulse width"}
C {asap7/pfet.sym} 1480 -60 0 0 {name=N15pa model=pmos_rvt l=20n nfin=2 note="2 fins"}
C {asap7/pfet.sym} 1260 -60 0 0 {name=N15pb model=pmos_rvt l=20n nfin=2 note="2 fins"}
C {asap7/nfet.sym} 1480 60 0 0 {name=N15na model=nmos_rvt l=20n nfin=2 note="2 fins, series pair"}
C {asap7/nfet.sym} 1480 160 0 0 {name=N15nb model=nmos_rvt l=20n nfin=2 note="2 fins, series pair"}
C {asap7/pfet.sym} 1740 -60 0 0 {name=N19p model=pmos_rvt l=20n nfin=2 note="2 fins drive four reset inputs"}
C {asap7/nfet.sym} 1740 60 0 0 {name=N19n model=nmos_rvt l=20n nfin=2 note="2 fins drive four reset inputs"}
C {asap7/wire_cap.sym} -100 190 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} 1840 190 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} 100 190 0 0 {name=C3 factor=1}
C {asap7/wire_cap.sym} 280 190 0 0 {name=C4 factor=1}
C {asap7/wire_cap.sym} 460 190 0 0 {name=C5 factor=1}
C {asap7/wire_cap.sym} 640 190 0 0 {name=C6 factor=1}
C {asap7/wire_cap.sym} 820 190 0 0 {name=C7 factor=1}
C {asap7/wire_cap.sym} 1000 190 0 0 {name=C8 factor=1}
C {asap7/wire_cap.sym} 1180 190 0 0 {name=C9 factor=1}
C {asap7/wire_cap.sym} 1660 190 0 0 {name=C10 factor=1}
C {asap7/wire_cap.sym} 1600 190 0 0 {name=C11 factor=1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 95 0 0 0 {name=l3 lab=delayed1}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 200 60 0 1 {name=l5 lab=vss}
C {devices/lab_wire.sym} 275 0 0 0 {name=l6 lab=delayed2}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 60 0 1 {name=l8 lab=vss}
C {devices/lab_wire.sym} 455 0 0 0 {name=l9 lab=delayed3}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 560 60 0 1 {name=l11 lab=vss}
C {devices/lab_wire.sym} 635 0 0 0 {name=l12 lab=delayed4}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 740 60 0 1 {name=l14 lab=vss}
C {devices/lab_wire.sym} 815 0 0 0 {name=l15 lab=delayed5}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 920 60 0 1 {name=l17 lab=vss}
C {devices/lab_wire.sym} 995 0 0 0 {name=l18 lab=delayed6}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l20 lab=vss}
C {devices/lab_wire.sym} 1175 0 0 0 {name=l21 lab=delayed7}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1500 160 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l26 lab=gate_open}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l27 lab=gate_open}
C {devices/lab_wire.sym} 1575 0 0 0 {name=l28 lab=clear_b}
C {devices/lab_wire.sym} 1575 110 0 0 {name=l29 lab=stack}
C {devices/lab_pin.sym} 1760 -60 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1760 60 0 1 {name=l31 lab=vss}
