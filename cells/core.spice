.subckt core vdd vss en cut tie rt rtb ent entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 nbias vcm inp inn n1p n1n n2p n2n a23p a23n n3p n3n n4p n4n sensep sensen fbp fbn tr0 tr1 tr2 tr3 tr4 tr5

* splitting switches
xsplit vdd vss cut tie rt rtb vcm inp inn ginp ginn n1p n1n n2p n2n a23p a23n n3p n3n a32p a32n splitsw

* node 1: two input cells, termination, feedback from node 2
xgin1 vdd vss en ginp ginn n1p n1n nbias vcm ota
xgin2 vdd vss en ginp ginn n1p n1n nbias vcm ota
xgt1 vdd vss en n1p n1n n1n n1p nbias vcm ota
xg21 vdd vss en n2p n2n n1n n1p nbias vcm ota

* node 2
xg12 vdd vss en n1p n1n n2p n2n nbias vcm ota
xg32 vdd vss en a32p a32n n2n n2p nbias vcm ota

* node capacitors: two anti-parallel fixed units and a trim bank on each node
xcfn1_1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94
xcfn1_2 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94
xtrim1 vss n1p n1n tr0 tr1 tr2 tr3 tr4 tr5 trimouter

xcfn2_1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=21.55 l=21.55
xcfn2_2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=21.55 l=21.55
xtrim2 vss n2p n2n tr0 tr1 tr2 tr3 tr4 tr5 triminner

* oscillation test path
xmux vdd vss vcm entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 n1p n1n n4p n4n sensep sensen fbp fbn pfmux
xpf vdd vss ent sensep sensen fbp fbn nbias vcm pfota
.ends core
