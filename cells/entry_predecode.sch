v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 80 240 80 {lab=vdd}
N 220 200 240 200 {lab=vss}
N 220 50 220 0 {lab=vdd}
N 220 230 220 440 {lab=vss}
N 220 110 220 140 {lab=code0_b}
N 220 140 220 170 {lab=code0_b}
N 180 80 160 80 {lab=code0}
N 160 80 160 140 {lab=code0}
N 160 140 160 200 {lab=code0}
N 160 200 180 200 {lab=code0}
N 40 140 160 140 {lab=code0}
N 220 140 310 140 {lab=code0_b}
N 310 140 320 140 {lab=code0_b}
N 320 140 320 170 {lab=code0_b}
N 320 230 320 440 {lab=vss}
N 220 600 240 600 {lab=vdd}
N 220 720 240 720 {lab=vss}
N 220 570 220 520 {lab=vdd}
N 220 750 220 960 {lab=vss}
N 220 630 220 660 {lab=code1_b}
N 220 660 220 690 {lab=code1_b}
N 180 600 160 600 {lab=code1}
N 160 600 160 660 {lab=code1}
N 160 660 160 720 {lab=code1}
N 160 720 180 720 {lab=code1}
N 40 660 160 660 {lab=code1}
N 220 660 310 660 {lab=code1_b}
N 310 660 320 660 {lab=code1_b}
N 320 660 320 690 {lab=code1_b}
N 320 750 320 960 {lab=vss}
N 220 1120 240 1120 {lab=vdd}
N 220 1240 240 1240 {lab=vss}
N 220 1090 220 1040 {lab=vdd}
N 220 1270 220 1480 {lab=vss}
N 220 1150 220 1180 {lab=code2_b}
N 220 1180 220 1210 {lab=code2_b}
N 180 1120 160 1120 {lab=code2}
N 160 1120 160 1180 {lab=code2}
N 160 1180 160 1240 {lab=code2}
N 160 1240 180 1240 {lab=code2}
N 40 1180 160 1180 {lab=code2}
N 220 1180 310 1180 {lab=code2_b}
N 310 1180 320 1180 {lab=code2_b}
N 320 1180 320 1210 {lab=code2_b}
N 320 1270 320 1480 {lab=vss}
N 580 80 600 80 {lab=vdd}
N 580 50 580 0 {lab=vdd}
N 580 110 580 140 {lab=line0_b}
N 840 80 860 80 {lab=vdd}
N 840 50 840 0 {lab=vdd}
N 840 110 840 140 {lab=line0_b}
N 800 80 780 80 {lab=code1_b}
N 1100 80 1120 80 {lab=vdd}
N 1100 50 1100 0 {lab=vdd}
N 1100 110 1100 140 {lab=line0_b}
N 1060 80 1040 80 {lab=code2_b}
N 580 140 840 140 {lab=line0_b}
N 840 140 1100 140 {lab=line0_b}
N 1100 140 1180 140 {lab=line0_b}
N 1180 140 1220 140 {lab=line0_b}
N 1220 140 1320 140 {lab=line0_b}
N 580 200 600 200 {lab=vss}
N 580 280 600 280 {lab=vss}
N 540 280 520 280 {lab=code1_b}
N 580 360 600 360 {lab=vss}
N 540 360 520 360 {lab=code2_b}
N 580 140 580 170 {lab=line0_b}
N 580 390 580 440 {lab=vss}
N 580 230 580 240 {lab=stack0_0}
N 580 240 580 250 {lab=stack0_0}
N 580 240 850 240 {lab=stack0_0}
N 850 240 860 240 {lab=stack0_0}
N 860 240 860 270 {lab=stack0_0}
N 860 330 860 440 {lab=vss}
N 580 310 580 320 {lab=stack0_1}
N 580 320 580 330 {lab=stack0_1}
N 580 320 690 320 {lab=stack0_1}
N 690 320 700 320 {lab=stack0_1}
N 700 320 700 350 {lab=stack0_1}
N 700 410 700 440 {lab=vss}
N 540 80 520 80 {lab=code0_b}
N 520 80 520 140 {lab=code0_b}
N 520 140 520 200 {lab=code0_b}
N 520 200 540 200 {lab=code0_b}
N 520 140 500 140 {lab=code0_b}
N 1220 140 1220 170 {lab=line0_b}
N 1220 230 1220 440 {lab=vss}
N 40 0 220 0 {lab=vdd}
N 220 0 580 0 {lab=vdd}
N 580 0 840 0 {lab=vdd}
N 840 0 1100 0 {lab=vdd}
N 40 440 220 440 {lab=vss}
N 220 440 320 440 {lab=vss}
N 320 440 580 440 {lab=vss}
N 580 440 700 440 {lab=vss}
N 700 440 860 440 {lab=vss}
N 860 440 1220 440 {lab=vss}
N 580 600 600 600 {lab=vdd}
N 580 570 580 520 {lab=vdd}
N 580 630 580 660 {lab=line1_b}
N 840 600 860 600 {lab=vdd}
N 840 570 840 520 {lab=vdd}
N 840 630 840 660 {lab=line1_b}
N 800 600 780 600 {lab=code1_b}
N 1100 600 1120 600 {lab=vdd}
N 1100 570 1100 520 {lab=vdd}
N 1100 630 1100 660 {lab=line1_b}
N 1060 600 1040 600 {lab=code2_b}
N 580 660 840 660 {lab=line1_b}
N 840 660 1100 660 {lab=line1_b}
N 1100 660 1180 660 {lab=line1_b}
N 1180 660 1220 660 {lab=line1_b}
N 1220 660 1320 660 {lab=line1_b}
N 580 720 600 720 {lab=vss}
N 580 800 600 800 {lab=vss}
N 540 800 520 800 {lab=code1_b}
N 580 880 600 880 {lab=vss}
N 540 880 520 880 {lab=code2_b}
N 580 660 580 690 {lab=line1_b}
N 580 910 580 960 {lab=vss}
N 580 750 580 760 {lab=stack1_0}
N 580 760 580 770 {lab=stack1_0}
N 580 760 850 760 {lab=stack1_0}
N 850 760 860 760 {lab=stack1_0}
N 860 760 860 790 {lab=stack1_0}
N 860 850 860 960 {lab=vss}
N 580 830 580 840 {lab=stack1_1}
N 580 840 580 850 {lab=stack1_1}
N 580 840 690 840 {lab=stack1_1}
N 690 840 700 840 {lab=stack1_1}
N 700 840 700 870 {lab=stack1_1}
N 700 930 700 960 {lab=vss}
N 540 600 520 600 {lab=code0}
N 520 600 520 660 {lab=code0}
N 520 660 520 720 {lab=code0}
N 520 720 540 720 {lab=code0}
N 520 660 500 660 {lab=code0}
N 1220 660 1220 690 {lab=line1_b}
N 1220 750 1220 960 {lab=vss}
N 40 520 220 520 {lab=vdd}
N 220 520 580 520 {lab=vdd}
N 580 520 840 520 {lab=vdd}
N 840 520 1100 520 {lab=vdd}
N 40 960 220 960 {lab=vss}
N 220 960 320 960 {lab=vss}
N 320 960 580 960 {lab=vss}
N 580 960 700 960 {lab=vss}
N 700 960 860 960 {lab=vss}
N 860 960 1220 960 {lab=vss}
N 580 1120 600 1120 {lab=vdd}
N 580 1090 580 1040 {lab=vdd}
N 580 1150 580 1180 {lab=line2_b}
N 840 1120 860 1120 {lab=vdd}
N 840 1090 840 1040 {lab=vdd}
N 840 1150 840 1180 {lab=line2_b}
N 800 1120 780 1120 {lab=code1}
N 1100 1120 1120 1120 {lab=vdd}
N 1100 1090 1100 1040 {lab=vdd}
N 1100 1150 1100 1180 {lab=line2_b}
N 1060 1120 1040 1120 {lab=code2_b}
N 580 1180 840 1180 {lab=line2_b}
N 840 1180 1100 1180 {lab=line2_b}
N 1100 1180 1180 1180 {lab=line2_b}
N 1180 1180 1220 1180 {lab=line2_b}
N 1220 1180 1320 1180 {lab=line2_b}
N 580 1240 600 1240 {lab=vss}
N 580 1320 600 1320 {lab=vss}
N 540 1320 520 1320 {lab=code1}
N 580 1400 600 1400 {lab=vss}
N 540 1400 520 1400 {lab=code2_b}
N 580 1180 580 1210 {lab=line2_b}
N 580 1430 580 1480 {lab=vss}
N 580 1270 580 1280 {lab=stack2_0}
N 580 1280 580 1290 {lab=stack2_0}
N 580 1280 850 1280 {lab=stack2_0}
N 850 1280 860 1280 {lab=stack2_0}
N 860 1280 860 1310 {lab=stack2_0}
N 860 1370 860 1480 {lab=vss}
N 580 1350 580 1360 {lab=stack2_1}
N 580 1360 580 1370 {lab=stack2_1}
N 580 1360 690 1360 {lab=stack2_1}
N 690 1360 700 1360 {lab=stack2_1}
N 700 1360 700 1390 {lab=stack2_1}
N 700 1450 700 1480 {lab=vss}
N 540 1120 520 1120 {lab=code0_b}
N 520 1120 520 1180 {lab=code0_b}
N 520 1180 520 1240 {lab=code0_b}
N 520 1240 540 1240 {lab=code0_b}
N 520 1180 500 1180 {lab=code0_b}
N 1220 1180 1220 1210 {lab=line2_b}
N 1220 1270 1220 1480 {lab=vss}
N 40 1040 220 1040 {lab=vdd}
N 220 1040 580 1040 {lab=vdd}
N 580 1040 840 1040 {lab=vdd}
N 840 1040 1100 1040 {lab=vdd}
N 40 1480 220 1480 {lab=vss}
N 220 1480 320 1480 {lab=vss}
N 320 1480 580 1480 {lab=vss}
N 580 1480 700 1480 {lab=vss}
N 700 1480 860 1480 {lab=vss}
N 860 1480 1220 1480 {lab=vss}
N 580 1640 600 1640 {lab=vdd}
N 580 1610 580 1560 {lab=vdd}
N 580 1670 580 1700 {lab=line3_b}
N 840 1640 860 1640 {lab=vdd}
N 840 1610 840 1560 {lab=vdd}
N 840 1670 840 1700 {lab=line3_b}
N 800 1640 780 1640 {lab=code1}
N 1100 1640 1120 1640 {lab=vdd}
N 1100 1610 1100 1560 {lab=vdd}
N 1100 1670 1100 1700 {lab=line3_b}
N 1060 1640 1040 1640 {lab=code2_b}
N 580 1700 840 1700 {lab=line3_b}
N 840 1700 1100 1700 {lab=line3_b}
N 1100 1700 1180 1700 {lab=line3_b}
N 1180 1700 1220 1700 {lab=line3_b}
N 1220 1700 1320 1700 {lab=line3_b}
N 580 1760 600 1760 {lab=vss}
N 580 1840 600 1840 {lab=vss}
N 540 1840 520 1840 {lab=code1}
N 580 1920 600 1920 {lab=vss}
N 540 1920 520 1920 {lab=code2_b}
N 580 1700 580 1730 {lab=line3_b}
N 580 1950 580 2000 {lab=vss}
N 580 1790 580 1800 {lab=stack3_0}
N 580 1800 580 1810 {lab=stack3_0}
N 580 1800 850 1800 {lab=stack3_0}
N 850 1800 860 1800 {lab=stack3_0}
N 860 1800 860 1830 {lab=stack3_0}
N 860 1890 860 2000 {lab=vss}
N 580 1870 580 1880 {lab=stack3_1}
N 580 1880 580 1890 {lab=stack3_1}
N 580 1880 690 1880 {lab=stack3_1}
N 690 1880 700 1880 {lab=stack3_1}
N 700 1880 700 1910 {lab=stack3_1}
N 700 1970 700 2000 {lab=vss}
N 540 1640 520 1640 {lab=code0}
N 520 1640 520 1700 {lab=code0}
N 520 1700 520 1760 {lab=code0}
N 520 1760 540 1760 {lab=code0}
N 520 1700 500 1700 {lab=code0}
N 1220 1700 1220 1730 {lab=line3_b}
N 1220 1790 1220 2000 {lab=vss}
N 440 1560 580 1560 {lab=vdd}
N 580 1560 840 1560 {lab=vdd}
N 840 1560 1100 1560 {lab=vdd}
N 440 2000 580 2000 {lab=vss}
N 580 2000 700 2000 {lab=vss}
N 700 2000 860 2000 {lab=vss}
N 860 2000 1220 2000 {lab=vss}
N 580 2160 600 2160 {lab=vdd}
N 580 2130 580 2080 {lab=vdd}
N 580 2190 580 2220 {lab=line4_b}
N 840 2160 860 2160 {lab=vdd}
N 840 2130 840 2080 {lab=vdd}
N 840 2190 840 2220 {lab=line4_b}
N 800 2160 780 2160 {lab=code1_b}
N 1100 2160 1120 2160 {lab=vdd}
N 1100 2130 1100 2080 {lab=vdd}
N 1100 2190 1100 2220 {lab=line4_b}
N 1060 2160 1040 2160 {lab=code2}
N 580 2220 840 2220 {lab=line4_b}
N 840 2220 1100 2220 {lab=line4_b}
N 1100 2220 1180 2220 {lab=line4_b}
N 1180 2220 1220 2220 {lab=line4_b}
N 1220 2220 1320 2220 {lab=line4_b}
N 580 2280 600 2280 {lab=vss}
N 580 2360 600 2360 {lab=vss}
N 540 2360 520 2360 {lab=code1_b}
N 580 2440 600 2440 {lab=vss}
N 540 2440 520 2440 {lab=code2}
N 580 2220 580 2250 {lab=line4_b}
N 580 2470 580 2520 {lab=vss}
N 580 2310 580 2320 {lab=stack4_0}
N 580 2320 580 2330 {lab=stack4_0}
N 580 2320 850 2320 {lab=stack4_0}
N 850 2320 860 2320 {lab=stack4_0}
N 860 2320 860 2350 {lab=stack4_0}
N 860 2410 860 2520 {lab=vss}
N 580 2390 580 2400 {lab=stack4_1}
N 580 2400 580 2410 {lab=stack4_1}
N 580 2400 690 2400 {lab=stack4_1}
N 690 2400 700 2400 {lab=stack4_1}
N 700 2400 700 2430 {lab=stack4_1}
N 700 2490 700 2520 {lab=vss}
N 540 2160 520 2160 {lab=code0_b}
N 520 2160 520 2220 {lab=code0_b}
N 520 2220 520 2280 {lab=code0_b}
N 520 2280 540 2280 {lab=code0_b}
N 520 2220 500 2220 {lab=code0_b}
N 1220 2220 1220 2250 {lab=line4_b}
N 1220 2310 1220 2520 {lab=vss}
N 440 2080 580 2080 {lab=vdd}
N 580 2080 840 2080 {lab=vdd}
N 840 2080 1100 2080 {lab=vdd}
N 440 2520 580 2520 {lab=vss}
N 580 2520 700 2520 {lab=vss}
N 700 2520 860 2520 {lab=vss}
N 860 2520 1220 2520 {lab=vss}
N 580 2680 600 2680 {lab=vdd}
N 580 2650 580 2600 {lab=vdd}
N 580 2710 580 2740 {lab=line5_b}
N 840 2680 860 2680 {lab=vdd}
N 840 2650 840 2600 {lab=vdd}
N 840 2710 840 2740 {lab=line5_b}
N 800 2680 780 2680 {lab=code1_b}
N 1100 2680 1120 2680 {lab=vdd}
N 1100 2650 1100 2600 {lab=vdd}
N 1100 2710 1100 2740 {lab=line5_b}
N 1060 2680 1040 2680 {lab=code2}
N 580 2740 840 2740 {lab=line5_b}
N 840 2740 1100 2740 {lab=line5_b}
N 1100 2740 1180 2740 {lab=line5_b}
N 1180 2740 1220 2740 {lab=line5_b}
N 1220 2740 1320 2740 {lab=line5_b}
N 580 2800 600 2800 {lab=vss}
N 580 2880 600 2880 {lab=vss}
N 540 2880 520 2880 {lab=code1_b}
N 580 2960 600 2960 {lab=vss}
N 540 2960 520 2960 {lab=code2}
N 580 2740 580 2770 {lab=line5_b}
N 580 2990 580 3040 {lab=vss}
N 580 2830 580 2840 {lab=stack5_0}
N 580 2840 580 2850 {lab=stack5_0}
N 580 2840 850 2840 {lab=stack5_0}
N 850 2840 860 2840 {lab=stack5_0}
N 860 2840 860 2870 {lab=stack5_0}
N 860 2930 860 3040 {lab=vss}
N 580 2910 580 2920 {lab=stack5_1}
N 580 2920 580 2930 {lab=stack5_1}
N 580 2920 690 2920 {lab=stack5_1}
N 690 2920 700 2920 {lab=stack5_1}
N 700 2920 700 2950 {lab=stack5_1}
N 700 3010 700 3040 {lab=vss}
N 540 2680 520 2680 {lab=code0}
N 520 2680 520 2740 {lab=code0}
N 520 2740 520 2800 {lab=code0}
N 520 2800 540 2800 {lab=code0}
N 520 2740 500 2740 {lab=code0}
N 1220 2740 1220 2770 {lab=line5_b}
N 1220 2830 1220 3040 {lab=vss}
N 440 2600 580 2600 {lab=vdd}
N 580 2600 840 2600 {lab=vdd}
N 840 2600 1100 2600 {lab=vdd}
N 440 3040 580 3040 {lab=vss}
N 580 3040 700 3040 {lab=vss}
N 700 3040 860 3040 {lab=vss}
N 860 3040 1220 3040 {lab=vss}
N 580 3200 600 3200 {lab=vdd}
N 580 3170 580 3120 {lab=vdd}
N 580 3230 580 3260 {lab=line6_b}
N 840 3200 860 3200 {lab=vdd}
N 840 3170 840 3120 {lab=vdd}
N 840 3230 840 3260 {lab=line6_b}
N 800 3200 780 3200 {lab=code1}
N 1100 3200 1120 3200 {lab=vdd}
N 1100 3170 1100 3120 {lab=vdd}
N 1100 3230 1100 3260 {lab=line6_b}
N 1060 3200 1040 3200 {lab=code2}
N 580 3260 840 3260 {lab=line6_b}
N 840 3260 1100 3260 {lab=line6_b}
N 1100 3260 1180 3260 {lab=line6_b}
N 1180 3260 1220 3260 {lab=line6_b}
N 1220 3260 1320 3260 {lab=line6_b}
N 580 3320 600 3320 {lab=vss}
N 580 3400 600 3400 {lab=vss}
N 540 3400 520 3400 {lab=code1}
N 580 3480 600 3480 {lab=vss}
N 540 3480 520 3480 {lab=code2}
N 580 3260 580 3290 {lab=line6_b}
N 580 3510 580 3560 {lab=vss}
N 580 3350 580 3360 {lab=stack6_0}
N 580 3360 580 3370 {lab=stack6_0}
N 580 3360 850 3360 {lab=stack6_0}
N 850 3360 860 3360 {lab=stack6_0}
N 860 3360 860 3390 {lab=stack6_0}
N 860 3450 860 3560 {lab=vss}
N 580 3430 580 3440 {lab=stack6_1}
N 580 3440 580 3450 {lab=stack6_1}
N 580 3440 690 3440 {lab=stack6_1}
N 690 3440 700 3440 {lab=stack6_1}
N 700 3440 700 3470 {lab=stack6_1}
N 700 3530 700 3560 {lab=vss}
N 540 3200 520 3200 {lab=code0_b}
N 520 3200 520 3260 {lab=code0_b}
N 520 3260 520 3320 {lab=code0_b}
N 520 3320 540 3320 {lab=code0_b}
N 520 3260 500 3260 {lab=code0_b}
N 1220 3260 1220 3290 {lab=line6_b}
N 1220 3350 1220 3560 {lab=vss}
N 440 3120 580 3120 {lab=vdd}
N 580 3120 840 3120 {lab=vdd}
N 840 3120 1100 3120 {lab=vdd}
N 440 3560 580 3560 {lab=vss}
N 580 3560 700 3560 {lab=vss}
N 700 3560 860 3560 {lab=vss}
N 860 3560 1220 3560 {lab=vss}
N 580 3720 600 3720 {lab=vdd}
N 580 3690 580 3640 {lab=vdd}
N 580 3750 580 3780 {lab=line7_b}
N 840 3720 860 3720 {lab=vdd}
N 840 3690 840 3640 {lab=vdd}
N 840 3750 840 3780 {lab=line7_b}
N 800 3720 780 3720 {lab=code1}
N 1100 3720 1120 3720 {lab=vdd}
N 1100 3690 1100 3640 {lab=vdd}
N 1100 3750 1100 3780 {lab=line7_b}
N 1060 3720 1040 3720 {lab=code2}
N 580 3780 840 3780 {lab=line7_b}
N 840 3780 1100 3780 {lab=line7_b}
N 1100 3780 1180 3780 {lab=line7_b}
N 1180 3780 1220 3780 {lab=line7_b}
N 1220 3780 1320 3780 {lab=line7_b}
N 580 3840 600 3840 {lab=vss}
N 580 3920 600 3920 {lab=vss}
N 540 3920 520 3920 {lab=code1}
N 580 4000 600 4000 {lab=vss}
N 540 4000 520 4000 {lab=code2}
N 580 3780 580 3810 {lab=line7_b}
N 580 4030 580 4080 {lab=vss}
N 580 3870 580 3880 {lab=stack7_0}
N 580 3880 580 3890 {lab=stack7_0}
N 580 3880 850 3880 {lab=stack7_0}
N 850 3880 860 3880 {lab=stack7_0}
N 860 3880 860 3910 {lab=stack7_0}
N 860 3970 860 4080 {lab=vss}
N 580 3950 580 3960 {lab=stack7_1}
N 580 3960 580 3970 {lab=stack7_1}
N 580 3960 690 3960 {lab=stack7_1}
N 690 3960 700 3960 {lab=stack7_1}
N 700 3960 700 3990 {lab=stack7_1}
N 700 4050 700 4080 {lab=vss}
N 540 3720 520 3720 {lab=code0}
N 520 3720 520 3780 {lab=code0}
N 520 3780 520 3840 {lab=code0}
N 520 3840 540 3840 {lab=code0}
N 520 3780 500 3780 {lab=code0}
N 1220 3780 1220 3810 {lab=line7_b}
N 1220 3870 1220 4080 {lab=vss}
N 440 3640 580 3640 {lab=vdd}
N 580 3640 840 3640 {lab=vdd}
N 840 3640 1100 3640 {lab=vdd}
N 40 4080 580 4080 {lab=vss}
N 580 4080 700 4080 {lab=vss}
N 700 4080 860 4080 {lab=vss}
N 860 4080 1220 4080 {lab=vss}
C {devices/ipin.sym} 40 140 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} 40 660 0 0 {name=p2 lab=code1}
C {devices/ipin.sym} 40 1180 0 0 {name=p3 lab=code2}
C {devices/opin.sym} 1320 140 0 0 {name=p4 lab=line0_b}
C {devices/opin.sym} 1320 660 0 0 {name=p5 lab=line1_b}
C {devices/opin.sym} 1320 1180 0 0 {name=p6 lab=line2_b}
C {devices/opin.sym} 1320 1700 0 0 {name=p7 lab=line3_b}
C {devices/opin.sym} 1320 2220 0 0 {name=p8 lab=line4_b}
C {devices/opin.sym} 1320 2740 0 0 {name=p9 lab=line5_b}
C {devices/opin.sym} 1320 3260 0 0 {name=p10 lab=line6_b}
C {devices/opin.sym} 1320 3780 0 0 {name=p11 lab=line7_b}
C {devices/iopin.sym} 40 0 0 1 {name=p12 lab=vdd}
C {devices/iopin.sym} 40 4080 0 1 {name=p13 lab=vss}
C {asap7/pfet.sym} 200 80 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 m=4 note="static code"}
C {asap7/nfet.sym} 200 200 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 m=4 note="static code"}
C {asap7/pfet.sym} 200 600 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 m=4 note="static code"}
C {asap7/nfet.sym} 200 720 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 m=4 note="static code"}
C {asap7/pfet.sym} 200 1120 0 0 {name=N5 model=pmos_rvt l=20n nfin=1 m=4 note="static code"}
C {asap7/nfet.sym} 200 1240 0 0 {name=N6 model=nmos_rvt l=20n nfin=1 m=4 note="static code"}
C {asap7/pfet.sym} 560 80 0 0 {name=N7 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 820 80 0 0 {name=N8 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 1080 80 0 0 {name=N9 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/nfet.sym} 560 200 0 0 {name=N10 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 280 0 0 {name=N11 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 360 0 0 {name=N12 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/pfet.sym} 560 600 0 0 {name=N13 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 820 600 0 0 {name=N14 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 1080 600 0 0 {name=N15 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/nfet.sym} 560 720 0 0 {name=N16 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 800 0 0 {name=N17 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 880 0 0 {name=N18 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/pfet.sym} 560 1120 0 0 {name=N19 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 820 1120 0 0 {name=N20 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 1080 1120 0 0 {name=N21 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/nfet.sym} 560 1240 0 0 {name=N22 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 1320 0 0 {name=N23 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 1400 0 0 {name=N24 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/pfet.sym} 560 1640 0 0 {name=N25 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 820 1640 0 0 {name=N26 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 1080 1640 0 0 {name=N27 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/nfet.sym} 560 1760 0 0 {name=N28 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 1840 0 0 {name=N29 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 1920 0 0 {name=N30 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/pfet.sym} 560 2160 0 0 {name=N31 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 820 2160 0 0 {name=N32 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 1080 2160 0 0 {name=N33 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/nfet.sym} 560 2280 0 0 {name=N34 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 2360 0 0 {name=N35 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 2440 0 0 {name=N36 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/pfet.sym} 560 2680 0 0 {name=N37 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 820 2680 0 0 {name=N38 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 1080 2680 0 0 {name=N39 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/nfet.sym} 560 2800 0 0 {name=N40 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 2880 0 0 {name=N41 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 2960 0 0 {name=N42 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/pfet.sym} 560 3200 0 0 {name=N43 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 820 3200 0 0 {name=N44 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 1080 3200 0 0 {name=N45 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/nfet.sym} 560 3320 0 0 {name=N46 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 3400 0 0 {name=N47 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 3480 0 0 {name=N48 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/pfet.sym} 560 3720 0 0 {name=N49 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 820 3720 0 0 {name=N50 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/pfet.sym} 1080 3720 0 0 {name=N51 model=pmos_rvt l=20n nfin=1 m=4 note="static NAND3"}
C {asap7/nfet.sym} 560 3840 0 0 {name=N52 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 3920 0 0 {name=N53 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/nfet.sym} 560 4000 0 0 {name=N54 model=nmos_rvt l=20n nfin=2 m=4 note="static NAND3, 2 fins for the series stack"}
C {asap7/wire_cap.sym} 320 200 0 0 {name=C1 factor=wire_delay}
C {asap7/wire_cap.sym} 320 720 0 0 {name=C2 factor=wire_delay}
C {asap7/wire_cap.sym} 320 1240 0 0 {name=C3 factor=wire_delay}
C {asap7/wire_cap.sym} 1220 200 0 0 {name=C4 factor=wire_delay}
C {asap7/wire_cap.sym} 860 300 0 0 {name=C5 factor=wire_delay}
C {asap7/wire_cap.sym} 700 380 0 0 {name=C6 factor=wire_delay}
C {asap7/wire_cap.sym} 1220 720 0 0 {name=C7 factor=wire_delay}
C {asap7/wire_cap.sym} 860 820 0 0 {name=C8 factor=wire_delay}
C {asap7/wire_cap.sym} 700 900 0 0 {name=C9 factor=wire_delay}
C {asap7/wire_cap.sym} 1220 1240 0 0 {name=C10 factor=wire_delay}
C {asap7/wire_cap.sym} 860 1340 0 0 {name=C11 factor=wire_delay}
C {asap7/wire_cap.sym} 700 1420 0 0 {name=C12 factor=wire_delay}
C {asap7/wire_cap.sym} 1220 1760 0 0 {name=C13 factor=wire_delay}
C {asap7/wire_cap.sym} 860 1860 0 0 {name=C14 factor=wire_delay}
C {asap7/wire_cap.sym} 700 1940 0 0 {name=C15 factor=wire_delay}
C {asap7/wire_cap.sym} 1220 2280 0 0 {name=C16 factor=wire_delay}
C {asap7/wire_cap.sym} 860 2380 0 0 {name=C17 factor=wire_delay}
C {asap7/wire_cap.sym} 700 2460 0 0 {name=C18 factor=wire_delay}
C {asap7/wire_cap.sym} 1220 2800 0 0 {name=C19 factor=wire_delay}
C {asap7/wire_cap.sym} 860 2900 0 0 {name=C20 factor=wire_delay}
C {asap7/wire_cap.sym} 700 2980 0 0 {name=C21 factor=wire_delay}
C {asap7/wire_cap.sym} 1220 3320 0 0 {name=C22 factor=wire_delay}
C {asap7/wire_cap.sym} 860 3420 0 0 {name=C23 factor=wire_delay}
C {asap7/wire_cap.sym} 700 3500 0 0 {name=C24 factor=wire_delay}
C {asap7/wire_cap.sym} 1220 3840 0 0 {name=C25 factor=wire_delay}
C {asap7/wire_cap.sym} 860 3940 0 0 {name=C26 factor=wire_delay}
C {asap7/wire_cap.sym} 700 4020 0 0 {name=C27 factor=wire_delay}
C {devices/lab_pin.sym} 240 80 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 240 200 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 310 140 0 0 {name=l3 lab=code0_b}
C {devices/lab_pin.sym} 240 600 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 240 720 0 1 {name=l5 lab=vss}
C {devices/lab_wire.sym} 310 660 0 0 {name=l6 lab=code1_b}
C {devices/lab_pin.sym} 240 1120 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 240 1240 0 1 {name=l8 lab=vss}
C {devices/lab_wire.sym} 310 1180 0 0 {name=l9 lab=code2_b}
C {devices/lab_pin.sym} 600 80 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 860 80 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 780 80 0 0 {name=l12 lab=code1_b}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1040 80 0 0 {name=l14 lab=code2_b}
C {devices/lab_pin.sym} 600 200 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 600 280 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 520 280 0 0 {name=l17 lab=code1_b}
C {devices/lab_pin.sym} 600 360 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 520 360 0 0 {name=l19 lab=code2_b}
C {devices/lab_wire.sym} 850 240 0 0 {name=l20 lab=stack0_0}
C {devices/lab_wire.sym} 690 320 0 0 {name=l21 lab=stack0_1}
C {devices/lab_pin.sym} 500 140 0 0 {name=l22 lab=code0_b}
C {devices/lab_wire.sym} 1180 140 0 0 {name=l23 lab=line0_b}
C {devices/lab_pin.sym} 40 440 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 600 600 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 860 600 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l27 lab=code1_b}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l29 lab=code2_b}
C {devices/lab_pin.sym} 600 720 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 600 800 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 800 0 0 {name=l32 lab=code1_b}
C {devices/lab_pin.sym} 600 880 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 520 880 0 0 {name=l34 lab=code2_b}
C {devices/lab_wire.sym} 850 760 0 0 {name=l35 lab=stack1_0}
C {devices/lab_wire.sym} 690 840 0 0 {name=l36 lab=stack1_1}
C {devices/lab_pin.sym} 500 660 0 0 {name=l37 lab=code0}
C {devices/lab_wire.sym} 1180 660 0 0 {name=l38 lab=line1_b}
C {devices/lab_pin.sym} 40 520 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 40 960 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 600 1120 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l43 lab=code1}
C {devices/lab_pin.sym} 1120 1120 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1040 1120 0 0 {name=l45 lab=code2_b}
C {devices/lab_pin.sym} 600 1240 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 600 1320 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l48 lab=code1}
C {devices/lab_pin.sym} 600 1400 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l50 lab=code2_b}
C {devices/lab_wire.sym} 850 1280 0 0 {name=l51 lab=stack2_0}
C {devices/lab_wire.sym} 690 1360 0 0 {name=l52 lab=stack2_1}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l53 lab=code0_b}
C {devices/lab_wire.sym} 1180 1180 0 0 {name=l54 lab=line2_b}
C {devices/lab_pin.sym} 40 1040 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 40 1480 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 600 1640 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 860 1640 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 780 1640 0 0 {name=l59 lab=code1}
C {devices/lab_pin.sym} 1120 1640 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1040 1640 0 0 {name=l61 lab=code2_b}
C {devices/lab_pin.sym} 600 1760 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 600 1840 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 520 1840 0 0 {name=l64 lab=code1}
C {devices/lab_pin.sym} 600 1920 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 520 1920 0 0 {name=l66 lab=code2_b}
C {devices/lab_wire.sym} 850 1800 0 0 {name=l67 lab=stack3_0}
C {devices/lab_wire.sym} 690 1880 0 0 {name=l68 lab=stack3_1}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l69 lab=code0}
C {devices/lab_wire.sym} 1180 1700 0 0 {name=l70 lab=line3_b}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 440 2000 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 600 2160 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 860 2160 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 780 2160 0 0 {name=l75 lab=code1_b}
C {devices/lab_pin.sym} 1120 2160 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1040 2160 0 0 {name=l77 lab=code2}
C {devices/lab_pin.sym} 600 2280 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 600 2360 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 520 2360 0 0 {name=l80 lab=code1_b}
C {devices/lab_pin.sym} 600 2440 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 520 2440 0 0 {name=l82 lab=code2}
C {devices/lab_wire.sym} 850 2320 0 0 {name=l83 lab=stack4_0}
C {devices/lab_wire.sym} 690 2400 0 0 {name=l84 lab=stack4_1}
C {devices/lab_pin.sym} 500 2220 0 0 {name=l85 lab=code0_b}
C {devices/lab_wire.sym} 1180 2220 0 0 {name=l86 lab=line4_b}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 440 2520 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 600 2680 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 860 2680 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 780 2680 0 0 {name=l91 lab=code1_b}
C {devices/lab_pin.sym} 1120 2680 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1040 2680 0 0 {name=l93 lab=code2}
C {devices/lab_pin.sym} 600 2800 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 600 2880 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 520 2880 0 0 {name=l96 lab=code1_b}
C {devices/lab_pin.sym} 600 2960 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 520 2960 0 0 {name=l98 lab=code2}
C {devices/lab_wire.sym} 850 2840 0 0 {name=l99 lab=stack5_0}
C {devices/lab_wire.sym} 690 2920 0 0 {name=l100 lab=stack5_1}
C {devices/lab_pin.sym} 500 2740 0 0 {name=l101 lab=code0}
C {devices/lab_wire.sym} 1180 2740 0 0 {name=l102 lab=line5_b}
C {devices/lab_pin.sym} 440 2600 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 440 3040 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 600 3200 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 860 3200 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l107 lab=code1}
C {devices/lab_pin.sym} 1120 3200 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1040 3200 0 0 {name=l109 lab=code2}
C {devices/lab_pin.sym} 600 3320 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 600 3400 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 520 3400 0 0 {name=l112 lab=code1}
C {devices/lab_pin.sym} 600 3480 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 520 3480 0 0 {name=l114 lab=code2}
C {devices/lab_wire.sym} 850 3360 0 0 {name=l115 lab=stack6_0}
C {devices/lab_wire.sym} 690 3440 0 0 {name=l116 lab=stack6_1}
C {devices/lab_pin.sym} 500 3260 0 0 {name=l117 lab=code0_b}
C {devices/lab_wire.sym} 1180 3260 0 0 {name=l118 lab=line6_b}
C {devices/lab_pin.sym} 440 3120 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 440 3560 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 600 3720 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 860 3720 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 780 3720 0 0 {name=l123 lab=code1}
C {devices/lab_pin.sym} 1120 3720 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1040 3720 0 0 {name=l125 lab=code2}
C {devices/lab_pin.sym} 600 3840 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 600 3920 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 520 3920 0 0 {name=l128 lab=code1}
C {devices/lab_pin.sym} 600 4000 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 520 4000 0 0 {name=l130 lab=code2}
C {devices/lab_wire.sym} 850 3880 0 0 {name=l131 lab=stack7_0}
C {devices/lab_wire.sym} 690 3960 0 0 {name=l132 lab=stack7_1}
C {devices/lab_pin.sym} 500 3780 0 0 {name=l133 lab=code0}
C {devices/lab_wire.sym} 1180 3780 0 0 {name=l134 lab=line7_b}
C {devices/lab_pin.sym} 440 3640 0 0 {name=l135 lab=vdd}
