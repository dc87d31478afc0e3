Design review
=============

The plan was reviewed before any design work by reviewers who had the requirements and the plan only. Each case below was shown with a failing example and the plan was changed. Status gives what the project's own runs show now, with section 1 drawn and extracted and the rest of the filter as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 18 12

   * - #
     - failing case
     - severity
     - fix taken
     - test or run
     - status
   * - 1
     - CMFB loops had no dominant pole, since the kit's MIM is a bare floating capacitor (about 5 deg of margin).
     - blocks cmfb_phase_margin
     - grounded 20 um units on n2 and n3, a compensation MIM from each cell output to its CMFB node, n1 and n4 set by their cells and the ADC load
     - cmfb testbench, every node, normal and both test modes, three corners
     - run, see the result table
   * - 2
     - a positive feedback of 2 Gm makes a strongly nonlinear oscillator that runs 5 to 15% slow
     - blocks osc_freq and function
     - g_ext about 1.45 times the node loss, pfota without degeneration so that it limits the amplitude
     - osc and model testbenches at three corners
     - run, both sections within 1.2% of the model's prediction at every corner
   * - 3
     - a count window drawn from the linear frequency fails a good part at slow_cold and wraps a 7-bit counter
     - blocks function at slow_cold
     - window 75 to 150 counts, 8-bit counters that stop at the window top
     - selftest printing both counts, three corners and the five crossings
     - run, both sections pass everywhere, counts 77 to 136
   * - 4
     - a DC input held in test mode stalls section 1
     - blocks osc_start_s1
     - Gin inputs cut by Si and tied to vcm in test mode
     - osc and selftest run with 200 mV held at the input
     - run
   * - 5
     - the sequencer hangs on a dead or decaying section
     - blocks the fail path
     - start time-out, count abort past the window top, counters cleared on entry
     - logic testbench cases (stuck low, stuck high, three toggles, late start, abort); selftest with the pfota bias removed
     - logic testbench passes; pfota case recorded in the README
   * - 6
     - regular-threshold switches are nearly off at mid-rail at slow_cold
     - blocks cutoff and hd3
     - lvt splitting switches and transmission gates, native feedback switches, sizes from on-resistance swept at slow_cold and fast_hot
     - sizing/switches.py; ac and hd3 at slow_cold
     - run
   * - 7
     - HD3 near -38 dBc at slow_cold with 7.5 uA per side
     - degrades hd3
     - 10 uA per side, pair gm/ID 16.5 at typical and 19.3 at slow_cold
     - hd3 at three corners
     - run
   * - 8
     - MIM edge term and junction capacitance left out of the cutoff budget
     - degrades cutoff
     - 20 um units, node values recentred from the ac testbench
     - ac at three corners with the core extracted
     - run, 1.889, 1.541 and 2.378 MHz
   * - 9
     - a free-running sequencer clock breaks the power-down budget
     - blocks powerdown
     - clock gated by en through a clock-gate cell, registers held in reset
     - pdown at fast_hot (analog supply); leakage of the routed sequencer on vccd from the flow testbench
     - run, 4.6 nA on vdd and 1.82 uA on vccd (3.56 uW from the ff, 100 C, 1.95 V Liberty)
   * - 10
     - frequency alone cannot reach 90% fault coverage
     - minor, stretch row
     - ceiling stated, miss list printed by the coverage testbench
     - coverage testbench at three corners
     - run, 57.14%, the misses are Gin, Gt1, G23, G32, Gt4 and the pfota
   * - 11
     - common-mode loops of the assembled ladder oscillate while every cell alone passes
     - blocks every transient row
     - compensation in every cell, loop measured in the whole ladder
     - cmfb testbench breaks every node inside the whole filter in all three modes
     - run
   * - 12
     - a small lvt feedback switch is nearly off at the top of the swing
     - blocks osc at slow_cold
     - native nfet_03v3_nvt 1/0.5 um, about 3 kOhm up to 1.05 V at slow_cold
     - osc at slow_cold
     - run
   * - 13
     - nbias slews too slowly for the settling row
     - degrades settling
     - an 8 times boost on nbias for about 300 ns after enable
     - startup and wake testbenches, three corners
     - run
   * - 14
     - test-mode loading lowers the oscillation frequency
     - degrades osc_freq
     - window drawn from simulation, model to take the test-mode node capacitance
     - osc and model testbenches at three corners
     - run, the model takes each node's capacitance in its test mode and agrees within 1.2%
   * - 15
     - an lvt PMOS leaks 1 uA at fast_hot across the supply
     - blocks powerdown
     - no lvt device across the supply in the off mode, long regular PMOS where one is off across it
     - pdown at fast_hot
     - run
   * - 16
     - countable amplitude had no value, so a ring that decays could pass as an oscillation
     - blocks osc_start_s1 and osc_start_s2
     - countable means at least 50 mV differential at the sense bus in every one of eight consecutive periods, well above the kick (about 10 mV) and the comparator offset (2.9 mV sigma)
     - osc testbench measures it on the waveform; measurement tests include a decaying ring that must fail
     - run
   * - 17
     - the cutoff row can be met on the schematic while the drawn section extracted misses it
     - blocks cutoff at slow_cold once drawn
     - the cutoff row is judged on the schematic until the drawn section exists; the ac testbench is to run around the extracted core at every corner and be held to the same limits
     - ac around the extracted core at three corners, node capacitors recentred from its wiring
     - run, 1.889, 1.541 and 2.378 MHz

