power-up of the whole filter from a supply ramp and from an enable step at the low supply
.include $ROOT/top/filter.spice
.option klu

* ramped=1 ramps the supply from 0 with en tied to it, ramped=0 holds the supply and steps en at tedge
.param ramped=1 tramp=20u tedge=0.1u supply={vdd}

* supply, enable and the column amplifier, all following the supply
vsup vdd 0 pwl(0 {supply*(1-ramped)} {tramp} {supply})
venx enx 0 pwl(0 0 {tedge*(1-ramped)} 0 {tedge*(1-ramped)+1n} {supply*(1-ramped)} {tramp} {supply})
vsp sp 0 pwl(0 {(supply/2+0.1)*(1-ramped)} {tramp} {supply/2+0.1})
vsn sn 0 pwl(0 {(supply/2-0.1)*(1-ramped)} {tramp} {supply/2-0.1})
vtestx testx 0 0
vselx selx 0 0
vkickx kickx 0 0
vclkx clkx 0 0

* the filter as the other testbenches place it, without an operating point from the enabled state
rsp sp inp 2k
rsn sn inn 2k
ren enx en 200
rtest testx test 200
rsel selx sel 200
rkick kickx kick 200
rclk clkx clk 200
* route, threshold and trim pins tied, the trim at its default code
xdut vdd 0 en test sel 0 0 0 0 0 0 0 0 0 0 0 0 vdd kick clk inp inn outp outn cmp filter
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcmpload cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
save outp outn xdut.vcm xdut.nbias xdut.n1p xdut.n1n xdut.n2p xdut.n2n vdd

let vdiff = -1
let vcommon = -1
let vref = -1
let drift = 1

* supply ramp, en tied to the supply
tran 5n 28u 0 10n
wrdata powerup_ramp.txt v(outp) v(outn) v(xdut.vcm) v(vdd) v(xdut.n1p) v(xdut.n1n)
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran vdiff avg diff from=27u to=28u
meas tran vcommon avg common from=27u to=28u
meas tran vref avg v(xdut.vcm) from=27u to=28u
meas tran drift avg diff from=26u to=27u
if vcommon > 0 & vref > 0 & abs(drift - vdiff) < 1e-3
  let ramp_vdiff_mv = vdiff * 1e3
  let ramp_vcm_v = vcommon
  let ramp_cm_err_mv = (vcommon - vref) * 1e3
  echo "ramp_vdiff_mv = $&ramp_vdiff_mv"
  echo "ramp_vcm_v = $&ramp_vcm_v"
  echo "ramp_cm_err_mv = $&ramp_cm_err_mv"
end
let vdiff = -1
let vcommon = -1
let vref = -1
let drift = 1

* enable step at the bottom of the supply range
alterparam ramped=0
alterparam supply=1.7
reset
tran 2n 8u 0 5n
wrdata powerup_step.txt v(outp) v(outn) v(xdut.vcm) v(vdd) v(xdut.n1p) v(xdut.n1n)
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran vdiff avg diff from=7u to=8u
meas tran vcommon avg common from=7u to=8u
meas tran vref avg v(xdut.vcm) from=7u to=8u
meas tran drift avg diff from=6u to=7u
if vcommon > 0 & vref > 0 & abs(drift - vdiff) < 1e-3
  let step_vdiff_mv = vdiff * 1e3
  let step_vcm_v = vcommon
  let step_cm_err_mv = (vcommon - vref) * 1e3
  echo "step_vdiff_mv = $&step_vdiff_mv"
  echo "step_vcm_v = $&step_vcm_v"
  echo "step_cm_err_mv = $&step_cm_err_mv"
end
.endc
.end
