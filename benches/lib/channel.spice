* -----------------------------------------------------------------------------
* channel.spice    Coupled RLGC model of the 10 mm interposer trace
* -----------------------------------------------------------------------------

* Bench model only, built from ideal elements in twenty sections of 0.5 mm.
* Series resistance follows copper from 25 C, so the loss tracks .temp. The
* model sets its own tnom because the simulator's default is 27 C.

.model channel_copper r (tc1=3.9e-3 tnom=25)

* -----------------------------------------------------------------------------
* Three-line section
* -----------------------------------------------------------------------------

* Per-section values. ctot is each line's total capacitance and kmut the share
* of it that goes to one neighbour. The skin branch adds rskin above about
* 4 GHz. The dielectric branch adds 2% to the ground capacitance below 5 GHz
* and turns it into loss above, so ctot holds at high frequency.

.subckt channel_section3 a1 a2 a3 b1 b2 b3
+ params: rdc=1.60 rskin=0.4 fskin=4e9 lself=175p kself=0.15
+         ctot=70f kmut=0.15 fdiel=5e9 ddiel=0.02

* series path
rdc1    a1  s1  channel_copper r={rdc}
rdc2    a2  s2  channel_copper r={rdc}
rdc3    a3  s3  channel_copper r={rdc}
rsk1    s1  t1  channel_copper r={rskin}
rsk2    s2  t2  channel_copper r={rskin}
rsk3    s3  t3  channel_copper r={rskin}
lsk1    s1  t1  {rskin/(6.2832*fskin)}
lsk2    s2  t2  {rskin/(6.2832*fskin)}
lsk3    s3  t3  {rskin/(6.2832*fskin)}
l1      t1  b1  {lself}
l2      t2  b2  {lself}
l3      t3  b3  {lself}
k12     l1  l2  {kself}
k23     l2  l3  {kself}

* shunt to ground, half at each end
* The outer lines take the missing neighbour's share to ground, so every line
* has the same total capacitance.
cga1    a1  0   {0.5*(1-kmut)*ctot}
cga2    a2  0   {0.5*(1-2*kmut)*ctot}
cga3    a3  0   {0.5*(1-kmut)*ctot}
cgb1    b1  0   {0.5*(1-kmut)*ctot}
cgb2    b2  0   {0.5*(1-2*kmut)*ctot}
cgb3    b3  0   {0.5*(1-kmut)*ctot}

* dielectric branch
cda1    a1  da1 {0.5*ddiel*(1-kmut)*ctot}
cda2    a2  da2 {0.5*ddiel*(1-2*kmut)*ctot}
cda3    a3  da3 {0.5*ddiel*(1-kmut)*ctot}
cdb1    b1  db1 {0.5*ddiel*(1-kmut)*ctot}
cdb2    b2  db2 {0.5*ddiel*(1-2*kmut)*ctot}
cdb3    b3  db3 {0.5*ddiel*(1-kmut)*ctot}
rda1    da1 0   {1/(6.2832*fdiel*0.5*ddiel*(1-kmut)*ctot)}
rda2    da2 0   {1/(6.2832*fdiel*0.5*ddiel*(1-2*kmut)*ctot)}
rda3    da3 0   {1/(6.2832*fdiel*0.5*ddiel*(1-kmut)*ctot)}
rdb1    db1 0   {1/(6.2832*fdiel*0.5*ddiel*(1-kmut)*ctot)}
rdb2    db2 0   {1/(6.2832*fdiel*0.5*ddiel*(1-2*kmut)*ctot)}
rdb3    db3 0   {1/(6.2832*fdiel*0.5*ddiel*(1-kmut)*ctot)}

* mutual capacitance, half at each end
cma12   a1  a2  {0.5*kmut*ctot}
cma23   a2  a3  {0.5*kmut*ctot}
cmb12   b1  b2  {0.5*kmut*ctot}
cmb23   b2  b3  {0.5*kmut*ctot}
.ends channel_section3

