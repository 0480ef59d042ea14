|------------------------------------------------------------------------------
| Generated file, do not edit.
| Regenerate it with make ibis-file, which runs benches/ibis.tcl at tt, ss
| and ff and then ibis/venra_ibis.py with the command
|   python3 ibis/venra_ibis.py write --typ build/ibis/tt/tables.json --min
|     build/ibis/ss/tables.json --max build/ibis/ff/tables.json --out
|     ibis/venra.ibs
| from the ngspice sweeps of benches/ibis.tcl:
|   typ: corner tt (TT models, vdd 0.7 V, 25 C, passives x1.0), deck
|     build/ibis/tt/sweeps.sp
|   min: corner ss (SS models, vdd 0.665 V, 105 C, passives x1.2), deck
|     build/ibis/ss/sweeps.sp
|   max: corner ff (FF models, vdd 0.735 V, 0 C, passives x0.8), deck
|     build/ibis/ff/sweeps.sp
|------------------------------------------------------------------------------
[IBIS Ver]      5.0
[Comment Char]  |_char
[File Name]     venra.ibs
[File Rev]      1.0
[Source]        ngspice DC and transient sweeps of the Venra slice's pad cells
                (termination, receiver inputs, pad and ESD capacitance) on
                the ASAP7 predictive BSIM-CMG models, pre-layout.
[Notes]         The channel model holds the package, so the package and pin
                parasitics here are zero. C_comp holds the pad and ESD
                capacitance (200 fF nominal), the termination and the receiver
                input, from the charge of a rise and a fall of the pad between
                0 V and the DQ high level at the DRAM driver's edge rate, less
                the DC current. Its min and max columns hold the smallest and
                largest value of the three corners, as IBIS orders C_comp by
                value. The GND Clamp holds the termination and every other
                ground-referenced current, the POWER Clamp the receiver input
                current, whose PMOS sit on vdd_dq. Vinl and Vinh are the
                receiver's nominal DC thresholds without mismatch, against a
                reference at the corner's DQ mid-swing.
