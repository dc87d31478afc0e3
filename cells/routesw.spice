.subckt routesw vdd vss rt rtb np nn ap an
* route of G23, crossed so that it adds to G43
xrp_n ap rt nn vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=5.58 ps=5.58 $ sense gate size, drives one cell input
xrp_p ap rtb nn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense gate size, under 15 kohm with the nmos
xrn_n an rt np vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=5.58 ps=5.58 $ matched to xrp_n
xrn_p an rtb np vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xrp_p
.ends
