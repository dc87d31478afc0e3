.subckt thresh vdd vss ent entb nbias pol thr0 thr1 thr2 thr3 thr4 thp thn

* bit inverters
xinvthr0_n thr0b thr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xinvthr0_p thr0b thr0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xinvthr1_n thr1b thr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xinvthr1_p thr1b thr1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xinvthr2_n thr2b thr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xinvthr2_p thr2b thr2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xinvthr3_n thr3b thr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xinvthr3_p thr3b thr3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xinvthr4_n thr4b thr4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xinvthr4_p thr4b thr4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xinvpol_n polb pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xinvpol_p polb pol vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos

* string current, a copy of the tail unit's
xref pg nbias rs vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter tail unit, 1.07 ua at typical
xrefe rs ent vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ test mode only, millivolts of drop
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=2 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ gm/id 12 at the copy current, long for mirror accuracy
xps u31 pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=2 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ feeds the top of the string, matched to xpd
xpu pg ent vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off, long against leakage
xsink d31 nbias ss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drains the bottom of the string, matched to xref
xsinke ss ent vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ test mode only, millivolts of drop

* mid tap held at the supply's midpoint
* The mid tap sits on a divider of its own, drawn like the vcm divider, and not on vcm itself,
* so that the few percent by which source and sink differ never flow into vcm.
xdsw dtop entb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off across the supply, long against leakage
xdt dtop mid vss sky130_fd_pr__res_high_po w=0.35 l=219.9 $ as the vcm divider's top half
xdb mid vss vss sky130_fd_pr__res_high_po w=0.35 l=224.83 $ as the vcm divider's bottom half

* string, half a step a segment on either side of the mid tap
xru1 mid u1 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru2 u1 u2 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru3 u2 u3 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru4 u3 u4 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru5 u4 u5 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru6 u5 u6 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru7 u6 u7 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru8 u7 u8 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru9 u8 u9 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru10 u9 u10 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru11 u10 u11 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru12 u11 u12 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru13 u12 u13 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru14 u13 u14 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru15 u14 u15 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru16 u15 u16 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru17 u16 u17 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru18 u17 u18 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru19 u18 u19 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru20 u19 u20 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru21 u20 u21 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru22 u21 u22 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru23 u22 u23 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru24 u23 u24 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru25 u24 u25 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru26 u25 u26 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru27 u26 u27 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru28 u27 u28 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru29 u28 u29 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru30 u29 u30 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xru31 u30 u31 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd1 mid d1 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd4 d3 d4 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd5 d4 d5 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd6 d5 d6 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd7 d6 d7 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd8 d7 d8 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd9 d8 d9 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd10 d9 d10 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd11 d10 d11 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd12 d11 d12 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd13 d12 d13 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd14 d13 d14 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd15 d14 d15 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd16 d15 d16 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd17 d16 d17 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd18 d17 d18 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd19 d18 d19 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd20 d19 d20 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd21 d20 d21 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd22 d21 d22 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd23 d22 d23 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd24 d23 d24 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd25 d24 d25 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd26 d25 d26 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd27 d26 d27 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd28 d27 d28 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd29 d28 d29 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd30 d29 d30 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current
xrd31 d30 d31 vss sky130_fd_pr__res_high_po w=1 l=16.79 $ 5.84 kohm, half a step at the copy current

