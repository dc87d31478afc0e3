set clk_period 50

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set inputs [get_ports {en start cmp fine tune por_n}]
set outputs [get_ports {test sel kick route pol code[*] done pass1 pass2 count1[*] count2[*]
                         fcount1[*] fcount2[*] rcount1[*] rcount2[*] amp1[*] amp2[*] trim[*] tuned}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_input_delay -clock clk -max 10 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs

# en clears the reset synchroniser and the start capture, start enters the
# falling-edge capture, cmp a two-stage synchroniser, fine and tune are read
# once at the start edge and held for the whole test, and por_n clears the trim
# code register, whose input equals its output but in the cycle that ends a
# search. None of them is timed against clk, and their wires are held to one
# period instead.
set_max_delay $clk_period -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs
