section 1 of the core alone, entering test mode with the 200 mV input held

vsup vdd 0 {vdd}

* bias: one tail unit fed by the bias block's 5 uA, and vcm through the divider's resistance,
* both off until enable as the bias block holds them
ibias vdd nbias pwl(0 0 100n 0 101n 5u)
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcnb nbias 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
rvcm vcmsrc vcm 110k
vvcm vcmsrc 0 pwl(0 0 100n 0 101n {vdd/2})
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6

* column amplifier
vsp sp 0 {vdd/2 + 0.1}
vsn sn 0 {vdd/2 - 0.1}
rsp sp inp 2k
rsn sn inn 2k

* mode drives: normal mode until 2 us, then section 1, kick at 3 us
ven enx 0 pwl(0 0 100n 0 101n {vdd})
vhi hix 0 pwl(0 0 2u 0 2.001u {vdd})
vlo lox 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vkp kpx 0 pwl(0 0 3u 0 3.001u {vdd} 3.2u {vdd} 3.201u 0)
vkn knx 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 3.2u 0 3.201u {vdd})
ren enx en 200
rcut hix cut 200
rtie hix tie 200
rrt 0 rt 200
rrtb vdd rtb 200
rent hix ent 200
rsn1 hix sn1 200
rentb lox entb 200
rsn1b lox sn1b 200
rsn4 0 sn4 200
rsn4b vdd sn4b 200
rkp1 kpx kp1 200
rkn1 knx kn1 200
rkp4 0 kp4 200
rkn4 vdd kn4 200
* trim at its default code
rtr0 0 tr0 200
rtr1 0 tr1 200
rtr2 0 tr2 200
rtr3 0 tr3 200
rtr4 0 tr4 200
rtr5 vdd tr5 200

xdut vdd 0 en cut tie rt rtb ent entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 nbias vcm inp inn n1p n1n n2p n2n
+ a23p a23n n3p n3n n4p n4n sensep sensen fbp fbn tr0 tr1 tr2 tr3 tr4 tr5 core

* section 2 nodes held near vcm by their own cells, and the comparator's input pair on the sense bus
vsec2 sec2 0 pwl(0 0 100n 0 101n {vdd/2})
rn3p n3p sec2 40k
rn3n n3n sec2 40k
rn4p n4p sec2 40k
rn4n n4n sec2 40k
xcmpp 0 sensep 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcmpn 0 sensen 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

.control
set num_threads=1
set wr_singlescale
save sensep sensen
tran 2n 16u 0 5n
wrdata section1.txt v(sensep) v(sensen)
.endc
.end
