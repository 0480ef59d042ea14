v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Word clock delay} -200 -330 0 0 0.4 0.4 {}
T {delay chain, odd count} -40 -200 0 0 0.2 0.2 {}
T {output driver} 1940 -200 0 0 0.2 0.2 {}
T {wire estimate on every local net} -200 180 0 0 0.2 0.2 {}
N -200 -130 2000 -130 {lab=vdd}
N -200 150 2080 150 {lab=vss}
N 20 -90 20 -130 {lab=vdd}
N 20 90 20 150 {lab=vss}
N -20 -60 -40 -60 {lab=in}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=delayed1}
N 20 0 20 30 {lab=delayed1}
N 20 0 100 0 {lab=delayed1}
N 100 0 140 0 {lab=delayed1}
N 200 -90 200 -130 {lab=vdd}
N 200 90 200 150 {lab=vss}
N 160 -60 140 -60 {lab=delayed1}
N 140 -60 140 0 {lab=delayed1}
N 140 0 140 60 {lab=delayed1}
N 140 60 160 60 {lab=delayed1}
N 200 -30 200 0 {lab=delayed2}
N 200 0 200 30 {lab=delayed2}
N 200 0 280 0 {lab=delayed2}
N 280 0 320 0 {lab=delayed2}
N 380 -90 380 -130 {lab=vdd}
N 380 90 380 150 {lab=vss}
N 340 -60 320 -60 {lab=delayed2}
N 320 -60 320 0 {lab=delayed2}
N 320 0 320 60 {lab=delayed2}
N 320 60 340 60 {lab=delayed2}
N 380 -30 380 0 {lab=delayed3}
N 380 0 380 30 {lab=delayed3}
N 380 0 460 0 {lab=delayed3}
N 460 0 500 0 {lab=delayed3}
N 560 -90 560 -130 {lab=vdd}
N 560 90 560 150 {lab=vss}
N 520 -60 500 -60 {lab=delayed3}
N 500 -60 500 0 {lab=delayed3}
N 500 0 500 60 {lab=delayed3}
N 500 60 520 60 {lab=delayed3}
N 560 -30 560 0 {lab=delayed4}
N 560 0 560 30 {lab=delayed4}
N 560 0 640 0 {lab=delayed4}
N 640 0 680 0 {lab=delayed4}
N 740 -90 740 -130 {lab=vdd}
N 740 90 740 150 {lab=vss}
N 700 -60 680 -60 {lab=delayed4}
N 680 -60 680 0 {lab=delayed4}
N 680 0 680 60 {lab=delayed4}
N 680 60 700 60 {lab=delayed4}
N 740 -30 740 0 {lab=delayed5}
N 740 0 740 30 {lab=delayed5}
N 740 0 820 0 {lab=delayed5}
N 820 0 860 0 {lab=delayed5}
N 920 -90 920 -130 {lab=vdd}
N 920 90 920 150 {lab=vss}
N 880 -60 860 -60 {lab=delayed5}
N 860 -60 860 0 {lab=delayed5}
N 860 0 860 60 {lab=delayed5}
N 860 60 880 60 {lab=delayed5}
N 920 -30 920 0 {lab=delayed6}
N 920 0 920 30 {lab=delayed6}
N 920 0 1000 0 {lab=delayed6}
N 1000 0 1040 0 {lab=delayed6}
N 1100 -90 1100 -130 {lab=vdd}
N 1100 90 1100 150 {lab=vss}
N 1060 -60 1040 -60 {lab=delayed6}
N 1040 -60 1040 0 {lab=delayed6}
N 1040 0 1040 60 {lab=delayed6}
N 1040 60 1060 60 {lab=delayed6}
N 1100 -30 1100 0 {lab=delayed7}
N 1100 0 1100 30 {lab=delayed7}
N 1100 0 1180 0 {lab=delayed7}
N 1180 0 1220 0 {lab=delayed7}
N 1280 -90 1280 -130 {lab=vdd}
N 1280 90 1280 150 {lab=vss}
N 1240 -60 1220 -60 {lab=delayed7}
N 1220 -60 1220 0 {lab=delayed7}
N 1220 0 1220 60 {lab=delayed7}
N 1220 60 1240 60 {lab=delayed7}
N 1280 -30 1280 0 {lab=delayed8}
N 1280 0 1280 30 {lab=delayed8}
N 1280 0 1360 0 {lab=delayed8}
N 1360 0 1400 0 {lab=delayed8}
N 1460 -90 1460 -130 {lab=vdd}
N 1460 90 1460 150 {lab=vss}
N 1420 -60 1400 -60 {lab=delayed8}
N 1400 -60 1400 0 {lab=delayed8}
N 1400 0 1400 60 {lab=delayed8}
N 1400 60 1420 60 {lab=delayed8}
N 1460 -30 1460 0 {lab=delayed9}
N 1460 0 1460 30 {lab=delayed9}
N 1460 0 1540 0 {lab=delayed9}
N 1540 0 1580 0 {lab=delayed9}
N 1640 -90 1640 -130 {lab=vdd}
N 1640 90 1640 150 {lab=vss}
N 1600 -60 1580 -60 {lab=delayed9}
N 1580 -60 1580 0 {lab=delayed9}
N 1580 0 1580 60 {lab=delayed9}
N 1580 60 1600 60 {lab=delayed9}
N 1640 -30 1640 0 {lab=delayed10}
N 1640 0 1640 30 {lab=delayed10}
N 1640 0 1720 0 {lab=delayed10}
N 1720 0 1760 0 {lab=delayed10}
N 1820 -90 1820 -130 {lab=vdd}
N 1820 90 1820 150 {lab=vss}
N 1780 -60 1760 -60 {lab=delayed10}
N 1760 -60 1760 0 {lab=delayed10}
N 1760 0 1760 60 {lab=delayed10}
N 1760 60 1780 60 {lab=delayed10}
N 1820 -30 1820 0 {lab=delayed11}
N 1820 0 1820 30 {lab=delayed11}
N 1820 0 1900 0 {lab=delayed11}
N 1900 0 1940 0 {lab=delayed11}
N 2000 -90 2000 -130 {lab=vdd}
N 2000 90 2000 150 {lab=vss}
N 1960 -60 1940 -60 {lab=delayed11}
N 1940 -60 1940 0 {lab=delayed11}
N 1940 0 1940 60 {lab=delayed11}
N 1940 60 1960 60 {lab=delayed11}
N 2000 -30 2000 0 {lab=out}
N 2000 0 2000 30 {lab=out}
N 2000 0 2080 0 {lab=out}
N 2080 0 2140 0 {lab=out}
N -200 0 -100 0 {lab=in}
N -100 0 -40 0 {lab=in}
N -100 0 -100 90 {lab=in}
N 2080 0 2080 90 {lab=out}
N 100 0 100 90 {lab=delayed1}
N 280 0 280 90 {lab=delayed2}
N 460 0 460 90 {lab=delayed3}
N 640 0 640 90 {lab=delayed4}
N 820 0 820 90 {lab=delayed5}
N 1000 0 1000 90 {lab=delayed6}
N 1180 0 1180 90 {lab=delayed7}
N 1360 0 1360 90 {lab=delayed8}
N 1540 0 1540 90 {lab=delayed9}
N 1720 0 1720 90 {lab=delayed10}
N 1900 0 1900 90 {lab=delayed11}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 2140 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -130 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 150 0 1 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 0 60 0 0 {name=N1n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 180 -60 0 0 {name=N3p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 180 60 0 0 {name=N3n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 360 -60 0 0 {name=N5p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 360 60 0 0 {name=N5n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 540 -60 0 0 {name=N7p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 540 60 0 0 {name=N7n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 720 -60 0 0 {name=N9p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 720 60 0 0 {name=N9n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 900 -60 0 0 {name=N11p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 900 60 0 0 {name=N11n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 1080 -60 0 0 {name=N13p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 1080 60 0 0 {name=N13n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 1260 -60 0 0 {name=N15p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 1260 60 0 0 {name=N15n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 1440 -60 0 0 {name=N17p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 1440 60 0 0 {name=N17n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 1620 -60 0 0 {name=N19p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 1620 60 0 0 {name=N19n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 1800 -60 0 0 {name=N21p model=pmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/nfet.sym} 1800 60 0 0 {name=N21n model=nmos_rvt l=20n nfin=1 note="one fin: eleven stages put word_clock about 40 ps after the word at tt"}
C {asap7/pfet.sym} 1980 -60 0 0 {name=N23p model=pmos_rvt l=20n nfin=4 note="4 fins drive the logic's clock input"}
C {asap7/nfet.sym} 1980 60 0 0 {name=N23n model=nmos_rvt l=20n nfin=4 note="4 fins drive the logic's clock input"}
C {asap7/wire_cap.sym} -100 120 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} 2080 120 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} 100 120 0 0 {name=C3 factor=1}
C {asap7/wire_cap.sym} 280 120 0 0 {name=C4 factor=1}
C {asap7/wire_cap.sym} 460 120 0 0 {name=C5 factor=1}
C {asap7/wire_cap.sym} 640 120 0 0 {name=C6 factor=1}
C {asap7/wire_cap.sym} 820 120 0 0 {name=C7 factor=1}
C {asap7/wire_cap.sym} 1000 120 0 0 {name=C8 factor=1}
C {asap7/wire_cap.sym} 1180 120 0 0 {name=C9 factor=1}
C {asap7/wire_cap.sym} 1360 120 0 0 {name=C10 factor=1}
C {asap7/wire_cap.sym} 1540 120 0 0 {name=C11 factor=1}
C {asap7/wire_cap.sym} 1720 120 0 0 {name=C12 factor=1}
C {asap7/wire_cap.sym} 1900 120 0 0 {name=C13 factor=1}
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
C {devices/lab_pin.sym} 1280 60 0 1 {name=l23 lab=vss}
C {devices/lab_wire.sym} 1355 0 0 0 {name=l24 lab=delayed8}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l26 lab=vss}
C {devices/lab_wire.sym} 1535 0 0 0 {name=l27 lab=delayed9}
C {devices/lab_pin.sym} 1640 -60 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l29 lab=vss}
C {devices/lab_wire.sym} 1715 0 0 0 {name=l30 lab=delayed10}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l32 lab=vss}
C {devices/lab_wire.sym} 1895 0 0 0 {name=l33 lab=delayed11}
C {devices/lab_pin.sym} 2000 -60 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l35 lab=vss}
