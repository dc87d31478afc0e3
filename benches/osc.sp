oscillation of each section with the 200 mV input held
.include $ROOT/top/filter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/hold.spice
.option klu

vsp sp 0 {vdd/2 + 0.1}
vsn sn 0 {vdd/2 - 0.1}
venx enx 0 pwl(0 0 100n 0 101n {vdd})
vtestx testx 0 pwl(0 0 2u 0 2.001u {vdd})
vselx selx 0 pwl(0 0 16u 0 16.001u {vdd})
vkickx kickx 0 pwl(0 0 3u 0 3.001u {vdd} 3.2u {vdd} 3.201u 0 17u 0 17.001u {vdd} 17.2u {vdd} 17.201u 0)
vclkx clkx 0 pulse(0 {vdd} 0 1n 1n 24n 50n)

.control
set num_threads=1
set wr_singlescale
save xdut.sensep xdut.sensen cmp
tran 2n 30u 0 5n
wrdata osc.txt v(xdut.sensep) v(xdut.sensen)
wrdata osc_cmp.txt v(cmp)
.endc
.end
