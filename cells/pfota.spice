.subckt pfota vdd vss en inp inn outp outn nbias vcm
* input pair, no degeneration
xinp outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.0 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ gm/id 15.7 at 5 ua, g_ext 1.45 times the node loss
xinn outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.0 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ matched to xinp

* tail, two tail units
xta src nbias ta vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit
xtb src nbias tb vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit
xena ta en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, under 10 mv drop
xenb tb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, under 10 mv drop

* loads mirrored from the common-mode diode
xldp outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=2.0 ad=2.537 as=2.537 pd=18.08 ps=18.08 $ gm/id 10 at 5 ua for headroom
xldn outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=2.0 ad=2.537 as=2.537 pd=18.08 ps=18.08 $ matched to xldp
xldd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=2.0 ad=2.537 as=2.537 pd=18.08 ps=18.08 $ 1:1 with each load
xoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the loads off, long against leakage

* common-mode sense pairs against vcm
xcsp vdd outp cp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4.0 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/id 8 at 2.5 ua, so the cells' loops lead on the node
xcrp pgate vcm cp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4.0 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xcsp
xcsn vdd outn cn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4.0 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xcsp
xcrn pgate vcm cn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4.0 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xcsp
xtcp cp nbias tcp vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit
xtcn cn nbias tcn vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit
xencp tcp en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable
xencn tcn en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable
.ends
