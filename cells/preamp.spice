.subckt preamp vdd vss en nbias inp inn thp thn outp outn
* tails, half a tail unit a side, on in test mode only
xtaila sa nbias ta vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half tail unit, 2.5 ua
xtailb sb nbias ta vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half tail unit, 2.5 ua
xtailc sc nbias ta vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half tail unit, 2.5 ua
xtaild sd nbias ta vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half tail unit, 2.5 ua
xen ta en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, under 10 mv drop at 10 ua

* sense pair
* The latch kicks only these drains. Its kick returns to the sense bus through the pair's
* gate capacitance, unevenly once the pair is steered, so the pair is kept small.
xinp outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 16 at 2.5 ua, small gates against the kick
xinn outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinp
xrs sa sb vss sky130_fd_pr__res_high_po w=0.35 l=159.6 $ 160 kohm, linear to 400 mV differential

* threshold pair, drains crossed so that the loads see the sense less the threshold
* Both pairs are built alike, so they steer alike at the trip point and the trip lands on the
* threshold whatever the pairs' own curvature.
xthp outp thp sc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinp
xthn outn thn sd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinp
xrt sc sd vss sky130_fd_pr__res_high_po w=0.35 l=159.6 $ matched to xrs

* diode loads
xldp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 $ gm/id 10 at 5 ua, lvt so that the latch sees 0.9 V or more at slow_cold
xldn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 $ matched to xldp

* wire estimates
cwta ta vss 2f
cwsa sa vss 2f
cwsb sb vss 2f
cwsc sc vss 2f
cwsd sd vss 2f
cwoutp outp vss 4f
cwoutn outn vss 4f
.ends