* -----------------------------------------------------------------------------
* Five-line section
* -----------------------------------------------------------------------------

* Second neighbours couple through the line between them. With that line
* grounded the mutual capacitance drops to kmut2 = 1.5% of the total, while
* the inductive coupling kself2 = 4% follows from the inverse of the
* capacitance matrix in a homogeneous oxide.

.subckt channel_section5 a1 a2 a3 a4 a5 b1 b2 b3 b4 b5
+ params: rdc=1.60 rskin=0.4 fskin=4e9 lself=175p kself=0.15 kself2=0.04
+         ctot=70f kmut=0.15 kmut2=0.015 fdiel=5e9 ddiel=0.02

* series path
rdc1    a1  s1  channel_copper r={rdc}
rdc2    a2  s2  channel_copper r={rdc}
rdc3    a3  s3  channel_copper r={rdc}
rdc4    a4  s4  channel_copper r={rdc}
rdc5    a5  s5  channel_copper r={rdc}
rsk1    s1  t1  channel_copper r={rskin}
rsk2    s2  t2  channel_copper r={rskin}
rsk3    s3  t3  channel_copper r={rskin}
rsk4    s4  t4  channel_copper r={rskin}
rsk5    s5  t5  channel_copper r={rskin}
lsk1    s1  t1  {rskin/(6.2832*fskin)}
lsk2    s2  t2  {rskin/(6.2832*fskin)}
lsk3    s3  t3  {rskin/(6.2832*fskin)}
lsk4    s4  t4  {rskin/(6.2832*fskin)}
lsk5    s5  t5  {rskin/(6.2832*fskin)}
l1      t1  b1  {lself}
l2      t2  b2  {lself}
l3      t3  b3  {lself}
l4      t4  b4  {lself}
l5      t5  b5  {lself}
k12     l1  l2  {kself}
k23     l2  l3  {kself}
k34     l3  l4  {kself}
k45     l4  l5  {kself}
k13     l1  l3  {kself2}
k24     l2  l4  {kself2}
k35     l3  l5  {kself2}

* shunt to ground, half at each end
cga1    a1  0   {0.5*(1-kmut-kmut2)*ctot}
cga2    a2  0   {0.5*(1-2*kmut-kmut2)*ctot}
cga3    a3  0   {0.5*(1-2*kmut-2*kmut2)*ctot}
cga4    a4  0   {0.5*(1-2*kmut-kmut2)*ctot}
cga5    a5  0   {0.5*(1-kmut-kmut2)*ctot}
cgb1    b1  0   {0.5*(1-kmut-kmut2)*ctot}
cgb2    b2  0   {0.5*(1-2*kmut-kmut2)*ctot}
cgb3    b3  0   {0.5*(1-2*kmut-2*kmut2)*ctot}
cgb4    b4  0   {0.5*(1-2*kmut-kmut2)*ctot}
cgb5    b5  0   {0.5*(1-kmut-kmut2)*ctot}

