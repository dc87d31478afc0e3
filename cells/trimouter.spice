.subckt trimouter vss np nn t0 t1 t2 t3 t4 t5
* bit 0
xcp0 np bp0 sky130_fd_pr__cap_mim_m3_1 w=3.83 l=3.83 $ one step of 1% of n1, less the off switch in series
xsp0 bp0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ under 60 ps with its unit at slow_cold and fast_hot
xcn0 nn bn0 sky130_fd_pr__cap_mim_m3_1 w=3.83 l=3.83 $ matches xcp0
xsn0 bn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ matches xsp0
* bit 1
xcp1 np bp1 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 2 steps of 1% of n1, less the off switch in series
xsp1 bp1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 $ under 60 ps with its unit at slow_cold and fast_hot
xcn1 nn bn1 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ matches xcp1
xsn1 bn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 $ matches xsp1
* bit 2
xcp2 np bp2 sky130_fd_pr__cap_mim_m3_1 w=7.82 l=7.82 $ 4 steps of 1% of n1, less the off switch in series
xsp2 bp2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.15 ad=0.4959 as=0.4959 pd=4.0 ps=4.0 $ under 60 ps with its unit at slow_cold and fast_hot
xcn2 nn bn2 sky130_fd_pr__cap_mim_m3_1 w=7.82 l=7.82 $ matches xcp2
xsn2 bn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.15 ad=0.4959 as=0.4959 pd=4.0 ps=4.0 $ matches xsp2
* bit 3
xcp3 np bp3 sky130_fd_pr__cap_mim_m3_1 w=11.12 l=11.12 $ 8 steps of 1% of n1, less the off switch in series
xsp3 bp3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.41 l=0.15 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ under 60 ps with its unit at slow_cold and fast_hot
xcn3 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=11.12 l=11.12 $ matches xcp3
xsn3 bn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.41 l=0.15 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ matches xsp3
* bit 4
xcp4 np bp4 sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78 $ 16 steps of 1% of n1, less the off switch in series
xsp4 bp4 t4 vss vss sky130_fd_pr__nfet_01v8 w=6.82 l=0.15 ad=1.9778 as=1.9778 pd=14.22 ps=14.22 $ under 60 ps with its unit at slow_cold and fast_hot
xcn4 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78 $ matches xcp4
xsn4 bn4 t4 vss vss sky130_fd_pr__nfet_01v8 w=6.82 l=0.15 ad=1.9778 as=1.9778 pd=14.22 ps=14.22 $ matches xsp4
* bit 5
xcp5a np bp5a sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78 $ half of bit 5, a copy of bit 4 so that the largest carry matches
xsp5a bp5a t5 vss vss sky130_fd_pr__nfet_01v8 w=6.82 l=0.15 ad=1.9778 as=1.9778 pd=14.22 ps=14.22 $ as bit 4
xcp5b np bp5b sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78 $ half of bit 5, a copy of bit 4 so that the largest carry matches
xsp5b bp5b t5 vss vss sky130_fd_pr__nfet_01v8 w=6.82 l=0.15 ad=1.9778 as=1.9778 pd=14.22 ps=14.22 $ as bit 4
xcn5a nn bn5a sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78 $ matches xcp5a
xsn5a bn5a t5 vss vss sky130_fd_pr__nfet_01v8 w=6.82 l=0.15 ad=1.9778 as=1.9778 pd=14.22 ps=14.22 $ matches xsp5a
xcn5b nn bn5b sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78 $ matches xcp5b
xsn5b bn5b t5 vss vss sky130_fd_pr__nfet_01v8 w=6.82 l=0.15 ad=1.9778 as=1.9778 pd=14.22 ps=14.22 $ matches xsp5b
.ends
