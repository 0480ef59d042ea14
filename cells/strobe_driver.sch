v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobe driver} -40 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -280 0 0 {name=p2 lab=strobe}
C {devices/opin.sym} -300 -260 0 0 {name=p3 lab=strobe_b}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=vss}
T {inverting path} 0 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1p model=pmos_rvt l=20n nfin=6 note="first stage: 6 fins match the always-on pass gate on both edges"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=split_b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N1n model=nmos_rvt l=20n nfin=6 note="first stage: 6 fins match the always-on pass gate on both edges"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=split_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N3p model=pmos_rvt l=20n nfin=15 note="taper: about a third of the output stage"}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=mid_true}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=split_b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N3n model=nmos_rvt l=20n nfin=12 note="taper: about a third of the output stage"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=mid_true}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=split_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {true path, pass gate stands in for an inverter delay} 900 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 0 0 0 {name=N5 model=pmos_rvt l=20n nfin=4 note="always-on pass gate: 4 fins match the delay of N1"}
C {devices/lab_pin.sym} 920 30 0 0 {name=l17 lab=pass}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 880 0 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1100 0 0 0 {name=N6 model=nmos_rvt l=20n nfin=4 note="always-on pass gate: matched to N5"}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l21 lab=pass}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 1300 0 0 0 {name=N7p model=pmos_rvt l=20n nfin=15 note="taper: same as N3"}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l25 lab=mid_comp}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l27 lab=pass}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 1500 0 0 0 {name=N7n model=nmos_rvt l=20n nfin=12 note="taper: same as N3"}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l29 lab=mid_comp}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l31 lab=pass}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l32 lab=vss}
T {cross-coupled inverters align the two middle nodes} 1800 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 0 0 0 {name=N9p model=pmos_rvt l=20n nfin=3 note="3 fins: pull the crossings together without slowing the edges"}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l33 lab=mid_comp}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l35 lab=mid_true}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 2000 0 0 0 {name=N9n model=nmos_rvt l=20n nfin=3 note="3 fins: pull the crossings together without slowing the edges"}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l37 lab=mid_comp}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l39 lab=mid_true}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l40 lab=vss}
C {asap7/pfet.sym} 2200 0 0 0 {name=N11p model=pmos_rvt l=20n nfin=3 note="matched to N9"}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l41 lab=mid_true}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l43 lab=mid_comp}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l44 lab=vdd}
C {asap7/nfet.sym} 2400 0 0 0 {name=N11n model=nmos_rvt l=20n nfin=3 note="matched to N9"}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l45 lab=mid_true}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l47 lab=mid_comp}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l48 lab=vss}
T {output drivers} 2700 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 0 0 0 {name=N13p model=pmos_rvt l=20n nfin=42 note="42 and 36 fins: edges under 20 ps at ss into 16 clock inputs and the spine, PMOS wider to balance rise and fall"}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l49 lab=strobe}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l51 lab=mid_comp}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l52 lab=vdd}
C {asap7/nfet.sym} 2900 0 0 0 {name=N13n model=nmos_rvt l=20n nfin=36 note="42 and 36 fins: edges under 20 ps at ss into 16 clock inputs and the spine, PMOS wider to balance rise and fall"}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l53 lab=strobe}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l55 lab=mid_comp}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 3100 0 0 0 {name=N15p model=pmos_rvt l=20n nfin=42 note="42 and 36 fins: matched to N13"}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l57 lab=strobe_b}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l59 lab=mid_true}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l60 lab=vdd}
C {asap7/nfet.sym} 3300 0 0 0 {name=N15n model=nmos_rvt l=20n nfin=36 note="42 and 36 fins: matched to N13"}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l61 lab=strobe_b}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l63 lab=mid_true}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l64 lab=vss}
T {wire estimate on every local net} 0 240 0 0 0.2 0.2 {}
C {asap7/wire_cap.sym} 0 300 0 0 {name=C1 factor=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l65 lab=in}
C {devices/lab_pin.sym} 0 330 0 0 {name=l66 lab=vss}
C {asap7/wire_cap.sym} 100 300 0 0 {name=C2 factor=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l67 lab=strobe}
C {devices/lab_pin.sym} 100 330 0 0 {name=l68 lab=vss}
C {asap7/wire_cap.sym} 200 300 0 0 {name=C3 factor=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l69 lab=strobe_b}
C {devices/lab_pin.sym} 200 330 0 0 {name=l70 lab=vss}
C {asap7/wire_cap.sym} 300 300 0 0 {name=C4 factor=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l71 lab=split_b}
C {devices/lab_pin.sym} 300 330 0 0 {name=l72 lab=vss}
C {asap7/wire_cap.sym} 400 300 0 0 {name=C5 factor=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l73 lab=mid_true}
C {devices/lab_pin.sym} 400 330 0 0 {name=l74 lab=vss}
C {asap7/wire_cap.sym} 500 300 0 0 {name=C6 factor=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l75 lab=pass}
C {devices/lab_pin.sym} 500 330 0 0 {name=l76 lab=vss}
C {asap7/wire_cap.sym} 600 300 0 0 {name=C7 factor=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l77 lab=mid_comp}
C {devices/lab_pin.sym} 600 330 0 0 {name=l78 lab=vss}
