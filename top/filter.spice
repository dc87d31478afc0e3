.subckt filter vdd vss en test sel kick clk inp inn outp outn cmp

* bias and mode control
xbias vdd vss en nbias vcm bias
xctrl vdd vss en test sel kick clk cut ent entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 clkc ctrl

* section 1, the test path and the splitting switches
xcore vdd vss en cut ent entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 nbias vcm inp inn n1p n1n n2p n2n
+ a23p a23n n3p n3n outp outn sensep sensen fbp fbn core

* node 3
xg23 vdd vss en a23p a23n n3p n3n nbias vcm ota
xg43 vdd vss en outp outn n3n n3p nbias vcm ota

* node 4: output
xg34 vdd vss en n3p n3n outp outn nbias vcm ota
xgt4 vdd vss en outp outn outn outp nbias vcm ota

* node capacitors
* n4 needs no grounded units, because the compensated cells and the adc load set its common-mode pole
xcgn3p_1 n3p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgn3n_1 n3n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgn3p_2 n3p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgn3n_2 n3n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcfn3_1 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
xcfn3_2 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
xcfn3_3 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
xcfn4_1 outp outn sky130_fd_pr__cap_mim_m3_1 w=24.07 l=24.07

* comparator behind its preamplifier
xpre vdd vss ent nbias sensep sensen cmpp cmpn preamp
xcmp vdd vss clkc cmpp cmpn cmp strongarm

* wire estimates of section 2, on its node rails and inside its cells
cwn3p n3p vss 10f
cwn3n n3n vss 10f
cwn4p outp vss 10f
cwn4n outn vss 10f
cwa23p a23p vss 5f
cwa23n a23n vss 5f
cwnb nbias vss 50f
cwvcm vcm vss 30f
cwsense1 sensep vss 10f
cwsense2 sensen vss 10f
cwcmpp cmpp vss 5f
cwcmpn cmpn vss 5f
cwg23sa xg23.sa vss 5f
cwg23sb xg23.sb vss 5f
cwg23rm xg23.rm vss 2f
cwg23ct xg23.ct vss 3f
cwg23cmc xg23.cmc vss 5f
cwg23cmo xg23.cmo vss 3f
cwg23ng xg23.ng vss 5f
cwg43sa xg43.sa vss 5f
cwg43sb xg43.sb vss 5f
cwg43rm xg43.rm vss 2f
cwg43ct xg43.ct vss 3f
cwg43cmc xg43.cmc vss 5f
cwg43cmo xg43.cmo vss 3f
cwg43ng xg43.ng vss 5f
cwg34sa xg34.sa vss 5f
cwg34sb xg34.sb vss 5f
cwg34rm xg34.rm vss 2f
cwg34ct xg34.ct vss 3f
cwg34cmc xg34.cmc vss 5f
cwg34cmo xg34.cmo vss 3f
cwg34ng xg34.ng vss 5f
cwgt4sa xgt4.sa vss 5f
cwgt4sb xgt4.sb vss 5f
cwgt4rm xgt4.rm vss 2f
cwgt4ct xgt4.ct vss 3f
cwgt4cmc xgt4.cmc vss 5f
cwgt4cmo xgt4.cmo vss 3f
cwgt4ng xgt4.ng vss 5f
.ends
