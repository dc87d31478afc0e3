.subckt triminner vss np nn t0 t1 t2 t3 t4 t5
* bit 0
xcp0 np bp0 sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04 $ one step of 1% of n2, less the off switch in series
xsp0 bp0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 $ under 60 ps with its unit at slow_cold and fast_hot
xcn0 nn bn0 sky130_fd_pr__cap_mim_m3_1 w=6.04 l=6.04 $ matches xcp0
xsn0 bn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 $ matches xsp0
* bit 1
xcp1 np bp1 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 2 steps of 1% of n2, less the off switch in series
xsp1 bp1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 $ under 60 ps with its unit at slow_cold and fast_hot
xcn1 nn bn1 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ matches xcp1
xsn1 bn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 $ matches xsp1
* bit 2
xcp2 np bp2 sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23 $ 4 steps of 1% of n2, less the off switch in series
xsp2 bp2 t2 vss vss sky130_fd_pr__nfet_01v8 w=4.12 l=0.15 ad=1.1948 as=1.1948 pd=8.82 ps=8.82 $ under 60 ps with its unit at slow_cold and fast_hot
xcn2 nn bn2 sky130_fd_pr__cap_mim_m3_1 w=12.23 l=12.23 $ matches xcp2
xsn2 bn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=4.12 l=0.15 ad=1.1948 as=1.1948 pd=8.82 ps=8.82 $ matches xsp2
* bit 3
xcp3 np bp3 sky130_fd_pr__cap_mim_m3_1 w=17.36 l=17.36 $ 8 steps of 1% of n2, less the off switch in series
xsp3 bp3 t3 vss vss sky130_fd_pr__nfet_01v8 w=8.23 l=0.15 ad=2.3867 as=2.3867 pd=17.04 ps=17.04 $ under 60 ps with its unit at slow_cold and fast_hot
xcn3 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=17.36 l=17.36 $ matches xcp3
xsn3 bn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=8.23 l=0.15 ad=2.3867 as=2.3867 pd=17.04 ps=17.04 $ matches xsp3
* bit 4
xcp4 np bp4 sky130_fd_pr__cap_mim_m3_1 w=24.61 l=24.61 $ 16 steps of 1% of n2, less the off switch in series
xsp4 bp4 t4 vss vss sky130_fd_pr__nfet_01v8 w=16.46 l=0.15 ad=4.7734 as=4.7734 pd=33.5 ps=33.5 $ under 60 ps with its unit at slow_cold and fast_hot
xcn4 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=24.61 l=24.61 $ matches xcp4
xsn4 bn4 t4 vss vss sky130_fd_pr__nfet_01v8 w=16.46 l=0.15 ad=4.7734 as=4.7734 pd=33.5 ps=33.5 $ matches xsp4
* bit 5
xcp5a np bp5a sky130_fd_pr__cap_mim_m3_1 w=24.61 l=24.61 $ half of bit 5, a copy of bit 4 so that the largest carry matches
xsp5a bp5a t5 vss vss sky130_fd_pr__nfet_01v8 w=16.46 l=0.15 ad=4.7734 as=4.7734 pd=33.5 ps=33.5 $ as bit 4
xcp5b np bp5b sky130_fd_pr__cap_mim_m3_1 w=24.61 l=24.61 $ half of bit 5, a copy of bit 4 so that the largest carry matches
xsp5b bp5b t5 vss vss sky130_fd_pr__nfet_01v8 w=16.46 l=0.15 ad=4.7734 as=4.7734 pd=33.5 ps=33.5 $ as bit 4
xcn5a nn bn5a sky130_fd_pr__cap_mim_m3_1 w=24.61 l=24.61 $ matches xcp5a
xsn5a bn5a t5 vss vss sky130_fd_pr__nfet_01v8 w=16.46 l=0.15 ad=4.7734 as=4.7734 pd=33.5 ps=33.5 $ matches xsp5a
xcn5b nn bn5b sky130_fd_pr__cap_mim_m3_1 w=24.61 l=24.61 $ matches xcp5b
xsn5b bn5b t5 vss vss sky130_fd_pr__nfet_01v8 w=16.46 l=0.15 ad=4.7734 as=4.7734 pd=33.5 ps=33.5 $ matches xsp5b
.ends