* upper tap tree
xup1_0 up1_0 mid u1 thr0 thr0b vdd vss tapmux
xup1_1 up1_1 u2 u3 thr0 thr0b vdd vss tapmux
xup1_2 up1_2 u4 u5 thr0 thr0b vdd vss tapmux
xup1_3 up1_3 u6 u7 thr0 thr0b vdd vss tapmux
xup1_4 up1_4 u8 u9 thr0 thr0b vdd vss tapmux
xup1_5 up1_5 u10 u11 thr0 thr0b vdd vss tapmux
xup1_6 up1_6 u12 u13 thr0 thr0b vdd vss tapmux
xup1_7 up1_7 u14 u15 thr0 thr0b vdd vss tapmux
xup1_8 up1_8 u16 u17 thr0 thr0b vdd vss tapmux
xup1_9 up1_9 u18 u19 thr0 thr0b vdd vss tapmux
xup1_10 up1_10 u20 u21 thr0 thr0b vdd vss tapmux
xup1_11 up1_11 u22 u23 thr0 thr0b vdd vss tapmux
xup1_12 up1_12 u24 u25 thr0 thr0b vdd vss tapmux
xup1_13 up1_13 u26 u27 thr0 thr0b vdd vss tapmux
xup1_14 up1_14 u28 u29 thr0 thr0b vdd vss tapmux
xup1_15 up1_15 u30 u31 thr0 thr0b vdd vss tapmux
xup2_0 up2_0 up1_0 up1_1 thr1 thr1b vdd vss tapmux
xup2_1 up2_1 up1_2 up1_3 thr1 thr1b vdd vss tapmux
xup2_2 up2_2 up1_4 up1_5 thr1 thr1b vdd vss tapmux
xup2_3 up2_3 up1_6 up1_7 thr1 thr1b vdd vss tapmux
xup2_4 up2_4 up1_8 up1_9 thr1 thr1b vdd vss tapmux
xup2_5 up2_5 up1_10 up1_11 thr1 thr1b vdd vss tapmux
xup2_6 up2_6 up1_12 up1_13 thr1 thr1b vdd vss tapmux
xup2_7 up2_7 up1_14 up1_15 thr1 thr1b vdd vss tapmux
xup3_0 up3_0 up2_0 up2_1 thr2 thr2b vdd vss tapmux
xup3_1 up3_1 up2_2 up2_3 thr2 thr2b vdd vss tapmux
xup3_2 up3_2 up2_4 up2_5 thr2 thr2b vdd vss tapmux
xup3_3 up3_3 up2_6 up2_7 thr2 thr2b vdd vss tapmux
xup4_0 up4_0 up3_0 up3_1 thr3 thr3b vdd vss tapmux
xup4_1 up4_1 up3_2 up3_3 thr3 thr3b vdd vss tapmux
xup5_0 up up4_0 up4_1 thr4 thr4b vdd vss tapmux

* lower tap tree
xdn1_0 dn1_0 mid d1 thr0 thr0b vdd vss tapmux
xdn1_1 dn1_1 d2 d3 thr0 thr0b vdd vss tapmux
xdn1_2 dn1_2 d4 d5 thr0 thr0b vdd vss tapmux
xdn1_3 dn1_3 d6 d7 thr0 thr0b vdd vss tapmux
xdn1_4 dn1_4 d8 d9 thr0 thr0b vdd vss tapmux
xdn1_5 dn1_5 d10 d11 thr0 thr0b vdd vss tapmux
xdn1_6 dn1_6 d12 d13 thr0 thr0b vdd vss tapmux
xdn1_7 dn1_7 d14 d15 thr0 thr0b vdd vss tapmux
xdn1_8 dn1_8 d16 d17 thr0 thr0b vdd vss tapmux
xdn1_9 dn1_9 d18 d19 thr0 thr0b vdd vss tapmux
xdn1_10 dn1_10 d20 d21 thr0 thr0b vdd vss tapmux
xdn1_11 dn1_11 d22 d23 thr0 thr0b vdd vss tapmux
xdn1_12 dn1_12 d24 d25 thr0 thr0b vdd vss tapmux
xdn1_13 dn1_13 d26 d27 thr0 thr0b vdd vss tapmux
xdn1_14 dn1_14 d28 d29 thr0 thr0b vdd vss tapmux
xdn1_15 dn1_15 d30 d31 thr0 thr0b vdd vss tapmux
xdn2_0 dn2_0 dn1_0 dn1_1 thr1 thr1b vdd vss tapmux
xdn2_1 dn2_1 dn1_2 dn1_3 thr1 thr1b vdd vss tapmux
xdn2_2 dn2_2 dn1_4 dn1_5 thr1 thr1b vdd vss tapmux
xdn2_3 dn2_3 dn1_6 dn1_7 thr1 thr1b vdd vss tapmux
xdn2_4 dn2_4 dn1_8 dn1_9 thr1 thr1b vdd vss tapmux
xdn2_5 dn2_5 dn1_10 dn1_11 thr1 thr1b vdd vss tapmux
xdn2_6 dn2_6 dn1_12 dn1_13 thr1 thr1b vdd vss tapmux
xdn2_7 dn2_7 dn1_14 dn1_15 thr1 thr1b vdd vss tapmux
xdn3_0 dn3_0 dn2_0 dn2_1 thr2 thr2b vdd vss tapmux
xdn3_1 dn3_1 dn2_2 dn2_3 thr2 thr2b vdd vss tapmux
xdn3_2 dn3_2 dn2_4 dn2_5 thr2 thr2b vdd vss tapmux
xdn3_3 dn3_3 dn2_6 dn2_7 thr2 thr2b vdd vss tapmux
xdn4_0 dn4_0 dn3_0 dn3_1 thr3 thr3b vdd vss tapmux
xdn4_1 dn4_1 dn3_2 dn3_3 thr3 thr3b vdd vss tapmux
xdn5_0 dn dn4_0 dn4_1 thr4 thr4b vdd vss tapmux

* polarity swap
xswp thp up dn pol polb vdd vss tapmux
xswn thn dn up pol polb vdd vss tapmux

* wire estimates
cwpg pg vss 3f
cwrs rs vss 1f
cwss ss vss 1f
cwdtop dtop vss 3f
cwmid mid vss 10f
cwthp thp vss 5f
cwthn thn vss 5f
cwthr0b thr0b vss 20f
cwthr1b thr1b vss 10f
cwthr2b thr2b vss 6f
cwthr3b thr3b vss 4f
cwthr4b thr4b vss 3f
cwpolb polb vss 3f
cwu1 u1 vss 2f
cwu2 u2 vss 2f
cwu3 u3 vss 2f
cwu4 u4 vss 2f
cwu5 u5 vss 2f
cwu6 u6 vss 2f
cwu7 u7 vss 2f
cwu8 u8 vss 2f
cwu9 u9 vss 2f
cwu10 u10 vss 2f
cwu11 u11 vss 2f
cwu12 u12 vss 2f
cwu13 u13 vss 2f
cwu14 u14 vss 2f
cwu15 u15 vss 2f
cwu16 u16 vss 2f
cwu17 u17 vss 2f
cwu18 u18 vss 2f
cwu19 u19 vss 2f
cwu20 u20 vss 2f
cwu21 u21 vss 2f
cwu22 u22 vss 2f
cwu23 u23 vss 2f
cwu24 u24 vss 2f
cwu25 u25 vss 2f
cwu26 u26 vss 2f
cwu27 u27 vss 2f
cwu28 u28 vss 2f
cwu29 u29 vss 2f
cwu30 u30 vss 2f
cwu31 u31 vss 2f
cwd1 d1 vss 2f
cwd2 d2 vss 2f
cwd3 d3 vss 2f
cwd4 d4 vss 2f
cwd5 d5 vss 2f
cwd6 d6 vss 2f
cwd7 d7 vss 2f
cwd8 d8 vss 2f
cwd9 d9 vss 2f
cwd10 d10 vss 2f
cwd11 d11 vss 2f
cwd12 d12 vss 2f
cwd13 d13 vss 2f
cwd14 d14 vss 2f
cwd15 d15 vss 2f
cwd16 d16 vss 2f
cwd17 d17 vss 2f
cwd18 d18 vss 2f
cwd19 d19 vss 2f
cwd20 d20 vss 2f
cwd21 d21 vss 2f
cwd22 d22 vss 2f
cwd23 d23 vss 2f
cwd24 d24 vss 2f
cwd25 d25 vss 2f
cwd26 d26 vss 2f
cwd27 d27 vss 2f
cwd28 d28 vss 2f
cwd29 d29 vss 2f
cwd30 d30 vss 2f
cwd31 d31 vss 2f
.ends thresh

.subckt tapmux out in0 in1 s sb vdd vss
xtn0 out sb in0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only, minimum size
xtp0 out s in0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts at the top taps
xtn1 out s in1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only, minimum size
xtp1 out sb in1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts at the top taps
cwout out vss 1f
.ends tapmux
