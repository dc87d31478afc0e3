enabled power in normal mode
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
save i(vsup) vdd
tran 5n 5u 0 10n
let idd = 1
let supply = 0
meas tran idd avg i(vsup) from=4u to=5u
meas tran supply avg v(vdd) from=4u to=5u
if idd < 0
  let puw = -idd * supply * 1e6
  let iua = -idd * 1e6
  echo "p_uw = $&puw"
  echo "idd_ua = $&iua"
end
.endc
.end
