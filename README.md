# pavetestfilter

pavetestfilter is a fully differential fourth-order leapfrog gm-C Butterworth low-pass filter for the SKY130 PDK, with a 2 MHz cutoff and unity passband gain. It is the anti-alias filter ahead of a column ADC in an image-sensor readout, which enables it for every frame. Ten identical source-degenerated transconductors (25 uS each) and four MIM node capacitors form the ladder, and a constant-gm bias on res_high_po makes every transconductance track 1/R.

The filter tests itself by oscillation. In test mode the PMOS splitting switches open the ladder into two second-order sections, and one positive-feedback OTA, reached through a transmission-gate multiplexer and native NMOS feedback switches, turns the selected section into an oscillator. A StrongARM comparator behind a preamplifier squares the sense bus and a SystemVerilog sequencer counts 20 MHz clock cycles over eight periods of each section. A fine mode of the same sequencer goes further: it counts 32 periods of each section, then counts again with the cut couplers G32 and G23 routed into their sections by transmission gates, and measures each section's amplitude as a code against a threshold string that tracks the bias current times a res_high_po resistance, so that every element but Gin is seen by frequency or amplitude.

```
 inp/inn --Si--> [Gin x2] --> n1 --[G12]--> n2 --Sp--[G23]--> n3 --[G34]--> n4 --> outp/outn
                 [Gt1] <--'   ^ '<--[G21]--' ^ '<--[G32]--Sp-- ' '<--[G43]--' '--> [Gt4]
                              C1            C2                C3            C4
 n1, n4 --TG mux--> sense --> [pfota] --Sn--> n1 or n4     sense - threshold --> [preamp] --> [strongarm] --> cmp --> sequencer
 n1 --route--> G32 input, n4 --route--> G23 input (fine mode)      bias copy --> [thresh] tapped res_high_po string --> thp, thn
 bias (constant-gm, res_high_po, start-up, nbias boost) --> nbias, vcm to every cell
```

Section 1 (Gin x2, Gt1, G12, G21, G32, C1 and C2) is drawn in Magic together with the pfota, the multiplexer and the splitting switches, as the cell `core`. The rest of the filter is simulated as a schematic around the core's extracted netlist, and section 2 carries the wire loads measured on section 1. A Verilog-A model of the filter and of each section as an oscillator, with its parameters characterised from block simulations at every corner, agrees with the transistors within about 1% and predicts the self-test's fault coverage. The sequencer is routed on sky130_fd_sc_hd by the PDK's OpenROAD flow. The datasheet is doc/datasheet.rst.

![core layout](doc/core-layout.png)

## Results at typical

Every figure below comes from one `signoff run` of signoff/pavetestfilter.toml made by `.ci/run` on a clean clone of revision 79b28e9, unless its testbench column names another run. That run took 30 minutes on 8 cores and caught all eight planted faults, and core.toml ended in SIGNOFF PASS. Every row was met but one of the project's own, search_code at fast_hot (two steps against one), so pavetestfilter ended in SIGNOFF FAIL; that row is now listed in signoff/pending with its analysis, and the trimmed cutoff it serves is met at every corner. The CI runs of revisions b7affb9 (documents and that list) and 3fdde4d (sizing and layout scripts tidied, the drawn GDS unchanged) ended in SIGNOFF PASS for core.toml and SIGNOFF OPEN for pavetestfilter, with the same figures and all eight planted faults caught, in 28.5 and 29.3 minutes. The core is its extracted layout (Magic, capacitance only) and the rest of the filter is a schematic with junction areas and wire estimates, which for section 2 are taken from the core's extraction. Model figures come from the Verilog-A model with parameters that the model testbench characterises at the same corner, and the logic figures from the RTL or the routed sequencer. Each figure comes from the testbench named in the table, and `signoff sim signoff/pavetestfilter.toml BENCH --corner typical` repeats one. The worst corner is given where the row holds at three corners (typical is tt, 1.8 V, 27 C; slow_cold is ss, 1.7 V, -40 C with resistors and capacitors high; fast_hot is ff, 1.9 V, 85 C with them low). Every analog figure is taken at the default trim code 32 unless its row names a code. doc/datasheet.rst gives every figure at every corner.

