.subckt filter vdd vss en test sel kick clk inp inn outp outn cmp

* bias and mode control
xbias vdd vss en nbias vcm bias
xctrl vdd vss en test sel kick clk cut ent entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 clkc ctrl

* splitting switches
xsplit vdd vss cut vcm inp inn ginp ginn n2p n2n a23p a23n n3p n3n a32p a32n splitsw

* node 1: two input cells, termination, feedback from node 2
xgin1 vdd vss en ginp ginn n1p n1n nbias vcm ota
xgin2 vdd vss en ginp ginn n1p n1n nbias vcm ota
xgt1 vdd vss en n1p n1n n1n n1p nbias vcm ota
xg21 vdd vss en n2p n2n n1n n1p nbias vcm ota

* node 2
xg12 vdd vss en n1p n1n n2p n2n nbias vcm ota
xg32 vdd vss en a32p a32n n2n n2p nbias vcm ota

* node 3
xg23 vdd vss en a23p a23n n3p n3n nbias vcm ota
xg43 vdd vss en outp outn n3n n3p nbias vcm ota

* node 4: output
xg34 vdd vss en n3p n3n outp outn nbias vcm ota
xgt4 vdd vss en outp outn outn outp nbias vcm ota

* node capacitors
* n1 and n4 need no grounded units, because the compensated cells and the adc load set their common-mode pole
xcfn1_1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=20.43 l=20.43
xcgn2p_1 n2p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgn2n_1 n2n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgn2p_2 n2p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgn2n_2 n2n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcfn2_1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=20.54 l=20.54
xcfn2_2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=20.54 l=20.54
xcfn2_3 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=20.54 l=20.54
xcgn3p_1 n3p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgn3n_1 n3n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgn3p_2 n3p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgn3n_2 n3n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcfn3_1 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=20.54 l=20.54
xcfn3_2 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=20.54 l=20.54
xcfn3_3 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=20.54 l=20.54
xcfn4_1 outp outn sky130_fd_pr__cap_mim_m3_1 w=22.59 l=22.59

* oscillation test path
xmux vdd vss vcm entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 n1p n1n outp outn sensep sensen fbp fbn pfmux
xpf vdd vss ent sensep sensen fbp fbn nbias vcm pfota
xcmp vdd vss clkc sensep sensen cmp strongarm


* wire estimates on the node rails
cwn1p n1p vss 10f
cwn1n n1n vss 10f
cwn2p n2p vss 10f
cwn2n n2n vss 10f
cwn3p n3p vss 10f
cwn3n n3n vss 10f
cwn4p outp vss 10f
cwn4n outn vss 10f
cwnb nbias vss 50f
cwvcm vcm vss 30f
.ends
