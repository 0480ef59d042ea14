v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobe driver} -200 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 440 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} 1000 0 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} 1000 440 0 0 {name=p4 lab=strobe_b}
C {devices/iopin.sym} -200 -160 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 600 0 1 {name=p6 lab=vss}
T {strobe from in, four inverters} -60 -220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -60 0 0 {name=Nt1p model=pmos_rvt l=20n nfin=1 m=3 note="first stage, 3 and 2 one-fin instances keep the input at 5 fins and the mismatch low"}
C {asap7/nfet.sym} 0 60 0 0 {name=Nt1n model=nmos_rvt l=20n nfin=1 m=2 note="first stage, 3 and 2 one-fin instances keep the input at 5 fins and the mismatch low"}
C {asap7/pfet.sym} 260 -60 0 0 {name=Nt2p model=pmos_rvt l=20n nfin=1 m=8 note="taper about 2.7, one-fin instances"}
C {asap7/nfet.sym} 260 60 0 0 {name=Nt2n model=nmos_rvt l=20n nfin=1 m=6 note="taper about 2.7, one-fin instances"}
C {asap7/pfet.sym} 520 -60 0 0 {name=Nt3p model=pmos_rvt l=20n nfin=2 m=10 note="taper about 2.7"}
C {asap7/nfet.sym} 520 60 0 0 {name=Nt3n model=nmos_rvt l=20n nfin=2 m=8 note="taper about 2.7"}
C {asap7/pfet.sym} 780 -60 0 0 {name=Nt4p model=pmos_rvt l=20n nfin=4 m=13 note="output, edges under 20 ps at ss into eight sampler clocks and the spine"}
C {asap7/nfet.sym} 780 60 0 0 {name=Nt4n model=nmos_rvt l=20n nfin=4 m=11 note="output, edges under 20 ps at ss into eight sampler clocks and the spine"}
T {strobe_b from in_b, the same buffer} -60 220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 380 0 0 {name=Nc1p model=pmos_rvt l=20n nfin=1 m=3 note="first stage, 3 and 2 one-fin instances keep the input at 5 fins and the mismatch low"}
C {asap7/nfet.sym} 0 500 0 0 {name=Nc1n model=nmos_rvt l=20n nfin=1 m=2 note="first stage, 3 and 2 one-fin instances keep the input at 5 fins and the mismatch low"}
C {asap7/pfet.sym} 260 380 0 0 {name=Nc2p model=pmos_rvt l=20n nfin=1 m=8 note="taper about 2.7, one-fin instances"}
C {asap7/nfet.sym} 260 500 0 0 {name=Nc2n model=nmos_rvt l=20n nfin=1 m=6 note="taper about 2.7, one-fin instances"}
C {asap7/pfet.sym} 520 380 0 0 {name=Nc3p model=pmos_rvt l=20n nfin=2 m=10 note="taper about 2.7"}
C {asap7/nfet.sym} 520 500 0 0 {name=Nc3n model=nmos_rvt l=20n nfin=2 m=8 note="taper about 2.7"}
C {asap7/pfet.sym} 780 380 0 0 {name=Nc4p model=pmos_rvt l=20n nfin=4 m=13 note="output, edges under 20 ps at ss into eight sampler clocks and the spine"}
C {asap7/nfet.sym} 780 500 0 0 {name=Nc4n model=nmos_rvt l=20n nfin=4 m=11 note="output, edges under 20 ps at ss into eight sampler clocks and the spine"}
T {wire estimate on every local net} 300 620 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} -130 60 0 0 {name=C1 factor=1}
C {asap7/wire_cap.sym} 120 60 0 0 {name=C2 factor=1}
C {asap7/wire_cap.sym} 380 60 0 0 {name=C3 factor=1}
C {asap7/wire_cap.sym} 640 60 0 0 {name=C4 factor=1}
C {asap7/wire_cap.sym} 920 60 0 0 {name=C5 factor=1}
C {asap7/wire_cap.sym} -130 500 0 0 {name=C6 factor=1}
C {asap7/wire_cap.sym} 120 500 0 0 {name=C7 factor=1}
C {asap7/wire_cap.sym} 380 500 0 0 {name=C8 factor=1}
C {asap7/wire_cap.sym} 640 500 0 0 {name=C9 factor=1}
C {asap7/wire_cap.sym} 920 500 0 0 {name=C10 factor=1}
C {devices/lab_pin.sym} -160 160 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 40 60 0 1 {name=l3 lab=vss}
C {devices/lab_wire.sym} 160 0 0 0 {name=l4 lab=t_1}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 60 0 1 {name=l6 lab=vss}
C {devices/lab_wire.sym} 420 0 0 0 {name=l7 lab=t_2}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 560 60 0 1 {name=l9 lab=vss}
C {devices/lab_wire.sym} 680 0 0 0 {name=l10 lab=t_3}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 60 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} -160 280 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 40 380 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 40 500 0 1 {name=l15 lab=vss}
C {devices/lab_wire.sym} 160 440 0 0 {name=l16 lab=c_1}
C {devices/lab_pin.sym} 300 380 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 300 500 0 1 {name=l18 lab=vss}
C {devices/lab_wire.sym} 420 440 0 0 {name=l19 lab=c_2}
C {devices/lab_pin.sym} 560 380 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 560 500 0 1 {name=l21 lab=vss}
C {devices/lab_wire.sym} 680 440 0 0 {name=l22 lab=c_3}
C {devices/lab_pin.sym} 820 380 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 820 500 0 1 {name=l24 lab=vss}
N -200 -160 20 -160 {lab=vdd}
N 20 -160 280 -160 {lab=vdd}
N 280 -160 540 -160 {lab=vdd}
N 540 -160 800 -160 {lab=vdd}
N -160 160 -130 160 {lab=vss}
N -130 160 20 160 {lab=vss}
N 20 160 120 160 {lab=vss}
N 120 160 280 160 {lab=vss}
N 280 160 380 160 {lab=vss}
N 380 160 540 160 {lab=vss}
N 540 160 640 160 {lab=vss}
N 640 160 800 160 {lab=vss}
N 800 160 920 160 {lab=vss}
N -60 0 -60 -60 {lab=in}
N -60 -60 -20 -60 {lab=in}
N -60 0 -60 60 {lab=in}
N -60 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=t_1}
N 20 0 20 30 {lab=t_1}
N 20 -160 20 -90 {lab=vdd}
N 20 90 20 160 {lab=vss}
N 20 -60 40 -60 {lab=vdd}
N 20 60 40 60 {lab=vss}
N 20 0 120 0 {lab=t_1}
N 120 0 160 0 {lab=t_1}
N 160 0 200 0 {lab=t_1}
N 200 0 200 -60 {lab=t_1}
N 200 -60 240 -60 {lab=t_1}
N 200 0 200 60 {lab=t_1}
N 200 60 240 60 {lab=t_1}
N 280 -30 280 0 {lab=t_2}
N 280 0 280 30 {lab=t_2}
N 280 -160 280 -90 {lab=vdd}
N 280 90 280 160 {lab=vss}
N 280 -60 300 -60 {lab=vdd}
N 280 60 300 60 {lab=vss}
N 280 0 380 0 {lab=t_2}
N 380 0 420 0 {lab=t_2}
N 420 0 460 0 {lab=t_2}
N 460 0 460 -60 {lab=t_2}
N 460 -60 500 -60 {lab=t_2}
N 460 0 460 60 {lab=t_2}
N 460 60 500 60 {lab=t_2}
N 540 -30 540 0 {lab=t_3}
N 540 0 540 30 {lab=t_3}
N 540 -160 540 -90 {lab=vdd}
N 540 90 540 160 {lab=vss}
N 540 -60 560 -60 {lab=vdd}
N 540 60 560 60 {lab=vss}
N 540 0 640 0 {lab=t_3}
N 640 0 680 0 {lab=t_3}
N 680 0 720 0 {lab=t_3}
N 720 0 720 -60 {lab=t_3}
N 720 -60 760 -60 {lab=t_3}
N 720 0 720 60 {lab=t_3}
N 720 60 760 60 {lab=t_3}
N 800 -30 800 0 {lab=strobe}
N 800 0 800 30 {lab=strobe}
N 800 -160 800 -90 {lab=vdd}
N 800 90 800 160 {lab=vss}
N 800 -60 820 -60 {lab=vdd}
N 800 60 820 60 {lab=vss}
N 800 0 920 0 {lab=strobe}
N 920 0 1000 0 {lab=strobe}
N -200 0 -130 0 {lab=in}
N -130 0 -60 0 {lab=in}
N -130 0 -130 30 {lab=in}
N -130 90 -130 160 {lab=vss}
N 120 0 120 30 {lab=t_1}
N 120 90 120 160 {lab=vss}
N 380 0 380 30 {lab=t_2}
N 380 90 380 160 {lab=vss}
N 640 0 640 30 {lab=t_3}
N 640 90 640 160 {lab=vss}
N 920 0 920 30 {lab=strobe}
N 920 90 920 160 {lab=vss}
N -160 280 20 280 {lab=vdd}
N 20 280 280 280 {lab=vdd}
N 280 280 540 280 {lab=vdd}
N 540 280 800 280 {lab=vdd}
N -200 600 -130 600 {lab=vss}
N -130 600 20 600 {lab=vss}
N 20 600 120 600 {lab=vss}
N 120 600 280 600 {lab=vss}
N 280 600 380 600 {lab=vss}
N 380 600 540 600 {lab=vss}
N 540 600 640 600 {lab=vss}
N 640 600 800 600 {lab=vss}
N 800 600 920 600 {lab=vss}
N -60 440 -60 380 {lab=in_b}
N -60 380 -20 380 {lab=in_b}
N -60 440 -60 500 {lab=in_b}
N -60 500 -20 500 {lab=in_b}
N 20 410 20 440 {lab=c_1}
N 20 440 20 470 {lab=c_1}
N 20 280 20 350 {lab=vdd}
N 20 530 20 600 {lab=vss}
N 20 380 40 380 {lab=vdd}
N 20 500 40 500 {lab=vss}
N 20 440 120 440 {lab=c_1}
N 120 440 160 440 {lab=c_1}
N 160 440 200 440 {lab=c_1}
N 200 440 200 380 {lab=c_1}
N 200 380 240 380 {lab=c_1}
N 200 440 200 500 {lab=c_1}
N 200 500 240 500 {lab=c_1}
N 280 410 280 440 {lab=c_2}
N 280 440 280 470 {lab=c_2}
N 280 280 280 350 {lab=vdd}
N 280 530 280 600 {lab=vss}
N 280 380 300 380 {lab=vdd}
N 280 500 300 500 {lab=vss}
N 280 440 380 440 {lab=c_2}
N 380 440 420 440 {lab=c_2}
N 420 440 460 440 {lab=c_2}
N 460 440 460 380 {lab=c_2}
N 460 380 500 380 {lab=c_2}
N 460 440 460 500 {lab=c_2}
N 460 500 500 500 {lab=c_2}
N 540 410 540 440 {lab=c_3}
N 540 440 540 470 {lab=c_3}
N 540 280 540 350 {lab=vdd}
N 540 530 540 600 {lab=vss}
N 540 380 560 380 {lab=vdd}
N 540 500 560 500 {lab=vss}
N 540 440 640 440 {lab=c_3}
N 640 440 680 440 {lab=c_3}
N 680 440 720 440 {lab=c_3}
N 720 440 720 380 {lab=c_3}
N 720 380 760 380 {lab=c_3}
N 720 440 720 500 {lab=c_3}
N 720 500 760 500 {lab=c_3}
N 800 410 800 440 {lab=strobe_b}
N 800 440 800 470 {lab=strobe_b}
N 800 280 800 350 {lab=vdd}
N 800 530 800 600 {lab=vss}
N 800 380 820 380 {lab=vdd}
N 800 500 820 500 {lab=vss}
N 800 440 920 440 {lab=strobe_b}
N 920 440 1000 440 {lab=strobe_b}
N -200 440 -130 440 {lab=in_b}
N -130 440 -60 440 {lab=in_b}
N -130 440 -130 470 {lab=in_b}
N -130 530 -130 600 {lab=vss}
N 120 440 120 470 {lab=c_1}
N 120 530 120 600 {lab=vss}
N 380 440 380 470 {lab=c_2}
N 380 530 380 600 {lab=vss}
N 640 440 640 470 {lab=c_3}
N 640 530 640 600 {lab=vss}
N 920 440 920 470 {lab=strobe_b}
N 920 530 920 600 {lab=vss}
