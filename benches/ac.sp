ac response in normal mode
.include $ROOT/top/filter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/hold.spice
.include $ROOT/benches/nodeset.spice

vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180
venx enx 0 {vdd}
vtestx testx 0 0
vselx selx 0 0
vkickx kickx 0 0
vclkx clkx 0 0

.control
set num_threads=1
set wr_singlescale
save outp outn
ac dec 40 10k 20meg
let gain = db(v(outp) - v(outn))
let g0 = -1000
let f3 = -1
meas ac g0 find gain at=10k
let target = g0 - 3
meas ac f3 when gain=target fall=1
wrdata ac.txt v(outp) v(outn)
if f3 > 0
  let f3m = f3 / 1e6
  echo "f3db_mhz = $&f3m"
  echo "dc_gain_db = $&g0"
end
.endc
.end
