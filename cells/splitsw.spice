.subckt splitsw vdd vss cut tie rt rtb vcm inp inn ginp ginn n1p n1n n2p n2n a23p a23n n3p n3n a32p a32n
* input switches si
xsip ginp cut inp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ under 10 kohm at slow_cold from 0.75 to 1.05 V
xsin ginn cut inn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xsip

* coupling switches sp
xs23p a23p cut n2p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ under 10 kohm at slow_cold from 0.75 to 1.05 V
xs23n a23n cut n2n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xs23p
xs32p a32p cut n3p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xs23p
xs32n a32n cut n3n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xs23p

* cut inputs held at vcm
xtginp ginp cut vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a gate only
xtginn ginn cut vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a gate only
xta23p a23p tie vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a gate only
xta23n a23n tie vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a gate only
xta32p a32p tie vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a gate only
xta32n a32n tie vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a gate only

* route of G32, crossed so that it adds to G12
xr32p_n a32p rt n1n vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=5.58 ps=5.58 $ sense gate size, drives one cell input
xr32p_p a32p rtb n1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense gate size, under 15 kohm with the nmos
xr32n_n a32n rt n1p vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=5.58 ps=5.58 $ matched to xr32p_n
xr32n_p a32n rtb n1p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xr32p_p
.ends
