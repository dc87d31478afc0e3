integrated output noise from 0.1 to 2 MHz
.include $ROOT/top/filter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/hold.spice
.include $ROOT/benches/nodeset.spice

vsp sp 0 dc {vdd/2} ac 1
vsn sn 0 dc {vdd/2}
venx enx 0 {vdd}
vtestx testx 0 0
vselx selx 0 0
vkickx kickx 0 0
vclkx clkx 0 0

.control
set num_threads=1
noise v(outp,outn) vsp dec 50 100k 2meg
setplot noise2
let vn = -1
let vn = onoise_total * 1e6
if vn > 0
  echo "vn_uvrms = $&vn"
end
.endc
.end
