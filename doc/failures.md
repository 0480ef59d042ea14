# Design failures

Each failure met while building the slice, with its cause and fix.

## Channel

**Skin and dielectric fit off by 10 to 20 %.** The first fit fixed the corner frequencies of the three skin branches and the three dielectric branches and fitted only the element values, so the series resistance missed sqrt(f) and the shunt conductance missed f by 10 to 20 %. Fitting the corners too brought both within 3 % from 0.3 to 16 GHz.

**Line impedance 46 to 59 ohm between 0.5 and 2 GHz.** The first sizing set 40 ohm at infinite frequency and put most of the loss in the skin branches, whose inductance then raised the impedance at low frequency. The impedance and the 2.5 ps section delay are now set at 4 GHz and the loss is split about 55/45 between skin and dielectric, so the two dispersions largely cancel (44 to 41 ohm from 1 to 16 GHz).

**Lossless known-answer pulse 2.5 % high.** A coarse lumped LC ladder rings near its cut-off at the ramp corners. The known-answer test uses 100 sections of 0.5 ps and a 1.5 % tolerance, which still catches a factor of 2.