* dielectric branch
cda1    a1  da1 {0.5*ddiel*(1-kmut-kmut2)*ctot}
cda2    a2  da2 {0.5*ddiel*(1-2*kmut-kmut2)*ctot}
cda3    a3  da3 {0.5*ddiel*(1-2*kmut-2*kmut2)*ctot}
cda4    a4  da4 {0.5*ddiel*(1-2*kmut-kmut2)*ctot}
cda5    a5  da5 {0.5*ddiel*(1-kmut-kmut2)*ctot}
cdb1    b1  db1 {0.5*ddiel*(1-kmut-kmut2)*ctot}
cdb2    b2  db2 {0.5*ddiel*(1-2*kmut-kmut2)*ctot}
cdb3    b3  db3 {0.5*ddiel*(1-2*kmut-2*kmut2)*ctot}
cdb4    b4  db4 {0.5*ddiel*(1-2*kmut-kmut2)*ctot}
cdb5    b5  db5 {0.5*ddiel*(1-kmut-kmut2)*ctot}
rda1    da1 0   {1/(6.2832*fdiel*0.5*ddiel*(1-kmut-kmut2)*ctot)}
rda2    da2 0   {1/(6.2832*fdiel*0.5*ddiel*(1-2*kmut-kmut2)*ctot)}
rda3    da3 0   {1/(6.2832*fdiel*0.5*ddiel*(1-2*kmut-2*kmut2)*ctot)}
rda4    da4 0   {1/(6.2832*fdiel*0.5*ddiel*(1-2*kmut-kmut2)*ctot)}
rda5    da5 0   {1/(6.2832*fdiel*0.5*ddiel*(1-kmut-kmut2)*ctot)}
rdb1    db1 0   {1/(6.2832*fdiel*0.5*ddiel*(1-kmut-kmut2)*ctot)}
rdb2    db2 0   {1/(6.2832*fdiel*0.5*ddiel*(1-2*kmut-kmut2)*ctot)}
rdb3    db3 0   {1/(6.2832*fdiel*0.5*ddiel*(1-2*kmut-2*kmut2)*ctot)}
rdb4    db4 0   {1/(6.2832*fdiel*0.5*ddiel*(1-2*kmut-kmut2)*ctot)}
rdb5    db5 0   {1/(6.2832*fdiel*0.5*ddiel*(1-kmut-kmut2)*ctot)}

* mutual capacitance, half at each end
cma12   a1  a2  {0.5*kmut*ctot}
cma23   a2  a3  {0.5*kmut*ctot}
cma34   a3  a4  {0.5*kmut*ctot}
cma45   a4  a5  {0.5*kmut*ctot}
cma13   a1  a3  {0.5*kmut2*ctot}
cma24   a2  a4  {0.5*kmut2*ctot}
cma35   a3  a5  {0.5*kmut2*ctot}
cmb12   b1  b2  {0.5*kmut*ctot}
cmb23   b2  b3  {0.5*kmut*ctot}
cmb34   b3  b4  {0.5*kmut*ctot}
cmb45   b4  b5  {0.5*kmut*ctot}
cmb13   b1  b3  {0.5*kmut2*ctot}
cmb24   b2  b4  {0.5*kmut2*ctot}
cmb35   b3  b5  {0.5*kmut2*ctot}
.ends channel_section5

* -----------------------------------------------------------------------------
* Three-line channel
* -----------------------------------------------------------------------------

* Data group: line 2 is the victim and both outer lines switch.
* Clock group: line 2 carries the clock and lines 1 and 3 are shields.

.subckt channel3 n1 n2 n3 f1 f2 f3
xs01 n1   n2   n3   m1_1  m1_2  m1_3  channel_section3
xs02 m1_1 m1_2 m1_3 m2_1  m2_2  m2_3  channel_section3
xs03 m2_1 m2_2 m2_3 m3_1  m3_2  m3_3  channel_section3
xs04 m3_1 m3_2 m3_3 m4_1  m4_2  m4_3  channel_section3
xs05 m4_1 m4_2 m4_3 m5_1  m5_2  m5_3  channel_section3
xs06 m5_1 m5_2 m5_3 m6_1  m6_2  m6_3  channel_section3
xs07 m6_1 m6_2 m6_3 m7_1  m7_2  m7_3  channel_section3
xs08 m7_1 m7_2 m7_3 m8_1  m8_2  m8_3  channel_section3
xs09 m8_1 m8_2 m8_3 m9_1  m9_2  m9_3  channel_section3
xs10 m9_1 m9_2 m9_3 m10_1 m10_2 m10_3 channel_section3
xs11 m10_1 m10_2 m10_3 m11_1 m11_2 m11_3 channel_section3
xs12 m11_1 m11_2 m11_3 m12_1 m12_2 m12_3 channel_section3
xs13 m12_1 m12_2 m12_3 m13_1 m13_2 m13_3 channel_section3
xs14 m13_1 m13_2 m13_3 m14_1 m14_2 m14_3 channel_section3
xs15 m14_1 m14_2 m14_3 m15_1 m15_2 m15_3 channel_section3
xs16 m15_1 m15_2 m15_3 m16_1 m16_2 m16_3 channel_section3
xs17 m16_1 m16_2 m16_3 m17_1 m17_2 m17_3 channel_section3
xs18 m17_1 m17_2 m17_3 m18_1 m18_2 m18_3 channel_section3
xs19 m18_1 m18_2 m18_3 m19_1 m19_2 m19_3 channel_section3
xs20 m19_1 m19_2 m19_3 f1    f2    f3    channel_section3
.ends channel3

