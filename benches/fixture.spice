* supply and the column amplifier's output resistance
vsup vdd 0 {vdd}
rsp sp inp 2k
rsn sn inn 2k

* digital inputs with real edges through a driver resistance
ren enx en 200
rtest testx test 200
rsel selx sel 200
rkick kickx kick 200
rclk clkx clk 200
rroute routex route 200
rpol polx pol 200
rthr0 thr0x thr0 200
rthr1 thr1x thr1 200
rthr2 thr2x thr2 200
rthr3 thr3x thr3 200
rthr4 thr4x thr4 200
rtrim0 trim0x trim0 200
rtrim1 trim1x trim1 200
rtrim2 trim2x trim2 200
rtrim3 trim3x trim3 200
rtrim4 trim4x trim4 200
rtrim5 trim5x trim5 200

xdut vdd 0 en test sel route pol thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 trim5 kick clk
+ inp inn outp outn cmp filter

* adc sampling capacitors and the comparator's next stage
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcmpload cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_1