[Disclaimer]    Pre-layout model on predictive device models.
|
[Component]     venra
[Manufacturer]  Venra read data slice
[Package]
| variable  typ  min  max
R_pkg  0.0  NA  NA
L_pkg  0.0nH  NA  NA
C_pkg  0.0pF  NA  NA
|
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
1  dq  venra_dq  0.0  0.0nH  0.0pF
2  dqs_t  venra_dqs  0.0  0.0nH  0.0pF
3  dqs_c  venra_dqs  0.0  0.0nH  0.0pF
4  vdd_dq  POWER
5  vss  GND
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
2  3  1.2673e-03V  0.0ns  NA  NA
|
[Model Selector]  venra_dq
venra_dq_odt40  DQ input, 40 ohm termination to ground on
venra_dq_odt_off  DQ input, termination off
|
[Model Selector]  venra_dqs
venra_dqs_odt40  DQS input, 40 ohm termination to ground on
venra_dqs_odt_off  DQS input, termination off
|
|------------------------------------------------------------------------------
[Model]  venra_dq_odt40
Model_type  Input
Polarity  Non-Inverting
Vinl = 0.1247V
Vinh = 0.1252V
| variable  typ  min  max
C_comp  2.1135e-13F  1.7277e-13F  2.5060e-13F
|
[Model Spec]
| subparameter  typ  min  max
Vinl  1.2471e-01V  1.3261e-01V  1.1625e-01V
Vinh  1.2523e-01V  1.3359e-01V  1.1680e-01V
|
[Temperature Range]  25.0  105.0  0.0
[Voltage Range]  0.700V  0.665V  0.735V
[GND Clamp]
| pad voltage  I(typ)  I(min)  I(max)
-0.7350V  -1.7840e-02A  -1.4385e-02A  -2.2296e-02A
-0.7105V  -1.7278e-02A  -1.3933e-02A  -2.1592e-02A
-0.6860V  -1.6713e-02A  -1.3477e-02A  -2.0883e-02A
-0.6615V  -1.6144e-02A  -1.3019e-02A  -2.0171e-02A
-0.6370V  -1.5572e-02A  -1.2558e-02A  -1.9455e-02A
-0.6125V  -1.4997e-02A  -1.2095e-02A  -1.8735e-02A
-0.5880V  -1.4419e-02A  -1.1629e-02A  -1.8012e-02A
-0.5635V  -1.3838e-02A  -1.1161e-02A  -1.7285e-02A
-0.5390V  -1.3255e-02A  -1.0691e-02A  -1.6555e-02A
-0.5145V  -1.2669e-02A  -1.0218e-02A  -1.5822e-02A
-0.4900V  -1.2081e-02A  -9.7440e-03A  -1.5087e-02A
-0.4655V  -1.1490e-02A  -9.2677e-03A  -1.4348e-02A
-0.4410V  -1.0897e-02A  -8.7896e-03A  -1.3607e-02A
-0.4165V  -1.0303e-02A  -8.3097e-03A  -1.2864e-02A
-0.3920V  -9.7058e-03A  -7.8283e-03A  -1.2119e-02A
-0.3675V  -9.1072e-03A  -7.3453e-03A  -1.1371e-02A
-0.3430V  -8.5070e-03A  -6.8608e-03A  -1.0621e-02A
-0.3185V  -7.9052e-03A  -6.3751e-03A  -9.8695e-03A
-0.2940V  -7.3019e-03A  -5.8881e-03A  -9.1163e-03A
-0.2695V  -6.6973e-03A  -5.4000e-03A  -8.3614e-03A
-0.2450V  -6.0915e-03A  -4.9110e-03A  -7.6051e-03A
-0.2205V  -5.4846e-03A  -4.4211e-03A  -6.8476e-03A
-0.1960V  -4.8767e-03A  -3.9305e-03A  -6.0889e-03A
-0.1715V  -4.2681e-03A  -3.4394e-03A  -5.3292e-03A
-0.1470V  -3.6588e-03A  -2.9478e-03A  -4.5687e-03A
-0.1225V  -3.0491e-03A  -2.4560e-03A  -3.8076e-03A
-0.0980V  -2.4390e-03A  -1.9641e-03A  -3.0461e-03A
-0.0735V  -1.8289e-03A  -1.4723e-03A  -2.2844e-03A
-0.0490V  -1.2188e-03A  -9.8087e-04A  -1.5226e-03A
-0.0245V  -6.0912e-04A  -4.9002e-04A  -7.6104e-04A
0.0000V  -4.9740e-11A  -8.0065e-11A  -4.9195e-11A
0.0245V  6.0837e-04A  4.8903e-04A  7.6039e-04A
0.0490V  1.2158e-03A  9.7691e-04A  1.5199e-03A
0.0735V  1.8221e-03A  1.4634e-03A  2.2784e-03A
0.0980V  2.4269e-03A  1.9481e-03A  3.0355e-03A
0.1225V  3.0300e-03A  2.4307e-03A  3.7908e-03A
0.1470V  3.6310e-03A  2.9110e-03A  4.5443e-03A
0.1715V  4.2298e-03A  3.3887e-03A  5.2954e-03A
0.1960V  4.8259e-03A  3.8633e-03A  6.0441e-03A
0.2205V  5.4191e-03A  4.3345e-03A  6.7899e-03A
0.2450V  6.0091e-03A  4.8021e-03A  7.5326e-03A
0.2695V  6.5956e-03A  5.2655e-03A  8.2719e-03A
0.2940V  7.1781e-03A  5.7243e-03A  9.0075e-03A
0.3185V  7.7565e-03A  6.1782e-03A  9.7391e-03A
0.3430V  8.3303e-03A  6.6266e-03A  1.0466e-02A
0.3675V  8.8991e-03A  7.0691e-03A  1.1189e-02A
0.3920V  9.4625e-03A  7.5051e-03A  1.1906e-02A
0.4165V  1.0020e-02A  7.9341e-03A  1.2618e-02A
0.4410V  1.0572e-02A  8.3553e-03A  1.3324e-02A
0.4655V  1.1116e-02A  8.7683e-03A  1.4024e-02A
0.4900V  1.1653e-02A  9.1725e-03A  1.4718e-02A
0.5145V  1.2183e-02A  9.5668e-03A  1.5404e-02A
0.5390V  1.2704e-02A  9.9507e-03A  1.6082e-02A
0.5635V  1.3215e-02A  1.0324e-02A  1.6753e-02A
0.5880V  1.3717e-02A  1.0685e-02A  1.7414e-02A
0.6125V  1.4209e-02A  1.1033e-02A  1.8067e-02A
0.6370V  1.4690e-02A  1.1368e-02A  1.8709e-02A
0.6615V  1.5158e-02A  1.1690e-02A  1.9341e-02A
0.6860V  1.5615e-02A  1.1996e-02A  1.9962e-02A
0.7105V  1.6058e-02A  1.2288e-02A  2.0571e-02A
0.7350V  1.6487e-02A  1.2563e-02A  2.1167e-02A
0.7595V  1.6901e-02A  1.2823e-02A  2.1750e-02A
0.7840V  1.7300e-02A  1.3065e-02A  2.2319e-02A
0.8085V  1.7683e-02A  1.3290e-02A  2.2873e-02A
0.8330V  1.8049e-02A  1.3498e-02A  2.3412e-02A
0.8575V  1.8398e-02A  1.3691e-02A  2.3935e-02A
0.8820V  1.8728e-02A  1.3867e-02A  2.4441e-02A
0.9065V  1.9041e-02A  1.4028e-02A  2.4929e-02A
0.9310V  1.9335e-02A  1.4176e-02A  2.5399e-02A
0.9555V  1.9610e-02A  1.4311e-02A  2.5851e-02A
0.9800V  1.9866e-02A  1.4435e-02A  2.6282e-02A
1.0045V  2.0105e-02A  1.4549e-02A  2.6694e-02A
1.0290V  2.0326e-02A  1.4653e-02A  2.7085e-02A
1.0535V  2.0531e-02A  1.4750e-02A  2.7456e-02A
1.0780V  2.0721e-02A  1.4840e-02A  2.7806e-02A
1.1025V  2.0897e-02A  1.4923e-02A  2.8135e-02A
1.1270V  2.1060e-02A  1.5001e-02A  2.8445e-02A
1.1515V  2.1212e-02A  1.5075e-02A  2.8736e-02A
1.1760V  2.1353e-02A  1.5144e-02A  2.9008e-02A
1.2005V  2.1484e-02A  1.5209e-02A  2.9262e-02A
1.2250V  2.1607e-02A  1.5271e-02A  2.9500e-02A
1.2495V  2.1723e-02A  1.5330e-02A  2.9723e-02A
1.2740V  2.1832e-02A  1.5387e-02A  2.9932e-02A
1.2985V  2.1934e-02A  1.5441e-02A  3.0128e-02A
1.3230V  2.2032e-02A  1.5493e-02A  3.0312e-02A
1.3475V  2.2125e-02A  1.5543e-02A  3.0486e-02A
1.3720V  2.2213e-02A  1.5591e-02A  3.0649e-02A
1.3965V  2.2297e-02A  1.5638e-02A  3.0804e-02A
1.4210V  2.2378e-02A  1.5684e-02A  3.0951e-02A
1.4455V  2.2456e-02A  1.5728e-02A  3.1091e-02A
1.4700V  2.2531e-02A  1.5770e-02A  3.1224e-02A
|
[POWER Clamp]
| vdd_dq less pad voltage  I(typ)  I(min)  I(max)
-0.7350V  1.3892e-10A  1.5693e-10A  1.6413e-10A
-0.7105V  1.1509e-10A  1.3184e-10A  1.3464e-10A
-0.6860V  9.5900e-11A  1.1141e-10A  1.1109e-10A
-0.6615V  8.0377e-11A  9.4705e-11A  9.2182e-11A
-0.6370V  6.7761e-11A  8.0978e-11A  7.6940e-11A
-0.6125V  5.7460e-11A  6.9651e-11A  6.4593e-11A
-0.5880V  4.9013e-11A  6.0264e-11A  5.4545e-11A
-0.5635V  4.2055e-11A  5.2453e-11A  4.6331e-11A
-0.5390V  3.6298e-11A  4.5926e-11A  3.9587e-11A
-0.5145V  3.1516e-11A  4.0450e-11A  3.4024e-11A
-0.4900V  2.7527e-11A  3.5840e-11A  2.9417e-11A
-0.4655V  2.4187e-11A  3.1946e-11A  2.5587e-11A
-0.4410V  2.1379e-11A  2.8642e-11A  2.2388e-11A
-0.4165V  1.9008e-11A  2.5831e-11A  1.9706e-11A
-0.3920V  1.7000e-11A  2.3431e-11A  1.7447e-11A
-0.3675V  1.5293e-11A  2.1375e-11A  1.5538e-11A
-0.3430V  1.3836e-11A  1.9610e-11A  1.3920e-11A
-0.3185V  1.2590e-11A  1.8090e-11A  1.2542e-11A
-0.2940V  1.1520e-11A  1.6777e-11A  1.1365e-11A
-0.2695V  1.0598e-11A  1.5641e-11A  1.0358e-11A
-0.2450V  9.8021e-12A  1.4654e-11A  9.4913e-12A
-0.2205V  9.1126e-12A  1.3796e-11A  8.7447e-12A
-0.1960V  8.5129e-12A  1.3045e-11A  8.0987e-12A
-0.1715V  7.9893e-12A  1.2386e-11A  7.5378e-12A
-0.1470V  7.5298e-12A  1.1805e-11A  7.0488e-12A
-0.1225V  7.1242e-12A  1.1287e-11A  6.6205e-12A
-0.0980V  6.7634e-12A  1.0820e-11A  6.2433e-12A
-0.0735V  6.4391e-12A  1.0393e-11A  5.9086e-12A
-0.0490V  6.1436e-12A  9.9956e-12A  5.6088e-12A
-0.0245V  5.8697e-12A  9.6152e-12A  5.3369e-12A
0.0000V  5.6101e-12A  9.2404e-12A  5.0864e-12A
0.0245V  5.3575e-12A  8.8587e-12A  4.8510e-12A
0.0490V  5.1044e-12A  8.4564e-12A  4.6241e-12A
0.0735V  4.8425e-12A  8.0186e-12A  4.3994e-12A
0.0980V  4.5630e-12A  7.5288e-12A  4.1697e-12A
0.1225V  4.2560e-12A  6.9687e-12A  3.9277e-12A
0.1470V  3.9108e-12A  6.3183e-12A  3.6653e-12A
0.1715V  3.5154e-12A  5.5553e-12A  3.3732e-12A
0.1960V  3.0567e-12A  4.6509e-12A  3.0417e-12A
0.2205V  2.5208e-12A  3.5794e-12A  2.6596e-12A
0.2450V  1.8934e-12A  2.2895e-12A  2.2154e-12A
0.2695V  1.1596e-12A  6.9217e-13A  1.6964e-12A
0.2940V  3.0286e-13A  -1.3764e-12A  1.0912e-12A
0.3185V  -6.8942e-13A  -4.1864e-12A  3.8909e-13A
0.3430V  -1.8546e-12A  -8.0545e-12A  -4.2044e-13A
0.3675V  -3.2795e-12A  -1.3157e-11A  -1.3406e-12A
0.3920V  -5.1491e-12A  -1.9366e-11A  -2.3916e-12A
0.4165V  -7.7094e-12A  -2.6300e-11A  -3.6340e-12A
0.4410V  -1.1050e-11A  -3.3538e-11A  -5.2178e-12A
0.4655V  -1.4941e-11A  -4.1004e-11A  -7.3379e-12A
0.4900V  -1.8986e-11A  -5.1354e-11A  -1.0016e-11A
0.5145V  -2.2896e-11A  -6.3895e-11A  -1.2998e-11A
0.5390V  -2.8129e-11A  -7.7194e-11A  -1.5941e-11A
0.5635V  -3.5890e-11A  -9.3942e-11A  -1.8691e-11A
0.5880V  -4.5616e-11A  -1.1459e-10A  -2.3527e-11A
0.6125V  -5.8610e-11A  -1.2975e-10A  -3.1241e-11A
0.6370V  -6.9669e-11A  -1.4144e-10A  -4.1441e-11A
0.6615V  -7.7686e-11A  -1.5969e-10A  -5.1676e-11A
0.6860V  -9.0099e-11A  -1.7203e-10A  -5.9259e-11A
0.7105V  -1.0176e-10A  -1.7837e-10A  -6.7790e-11A
0.7350V  -1.0910e-10A  -1.7981e-10A  -8.0195e-11A
0.7595V  -1.1265e-10A  -1.7743e-10A  -8.9090e-11A
0.7840V  -1.1313e-10A  -1.7219e-10A  -9.4421e-11A
0.8085V  -1.1120e-10A  -1.6492e-10A  -9.6699e-11A
0.8330V  -1.0750e-10A  -1.5630e-10A  -9.6494e-11A
0.8575V  -1.0253e-10A  -1.4687e-10A  -9.4361e-11A
0.8820V  -9.6749e-11A  -1.3706e-10A  -9.0807e-11A
0.9065V  -9.0509e-11A  -1.2721e-10A  -8.6272e-11A
0.9310V  -8.4087e-11A  -1.1756e-10A  -8.1121e-11A
0.9555V  -7.7696e-11A  -1.0828e-10A  -7.5649e-11A
0.9800V  -7.1486e-11A  -9.9491e-11A  -7.0083e-11A
1.0045V  -6.5566e-11A  -9.1276e-11A  -6.4593e-11A
1.0290V  -6.0001e-11A  -8.3664e-11A  -5.9299e-11A
1.0535V  -5.4826e-11A  -7.6669e-11A  -5.4284e-11A
1.0780V  -5.0070e-11A  -7.0283e-11A  -4.9596e-11A
1.1025V  -4.5728e-11A  -6.4488e-11A  -4.5262e-11A
1.1270V  -4.1793e-11A  -5.9255e-11A  -4.1288e-11A
1.1515V  -3.8243e-11A  -5.4551e-11A  -3.7683e-11A
1.1760V  -3.5050e-11A  -5.0339e-11A  -3.4421e-11A
1.2005V  -3.2198e-11A  -4.6582e-11A  -3.1483e-11A
1.2250V  -2.9660e-11A  -4.3245e-11A  -2.8860e-11A
1.2495V  -2.7415e-11A  -4.0293e-11A  -2.6530e-11A
1.2740V  -2.5421e-11A  -3.7691e-11A  -2.4456e-11A
1.2985V  -2.3671e-11A  -3.5410e-11A  -2.2623e-11A
1.3230V  -2.2136e-11A  -3.3421e-11A  -2.1009e-11A
1.3475V  -2.0802e-11A  -3.1699e-11A  -1.9593e-11A
1.3720V  -1.9639e-11A  -3.0223e-11A  -1.8357e-11A
1.3965V  -1.8642e-11A  -2.8974e-11A  -1.7284e-11A
1.4210V  -1.7796e-11A  -2.7934e-11A  -1.6359e-11A
1.4455V  -1.7084e-11A  -2.7089e-11A  -1.5570e-11A
1.4700V  -1.6496e-11A  -2.6430e-11A  -1.4904e-11A
|
|------------------------------------------------------------------------------
[Model]  venra_dq_odt_off
Model_type  Input
Polarity  Non-Inverting
Vinl = 0.1247V
Vinh = 0.1252V
| variable  typ  min  max
C_comp  2.1572e-13F  1.7731e-13F  2.5447e-13F
|
[Model Spec]
| subparameter  typ  min  max
Vinl  1.2471e-01V  1.3261e-01V  1.1625e-01V
Vinh  1.2523e-01V  1.3359e-01V  1.1680e-01V
|
[Temperature Range]  25.0  105.0  0.0
[Voltage Range]  0.700V  0.665V  0.735V
[GND Clamp]
| pad voltage  I(typ)  I(min)  I(max)
-0.7350V  -8.9040e-03A  -7.1973e-03A  -1.1294e-02A
-0.7105V  -8.3934e-03A  -6.7936e-03A  -1.0645e-02A
-0.6860V  -7.8853e-03A  -6.3920e-03A  -9.9985e-03A
-0.6615V  -7.3796e-03A  -5.9928e-03A  -9.3554e-03A
-0.6370V  -6.8773e-03A  -5.5963e-03A  -8.7162e-03A
-0.6125V  -6.3783e-03A  -5.2029e-03A  -8.0815e-03A
-0.5880V  -5.8835e-03A  -4.8130e-03A  -7.4518e-03A
-0.5635V  -5.3933e-03A  -4.4272e-03A  -6.8280e-03A
-0.5390V  -4.9084e-03A  -4.0460e-03A  -6.2110e-03A
-0.5145V  -4.4299e-03A  -3.6701e-03A  -5.6019e-03A
-0.4900V  -3.9590e-03A  -3.3004e-03A  -5.0017e-03A
-0.4655V  -3.4965e-03A  -2.9380e-03A  -4.4127e-03A
-0.4410V  -3.0445e-03A  -2.5841e-03A  -3.8369e-03A
-0.4165V  -2.6053e-03A  -2.2403e-03A  -3.2767e-03A
-0.3920V  -2.1817e-03A  -1.9086e-03A  -2.7354e-03A
-0.3675V  -1.7771e-03A  -1.5916e-03A  -2.2189e-03A
-0.3430V  -1.3971e-03A  -1.2923e-03A  -1.7326e-03A
-0.3185V  -1.0474e-03A  -1.0148e-03A  -1.2857e-03A
-0.2940V  -7.3764e-04A  -7.6388e-04A  -8.8991e-04A
-0.2695V  -4.7740e-04A  -5.4590e-04A  -5.5972e-04A
-0.2450V  -2.7723e-04A  -3.6511e-04A  -3.1013e-04A
-0.2205V  -1.4233e-04A  -2.2646e-04A  -1.4846e-04A
-0.1960V  -6.5054e-05A  -1.2975e-04A  -6.2115e-05A
-0.1715V  -2.7325e-05A  -6.9179e-05A  -2.3730e-05A
-0.1470V  -1.0928e-05A  -3.4866e-05A  -8.6435e-06A
-0.1225V  -4.2558e-06A  -1.6876e-05A  -3.0755e-06A
-0.0980V  -1.6265e-06A  -7.9042e-06A  -1.0772e-06A
-0.0735V  -6.0569e-07A  -3.5543e-06A  -3.6896e-07A
-0.0490V  -2.1212e-07A  -1.4766e-06A  -1.1951e-07A
-0.0245V  -6.0009e-08A  -4.8075e-07A  -3.1676e-08A
0.0000V  -1.1564e-21A  5.9898e-18A  -5.8647e-22A
0.0245V  2.3566e-08A  2.3030e-07A  1.1412e-08A
0.0490V  3.2845e-08A  3.4022e-07A  1.5577e-08A
0.0735V  3.7020e-08A  3.9497e-07A  1.7414e-08A
0.0980V  3.9340e-08A  4.2596e-07A  1.8451e-08A
0.1225V  4.0933e-08A  4.4575e-07A  1.9195e-08A
0.1470V  4.2237e-08A  4.6036e-07A  1.9829e-08A
0.1715V  4.3415e-08A  4.7251e-07A  2.0420e-08A
0.1960V  4.4535e-08A  4.8338e-07A  2.0994e-08A
0.2205V  4.5628e-08A  4.9354e-07A  2.1565e-08A
0.2450V  4.6711e-08A  5.0328e-07A  2.2142e-08A
0.2695V  4.7795e-08A  5.1276e-07A  2.2731e-08A
0.2940V  4.8888e-08A  5.2208e-07A  2.3335e-08A
0.3185V  4.9995e-08A  5.3131e-07A  2.3958e-08A
0.3430V  5.1120e-08A  5.4048e-07A  2.4605e-08A
0.3675V  5.2266e-08A  5.4965e-07A  2.5277e-08A
0.3920V  5.3438e-08A  5.5881e-07A  2.5977e-08A
0.4165V  5.4636e-08A  5.6801e-07A  2.6708e-08A
0.4410V  5.5863e-08A  5.7724e-07A  2.7471e-08A
0.4655V  5.7121e-08A  5.8653e-07A  2.8269e-08A
0.4900V  5.8412e-08A  5.9588e-07A  2.9101e-08A
0.5145V  5.9736e-08A  6.0530e-07A  2.9970e-08A
0.5390V  6.1095e-08A  6.1480e-07A  3.0874e-08A
0.5635V  6.2488e-08A  6.2438e-07A  3.1816e-08A
0.5880V  6.3915e-08A  6.3405e-07A  3.2794e-08A
0.6125V  6.5378e-08A  6.4381e-07A  3.3807e-08A
0.6370V  6.6875e-08A  6.5367e-07A  3.4856e-08A
0.6615V  6.8407e-08A  6.6363e-07A  3.5939e-08A
0.6860V  6.9972e-08A  6.7369e-07A  3.7056e-08A
0.7105V  7.1571e-08A  6.8386e-07A  3.8203e-08A
0.7350V  7.3204e-08A  6.9413e-07A  3.9382e-08A
0.7595V  7.4869e-08A  7.0452e-07A  4.0592e-08A
0.7840V  7.6566e-08A  7.1501e-07A  4.1831e-08A
0.8085V  7.8296e-08A  7.2562e-07A  4.3097e-08A
0.8330V  8.0057e-08A  7.3635e-07A  4.4390e-08A
0.8575V  8.1850e-08A  7.4720e-07A  4.5710e-08A
0.8820V  8.3674e-08A  7.5817e-07A  4.7056e-08A
0.9065V  8.5531e-08A  7.6926e-07A  4.8428e-08A
0.9310V  8.7419e-08A  7.8048e-07A  4.9824e-08A
0.9555V  8.9340e-08A  7.9183e-07A  5.1245e-08A
0.9800V  9.1295e-08A  8.0331e-07A  5.2692e-08A
1.0045V  9.3284e-08A  8.1493e-07A  5.4165e-08A
1.0290V  9.5309e-08A  8.2668e-07A  5.5665e-08A
1.0535V  9.7372e-08A  8.3859e-07A  5.7192e-08A
1.0780V  9.9473e-08A  8.5064e-07A  5.8749e-08A
1.1025V  1.0162e-07A  8.6284e-07A  6.0335e-08A
1.1270V  1.0380e-07A  8.7521e-07A  6.1955e-08A
1.1515V  1.0604e-07A  8.8774e-07A  6.3611e-08A
1.1760V  1.0832e-07A  9.0045e-07A  6.5304e-08A
1.2005V  1.1066e-07A  9.1333e-07A  6.7039e-08A
1.2250V  1.1306e-07A  9.2641e-07A  6.8818e-08A
1.2495V  1.1553e-07A  9.3970e-07A  7.0652e-08A
1.2740V  1.1807e-07A  9.5320e-07A  7.2539e-08A
1.2985V  1.2068e-07A  9.6693e-07A  7.4491e-08A
1.3230V  1.2340e-07A  9.8092e-07A  7.6515e-08A
1.3475V  1.2621e-07A  9.9517e-07A  7.8621e-08A
1.3720V  1.2914e-07A  1.0097e-06A  8.0819e-08A
1.3965V  1.3220e-07A  1.0246e-06A  8.3125e-08A
1.4210V  1.3541e-07A  1.0398e-06A  8.5552e-08A
1.4455V  1.3879e-07A  1.0554e-06A  8.8122e-08A
1.4700V  1.4238e-07A  1.0715e-06A  9.0857e-08A
|
[POWER Clamp]
| vdd_dq less pad voltage  I(typ)  I(min)  I(max)
-0.7350V  1.3892e-10A  1.5693e-10A  1.6413e-10A
-0.7105V  1.1509e-10A  1.3184e-10A  1.3464e-10A
-0.6860V  9.5900e-11A  1.1141e-10A  1.1109e-10A
-0.6615V  8.0377e-11A  9.4705e-11A  9.2182e-11A
-0.6370V  6.7761e-11A  8.0978e-11A  7.6940e-11A
-0.6125V  5.7460e-11A  6.9651e-11A  6.4593e-11A
-0.5880V  4.9013e-11A  6.0264e-11A  5.4545e-11A
-0.5635V  4.2055e-11A  5.2453e-11A  4.6331e-11A
-0.5390V  3.6298e-11A  4.5926e-11A  3.9587e-11A
-0.5145V  3.1516e-11A  4.0450e-11A  3.4024e-11A
-0.4900V  2.7527e-11A  3.5840e-11A  2.9417e-11A
-0.4655V  2.4187e-11A  3.1946e-11A  2.5587e-11A
-0.4410V  2.1379e-11A  2.8642e-11A  2.2388e-11A
-0.4165V  1.9008e-11A  2.5831e-11A  1.9706e-11A
-0.3920V  1.7000e-11A  2.3431e-11A  1.7447e-11A
-0.3675V  1.5293e-11A  2.1375e-11A  1.5538e-11A
-0.3430V  1.3836e-11A  1.9610e-11A  1.3920e-11A
-0.3185V  1.2590e-11A  1.8090e-11A  1.2542e-11A
-0.2940V  1.1520e-11A  1.6777e-11A  1.1365e-11A
-0.2695V  1.0598e-11A  1.5641e-11A  1.0358e-11A
-0.2450V  9.8021e-12A  1.4654e-11A  9.4913e-12A
-0.2205V  9.1126e-12A  1.3796e-11A  8.7447e-12A
-0.1960V  8.5129e-12A  1.3045e-11A  8.0987e-12A
-0.1715V  7.9893e-12A  1.2386e-11A  7.5378e-12A
-0.1470V  7.5298e-12A  1.1805e-11A  7.0488e-12A
-0.1225V  7.1242e-12A  1.1287e-11A  6.6205e-12A
-0.0980V  6.7634e-12A  1.0820e-11A  6.2433e-12A
-0.0735V  6.4391e-12A  1.0393e-11A  5.9086e-12A
-0.0490V  6.1436e-12A  9.9956e-12A  5.6088e-12A
-0.0245V  5.8697e-12A  9.6152e-12A  5.3369e-12A
0.0000V  5.6101e-12A  9.2404e-12A  5.0864e-12A
0.0245V  5.3575e-12A  8.8587e-12A  4.8510e-12A
0.0490V  5.1044e-12A  8.4564e-12A  4.6241e-12A
0.0735V  4.8425e-12A  8.0186e-12A  4.3994e-12A
0.0980V  4.5630e-12A  7.5288e-12A  4.1697e-12A
0.1225V  4.2560e-12A  6.9687e-12A  3.9277e-12A
0.1470V  3.9108e-12A  6.3183e-12A  3.6653e-12A
0.1715V  3.5154e-12A  5.5553e-12A  3.3732e-12A
0.1960V  3.0567e-12A  4.6509e-12A  3.0417e-12A
0.2205V  2.5208e-12A  3.5794e-12A  2.6596e-12A
0.2450V  1.8934e-12A  2.2895e-12A  2.2154e-12A
0.2695V  1.1596e-12A  6.9217e-13A  1.6964e-12A
0.2940V  3.0286e-13A  -1.3764e-12A  1.0912e-12A
0.3185V  -6.8942e-13A  -4.1864e-12A  3.8909e-13A
0.3430V  -1.8546e-12A  -8.0545e-12A  -4.2044e-13A
0.3675V  -3.2795e-12A  -1.3157e-11A  -1.3406e-12A
0.3920V  -5.1491e-12A  -1.9366e-11A  -2.3916e-12A
0.4165V  -7.7094e-12A  -2.6300e-11A  -3.6340e-12A
0.4410V  -1.1050e-11A  -3.3538e-11A  -5.2178e-12A
0.4655V  -1.4941e-11A  -4.1004e-11A  -7.3379e-12A
0.4900V  -1.8986e-11A  -5.1354e-11A  -1.0016e-11A
0.5145V  -2.2896e-11A  -6.3895e-11A  -1.2998e-11A
0.5390V  -2.8129e-11A  -7.7194e-11A  -1.5941e-11A
0.5635V  -3.5890e-11A  -9.3942e-11A  -1.8691e-11A
0.5880V  -4.5616e-11A  -1.1459e-10A  -2.3527e-11A
0.6125V  -5.8610e-11A  -1.2975e-10A  -3.1241e-11A
0.6370V  -6.9669e-11A  -1.4144e-10A  -4.1441e-11A
0.6615V  -7.7686e-11A  -1.5969e-10A  -5.1676e-11A
0.6860V  -9.0099e-11A  -1.7203e-10A  -5.9259e-11A
0.7105V  -1.0176e-10A  -1.7837e-10A  -6.7790e-11A
0.7350V  -1.0910e-10A  -1.7981e-10A  -8.0195e-11A
0.7595V  -1.1265e-10A  -1.7743e-10A  -8.9090e-11A
0.7840V  -1.1313e-10A  -1.7219e-10A  -9.4421e-11A
0.8085V  -1.1120e-10A  -1.6492e-10A  -9.6699e-11A
0.8330V  -1.0750e-10A  -1.5630e-10A  -9.6494e-11A
0.8575V  -1.0253e-10A  -1.4687e-10A  -9.4361e-11A
0.8820V  -9.6749e-11A  -1.3706e-10A  -9.0807e-11A
0.9065V  -9.0509e-11A  -1.2721e-10A  -8.6272e-11A
0.9310V  -8.4087e-11A  -1.1756e-10A  -8.1121e-11A
0.9555V  -7.7696e-11A  -1.0828e-10A  -7.5649e-11A
0.9800V  -7.1486e-11A  -9.9491e-11A  -7.0083e-11A
1.0045V  -6.5566e-11A  -9.1276e-11A  -6.4593e-11A
1.0290V  -6.0001e-11A  -8.3664e-11A  -5.9299e-11A
1.0535V  -5.4826e-11A  -7.6669e-11A  -5.4284e-11A
1.0780V  -5.0070e-11A  -7.0283e-11A  -4.9596e-11A
1.1025V  -4.5728e-11A  -6.4488e-11A  -4.5262e-11A
1.1270V  -4.1793e-11A  -5.9255e-11A  -4.1288e-11A
1.1515V  -3.8243e-11A  -5.4551e-11A  -3.7683e-11A
1.1760V  -3.5050e-11A  -5.0339e-11A  -3.4421e-11A
1.2005V  -3.2198e-11A  -4.6582e-11A  -3.1483e-11A
1.2250V  -2.9660e-11A  -4.3245e-11A  -2.8860e-11A
1.2495V  -2.7415e-11A  -4.0293e-11A  -2.6530e-11A
1.2740V  -2.5421e-11A  -3.7691e-11A  -2.4456e-11A
1.2985V  -2.3671e-11A  -3.5410e-11A  -2.2623e-11A
1.3230V  -2.2136e-11A  -3.3421e-11A  -2.1009e-11A
1.3475V  -2.0802e-11A  -3.1699e-11A  -1.9593e-11A
1.3720V  -1.9639e-11A  -3.0223e-11A  -1.8357e-11A
1.3965V  -1.8642e-11A  -2.8974e-11A  -1.7284e-11A
1.4210V  -1.7796e-11A  -2.7934e-11A  -1.6359e-11A
1.4455V  -1.7084e-11A  -2.7089e-11A  -1.5570e-11A
1.4700V  -1.6496e-11A  -2.6430e-11A  -1.4904e-11A
|
|------------------------------------------------------------------------------
[Model]  venra_dqs_odt40
Model_type  Input
Polarity  Non-Inverting
Vinl = 0.1245V
Vinh = 0.1250V
| variable  typ  min  max
C_comp  2.1134e-13F  1.7277e-13F  2.5060e-13F
|
[Model Spec]
| subparameter  typ  min  max
Vinl  1.2451e-01V  1.3225e-01V  1.1603e-01V
Vinh  1.2502e-01V  1.3324e-01V  1.1659e-01V
|
[Temperature Range]  25.0  105.0  0.0
[Voltage Range]  0.700V  0.665V  0.735V
[GND Clamp]
| pad voltage  I(typ)  I(min)  I(max)
-0.7350V  -1.7840e-02A  -1.4385e-02A  -2.2296e-02A
-0.7105V  -1.7278e-02A  -1.3933e-02A  -2.1592e-02A
-0.6860V  -1.6713e-02A  -1.3477e-02A  -2.0883e-02A
-0.6615V  -1.6144e-02A  -1.3019e-02A  -2.0171e-02A
-0.6370V  -1.5572e-02A  -1.2558e-02A  -1.9455e-02A
-0.6125V  -1.4997e-02A  -1.2095e-02A  -1.8735e-02A
-0.5880V  -1.4419e-02A  -1.1629e-02A  -1.8012e-02A
-0.5635V  -1.3838e-02A  -1.1161e-02A  -1.7285e-02A
-0.5390V  -1.3255e-02A  -1.0691e-02A  -1.6555e-02A
-0.5145V  -1.2669e-02A  -1.0218e-02A  -1.5822e-02A
-0.4900V  -1.2081e-02A  -9.7440e-03A  -1.5087e-02A
-0.4655V  -1.1490e-02A  -9.2677e-03A  -1.4348e-02A
-0.4410V  -1.0897e-02A  -8.7896e-03A  -1.3607e-02A
-0.4165V  -1.0303e-02A  -8.3097e-03A  -1.2864e-02A
-0.3920V  -9.7058e-03A  -7.8283e-03A  -1.2119e-02A
-0.3675V  -9.1072e-03A  -7.3453e-03A  -1.1371e-02A
-0.3430V  -8.5070e-03A  -6.8608e-03A  -1.0621e-02A
-0.3185V  -7.9052e-03A  -6.3751e-03A  -9.8695e-03A
-0.2940V  -7.3019e-03A  -5.8881e-03A  -9.1163e-03A
-0.2695V  -6.6973e-03A  -5.4000e-03A  -8.3614e-03A
-0.2450V  -6.0915e-03A  -4.9110e-03A  -7.6051e-03A
-0.2205V  -5.4846e-03A  -4.4211e-03A  -6.8476e-03A
-0.1960V  -4.8767e-03A  -3.9305e-03A  -6.0889e-03A
-0.1715V  -4.2681e-03A  -3.4394e-03A  -5.3292e-03A
-0.1470V  -3.6588e-03A  -2.9478e-03A  -4.5687e-03A
-0.1225V  -3.0491e-03A  -2.4560e-03A  -3.8076e-03A
-0.0980V  -2.4390e-03A  -1.9641e-03A  -3.0461e-03A
-0.0735V  -1.8289e-03A  -1.4723e-03A  -2.2844e-03A
-0.0490V  -1.2188e-03A  -9.8087e-04A  -1.5226e-03A
-0.0245V  -6.0912e-04A  -4.9002e-04A  -7.6104e-04A
0.0000V  -4.9740e-11A  -8.0065e-11A  -4.9195e-11A
0.0245V  6.0837e-04A  4.8903e-04A  7.6039e-04A
0.0490V  1.2158e-03A  9.7691e-04A  1.5199e-03A
0.0735V  1.8221e-03A  1.4634e-03A  2.2784e-03A
0.0980V  2.4269e-03A  1.9481e-03A  3.0355e-03A
0.1225V  3.0300e-03A  2.4307e-03A  3.7908e-03A
0.1470V  3.6310e-03A  2.9110e-03A  4.5443e-03A
0.1715V  4.2298e-03A  3.3887e-03A  5.2954e-03A
0.1960V  4.8259e-03A  3.8633e-03A  6.0441e-03A
0.2205V  5.4191e-03A  4.3345e-03A  6.7899e-03A
0.2450V  6.0091e-03A  4.8021e-03A  7.5326e-03A
0.2695V  6.5956e-03A  5.2655e-03A  8.2719e-03A
0.2940V  7.1781e-03A  5.7243e-03A  9.0075e-03A
0.3185V  7.7565e-03A  6.1782e-03A  9.7391e-03A
0.3430V  8.3303e-03A  6.6266e-03A  1.0466e-02A
0.3675V  8.8991e-03A  7.0691e-03A  1.1189e-02A
0.3920V  9.4625e-03A  7.5051e-03A  1.1906e-02A
0.4165V  1.0020e-02A  7.9341e-03A  1.2618e-02A
0.4410V  1.0572e-02A  8.3553e-03A  1.3324e-02A
0.4655V  1.1116e-02A  8.7683e-03A  1.4024e-02A
0.4900V  1.1653e-02A  9.1725e-03A  1.4718e-02A
0.5145V  1.2183e-02A  9.5668e-03A  1.5404e-02A
0.5390V  1.2704e-02A  9.9507e-03A  1.6082e-02A
0.5635V  1.3215e-02A  1.0324e-02A  1.6753e-02A
0.5880V  1.3717e-02A  1.0685e-02A  1.7414e-02A
0.6125V  1.4209e-02A  1.1033e-02A  1.8067e-02A
0.6370V  1.4690e-02A  1.1368e-02A  1.8709e-02A
0.6615V  1.5158e-02A  1.1690e-02A  1.9341e-02A
0.6860V  1.5615e-02A  1.1996e-02A  1.9962e-02A
0.7105V  1.6058e-02A  1.2288e-02A  2.0571e-02A
0.7350V  1.6487e-02A  1.2563e-02A  2.1167e-02A
0.7595V  1.6901e-02A  1.2823e-02A  2.1750e-02A
0.7840V  1.7300e-02A  1.3065e-02A  2.2319e-02A
0.8085V  1.7683e-02A  1.3290e-02A  2.2873e-02A
0.8330V  1.8049e-02A  1.3498e-02A  2.3412e-02A
0.8575V  1.8398e-02A  1.3691e-02A  2.3935e-02A
0.8820V  1.8728e-02A  1.3867e-02A  2.4441e-02A
0.9065V  1.9041e-02A  1.4028e-02A  2.4929e-02A
0.9310V  1.9335e-02A  1.4176e-02A  2.5399e-02A
0.9555V  1.9610e-02A  1.4311e-02A  2.5851e-02A
0.9800V  1.9866e-02A  1.4435e-02A  2.6282e-02A
1.0045V  2.0105e-02A  1.4549e-02A  2.6694e-02A
1.0290V  2.0326e-02A  1.4653e-02A  2.7085e-02A
1.0535V  2.0531e-02A  1.4750e-02A  2.7456e-02A
1.0780V  2.0721e-02A  1.4840e-02A  2.7806e-02A
1.1025V  2.0897e-02A  1.4923e-02A  2.8135e-02A
1.1270V  2.1060e-02A  1.5001e-02A  2.8445e-02A
1.1515V  2.1212e-02A  1.5075e-02A  2.8736e-02A
1.1760V  2.1353e-02A  1.5144e-02A  2.9008e-02A
1.2005V  2.1484e-02A  1.5209e-02A  2.9262e-02A
1.2250V  2.1607e-02A  1.5271e-02A  2.9500e-02A
1.2495V  2.1723e-02A  1.5330e-02A  2.9723e-02A
1.2740V  2.1832e-02A  1.5387e-02A  2.9932e-02A
1.2985V  2.1934e-02A  1.5441e-02A  3.0128e-02A
1.3230V  2.2032e-02A  1.5493e-02A  3.0312e-02A
1.3475V  2.2125e-02A  1.5543e-02A  3.0486e-02A
1.3720V  2.2213e-02A  1.5591e-02A  3.0649e-02A
1.3965V  2.2297e-02A  1.5638e-02A  3.0804e-02A
1.4210V  2.2378e-02A  1.5684e-02A  3.0951e-02A
1.4455V  2.2456e-02A  1.5728e-02A  3.1091e-02A
1.4700V  2.2531e-02A  1.5770e-02A  3.1224e-02A
|
[POWER Clamp]
| vdd_dq less pad voltage  I(typ)  I(min)  I(max)
-0.7350V  1.3892e-10A  1.5692e-10A  1.6413e-10A
-0.7105V  1.1509e-10A  1.3183e-10A  1.3464e-10A
-0.6860V  9.5900e-11A  1.1141e-10A  1.1109e-10A
-0.6615V  8.0377e-11A  9.4700e-11A  9.2182e-11A
-0.6370V  6.7761e-11A  8.0974e-11A  7.6940e-11A
-0.6125V  5.7460e-11A  6.9648e-11A  6.4593e-11A
-0.5880V  4.9013e-11A  6.0261e-11A  5.4545e-11A
-0.5635V  4.2055e-11A  5.2450e-11A  4.6331e-11A
-0.5390V  3.6298e-11A  4.5924e-11A  3.9587e-11A
-0.5145V  3.1516e-11A  4.0449e-11A  3.4024e-11A
-0.4900V  2.7526e-11A  3.5839e-11A  2.9417e-11A
-0.4655V  2.4187e-11A  3.1945e-11A  2.5587e-11A
-0.4410V  2.1379e-11A  2.8641e-11A  2.2388e-11A
-0.4165V  1.9008e-11A  2.5830e-11A  1.9706e-11A
-0.3920V  1.7000e-11A  2.3430e-11A  1.7447e-11A
-0.3675V  1.5293e-11A  2.1375e-11A  1.5538e-11A
-0.3430V  1.3836e-11A  1.9609e-11A  1.3920e-11A
-0.3185V  1.2590e-11A  1.8089e-11A  1.2542e-11A
-0.2940V  1.1520e-11A  1.6777e-11A  1.1365e-11A
-0.2695V  1.0598e-11A  1.5640e-11A  1.0358e-11A
-0.2450V  9.8021e-12A  1.4654e-11A  9.4913e-12A
-0.2205V  9.1126e-12A  1.3795e-11A  8.7447e-12A
-0.1960V  8.5129e-12A  1.3045e-11A  8.0987e-12A
-0.1715V  7.9893e-12A  1.2386e-11A  7.5378e-12A
-0.1470V  7.5298e-12A  1.1804e-11A  7.0488e-12A
-0.1225V  7.1242e-12A  1.1286e-11A  6.6205e-12A
-0.0980V  6.7634e-12A  1.0820e-11A  6.2433e-12A
-0.0735V  6.4391e-12A  1.0393e-11A  5.9086e-12A
-0.0490V  6.1436e-12A  9.9955e-12A  5.6088e-12A
-0.0245V  5.8697e-12A  9.6151e-12A  5.3369e-12A
0.0000V  5.6101e-12A  9.2403e-12A  5.0864e-12A
0.0245V  5.3575e-12A  8.8586e-12A  4.8510e-12A
0.0490V  5.1044e-12A  8.4563e-12A  4.6241e-12A
0.0735V  4.8425e-12A  8.0186e-12A  4.3994e-12A
0.0980V  4.5630e-12A  7.5287e-12A  4.1697e-12A
0.1225V  4.2560e-12A  6.9687e-12A  3.9277e-12A
0.1470V  3.9108e-12A  6.3182e-12A  3.6653e-12A
0.1715V  3.5154e-12A  5.5553e-12A  3.3732e-12A
0.1960V  3.0567e-12A  4.6508e-12A  3.0417e-12A
0.2205V  2.5208e-12A  3.5793e-12A  2.6596e-12A
0.2450V  1.8934e-12A  2.2894e-12A  2.2154e-12A
0.2695V  1.1596e-12A  6.9206e-13A  1.6964e-12A
0.2940V  3.0286e-13A  -1.3766e-12A  1.0912e-12A
0.3185V  -6.8942e-13A  -4.1866e-12A  3.8909e-13A
0.3430V  -1.8546e-12A  -8.0547e-12A  -4.2044e-13A
0.3675V  -3.2795e-12A  -1.3157e-11A  -1.3406e-12A
0.3920V  -5.1491e-12A  -1.9366e-11A  -2.3916e-12A
0.4165V  -7.7094e-12A  -2.6300e-11A  -3.6340e-12A
0.4410V  -1.1050e-11A  -3.3538e-11A  -5.2178e-12A
0.4655V  -1.4941e-11A  -4.1005e-11A  -7.3379e-12A
0.4900V  -1.8986e-11A  -5.1355e-11A  -1.0016e-11A
0.5145V  -2.2896e-11A  -6.3896e-11A  -1.2998e-11A
0.5390V  -2.8129e-11A  -7.7195e-11A  -1.5941e-11A
0.5635V  -3.5890e-11A  -9.3943e-11A  -1.8691e-11A
0.5880V  -4.5616e-11A  -1.1459e-10A  -2.3527e-11A
0.6125V  -5.8610e-11A  -1.2975e-10A  -3.1241e-11A
0.6370V  -6.9669e-11A  -1.4144e-10A  -4.1441e-11A
0.6615V  -7.7686e-11A  -1.5969e-10A  -5.1676e-11A
0.6860V  -9.0099e-11A  -1.7203e-10A  -5.9259e-11A
0.7105V  -1.0176e-10A  -1.7837e-10A  -6.7790e-11A
0.7350V  -1.0910e-10A  -1.7981e-10A  -8.0195e-11A
0.7595V  -1.1265e-10A  -1.7743e-10A  -8.9090e-11A
0.7840V  -1.1313e-10A  -1.7219e-10A  -9.4421e-11A
0.8085V  -1.1120e-10A  -1.6492e-10A  -9.6699e-11A
0.8330V  -1.0750e-10A  -1.5630e-10A  -9.6494e-11A
0.8575V  -1.0253e-10A  -1.4686e-10A  -9.4361e-11A
0.8820V  -9.6749e-11A  -1.3706e-10A  -9.0807e-11A
0.9065V  -9.0509e-11A  -1.2721e-10A  -8.6272e-11A
0.9310V  -8.4087e-11A  -1.1756e-10A  -8.1121e-11A
0.9555V  -7.7696e-11A  -1.0827e-10A  -7.5649e-11A
0.9800V  -7.1486e-11A  -9.9490e-11A  -7.0083e-11A
1.0045V  -6.5566e-11A  -9.1275e-11A  -6.4593e-11A
1.0290V  -6.0001e-11A  -8.3663e-11A  -5.9299e-11A
1.0535V  -5.4826e-11A  -7.6668e-11A  -5.4284e-11A
1.0780V  -5.0070e-11A  -7.0282e-11A  -4.9596e-11A
1.1025V  -4.5728e-11A  -6.4487e-11A  -4.5262e-11A
1.1270V  -4.1793e-11A  -5.9254e-11A  -4.1288e-11A
1.1515V  -3.8243e-11A  -5.4550e-11A  -3.7683e-11A
1.1760V  -3.5050e-11A  -5.0338e-11A  -3.4421e-11A
1.2005V  -3.2198e-11A  -4.6582e-11A  -3.1483e-11A
1.2250V  -2.9660e-11A  -4.3244e-11A  -2.8860e-11A
1.2495V  -2.7415e-11A  -4.0292e-11A  -2.6530e-11A
1.2740V  -2.5421e-11A  -3.7691e-11A  -2.4456e-11A
1.2985V  -2.3671e-11A  -3.5409e-11A  -2.2623e-11A
1.3230V  -2.2136e-11A  -3.3421e-11A  -2.1009e-11A
1.3475V  -2.0802e-11A  -3.1699e-11A  -1.9593e-11A
1.3720V  -1.9639e-11A  -3.0223e-11A  -1.8357e-11A
1.3965V  -1.8642e-11A  -2.8974e-11A  -1.7284e-11A
1.4210V  -1.7796e-11A  -2.7934e-11A  -1.6359e-11A
1.4455V  -1.7084e-11A  -2.7089e-11A  -1.5570e-11A
1.4700V  -1.6496e-11A  -2.6430e-11A  -1.4904e-11A
|
|------------------------------------------------------------------------------
[Model]  venra_dqs_odt_off
Model_type  Input
Polarity  Non-Inverting
Vinl = 0.1245V
Vinh = 0.1250V
| variable  typ  min  max
C_comp  2.1572e-13F  1.7731e-13F  2.5447e-13F
|
[Model Spec]
| subparameter  typ  min  max
Vinl  1.2451e-01V  1.3225e-01V  1.1603e-01V
Vinh  1.2502e-01V  1.3324e-01V  1.1659e-01V
|
[Temperature Range]  25.0  105.0  0.0
[Voltage Range]  0.700V  0.665V  0.735V
[GND Clamp]
| pad voltage  I(typ)  I(min)  I(max)
-0.7350V  -8.9040e-03A  -7.1973e-03A  -1.1294e-02A
-0.7105V  -8.3934e-03A  -6.7936e-03A  -1.0645e-02A
-0.6860V  -7.8853e-03A  -6.3920e-03A  -9.9985e-03A
-0.6615V  -7.3796e-03A  -5.9928e-03A  -9.3554e-03A
-0.6370V  -6.8773e-03A  -5.5963e-03A  -8.7162e-03A
-0.6125V  -6.3783e-03A  -5.2029e-03A  -8.0815e-03A
-0.5880V  -5.8835e-03A  -4.8130e-03A  -7.4518e-03A
-0.5635V  -5.3933e-03A  -4.4272e-03A  -6.8280e-03A
-0.5390V  -4.9084e-03A  -4.0460e-03A  -6.2110e-03A
-0.5145V  -4.4299e-03A  -3.6701e-03A  -5.6019e-03A
-0.4900V  -3.9590e-03A  -3.3004e-03A  -5.0017e-03A
-0.4655V  -3.4965e-03A  -2.9380e-03A  -4.4127e-03A
-0.4410V  -3.0445e-03A  -2.5841e-03A  -3.8369e-03A
-0.4165V  -2.6053e-03A  -2.2403e-03A  -3.2767e-03A
-0.3920V  -2.1817e-03A  -1.9086e-03A  -2.7354e-03A
-0.3675V  -1.7771e-03A  -1.5916e-03A  -2.2189e-03A
-0.3430V  -1.3971e-03A  -1.2923e-03A  -1.7326e-03A
-0.3185V  -1.0474e-03A  -1.0148e-03A  -1.2857e-03A
-0.2940V  -7.3764e-04A  -7.6388e-04A  -8.8991e-04A
-0.2695V  -4.7740e-04A  -5.4590e-04A  -5.5972e-04A
-0.2450V  -2.7723e-04A  -3.6511e-04A  -3.1013e-04A
-0.2205V  -1.4233e-04A  -2.2646e-04A  -1.4846e-04A
-0.1960V  -6.5054e-05A  -1.2975e-04A  -6.2115e-05A
-0.1715V  -2.7325e-05A  -6.9179e-05A  -2.3730e-05A
-0.1470V  -1.0928e-05A  -3.4866e-05A  -8.6435e-06A
-0.1225V  -4.2558e-06A  -1.6876e-05A  -3.0755e-06A
-0.0980V  -1.6265e-06A  -7.9042e-06A  -1.0772e-06A
-0.0735V  -6.0569e-07A  -3.5543e-06A  -3.6896e-07A
-0.0490V  -2.1212e-07A  -1.4766e-06A  -1.1951e-07A
-0.0245V  -6.0009e-08A  -4.8075e-07A  -3.1676e-08A
0.0000V  -1.1564e-21A  5.9898e-18A  -5.8647e-22A
0.0245V  2.3566e-08A  2.3030e-07A  1.1412e-08A
0.0490V  3.2845e-08A  3.4022e-07A  1.5577e-08A
0.0735V  3.7020e-08A  3.9497e-07A  1.7414e-08A
0.0980V  3.9340e-08A  4.2596e-07A  1.8451e-08A
0.1225V  4.0933e-08A  4.4575e-07A  1.9195e-08A
0.1470V  4.2237e-08A  4.6036e-07A  1.9829e-08A
0.1715V  4.3415e-08A  4.7251e-07A  2.0419e-08A
0.1960V  4.4535e-08A  4.8338e-07A  2.0994e-08A
0.2205V  4.5628e-08A  4.9354e-07A  2.1565e-08A
0.2450V  4.6711e-08A  5.0328e-07A  2.2142e-08A
0.2695V  4.7795e-08A  5.1276e-07A  2.2730e-08A
0.2940V  4.8888e-08A  5.2208e-07A  2.3334e-08A
0.3185V  4.9995e-08A  5.3131e-07A  2.3958e-08A
0.3430V  5.1120e-08A  5.4048e-07A  2.4605e-08A
0.3675V  5.2266e-08A  5.4965e-07A  2.5277e-08A
0.3920V  5.3438e-08A  5.5881e-07A  2.5977e-08A
0.4165V  5.4636e-08A  5.6801e-07A  2.6708e-08A
0.4410V  5.5863e-08A  5.7724e-07A  2.7471e-08A
0.4655V  5.7121e-08A  5.8653e-07A  2.8268e-08A
0.4900V  5.8412e-08A  5.9588e-07A  2.9101e-08A
0.5145V  5.9736e-08A  6.0530e-07A  2.9969e-08A
0.5390V  6.1095e-08A  6.1480e-07A  3.0874e-08A
0.5635V  6.2488e-08A  6.2438e-07A  3.1816e-08A
0.5880V  6.3915e-08A  6.3405e-07A  3.2793e-08A
0.6125V  6.5378e-08A  6.4381e-07A  3.3807e-08A
0.6370V  6.6875e-08A  6.5367e-07A  3.4856e-08A
0.6615V  6.8407e-08A  6.6363e-07A  3.5939e-08A
0.6860V  6.9972e-08A  6.7369e-07A  3.7055e-08A
0.7105V  7.1571e-08A  6.8386e-07A  3.8203e-08A
0.7350V  7.3204e-08A  6.9413e-07A  3.9383e-08A
0.7595V  7.4869e-08A  7.0451e-07A  4.0592e-08A
0.7840V  7.6566e-08A  7.1501e-07A  4.1831e-08A
0.8085V  7.8296e-08A  7.2562e-07A  4.3097e-08A
0.8330V  8.0057e-08A  7.3635e-07A  4.4390e-08A
0.8575V  8.1850e-08A  7.4720e-07A  4.5710e-08A
0.8820V  8.3674e-08A  7.5817e-07A  4.7056e-08A
0.9065V  8.5531e-08A  7.6926e-07A  4.8427e-08A
0.9310V  8.7419e-08A  7.8048e-07A  4.9823e-08A
0.9555V  8.9340e-08A  7.9183e-07A  5.1245e-08A
0.9800V  9.1295e-08A  8.0331e-07A  5.2692e-08A
1.0045V  9.3285e-08A  8.1493e-07A  5.4165e-08A
1.0290V  9.5309e-08A  8.2668e-07A  5.5664e-08A
1.0535V  9.7372e-08A  8.3859e-07A  5.7192e-08A
1.0780V  9.9473e-08A  8.5064e-07A  5.8748e-08A
1.1025V  1.0162e-07A  8.6284e-07A  6.0335e-08A
1.1270V  1.0380e-07A  8.7521e-07A  6.1955e-08A
1.1515V  1.0604e-07A  8.8774e-07A  6.3610e-08A
1.1760V  1.0832e-07A  9.0045e-07A  6.5303e-08A
1.2005V  1.1066e-07A  9.1333e-07A  6.7038e-08A
1.2250V  1.1306e-07A  9.2641e-07A  6.8818e-08A
1.2495V  1.1553e-07A  9.3970e-07A  7.0650e-08A
1.2740V  1.1806e-07A  9.5320e-07A  7.2539e-08A
1.2985V  1.2069e-07A  9.6693e-07A  7.4491e-08A
1.3230V  1.2340e-07A  9.8091e-07A  7.6515e-08A
1.3475V  1.2621e-07A  9.9517e-07A  7.8621e-08A
1.3720V  1.2914e-07A  1.0097e-06A  8.0819e-08A
1.3965V  1.3220e-07A  1.0246e-06A  8.3124e-08A
1.4210V  1.3541e-07A  1.0398e-06A  8.5552e-08A
1.4455V  1.3879e-07A  1.0554e-06A  8.8122e-08A
1.4700V  1.4238e-07A  1.0715e-06A  9.0856e-08A
|
[POWER Clamp]
| vdd_dq less pad voltage  I(typ)  I(min)  I(max)
-0.7350V  1.3892e-10A  1.5692e-10A  1.6413e-10A
-0.7105V  1.1509e-10A  1.3183e-10A  1.3464e-10A
-0.6860V  9.5900e-11A  1.1141e-10A  1.1109e-10A
-0.6615V  8.0377e-11A  9.4700e-11A  9.2182e-11A
-0.6370V  6.7761e-11A  8.0974e-11A  7.6940e-11A
-0.6125V  5.7460e-11A  6.9648e-11A  6.4593e-11A
-0.5880V  4.9013e-11A  6.0261e-11A  5.4545e-11A
-0.5635V  4.2055e-11A  5.2450e-11A  4.6331e-11A
-0.5390V  3.6298e-11A  4.5924e-11A  3.9587e-11A
-0.5145V  3.1516e-11A  4.0449e-11A  3.4024e-11A
-0.4900V  2.7526e-11A  3.5839e-11A  2.9417e-11A
-0.4655V  2.4187e-11A  3.1945e-11A  2.5587e-11A
-0.4410V  2.1379e-11A  2.8641e-11A  2.2388e-11A
-0.4165V  1.9008e-11A  2.5830e-11A  1.9706e-11A
-0.3920V  1.7000e-11A  2.3430e-11A  1.7447e-11A
-0.3675V  1.5293e-11A  2.1375e-11A  1.5538e-11A
-0.3430V  1.3836e-11A  1.9609e-11A  1.3920e-11A
-0.3185V  1.2590e-11A  1.8089e-11A  1.2542e-11A
-0.2940V  1.1520e-11A  1.6777e-11A  1.1365e-11A
-0.2695V  1.0598e-11A  1.5640e-11A  1.0358e-11A
-0.2450V  9.8021e-12A  1.4654e-11A  9.4913e-12A
-0.2205V  9.1126e-12A  1.3795e-11A  8.7447e-12A
-0.1960V  8.5129e-12A  1.3045e-11A  8.0987e-12A
-0.1715V  7.9893e-12A  1.2386e-11A  7.5378e-12A
-0.1470V  7.5298e-12A  1.1804e-11A  7.0488e-12A
-0.1225V  7.1242e-12A  1.1286e-11A  6.6205e-12A
-0.0980V  6.7634e-12A  1.0820e-11A  6.2433e-12A
-0.0735V  6.4391e-12A  1.0393e-11A  5.9086e-12A
-0.0490V  6.1436e-12A  9.9955e-12A  5.6088e-12A
-0.0245V  5.8697e-12A  9.6151e-12A  5.3369e-12A
0.0000V  5.6101e-12A  9.2403e-12A  5.0864e-12A
0.0245V  5.3575e-12A  8.8586e-12A  4.8510e-12A
0.0490V  5.1044e-12A  8.4563e-12A  4.6241e-12A
0.0735V  4.8425e-12A  8.0186e-12A  4.3994e-12A
0.0980V  4.5630e-12A  7.5287e-12A  4.1697e-12A
0.1225V  4.2560e-12A  6.9687e-12A  3.9277e-12A
0.1470V  3.9108e-12A  6.3182e-12A  3.6653e-12A
0.1715V  3.5154e-12A  5.5553e-12A  3.3732e-12A
0.1960V  3.0567e-12A  4.6508e-12A  3.0417e-12A
0.2205V  2.5208e-12A  3.5793e-12A  2.6596e-12A
0.2450V  1.8934e-12A  2.2894e-12A  2.2154e-12A
0.2695V  1.1596e-12A  6.9206e-13A  1.6964e-12A
0.2940V  3.0286e-13A  -1.3766e-12A  1.0912e-12A
0.3185V  -6.8942e-13A  -4.1866e-12A  3.8909e-13A
0.3430V  -1.8546e-12A  -8.0547e-12A  -4.2044e-13A
0.3675V  -3.2795e-12A  -1.3157e-11A  -1.3406e-12A
0.3920V  -5.1491e-12A  -1.9366e-11A  -2.3916e-12A
0.4165V  -7.7094e-12A  -2.6300e-11A  -3.6340e-12A
0.4410V  -1.1050e-11A  -3.3538e-11A  -5.2178e-12A
0.4655V  -1.4941e-11A  -4.1005e-11A  -7.3379e-12A
0.4900V  -1.8986e-11A  -5.1355e-11A  -1.0016e-11A
0.5145V  -2.2896e-11A  -6.3896e-11A  -1.2998e-11A
0.5390V  -2.8129e-11A  -7.7195e-11A  -1.5941e-11A
0.5635V  -3.5890e-11A  -9.3943e-11A  -1.8691e-11A
0.5880V  -4.5616e-11A  -1.1459e-10A  -2.3527e-11A
0.6125V  -5.8610e-11A  -1.2975e-10A  -3.1241e-11A
0.6370V  -6.9669e-11A  -1.4144e-10A  -4.1441e-11A
0.6615V  -7.7686e-11A  -1.5969e-10A  -5.1676e-11A
0.6860V  -9.0099e-11A  -1.7203e-10A  -5.9259e-11A
0.7105V  -1.0176e-10A  -1.7837e-10A  -6.7790e-11A
0.7350V  -1.0910e-10A  -1.7981e-10A  -8.0195e-11A
0.7595V  -1.1265e-10A  -1.7743e-10A  -8.9090e-11A
0.7840V  -1.1313e-10A  -1.7219e-10A  -9.4421e-11A
0.8085V  -1.1120e-10A  -1.6492e-10A  -9.6699e-11A
0.8330V  -1.0750e-10A  -1.5630e-10A  -9.6494e-11A
0.8575V  -1.0253e-10A  -1.4686e-10A  -9.4361e-11A
0.8820V  -9.6749e-11A  -1.3706e-10A  -9.0807e-11A
0.9065V  -9.0509e-11A  -1.2721e-10A  -8.6272e-11A
0.9310V  -8.4087e-11A  -1.1756e-10A  -8.1121e-11A
0.9555V  -7.7696e-11A  -1.0827e-10A  -7.5649e-11A
0.9800V  -7.1486e-11A  -9.9490e-11A  -7.0083e-11A
1.0045V  -6.5566e-11A  -9.1275e-11A  -6.4593e-11A
1.0290V  -6.0001e-11A  -8.3663e-11A  -5.9299e-11A
1.0535V  -5.4826e-11A  -7.6668e-11A  -5.4284e-11A
1.0780V  -5.0070e-11A  -7.0282e-11A  -4.9596e-11A
1.1025V  -4.5728e-11A  -6.4487e-11A  -4.5262e-11A
1.1270V  -4.1793e-11A  -5.9254e-11A  -4.1288e-11A
1.1515V  -3.8243e-11A  -5.4550e-11A  -3.7683e-11A
1.1760V  -3.5050e-11A  -5.0338e-11A  -3.4421e-11A
1.2005V  -3.2198e-11A  -4.6582e-11A  -3.1483e-11A
1.2250V  -2.9660e-11A  -4.3244e-11A  -2.8860e-11A
1.2495V  -2.7415e-11A  -4.0292e-11A  -2.6530e-11A
1.2740V  -2.5421e-11A  -3.7691e-11A  -2.4456e-11A
1.2985V  -2.3671e-11A  -3.5409e-11A  -2.2623e-11A
1.3230V  -2.2136e-11A  -3.3421e-11A  -2.1009e-11A
1.3475V  -2.0802e-11A  -3.1699e-11A  -1.9593e-11A
1.3720V  -1.9639e-11A  -3.0223e-11A  -1.8357e-11A
1.3965V  -1.8642e-11A  -2.8974e-11A  -1.7284e-11A
1.4210V  -1.7796e-11A  -2.7934e-11A  -1.6359e-11A
1.4455V  -1.7084e-11A  -2.7089e-11A  -1.5570e-11A
1.4700V  -1.6496e-11A  -2.6430e-11A  -1.4904e-11A
|
[End]
