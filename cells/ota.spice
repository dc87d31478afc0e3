* unit transconductor, 25 uS per output

.subckt ota vdd vss en inp inn outp outn nbias vcm

* enable
xen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off across the supply while enabled, long against leakage
xen4 nbias en ng vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide to charge the tail gates fast
xen3 ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tails off

* input pair
xm1 outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 16.5, 32 um2 for offset
xm2 outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 16.5, 32 um2 for offset

* degeneration
xr1 sa rm vss sky130_fd_pr__res_high_po w=1 l=35.9 $ half of (1/gm - 2/gm1) / (1 + gmb/gm1)
xr2 rm sb vss sky130_fd_pr__res_high_po w=1 l=35.9 $ half of (1/gm - 2/gm1) / (1 + gmb/gm1)

* tails
xt1a sa ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bias unit, 5 ua
xt1b sa ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bias unit, 5 ua
xt2a sb ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bias unit, 5 ua
xt2b sb ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bias unit, 5 ua

* loads
xp1a outp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit, gm/id 7, 47 um2 per side
xp1b outp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit
xp1c outp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit
xp3 outp cmo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit
xp2a outn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit
xp2b outn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit
xp2c outn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit
xp4 outn cmo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit

* common-mode feedback
* The load takes three units from cmc and one from cmo, and the two diodes always share one
* tail unit, so half of each load is fixed and the other half is steered by the loop.
* Each sense device is degenerated so that the output common mode does not sag with the square
* of the differential swing. The reference side runs 5% less resistance, which centres the settled
* output common mode between slow_cold and fast_hot.
xs1 cmo outp s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves ct headroom for the degeneration drop
xs2 cmo outn s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xs1
xs3 cmc vcm s3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xs1
xs4 cmc vcm s4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xs1
xrs1 s1 ct vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm, gm times r near 4
xrs2 s2 ct vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches xrs1
xrs3 s3 ct vss sky130_fd_pr__res_high_po w=0.35 l=95 $ reference side, 5% less
xrs4 s4 ct vss sky130_fd_pr__res_high_po w=0.35 l=95 $ matches xrs3
xt3 ct ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bias unit, 5 ua
xp5 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit as diode, lvt so that the sense drains keep headroom at sf and -40 C
xp6 cmo cmo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ load unit as diode

* common-mode compensation
xc1 outp cmc sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 ff, the degenerated sense leaves the loop slow enough for a small one
xc2 outn cmc sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches xc1

* power-down
xoff1 cmc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only, long against leakage
xoff2 cmo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only, long against leakage
xoff3 outp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little junction on the output
xoff4 outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little junction on the output
.ends ota
