whole-circuit self-test with the sequencer in d_cosim
.include $ROOT/top/filter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/hold.spice
.option klu

vsp sp 0 {vdd/2 + 0.1}
vsn sn 0 {vdd/2 - 0.1}
vvccd vccd 0 {vccd}
venx enx 0 pwl(0 0 100n 0 101n {vdd})
vclkx clkx 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vstart startx 0 pwl(0 0 2u 0 2.001u {vccd})
vpor porx 0 pwl(0 0 50n 0 51n {vccd})

* sequencer inputs
abridgein [clkx enx startx cmpbuf porx] [dclk den dstart dcmp dpor] sense
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* sequencer, most significant output bit first
aseq [dpor dcmp dstart den dclk]
+ [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+  dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0 dc1_7 dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0
+  dpass2 dpass1 ddone dkick dsel dtest] sequencer
.model sequencer d_cosim(simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=10p)

* mode outputs and the stored trim code through kit standard cells
abridgeout [dtest dsel dkick dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5] [atest asel akick atrim0 atrim1 atrim2 atrim3 atrim4 atrim5] drive
.model drive dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} input_load=1f t_rise=200p t_fall=200p)
xbtest atest 0 0 vccd vccd testx sky130_fd_sc_hd__buf_2
xbsel asel 0 0 vccd vccd selx sky130_fd_sc_hd__buf_2
xbkick akick 0 0 vccd vccd kickx sky130_fd_sc_hd__buf_2
xbtrim0 atrim0 0 0 vccd vccd trim0x sky130_fd_sc_hd__buf_2
xbtrim1 atrim1 0 0 vccd vccd trim1x sky130_fd_sc_hd__buf_2
xbtrim2 atrim2 0 0 vccd vccd trim2x sky130_fd_sc_hd__buf_2
xbtrim3 atrim3 0 0 vccd vccd trim3x sky130_fd_sc_hd__buf_2
xbtrim4 atrim4 0 0 vccd vccd trim4x sky130_fd_sc_hd__buf_2
xbtrim5 atrim5 0 0 vccd vccd trim5x sky130_fd_sc_hd__buf_2

* verdicts and counts for the record
abridgerec [ddone dpass1 dpass2 dc1_7 dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0 dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0]
+ [done pass1 pass2 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0] record
.model record dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)

.control
set num_threads=1
save done pass1 pass2 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 xdut.sensep xdut.sensen test sel
tran 2n 24u 0 5n
let last = length(time) - 1
let finished = v(done)[last]
let passed = v(pass1)[last] + v(pass2)[last]
let count1 = 128*v(c1_7)[last] + 64*v(c1_6)[last] + 32*v(c1_5)[last] + 16*v(c1_4)[last] + 8*v(c1_3)[last] + 4*v(c1_2)[last] + 2*v(c1_1)[last] + v(c1_0)[last]
let count2 = 128*v(c2_7)[last] + 64*v(c2_6)[last] + 32*v(c2_5)[last] + 16*v(c2_4)[last] + 8*v(c2_3)[last] + 4*v(c2_2)[last] + 2*v(c2_1)[last] + v(c2_0)[last]
if finished > 0.5
  echo "sections_passed = $&passed"
  echo "count1 = $&count1"
  echo "count2 = $&count2"
else
  echo "the sequencer did not finish within the run"
end
.endc
.end
