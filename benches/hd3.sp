third harmonic at 500 kHz and 200 mVpp differential
.include $ROOT/top/filter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/hold.spice
.include $ROOT/benches/nodeset.spice
.option klu

vsp sp 0 dc {vdd/2} sin({vdd/2} 0.05 500k)
vsn sn 0 dc {vdd/2} sin({vdd/2} -0.05 500k)
venx enx 0 {vdd}
vtestx testx 0 0
vselx selx 0 0
vkickx kickx 0 0
vclkx clkx 0 0

.control
set num_threads=1
set wr_singlescale
save outp outn
tran 2n 24u 0 4n
wrdata hd3.txt v(outp) v(outn)
.endc
.end
