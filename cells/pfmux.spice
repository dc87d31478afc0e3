.subckt pfmux vdd vss vcm entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 n1p n1n n4p n4n sensep sensen fbp fbn
* sense transmission gates
xtg1p_n sensep sn1 n1p vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=5.58 ps=5.58 $ 6 to 12 kohm low in the swing
xtg1p_p sensep sn1b n1p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 15 kohm with the nmos over the swing
xtg1n_n sensen sn1 n1n vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=5.58 ps=5.58 $ 6 to 12 kohm low in the swing
xtg1n_p sensen sn1b n1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 15 kohm with the nmos over the swing
xtg4p_n sensep sn4 n4p vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=5.58 ps=5.58 $ 6 to 12 kohm low in the swing
xtg4p_p sensep sn4b n4p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 15 kohm with the nmos over the swing
xtg4n_n sensen sn4 n4n vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=5.58 ps=5.58 $ 6 to 12 kohm low in the swing
xtg4n_p sensen sn4b n4n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 15 kohm with the nmos over the swing

* feedback switches sn
xsn1p n1p sn1 fbp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, under 3 kohm up to 1.05 V at slow_cold
xsn1n n1n sn1 fbn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, under 3 kohm up to 1.05 V at slow_cold
xsn4p n4p sn4 fbp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, under 3 kohm up to 1.05 V at slow_cold
xsn4n n4n sn4 fbn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, under 3 kohm up to 1.05 V at slow_cold

* sense ties while no section is selected
* the pfota outputs are left untied, since a native switch conducts at zero gate voltage and a tie would
* pull vcm into a node that is still near vss
xtsensep sensep entb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a gate or an idle output only
xtsensen sensen entb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a gate or an idle output only

* kick capacitors
xk1p kp1 n1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 10 mV differential kick on node 1
xk1n kn1 n1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched to xk1p
xk4p kp4 n4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 10 mV differential kick on node 4
xk4n kn4 n4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched to xk4p
.ends
