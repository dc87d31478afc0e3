.subckt ctrl vdd vss en test sel route kick clk trim0 trim1 trim2 trim3 trim4 trim5 cut tie rt rtb ent entb sn1 sn1b sn4 sn4b
+ kp1 kn1 kp4 kn4 clkc tr0 tr1 tr2 tr3 tr4 tr5
* input inverters
xtestb_n testb test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtestb_p testb test vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xselb_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xselb_p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos

* normal mode cut
xnormalb_p0 normalb en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xnormalb_p1 normalb testb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xnormalb_n0 normalb en normalb_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xnormalb_n1 normalb_s0 testb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xnormal_n normal normalb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xnormal_p normal normalb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xcut_n cut normal vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for about 0.45 pf of switch gates
xcut_p cut normal vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.25 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ tripled for about 0.45 pf of switch gates

* test mode enable
xentb_p0 entb en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xentb_p1 entb test vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xentb_n0 entb en entb_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xentb_n1 entb_s0 test vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xent_n ent entb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for about 60 ff of ota gates
xent_p ent entb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.25 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ doubled for about 60 ff of ota gates

* coupler route
xrtb_p0 rtb en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xrtb_p1 rtb test vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xrtb_p2 rtb route vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xrtb_n0 rtb en rtb_s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack of three, tripled
xrtb_n1 rtb_s0 test rtb_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack of three, tripled
xrtb_n2 rtb_s1 route vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack of three, tripled
xrt_n rt rtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xrt_p rt rtb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtie_p0 tie normal tie_s0 vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.25 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ series pair, doubled
xtie_p1 tie_s0 rt vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.25 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ series pair, doubled
xtie_n0 tie normal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtie_n1 tie rt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos

* section selects
xsn1b_p0 sn1b en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsn1b_p1 sn1b test vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsn1b_p2 sn1b selb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsn1b_n0 sn1b en sn1b_s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack of three, tripled
xsn1b_n1 sn1b_s0 test sn1b_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack of three, tripled
xsn1b_n2 sn1b_s1 selb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack of three, tripled
xsn1_n sn1 sn1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xsn1_p sn1 sn1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsn4b_p0 sn4b en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsn4b_p1 sn4b test vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsn4b_p2 sn4b sel vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xsn4b_n0 sn4b en sn4b_s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack of three, tripled
xsn4b_n1 sn4b_s0 test sn4b_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack of three, tripled
xsn4b_n2 sn4b_s1 sel vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack of three, tripled
xsn4_n sn4 sn4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xsn4_p sn4 sn4b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos

* kick drives
xkn1_p0 kn1 kick vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xkn1_p1 kn1 sn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xkn1_n0 kn1 kick kn1_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xkn1_n1 kn1_s0 sn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xkp1_n kp1 kn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xkp1_p kp1 kn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xkn4_p0 kn4 kick vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xkn4_p1 kn4 sn4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xkn4_n0 kn4 kick kn4_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xkn4_n1 kn4_s0 sn4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xkp4_n kp4 kn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xkp4_p kp4 kn4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos

* comparator clock gate
xclkcb_p0 clkcb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xclkcb_p1 clkcb ent vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xclkcb_n0 clkcb clk clkcb_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xclkcb_n1 clkcb_s0 ent vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xclkc_n clkc clkcb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for about 30 ff of comparator clock pins
xclkc_p clkc clkcb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.25 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ doubled for about 30 ff of comparator clock pins

* trim code buffers, sized by the switch gates of the four banks
xtrb0_n trb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtrb0_p trb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtr0_n tr0 trb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtr0_p tr0 trb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtrb1_n trb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtrb1_p trb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtr1_n tr1 trb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtr1_p tr1 trb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtrb2_n trb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtrb2_p trb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtr2_n tr2 trb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtr2_p tr2 trb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtrb3_n trb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtrb3_p trb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtr3_n tr3 trb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtr3_p tr3 trb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtrb4_n trb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtrb4_p trb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtr4_n tr4 trb4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for about 150 ff of switch gates
xtr4_p tr4 trb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.25 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ doubled for about 150 ff of switch gates
xtrb5_n trb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit nmos
xtrb5_p trb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ unit pmos
xtr5_n tr5 trb5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for about 300 ff of switch gates
xtr5_p tr5 trb5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.25 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ tripled for about 300 ff of switch gates

* wire estimates
cwtestb testb vss 3f
cwselb selb vss 3f
cwnormalb normalb vss 2f
cwnormal normal vss 2f
cwcut cut vss 10f
cwrtb rtb vss 3f
cwrt rt vss 5f
cwtie tie vss 3f
cwentb entb vss 3f
cwent ent vss 5f
cwsn1b sn1b vss 3f
cwsn1 sn1 vss 3f
cwsn4b sn4b vss 3f
cwsn4 sn4 vss 3f
cwkn1 kn1 vss 3f
cwkp1 kp1 vss 3f
cwkn4 kn4 vss 3f
cwkp4 kp4 vss 3f
cwclkcb clkcb vss 2f
cwclkc clkc vss 5f
cwtrb0 trb0 vss 2f
cwtr0 tr0 vss 50f
cwtrb1 trb1 vss 2f
cwtr1 tr1 vss 50f
cwtrb2 trb2 vss 2f
cwtr2 tr2 vss 50f
cwtrb3 trb3 vss 2f
cwtr3 tr3 vss 50f
cwtrb4 trb4 vss 2f
cwtr4 tr4 vss 50f
cwtrb5 trb5 vss 2f
cwtr5 tr5 vss 50f
.ends
