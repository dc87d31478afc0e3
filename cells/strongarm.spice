.subckt strongarm vdd vss clk inp inn out
* clocked tail and input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ about 52 ua on, a third of the old tail, slows the edge's kick
xinp xn inp tail vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2.0 mv pair sigma with the kit's geometry factor
xinn xp inn tail vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matched to xinp

* regenerative latch
xlnn outn outp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8.8 mv pair sigma, up to 1 mv at the input
xlnp outp outn xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xlnn
xlpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts after the decision, under 0.1 mv at the input
xlpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xlpn

* reset while the clock is low
xrsn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xrsp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos

* latch output buffers
* The set-reset latch loads its inputs differently in each state, so it sees outn and outp
* only through equal inverters. Loaded directly it held its last decision against several mV.
xseta_n seta outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xseta_p seta outn vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xreseta_n reseta outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xreseta_p reseta outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsetb_n setb seta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xsetb_p setb seta vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xresetb_n resetb reseta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xresetb_p resetb reseta vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos

* nand set-reset latch
xsn1 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsn2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsn3 q setb sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xsn4 sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xrn1 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xrn2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xrn3 qb resetb sqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xrn4 sqb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled

* output buffer
xout_n out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xout_p out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos

* wire estimates
cwtail tail vss 2f
cwxn xn vss 2f
cwxp xp vss 2f
cwon outn vss 3f
cwop outp vss 3f
cwseta seta vss 1f
cwreseta reseta vss 1f
cwsetb setb vss 1f
cwresetb resetb vss 1f
cwq q vss 2f
cwqb qb vss 2f
.ends