The first cut was reviewed again by reading its cells and testbenches and the waveforms of osc, wake and hd3 at slow_cold, and by running a few decks outside the project. Each case below was then mended and has its own run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 18 12

   * - #
     - failing case
     - severity
     - fix taken
     - test or run
     - status
   * - 18
     - every comparator clock edge put up to 166 mV differential and 198 mV common-mode spikes on the sense bus at slow_cold, as large as the oscillation, and the pfota senses the same bus
     - degrades osc and the count
     - preamplifier (lvt pair, diode loads, one tail unit enabled in test mode) between the sense bus and the latch
     - osc testbench prints spike_mv and spike_cm_mv at three corners
     - run, 2.3 and 3.7 mV at typical, 2.0 and 2.6 at slow_cold, 2.4 and 4.3 at fast_hot (was 166 and 198 mV at slow_cold)
   * - 19
     - with the 200 mV input of the settling row the output common mode settled 56 to 67 mV under vcm, because the square-law CMFB sense pairs lose current with the swing
     - degrades headroom at larger swings
     - a res_high_po of about 100 kOhm in the source of each sense device
     - wake testbench prints cm_err_mv at three corners; crossings
     - run, 0.2, 5.9 and 3.5 mV from vcm at typical, slow_cold and fast_hot
   * - 20
     - ac, noise, hd3 and cmfb start from .nodeset because a DC solution exists with the ladder collapsed, and no testbench showed that the filter leaves it
     - blocks every row if the filter stays collapsed
     - none needed in the circuit; a whole-filter testbench powers up from a 20 us supply ramp with en high and from en at a 1.7 V supply, without .nodeset
     - powerup testbench, three corners in sign-off and the five crossings
     - run, never collapsed; 188 to 190 mV differential and within 8 mV of vcm at every corner and crossing
   * - 21
     - n2 and n3 held 47.8 deg of common-mode margin at fast_hot (50.4 deg at fast_hot and 1.7 V)
     - degrades cmfb_phase_margin
     - degenerated sense devices and 133 fF compensation capacitors; the margin is taken by common-mode current injection, which reaches the extracted core
     - cmfb testbench, every node and mode, three corners and the crossings; make cmfb-check against the broken loop
     - run, 90.3, 94.3 and 86.9 deg at typical, slow_cold and fast_hot, at least 85 deg at the crossings
   * - 22
     - 0.15 um pfet_01v8 devices leak about 45 nA per um at fast_hot when off across the supply; xinvp and every xen2 sat so while enabled
     - degrades power and bias accuracy
     - every off-state pfet_01v8 of bias, ota and pfota drawn at 0.5 um
     - device currents at fast_hot in normal and both test modes; pdown and power testbenches
     - run, 48 nA and 32 nA per device before, under 0.1 pA after
   * - 23
     - during wake-up the outputs fall 49 to 72 mV below vss, and the output common mode then overshoots vcm to 1.37, 0.99 and 1.56 V at typical, slow_cold and fast_hot before it settles, because the tails start before the CMFB holds the loads and the loads' gates recover slowly
     - an ADC that samples during wake-up
     - none in the circuit; no junction conducts at 72 mV, the outputs stay within the supply, and the ADC must not sample before the settling time; two rows hold each output within 0.3 V of the rails, the usual absolute-maximum range of a CMOS input
     - wake testbench prints floor_mv and headroom_mv at three corners
     - run