| figure | typical | worst corner | limit | testbench |
| --- | --- | --- | --- | --- |
| -3 dB cutoff, untrimmed (code 32) | 1.894 MHz | 1.546 at slow_cold (2.383 at fast_hot) | 1.5 to 2.5 MHz | ac |
| -3 dB cutoff at the code that the search chose around the model | 1.997 MHz (code 27) | 2.019 at fast_hot (code 50), 2.001 at slow_cold (code 10) | 1.94 to 2.06 MHz, the project's own | tune |
| search's code from the code whose model cutoff lies nearest 2 MHz | 1 step | 2 steps at fast_hot (listed in signoff/pending) | at most 1 step, the project's own | tune |
| whole search on transistors, whole circuit, core extracted | code 29, 1.970 MHz | typical only | 1.94 to 2.06 MHz | `make tune-search` on revision 57eb649 |
| settling to 2 mV after enable, 200 mV input | 1.40 us | 1.40 us at typical (1.28 at slow_cold, 1.20 at fast_hot) | at most 3 us | wake |
| the same at the code that the search chose | 1.36 us | 1.48 us at slow_cold | at most 3 us, the project's own | tune |
| lowest output voltage during wake-up | -6.5 mV | -31.0 mV at slow_cold | at least -300 mV | wake |
| supply less the highest output voltage during wake-up | 659 mV | 641 mV at fast_hot | at least -300 mV | wake |
| HD3 at 200 mVpp, 500 kHz | -52.1 dBc | -44.8 dBc at slow_cold | at most -35 dBc (stretch -40) | hd3 |
| HD3 at trim codes 0 and 63 | -55.6 and -50.9 dBc | -45.7 dBc at slow_cold, code 63 | at most -40 dBc, the project's own | hd3 |
| output noise, 0.1 to 2 MHz | 140 uV rms | typical only | at most 300 uV rms | noise (.noise) |
| output offset sigma, 30 fixed-seed samples | 3.71 mV | typical only | at most 8 mV | offset |
| enabled power, vdd with the sequencer's vccd | 476 uW | typical only | at most 600 uW | power, seqpower |
| power-down current, vdd with the sequencer's vccd | | 1.03 uA at fast_hot (vdd 0.103 uA) | at most 2 uA | pdown, seqpower |
| sequencer on vccd as transistors, en high and idle / en low | 0.36 uA / 0.79 uA | 0.79 uA / 0.93 uA at fast_hot | summed with vdd in the two rows above | seqpower |
| section 1 start after selection | 0.43 us | 0.61 us at slow_cold | at most 5 us | osc |
| section 2 start after selection | 1.22 us | 1.83 us at slow_cold | at most 5 us | osc |
| section 1 frequency, transistors against the model | +1.05% (1.507 against 1.492 MHz) | +1.52% at slow_cold | within 15% | model |
| section 2 frequency, transistors against the model | +1.08% (1.508 against 1.492 MHz) | +1.61% at slow_cold | within 15% | model |
| cutoff, transistors against the model | -1.06% (1.894 against 1.914 MHz) | -1.19% at fast_hot | within 5% | model |
| amplitude, transistors against the model | -0.79% and -0.51% | -3.11% at slow_cold | within 10% | model |
| section 2 over section 1 frequency | 1.001 | 1.010 at slow_cold | 0.9375 to 1.0667 (the sequencer's window) | osc |
| sequencer verdict, whole circuit | both pass, counts 106 and 106 | both pass at every corner | both pass | selftest |
| sequencer around the model, nominal and 28 single deviations | 0 failures | 0 at every corner | none | logicmodel |
| model-predicted fault coverage, single 20% element-level deviations, fine mode | 92.86% (misses Gin +20% and -20%) | 92.86% at every corner, the same misses | at least 90% (stretch) | coverage |
| fine-mode sequencer around the model, nominal and 28 deviations | 0 failures | 0 at every corner | none | logicfine |
| threshold trip points, largest deviation from the line | 0.032 step | 0.114 step at slow_cold | at most 0.5 step | thresh |
| whole circuit in the fine mode, transistors | both pass; fcount 414/419, rcount 298/299, codes 32/34 | typical only | both pass | make fine-selftest on revision 9bf891f, before the trim banks |
| common-mode phase margin, worst node and mode | 85.9 deg | 80.3 deg at fast_hot | at least 45 deg | cmfb |
| the same at trim codes 0 and 63 | 84.4 and 86.9 deg | 75.5 deg at fast_hot, code 0 | at least 45 deg, the project's own | cmfb |
| bias current after a slow ramp against a fast enable | 1.000 | 1.000 at every corner | 0.95 to 1.05 | startup |
| differential output after power-up, 200 mV input | 185.8 mV | 184.8 mV at slow_cold | 150 to 250 mV | powerup |
| sequencer logic testbench and reset test | 0 failures, 0 unknown outputs | | none | seqbench, seqreset |
| sequencer routed on sky130_fd_sc_hd: violations, setup and hold slack | 0, 19.35 ns, 0.132 ns | worst of ss 100 C 1.60 V and ff -40 C 1.95 V, 5% derate | 0, at least 0, at least 0 | flow |

The core alone (signoff/core.toml, kind analog) passes DRC and LVS, and section 1 extracted, in test mode with bench-given bias and drives, starts within 0.42, 0.56 and 0.39 us of selection at typical, slow_cold and fast_hot (section1 testbench, SIGNOFF PASS in the same CI run). The core, with the trim banks of n1 and n2, end dummies on every MOS row and vss shields beside every filter track, measures 580 by 347 um. During wake-up the outputs dip up to 31 mV below vss and the output common mode overshoots vcm for about a microsecond before the settling row's 2 mV is reached, so an ADC must not sample them in that time. The fine mode's fault coverage and its miss list are in the datasheet, and the transistor fault sample (doc/faultsample.md), taken before the trim banks, agrees with the model's verdicts in 27 of 29 cases; seven cases run again on the present core disagree in the same two (Gin +20% and G32 +20%). The crossings outside the sign-off corners, with the cutoff search at each of them, the section ratio under mismatch and the common-mode measures are recorded in doc/crossings.md. Figures still unmet are listed in signoff/pending, which CI prints: among them the untrimmed cutoff at the four passive crossings, the trimmed cutoff at sf, the search's distance from the best code at fast_hot and the amplitude budget's good-part spread (1.333 against about 1.3).

![ac response](doc/ac.png)

The curves in doc/ (ac.png, wake.png, hd3.png and osc.png) are generated by doc/plots.py from the run folders of the same CI run, and doc/core-layout.png by layout/png.py.

## Use

| command | what it does |
| --- | --- |
| `make` | builds the sequencer for d_cosim and runs the whole-circuit self-test at typical |
| `make test` | runs the unit tests and the logic testbench, builds the core's layout and the model, and runs `signoff run` on every configuration in signoff/ |
| `make layout` | draws the core with layout/core.tcl into build/layout/core.gds |
| `make layout-png` | writes doc/core-layout.png from the built layout (generated by layout/png.py) |
| `make crossings` | runs the shortest testbench of each block at the crossings outside the sign-off corners (runs/crossings.toml) |
| `make osc-mismatch` | runs the osc testbench with 30 fixed-seed mismatch samples at typical (runs/mismatch.toml) |
| `make cmfb-check` | compares the injected common-mode margin with the loop broken at the sense devices, on the schematic (runs/cmfb.toml) |
| `make selftest-dead` | runs the self-test with the pfota held off in a copy of the project |
| `make sizes` | prints every size from the gm/ID sizing scripts |
| `make model` | compiles model/filter.va with OpenVAF into build/model/filter.osdi |
| `make fault-sample` | applies each of the 28 element-level faults to its own copy of the project and runs the oscroute testbench at typical with the core extracted (runs/faultsample.toml, recorded in doc/faultsample.md) |
| `make budget` | runs the model's amplitude code at the corners, the crossings and 30 mismatch samples, and prints the good-part budget and the fine-mode windows (runs/budget.toml) |
| `make targets` | runs the search targets of section 1's count at the corners and crossings and prints the sequencer's knot parameters (runs/targets.toml) |
| `make tune-search` | runs the whole circuit through the cutoff search at typical, about 160 us of transient, then the ac testbench at the code it chose (runs/tunesearch.toml) |
| `make fine-selftest` | runs the whole circuit through the fine-mode self-test at typical, about 220 us of transient (runs/fineselftest.toml) |
| `make seqpower` | runs the sequencer's supply-current testbench at typical |
| `make flow` | takes the sequencer through the PDK's OpenROAD flow on sky130_fd_sc_hd in build/flow and prints its violations, slack and leakage |
| `make plots` | draws the datasheet's curves (doc/ac.png, wake.png, hd3.png, osc.png, generated by doc/plots.py) from the run folders of a `signoff run` |
| `make datasheet-tables RUN=... LABEL=...` | rewrites the datasheet's tables from a run's figures (generated by doc/tables.py) |

`make test` needs `signoff`, the project's sign-off command, installed on the machine, as well as ngspice with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD and OpenSTA (`sta`), OpenROAD-flow-scripts under $FLOW_HOME and the SKY130 PDK under $PDK_ROOT. `make plots` also needs matplotlib and numpy, which CI does not use. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list. The runs behind `make crossings`, `make osc-mismatch` and `make cmfb-check` are recorded in doc/crossings.md, and each exits non-zero while one of its rows is missed, which the cutoff at the passive crossings is.

## Blocks

| block | file | contents |
| --- | --- | --- |
| bias | cells/bias.spice | constant-gm generator on res_high_po, start-up branch, nbias boost, vcm divider |
| ota | cells/ota.spice | unit transconductor, nfet_01v8_lvt pair, split tails, res_high_po degeneration, CMFB with a degenerated sense device on each side steering half the PMOS load |
| pfota | cells/pfota.spice | positive-feedback transconductor, lightly degenerated, with tails of the threshold string's copy device so that its amplitude keeps a fixed ratio to the threshold step |
| splitsw | cells/splitsw.spice | Sp and Si PMOS switches, the ties that hold cut inputs at vcm, and the transmission gates that feed G32 from n1 in the route sub-mode |
| pfmux | cells/pfmux.spice | sense transmission gates, native Sn feedback switches, kick capacitors |
| preamp | cells/preamp.spice | difference stage between the sense bus and the latch: a sense pair and a threshold pair, each degenerated, with crossed drains on shared lvt diode loads, biased in test mode only |
| thresh | cells/thresh.spice | copy of the bias current through a tapped res_high_po string, binary trees of transmission gates that pick the taps of a 5-bit code, polarity swap, on in test mode only |
| routesw | cells/routesw.spice | transmission gates that feed G23 from n4 in the route sub-mode |
| strongarm | cells/strongarm.spice | StrongARM latch with a NAND set-reset latch |
| ctrl | cells/ctrl.spice | gates that derive every switch drive from en, test, sel and route, and the trim code buffers |
| trimouter, triminner | cells/trimouter.spice, cells/triminner.spice | trim banks of n1 and n4, and of n2 and n3 |
| core | cells/core.spice, layout/core.tcl | section 1 with its node capacitors and trim banks, the pfota, pfmux and splitsw, drawn |
| filter | top/filter.spice | the core, section 2, bias, control and comparator |
| sequencer | rtl/sequencer.sv, flow/ | self-test sequencer and cutoff search, clock running only from start to the end of its report, routed on sky130_fd_sc_hd by flow/run.sh |
| model | model/filter.va | Verilog-A model of the ladder in normal mode and of each section as an oscillator, with its parameters from block simulations |

Modes follow en, test and sel: off (en low), normal (test low), section 1 (test high, sel low) and section 2 (test high, sel high). route and the threshold act in test mode only.

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.7 to 1.9 V analog supply |
| en | input | enable, low for power-down |
| test, sel | input | test mode and section select, driven by the sequencer |
| route | input | in test mode, feeds G32 from n1 and G23 from n4, driven by the sequencer |
| pol, thr4..thr0 | input | threshold polarity and 5-bit code: the comparator decides the sense bus less code times the step for pol low, plus it for pol high; code 0 is no threshold |
| trim5..trim0 | input | trim code of the node capacitors, driven by the sequencer; 32 is the untrimmed design |
| kick | input | kick pulse to the selected section |
| clk | input | 20 MHz comparator clock, gated inside by test mode |
| inp, inn | input | differential input, common mode at vdd/2 |
| outp, outn | output | differential output to the ADC |
| cmp | output | comparator output to the sequencer |

## Sequencer

| port | direction | function |
| --- | --- | --- |
| clk | input | 20 MHz clock |
| en | input | low stops the clock and holds every register but the trim code in reset |
| start | input | a rising edge starts one self-test; the clock runs from start until start falls after done |
| fine | input | high at the start edge selects the fine mode; must be settled before start rises |
| tune | input | high at the start edge selects the cutoff search instead of a self-test, and wins over fine; must be settled before start rises |
| por_n | input | power-on reset, asynchronous and active low, sets the trim code to 32; en does not clear it |
| cmp | input | comparator output, synchronised inside |
| test, sel, kick | output | mode drives to the filter |
| route | output | route sub-mode during the routed count |
| pol, code[4:0] | output | threshold polarity and code during the amplitude search, 0 otherwise |
| done | output | both sections judged, or the cutoff search ended |
| pass1, pass2 | output | section verdicts, valid with done (the fine mode's in fine mode) |
| count1, count2 | output | 8-bit cycle counts over eight periods (0 in fine mode) |
| fcount1, fcount2 | output | 10-bit cycle counts over 32 periods (fine mode), and in a search fcount1 holds the last trial's count scaled to 32 periods |
| rcount1, rcount2 | output | 10-bit cycle counts over 32 periods with route asserted (fine mode) |
| amp1, amp2 | output | amplitude code, the sum of the codes of both polarities (fine mode) |
| trim[5:0] | output | the trial code while a search runs, the stored trim code otherwise (also with en low) |
| tuned | output | valid with done after a search, high when the search succeeded and its code was stored |

In the specification's self-test a section passes when its count lies between 75 and 150 and the two counts differ by at most one sixteenth of the larger. A section that does not toggle on four consecutive half periods within 5 us of selection, or whose count passes 150, fails.

In the fine mode each section is selected, kicked and qualified in the same way, and then counted over 32 periods. route is then asserted, and after 40 cycles the section is counted over 32 periods again. route is released, and after another 40 cycles the amplitude code is searched from the most significant bit for each polarity: a trial code is kept when, after 4 cycles of settling, cmp is seen high (pol low) or low (pol high) at least once in 64 cycles. A fine-mode test takes about 160 us. The windows are parameters of rtl/sequencer.sv, set from the model's budget (make budget).

| rule | window | fails on |
| --- | --- | --- |
| 32-period count | 269 to 589 | a dead or far-off section |
| fcount2 over fcount1, times 1024 | 1002 to 1045 | the section ratio, which the node capacitors move by 4.5 to 10% |
| rcount over fcount of each section, times 1024 | 709 to 753 | G32 and G23, and the integrators of the routed path |
| amplitude code of each section | 35 to 54 | the pfota |
| difference of the two sections' codes | at most 11 | Gt1 and Gt4 |

The trim code adds node capacitance as it rises, so a higher code gives a lower cutoff, and code 32 is the untrimmed design. Section 1 oscillates at a fixed fraction of the cutoff, so a start with tune high trims the cutoff from section 1's count by successive approximation, one bit per count, from bit 5 down. Each trial code is the code kept so far with the next bit set. Section 1 is selected, kicked and qualified as in the self-test and then counted, over 8 periods for bits 5 to 2 and over 32 periods for bits 1 and 0 (SEARCH_FINE_BITS). The bit is kept when the count scaled to 32 periods (four times an 8-period count) is at most the target for the trial code, because the section is then still at least as fast as the target. The count stops as soon as it passes the target, which drops the bit. A trial that does not qualify within the self-test's time-out fails the search, and done rises with tuned low and the stored code unchanged. After bit 0 the stored code takes the final code and done rises with tuned high. In a search pass1, pass2, the short counts and the fine-mode results read 0, except fcount1. A search near the untrimmed frequency takes about 1500 clock cycles (75 us).

The target for code c is read from a constant table built at elaboration, linear between the targets at the knot codes 0, 16, 32, 48 and 63 (TARGET_0 to TARGET_63) and rounded to the nearest count. Each target is the 32-period count of section 1 when the cutoff lies half a code step below 2 MHz, so that the search ends within half a step of 2 MHz, and each knot lies midway between the extremes that `make targets` reads at the corners and crossings (sf aside, for the reason that signoff/pending gives). The stored code is set to TRIM_DEFAULT (32) by por_n, is not cleared by en and loads only at the end of a successful search, so every later frame filters at the trimmed cutoff without searching again.

## Cutoff trim

Every node carries a trim bank beside its two fixed anti-parallel MIM units: on each side, binary-weighted MIM units (bit 5 is two copies of bit 4) with their top plate on the node and their bottom plate switched to vss by an nfet_01v8. One code step is 1% of the node's capacitance at the default code, so codes 0 and 63 hold 0.68 and 1.31 of it, beyond the RC spread of 0.757 to 1.366 of typical at the crossings. The banks of n1 and n4 (trimouter) and of n2 and n3 (triminner) are sized by sizing/trim.py, and the control buffers the six code bits on the analog supply. The banks ground 1 to 2.4 pF a side at the default code, which slowed the wake-up, so no node keeps the grounded fixed units that n2 and n3 had; the cells' compensation holds every common-mode loop down to code 0.

In sign-off the search runs on the model inside d_cosim at each corner (tune testbench), and the ac and wake testbenches then run on the transistors, with the core extracted, at the code that the search chose. The tune testbench also finds the code whose model cutoff lies nearest 2 MHz, by bisection on the model, and prints the search's distance from it in steps. Its rows are the project's own: the search ends with its code stored (search_tuned), the cutoff at the chosen code lies within 2 MHz plus or minus 3% (trimmed_cutoff), the code lies within one step of the model's best (search_code), and the wake-up at that code settles within 3 us (trimmed_settling). HD3 and the common-mode margin are also held at codes 0 and 63 (hd3_trim_ends at most -40 dBc, cmfb_phase_margin_trim_ends at least 45 deg). The whole search on the transistors is the make target `make tune-search`.

## Layout of the repository

Sizes come from gm/ID tables swept from the PDK by the scripts in sizing/, and tests/test_sizing.py checks that the netlists hold the sizes those scripts give. The node capacitors in sizing/ladder.py subtract the wiring capacitance of the extracted core. The testbenches in benches/ are plain ngspice decks. benches/measure.py computes the settling time and output common mode, HD3, oscillation start, frequency, section ratio and comparator spikes from the decks' waveforms, benches/cmfb.py takes the common-mode phase margin of every node from its admittance under a common-mode current injection, and tests/ holds their tests. benches/model.py characterises the transconductors, the pfota's large-signal curve and every node's capacitance at the corner it is given, writes the model's parameters and compares the model's cutoff and oscillation frequencies with the transistors' own ac and osc runs. The model takes each node's MIM element apart from the rest of the node, from the netlist that is simulated, so that a capacitor fault moves the element alone. benches/coverage.py applies every single 20% deviation to the model and judges it by both of the sequencer's rules, with the windows read from rtl/sequencer.sv, and benches/logicmodel.py runs the sequencer in d_cosim around the model under the same cases, in the specification's mode (logicmodel) and in the fine mode (logicfine). benches/oscroute.py runs each section before and after its coupler is routed, benches/threshold.py finds the comparator's trip point at several threshold codes, benches/sensitivity.py prints every element's effect on the model's frequencies and amplitudes, benches/budget.py gives the good-part amplitude budget and the fine-mode windows, and benches/seqpower.py synthesises the sequencer with Yosys and simulates it as the PDK's standard-cell transistor netlists on vccd. benches/faultsample.py applies each fault to a copy of the project on transistors and judges the readings beside the model's. layout/core.tcl draws the core with the PDK's device generators in Magic. flow/ holds the sequencer's OpenROAD configuration, constraints and report readers. runs/ holds the configurations of the runs outside sign-off. Planted faults are patches in tests/faults/: four in circuits (one of them moves the model's agreement, one lengthens a threshold string segment), one in the layout script and two in the sequencer. The sequencer's search slip (a bit kept when the count passes its target) is planted twice: the logic testbench catches it, and so does the trimmed_cutoff row once the tune testbench's library is rebuilt from the patched RTL. The datasheet is doc/datasheet.rst.
