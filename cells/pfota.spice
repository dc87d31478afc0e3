.subckt pfota vdd vss en inp inn outp outn nbias vcm
* input pair, lightly degenerated
xinp outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the bias core's device, moderate inversion at 6.4 ua
xinn outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xinp
xrp sa rm vss sky130_fd_pr__res_high_po w=1 l=3.11 $ g_ext 1.46 times the node loss with the pair
xrn rm sb vss sky130_fd_pr__res_high_po w=1 l=3.11 $ matched to xrp

* tails, six string copies a side
* Each tail is the threshold string's own nbias copy device. The amplitude follows the side current
* over the node loss, and only a device of the string copy's geometry keeps that current in a fixed
* ratio to the string's at every corner.
xta1 sa nbias ta vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ string copy device
xta2 sa nbias ta vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xta3 sa nbias ta vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xta4 sa nbias ta vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xta5 sa nbias ta vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xta6 sa nbias ta vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtb1 sb nbias tb vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ string copy device
xtb2 sb nbias tb vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtb3 sb nbias tb vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtb4 sb nbias tb vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtb5 sb nbias tb vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtb6 sb nbias tb vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xena ta en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, about 1 mv drop
xenb tb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, about 1 mv drop

* loads mirrored from the common-mode diode
xldp outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=2 ad=3.262 as=3.262 pd=23.08 ps=23.08 $ gm/id 10 at 6.4 ua for headroom
xldn outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=2 ad=3.262 as=3.262 pd=23.08 ps=23.08 $ matched to xldp
xldd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=2 ad=3.262 as=3.262 pd=23.08 ps=23.08 $ 1:1 with each load
xoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the loads off, long against leakage

* common-mode sense pairs against vcm
* each sense tail matches a side's tail, so the diode takes exactly the side current at every corner
xcsp vdd outp cp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low gm/id, so the cells' loops lead on the node
xcrp pgate vcm cp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xcsp
xcsn vdd outn cn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xcsp
xcrn pgate vcm cn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xcsp
xtcp1 cp nbias tcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ string copy device
xtcp2 cp nbias tcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtcp3 cp nbias tcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtcp4 cp nbias tcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtcp5 cp nbias tcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtcp6 cp nbias tcp vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtcn1 cn nbias tcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ string copy device
xtcn2 cn nbias tcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtcn3 cn nbias tcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtcn4 cn nbias tcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtcn5 cn nbias tcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtcn6 cn nbias tcn vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xencp tcp en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable
xencn tcn en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable
.ends
