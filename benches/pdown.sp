supply current with enable low and the clock running
.include $ROOT/top/filter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.include $ROOT/benches/hold.spice
.option klu

vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
venx enx 0 0
vtestx testx 0 0
vselx selx 0 0
vkickx kickx 0 0
vclkx clkx 0 pulse(0 {vdd} 0 1n 1n 24n 50n)

.control
set num_threads=1
save i(vsup)
tran 1n 2u 0 2n
let idd = 1
meas tran idd avg i(vsup) from=1u to=2u
if idd < 1e-3
  let iua = -idd * 1e6
  echo "idd_ua = $&iua"
end
.endc
.end
