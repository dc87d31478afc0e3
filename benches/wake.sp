wake-up from enable with a 200 mV differential input
.include $ROOT/top/filter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/hold.spice
.option klu

vsp sp 0 {vdd/2 + 0.1}
vsn sn 0 {vdd/2 - 0.1}
venx enx 0 pwl(0 0 100n 0 101n {vdd})
vtestx testx 0 0
vselx selx 0 0
vkickx kickx 0 0
vclkx clkx 0 0

.control
set num_threads=1
set wr_singlescale
save outp outn xdut.vcm
tran 2n 8u 0 5n
wrdata wake.txt v(outp) v(outn) v(xdut.vcm)
.endc
.end
