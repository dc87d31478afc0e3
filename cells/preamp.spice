.subckt preamp vdd vss en nbias inp inn outp outn
* tail, one tail unit, on in test mode only
xtail src nbias ta vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, 5 ua
xen ta en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, under 10 mv drop

* input pair
* The latch kicks only these drains. Its kick returns to the sense bus through the pair's
* gate capacitance, unevenly once the pair is steered, so the pair is kept small.
xinp outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 16 at 2.5 ua, small gates against the kick
xinn outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinp

* diode loads
xldp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/id 10, lvt so that the latch sees 0.9 V or more at slow_cold
xldn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xldp

* wire estimates
cwsrc src vss 2f
cwoutp outp vss 3f
cwoutn outn vss 3f
.ends