The self-test's coverage was reviewed on the elements themselves, and the plan's section on stages 4 to 6 was reviewed by hand calculation and describing-function and linear-ladder models. Each case below names the run that covers it. Rows 30 to 32 are the findings of that review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 18 12

   * - #
     - failing case
     - severity
     - fix taken
     - test or run
     - status
   * - 24
     - the coverage testbench applied a capacitor fault to the whole node, while the MIM element is only 48 to 54% of n1 and n4; a 20% MIM fault moves its section by 4.5 to 5.4%, inside the one-sixteenth window
     - overstated coverage (57.14% claimed)
     - the model takes each node's MIM element apart at the corner, from the netlist that is simulated, and a capacitor fault scales the element only
     - coverage testbench at three corners; the transistor fault sample
     - run, 12 of 28 (42.86%) under the eight-period count at every corner
   * - 25
     - the self-test could not see Gt1, Gt4 or the pfota, which move the amplitude by 30 to 42% and the frequency by about 2%
     - stretch coverage row
     - amplitude measured as a code: a res_high_po string on a copy of the bias current gives 31 thresholds of about 12 mV at typical, a difference preamplifier subtracts the threshold from the sense bus, the sequencer searches the code of both polarities by successive approximation and judges the sum and the difference between sections
     - thresh testbench (row threshold_linearity) at three corners; make budget; coverage and logicfine testbenches
     - run, step 12.13 mV and 0.02 step from the line at typical; budget max/min 1.333 against about 1.3 on revision 35cf5d9 (1.407 before the pfota's tails followed the string; listed in signoff/pending)
   * - 26
     - the sequencer's clock ran through every frame of normal filtering, 26.8 uA on vccd with en high and idle
     - enabled power of the IP as delivered
     - the clock runs only from start through the report until start falls; start is caught on the falling clock edge in a flop that opens the clock gate
     - logic testbench gating cases; seqpower testbench
     - run, 0.38 uA on vccd idle at typical, transistors of the synthesised netlist
   * - 27
     - the power and power-down rows saw vdd only, and the sequencer's vccd figure was a Liberty estimate with every net low and no clock
     - blocks the power rows for the IP as delivered
     - the seqpower testbench simulates the synthesised sequencer as the PDK's standard-cell transistor netlists on vccd with the clock running, and sums it with vdd in two rows of the project's own
     - seqpower testbench, rows total_power and total_powerdown
     - run, 476.3 uW at typical and 0.690 uA at fast_hot
   * - 28
     - the crossings left out sf and fs; at sf, -40 C and 1.7 V the CMFB sense devices keep 19 and 64 mV from drain to source and the output common mode sits 14.3 mV off
     - degrades the common mode at sf
     - sf and fs joined runs/crossings.toml; the transconductor's loads and common-mode diodes became lvt, so the diode takes 0.91 V at sf instead of 1.33 V
     - ac, wake, osc, startup, cmfb, pdown and powerup at both crossings; sense-device drain voltage read on G34 in the wake testbench at the corners and crossings
     - run, every row met at sf; at fs the cutoff reads 1.439 MHz (listed with the other passive crossings); at revision 81582bc every sense device keeps at least 374 mV above its saturation voltage and the output common mode settles within 8.7 mV of vcm
   * - 29
     - n1 was the least symmetric node of the drawn core: en coupled 46 fF into n1p and 22 fF into n1n, C1 is one floating unit with its bottom plate on n1n, and no MOS row has end dummies
     - degrades the wake-up and the section ratio
     - C1 redrawn as two anti-parallel units with n1's trim bank; every filter track and riser runs between vss shields in the cells and the channel; every MOS row ends in a dummy of its end device with all terminals on its rail, in its own diffusion
     - capacitance of the extracted core; pdown at fast_hot and osc at typical with the core extracted
     - run, at revision b021854 n1p and n1n differ by 2.3 fF to vss and couple 1.9 fF each to en and 1.1 fF to nbias; 0.0052 uA in power-down at fast_hot; section ratio 1.0016 at typical once the fixed units and section 2's wire estimates were taken again
   * - 30
     - tying a cut cell's inputs to its own output adds about 2.4 Gm of loss at n1, so section 1 would not oscillate
     - blocks osc_start_s1
     - no node is loaded: in a route sub-mode after the count, transmission gates feed G32 from n1 beside G12 (in the drawn core) and G23 from n4 beside G43 (routesw, beside section 2)
     - oscroute testbench at three corners; sensitivity testbench on the model; the transistor fault sample
     - run, routed over base frequency 1.387 and 1.396 at typical, G32 and G23 at 20% move it by +4.9 and -5.1% on the model; Gin stays a miss
   * - 31
     - two amplitude thresholds give three bins and cannot compare sections, and the good-part spread (max/min about 1.40) is wider than the faults
     - degrades coverage by three cases
     - the amplitude code of row 25
     - as row 25
     - as row 25
   * - 32
     - a fine ratio window of plus or minus 0.9% fails good parts at slow_cold, and a 32-period whole-circuit transient takes 12 to 13 minutes at one corner
     - blocks function at slow_cold
     - the specification's self-test keeps its 8-period count and windows; a fine mode, selected by its own input, counts 32 periods into 10-bit counters and judges windows centred on the model's nominal values, in d_cosim around the model at every corner, and on transistors in a make target
     - logicfine testbench at three corners; make fine-selftest
     - run, 0 failures in 29 cases at typical
   * - 33
     - the first route placed G23's gates in the drawn core, whose n4 tracks then ran the core's length: section 2 ran 1.9% slow and the section ratio fell to 0.973
     - degrades the section ratio
     - section 2's route moved into the schematic routesw cell beside section 2
     - osc testbench at typical
     - run, ratio 0.990
   * - 34
     - the comparator decided DC inputs of a few millivolts near a threshold inverted at fast_hot, because the StrongARM's fast tail kicked the preamplifier's outputs within the clock edge
     - blocks the amplitude code at fast_hot
     - StrongARM tail of w=1.75 and l=0.3, about 52 uA, so that the pair integrates over a few nanoseconds
     - thresh testbench at three corners; osc and selftest
     - run, 0.027, 0.054 and 0.010 step from the line at typical, slow_cold and fast_hot
   * - 35
     - a trim code cleared with the sequencer's other registers is lost every frame, a register outside that reset is unknown at power-up, and a clock stopped at done never sees start fall
     - blocks the tuning loop in use
     - the stored code has a power-on reset (por_n) to the default code 32, is not cleared by en and loads only at the end of a successful search; the clock runs while en is high and a test or search is started or busy, through the report until start falls
     - logic testbench (search, en low and back, a failed search, por_n) and the reset test driving por_n; seqpower checks the default code on the gate-level netlist
     - run, 0 failures and 0 unknown outputs
   * - 36
     - five linear bits step 2.6% at the low end of a 1.805 range, n1's MIM (48% of the node) leaves too little fixed capacitance for the switchable share, grounded trim units move the common-mode poles and the wake-up, and n1's fixed test-mode load moves the section-to-cutoff ratio across the code
     - degrades the trimmed cutoff and every locked row at the new default
     - six bits, one step 1% of each node's capacitance with its parasitics (0.68 to 1.31 of it), bank units switched at their grounded plate, n1 to n4 rebuilt from fixed anti-parallel units and their banks; the search targets come per code from the model at the corners and crossings, with 32-period counts for the last two bits; cmfb and hd3 rows at codes 0 and 63
     - tune testbench at the three corners and the crossings (rows search_tuned, trimmed_cutoff, search_code and trimmed_settling); make targets; rows hd3_trim_ends and cmfb_phase_margin_trim_ends; make tune-search
     - run, see the datasheet's section Cutoff trim; sf is listed (signoff/pending)
   * - 37
     - with the banks grounding up to 2.4 pF a side of n2 and n3 at the default code beside their two grounded 20 um units, settling at slow_cold rose from 1.78 to 2.36 us on the schematic
     - degrades settling
     - the grounded fixed units were removed, since the cells' compensation holds every common-mode loop down to code 0
     - wake and cmfb testbenches at the three corners, cmfb at codes 0 and 63, the crossings
     - run, 1.92 us at slow_cold on the schematic and at most 2.30 us at the crossings with the core extracted
   * - 38
     - the sequencer left idle without a start in the seqpower testbench's gate-level netlist, because the wake that holds the clock gate open while the reset is released was read as a start edge by a flop released just ahead of its clock
     - blocks the sequencer's supply rows and, on silicon, could start a self-test at enable
     - the start edge is read from a falling-edge copy of start alone, apart from the wake that opens the gate
     - seqpower testbench on the synthesised netlist; logic testbench
     - run, idle with test low on the gate-level netlist
   * - 39
     - the amplitude over the threshold step moved 14% over the corners, because the string's 2.5/4 um source carries 0.195 to 0.226 of a 10/4 um tail unit while the pfota ran from tail units; the pfota at +20% read inside the amplitude window at fast_hot
     - stretch coverage row at fast_hot
     - the pfota's pair and sense tails are built from the string's own copy device, six a side, and a short res_high_po in the pair sets g_ext at 1.46 times the node loss
     - make budget; coverage testbench at three corners; osc and model testbenches at three corners; the pfota cases of the transistor fault sample
     - run, amplitude over step 20.7 to 22.0 (section 1) over the corners and crossings, coverage 92.86% at every corner on revision 35cf5d9
