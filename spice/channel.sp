* Package and board channel

* Ladder values
* The channel belongs to the board, so its values take no corner spread.
* model/channel.py reads these lines, so keep each value a plain number.
* One section is 2.5 ps at 4 GHz and 40 ohm there, so 20 sections give 50 ps.
.param channel_sections = 20
.param channel_r = 0.08
.param channel_l = 71.1p
.param channel_c = 29.8f
.param channel_dram_c = 200f

* Skin branches
* Three parallel R-L pairs with corners near 0.2, 1.7 and 10.6 GHz make the
* series resistance follow sqrt(f) within 3 % from 0.3 to 16 GHz.
.param channel_skin_r1 = 0.340
.param channel_skin_l1 = 275p
.param channel_skin_r2 = 0.490
.param channel_skin_l2 = 46.7p
.param channel_skin_r3 = 1.48
.param channel_skin_l3 = 22.2p

* Dielectric branches
* Three series R-C pairs with corners near 0.32, 2.2 and 15 GHz make the
* shunt conductance grow in proportion to f within 3 % from 0.3 to 16 GHz.
.param channel_dielectric_r1 = 16.3k
.param channel_dielectric_c1 = 30.5f
.param channel_dielectric_r2 = 3.36k
.param channel_dielectric_c2 = 21.6f
.param channel_dielectric_r3 = 348
.param channel_dielectric_c3 = 30.5f

.subckt channel_series left right
Rdc left dc_end {channel_r}
Lext dc_end skin0 {channel_l}
Rskin1 skin0 skin1 {channel_skin_r1}
Lskin1 skin0 skin1 {channel_skin_l1}
Rskin2 skin1 skin2 {channel_skin_r2}
Lskin2 skin1 skin2 {channel_skin_l2}
Rskin3 skin2 right {channel_skin_r3}
Lskin3 skin2 right {channel_skin_l3}
.ends channel_series

* The end nodes carry half a shunt (share=0.5), so the ladder is a chain of
* symmetric pi sections.
.subckt channel_shunt node share=1
Cline node 0 {channel_c*share}
Rloss1 node loss1 {channel_dielectric_r1/share}
Closs1 loss1 0 {channel_dielectric_c1*share}
Rloss2 node loss2 {channel_dielectric_r2/share}
Closs2 loss2 0 {channel_dielectric_c2*share}
Rloss3 node loss3 {channel_dielectric_r3/share}
Closs3 loss3 0 {channel_dielectric_c3*share}
.ends channel_shunt

.subckt channel dram pad
* DRAM pad and ESD
Cdram dram 0 {channel_dram_c}

* Twenty pi sections
Xshunt0 dram channel_shunt share=0.5
Xseries1 dram node1 channel_series
Xshunt1 node1 channel_shunt
Xseries2 node1 node2 channel_series
Xshunt2 node2 channel_shunt
Xseries3 node2 node3 channel_series
Xshunt3 node3 channel_shunt
Xseries4 node3 node4 channel_series
Xshunt4 node4 channel_shunt
Xseries5 node4 node5 channel_series
Xshunt5 node5 channel_shunt
Xseries6 node5 node6 channel_series
Xshunt6 node6 channel_shunt
Xseries7 node6 node7 channel_series
Xshunt7 node7 channel_shunt
Xseries8 node7 node8 channel_series
Xshunt8 node8 channel_shunt
Xseries9 node8 node9 channel_series
Xshunt9 node9 channel_shunt
Xseries10 node9 node10 channel_series
Xshunt10 node10 channel_shunt
Xseries11 node10 node11 channel_series
Xshunt11 node11 channel_shunt
Xseries12 node11 node12 channel_series
Xshunt12 node12 channel_shunt
Xseries13 node12 node13 channel_series
Xshunt13 node13 channel_shunt
Xseries14 node13 node14 channel_series
Xshunt14 node14 channel_shunt
Xseries15 node14 node15 channel_series
Xshunt15 node15 channel_shunt
Xseries16 node15 node16 channel_series
Xshunt16 node16 channel_shunt
Xseries17 node16 node17 channel_series
Xshunt17 node17 channel_shunt
Xseries18 node17 node18 channel_series
Xshunt18 node18 channel_shunt
Xseries19 node18 node19 channel_series
Xshunt19 node19 channel_shunt
Xseries20 node19 pad channel_series
Xshunt20 pad channel_shunt share=0.5
.ends channel
