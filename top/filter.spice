.subckt filter vdd vss en test sel route pol thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 trim5 kick clk
+ inp inn outp outn cmp

* bias and mode control
xbias vdd vss en nbias vcm bias
xctrl vdd vss en test sel route kick clk trim0 trim1 trim2 trim3 trim4 trim5 cut tie rt rtb ent entb sn1 sn1b sn4 sn4b
+ kp1 kn1 kp4 kn4 clkc tr0 tr1 tr2 tr3 tr4 tr5 ctrl

* section 1, the test path and the splitting switches
xcore vdd vss en cut tie rt rtb ent entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 nbias vcm inp inn n1p n1n n2p n2n
+ a23p a23n n3p n3n outp outn sensep sensen fbp fbn tr0 tr1 tr2 tr3 tr4 tr5 core

* node 3
xroute vdd vss rt rtb outp outn a23p a23n routesw
xg23 vdd vss en a23p a23n n3p n3n nbias vcm ota
xg43 vdd vss en outp outn n3n n3p nbias vcm ota

* node 4: output
xg34 vdd vss en n3p n3n outp outn nbias vcm ota
xgt4 vdd vss en outp outn outn outp nbias vcm ota

* node capacitors: two anti-parallel fixed units and a trim bank on each node
xcfn3_1 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=21.67 l=21.67
xcfn3_2 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=21.67 l=21.67
xtrim3 vss n3p n3n tr0 tr1 tr2 tr3 tr4 tr5 triminner

xcfn4_1 outp outn sky130_fd_pr__cap_mim_m3_1 w=8.97 l=8.97
xcfn4_2 outn outp sky130_fd_pr__cap_mim_m3_1 w=8.97 l=8.97
xtrim4 vss outp outn tr0 tr1 tr2 tr3 tr4 tr5 trimouter

* amplitude threshold and the comparator behind its preamplifier
xthr vdd vss ent entb nbias pol thr0 thr1 thr2 thr3 thr4 thp thn thresh
xpre vdd vss ent nbias sensep sensen thp thn cmpp cmpn preamp
xcmp vdd vss clkc cmpp cmpn cmp strongarm

* wire estimates of section 2, taken from the extracted core with its shields: n3 as n2, n4 as n1, each cell as xg12 (otawires)
cwn3p n3p vss 367f
cwn3n n3n vss 376f
cwn3 n3p n3n 103f
cwn4p outp vss 596f
cwn4n outn vss 599f
cwn4 outp outn 24f
cwa23p a23p vss 5f
cwa23n a23n vss 5f
cwrt rt vss 20f
cwrtb rtb vss 20f
cwnb nbias vss 50f
cwvcm vcm vss 30f
cwsense1 sensep vss 10f
cwsense2 sensen vss 10f
cwcmpp cmpp vss 5f
cwcmpn cmpn vss 5f
cwthp thp vss 10f
cwthn thn vss 10f
cwpol pol vss 10f
cwthr0 thr0 vss 20f
cwthr1 thr1 vss 10f
cwthr2 thr2 vss 10f
cwthr3 thr3 vss 10f
cwthr4 thr4 vss 10f
xwg23 xg23.sa xg23.sb xg23.rm xg23.ct xg23.cmc xg23.cmo xg23.ng xg23.enb xg23.s1 xg23.s2 xg23.s3 xg23.s4 vss otawires
xwg43 xg43.sa xg43.sb xg43.rm xg43.ct xg43.cmc xg43.cmo xg43.ng xg43.enb xg43.s1 xg43.s2 xg43.s3 xg43.s4 vss otawires
xwg34 xg34.sa xg34.sb xg34.rm xg34.ct xg34.cmc xg34.cmo xg34.ng xg34.enb xg34.s1 xg34.s2 xg34.s3 xg34.s4 vss otawires
xwgt4 xgt4.sa xgt4.sb xgt4.rm xgt4.ct xgt4.cmc xgt4.cmo xgt4.ng xgt4.enb xgt4.s1 xgt4.s2 xgt4.s3 xgt4.s4 vss otawires
.ends

.subckt otawires sa sb rm ct cmc cmo ng enb s1 s2 s3 s4 vss
csa sa vss 52f
csb sb vss 51f
crm rm vss 7f
cct ct vss 35f
ccmc cmc vss 93f
ccmo cmo vss 51f
cng ng vss 70f
cenb enb vss 37f
cs1 s1 vss 25f
cs2 s2 vss 32f
cs3 s3 vss 25f
cs4 s4 vss 32f
.ends otawires