* -----------------------------------------------------------------------------
* Five-line channel
* -----------------------------------------------------------------------------

* Clock group with the data lines beyond the shields: line 3 is the clock,
* lines 2 and 4 are the shields and lines 1 and 5 are data.

.subckt channel5 n1 n2 n3 n4 n5 f1 f2 f3 f4 f5
xs01 n1    n2    n3    n4    n5    m1_1  m1_2  m1_3  m1_4  m1_5  channel_section5
xs02 m1_1  m1_2  m1_3  m1_4  m1_5  m2_1  m2_2  m2_3  m2_4  m2_5  channel_section5
xs03 m2_1  m2_2  m2_3  m2_4  m2_5  m3_1  m3_2  m3_3  m3_4  m3_5  channel_section5
xs04 m3_1  m3_2  m3_3  m3_4  m3_5  m4_1  m4_2  m4_3  m4_4  m4_5  channel_section5
xs05 m4_1  m4_2  m4_3  m4_4  m4_5  m5_1  m5_2  m5_3  m5_4  m5_5  channel_section5
xs06 m5_1  m5_2  m5_3  m5_4  m5_5  m6_1  m6_2  m6_3  m6_4  m6_5  channel_section5
xs07 m6_1  m6_2  m6_3  m6_4  m6_5  m7_1  m7_2  m7_3  m7_4  m7_5  channel_section5
xs08 m7_1  m7_2  m7_3  m7_4  m7_5  m8_1  m8_2  m8_3  m8_4  m8_5  channel_section5
xs09 m8_1  m8_2  m8_3  m8_4  m8_5  m9_1  m9_2  m9_3  m9_4  m9_5  channel_section5
xs10 m9_1  m9_2  m9_3  m9_4  m9_5  m10_1 m10_2 m10_3 m10_4 m10_5 channel_section5
xs11 m10_1 m10_2 m10_3 m10_4 m10_5 m11_1 m11_2 m11_3 m11_4 m11_5 channel_section5
xs12 m11_1 m11_2 m11_3 m11_4 m11_5 m12_1 m12_2 m12_3 m12_4 m12_5 channel_section5
xs13 m12_1 m12_2 m12_3 m12_4 m12_5 m13_1 m13_2 m13_3 m13_4 m13_5 channel_section5
xs14 m13_1 m13_2 m13_3 m13_4 m13_5 m14_1 m14_2 m14_3 m14_4 m14_5 channel_section5
xs15 m14_1 m14_2 m14_3 m14_4 m14_5 m15_1 m15_2 m15_3 m15_4 m15_5 channel_section5
xs16 m15_1 m15_2 m15_3 m15_4 m15_5 m16_1 m16_2 m16_3 m16_4 m16_5 channel_section5
xs17 m16_1 m16_2 m16_3 m16_4 m16_5 m17_1 m17_2 m17_3 m17_4 m17_5 channel_section5
xs18 m17_1 m17_2 m17_3 m17_4 m17_5 m18_1 m18_2 m18_3 m18_4 m18_5 channel_section5
xs19 m18_1 m18_2 m18_3 m18_4 m18_5 m19_1 m19_2 m19_3 m19_4 m19_5 channel_section5
xs20 m19_1 m19_2 m19_3 m19_4 m19_5 f1    f2    f3    f4    f5    channel_section5
.ends channel5
