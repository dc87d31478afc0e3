differential output offset with the inputs at the common mode
.include $ROOT/top/filter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/hold.spice
.option klu

vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
venx enx 0 pwl(0 0 100n 0 101n {vdd})
vtestx testx 0 0
vselx selx 0 0
vkickx kickx 0 0
vclkx clkx 0 0

.control
set num_threads=1
save outp outn
tran 5n 5u 0 10n
let vos = 1e9
let vdiff = v(outp) - v(outn)
meas tran vos avg vdiff from=4.5u to=5u
if abs(vos) < 1
  let vosmv = vos * 1e3
  echo "vos_mv = $&vosmv"
end
.endc
.end
