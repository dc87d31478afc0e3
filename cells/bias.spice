.subckt bias vdd vss en nbias vcm

* enable inverter
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off across the supply while enabled, long against leakage
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum size

* constant-gm core
xm1 ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair's device and density, 5 ua at 0.83 ua/um
xm2a d2 ngate src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one of four units, ratio 4
xm2b d2 ngate src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one of four units, ratio 4
xm2c d2 ngate src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one of four units, ratio 4
xm2d d2 ngate src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one of four units, ratio 4
xr1 src vss vss sky130_fd_pr__res_high_po w=1 l=39.34 $ 13.2 kohm from the vgs difference, body effect included
xm3 ngate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=2 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ gm/id 12 at 5 ua, long for mirror accuracy
xm4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=2 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ gm/id 12 at 5 ua, long for mirror accuracy
xsw1 pbias en d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ blocks the lvt branch when off, small drop
xsw2 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off, long against leakage
xsw3 ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the core off, no speed needed
cw1 ngate vss 8f $ wire estimate
cw2 pbias vss 15f $ wire estimate, runs to the boost mirror
cw3 d2 vss 3f $ wire estimate
cw4 src vss 3f $ wire estimate

* nbias output
xm5 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=2 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ 1:1 copy of the core current
xm6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the tail unit itself, 5 ua
xsw4 nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the tail gates when off

* start-up
xsu1 stp en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off across the supply, long against leakage
xsu2 st ngate stp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.1 ua once the core runs
xsu3 st ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core's device, sinks ten times the pull-up
xsu4 st en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the starter off, minimum size
xsu5 pbias st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate so the weak pull-up raises it fast
cw5 st vss 2f $ wire estimate
cw6 stp vss 1f $ wire estimate

* boost window
xrd en en_d vss sky130_fd_pr__res_high_po w=0.35 l=180.01 $ 180 kohm, window about 250 ns with the delay cap
xcd en_d vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pf delay cap
xnorp1 norm en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off across the supply, long against leakage
xnorp2 window en_d norm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its series partner
xnorn1 window en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xnorn2 window en_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xbinvp boost_b window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow window edge
xbinvn boost_b window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sharpens the slow window edge
xbbufp boost boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off across the supply, long against leakage
xbbufn boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the boost switches
cw7 en_b vss 4f $ wire estimate
cw8 norm vss 1f $ wire estimate
cw9 window vss 1f $ wire estimate
cw10 boost_b vss 2f $ wire estimate
cw11 boost vss 4f $ wire estimate
cw12 en_d vss 2f $ wire estimate

* nbias boost
* the boost mirror's gate leaves pbias when the boost ends, so its drain step does not kick the core
* the boost diode takes the added current at the unit's density, so nbias heads for its final value while boosted
xbp bd gbp vdd vdd sky130_fd_pr__pfet_01v8 w=116 l=2 ad=33.64 as=33.64 pd=232.58 ps=232.58 $ 8 mirror units
xbtn pbias boost gbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no current
xbtp pbias boost_b gbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, passes pbias near vdd at start
xbpu gbp boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost mirror off
xbsw1 bd boost nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries 40 ua with a small drop
xbsw2 nbias boost db vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries 40 ua with a small drop
xbn db gb vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 8 tail units
xbsw3 nbias boost gb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate sense, no current
xbpd gb boost_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost diode off
xbdd db boost_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds db at vss, else the gate step drives it below vss and xbsw2 leaks
cw13 bd vss 5f $ wire estimate
cw14 db vss 5f $ wire estimate
cw15 gb vss 3f $ wire estimate
cw16 gbp vss 5f $ wire estimate

* vcm divider
xsw5 vtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off across the supply, long against leakage
xrt vtop vcm vss sky130_fd_pr__res_high_po w=0.35 l=219.9 $ 220 kohm, the switch makes up the rest of the top half
xrb vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=224.83 $ 225 kohm, 4 ua in the divider
xsw6 vcm en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vcm to vss when off
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.42 pf, 1 percent in 0.22 us
cw17 vtop vss 3f $ wire estimate
.ends bias
