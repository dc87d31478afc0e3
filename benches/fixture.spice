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

xdut vdd 0 en test sel kick clk inp inn outp outn cmp filter

* adc sampling capacitors and the comparator's next stage
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcmpload cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_1
