# Design failures

## Filter collapsed at enable

The first whole-filter transient never left the power-down state. vcm stayed near 90 mV and every ladder node near a rail. The feedback switches are native nfet_03v3_nvt devices, which conduct about 18 uA at zero gate voltage when one side is near vss. The pfota outputs were tied to vcm while no section was selected, so the switches drew the 220 kOhm vcm divider into the ladder nodes before the common-mode loops could raise them, and the CMFB references stayed low. The ties on fbp and fbn were removed. An idle pfota output now floats, and its switch stays off with both sides at vcm. The ac and noise testbenches set the operating point from the enabled state (benches/nodeset.spice), because a DC solution can still settle in the collapsed state.

## First node capacitances left no floating unit on n1

With 400 fF of common-mode compensation from each cell output to its CMFB node, the four cells on n1 already carried about 0.97 pF of the 1.60 pF that n1 needs, so the floating capacitor fell below one 20 um unit. The compensation was reduced to about 200 fF (10 um MIM). n1 and n4 lost their grounded units, since four compensated cells on n1 and the ADC load on n4 set their common-mode pole. n2 and n3 keep two 20 um grounded units a side.

## Oscillation start not found with the comparator running

The first osc measurement found no sustained swing, although both sections oscillated at about 250 mV. The comparator's kickback at 20 MHz put glitches on the sense bus near each zero crossing, and every glitch counted as a period. Zero crossings now need the signal to pass below minus the threshold before the next rising crossing counts. Half the threshold was tried first and failed at slow_cold with the final comparator, whose larger input pair bounced the sense bus by about 30 mV at a falling crossing.

## Phase margin above 180 degrees

The first cmfb run reported 448 deg for n1 in section 2 mode. A common-mode resonance near 600 kHz carried the unwrapped phase a whole turn before the crossover. The margin is now folded into the range from -180 to 180 deg.

## Power testbench printed nothing

The first power deck multiplied by {vdd} inside the control block, where parameters are not expanded. The deck now measures the supply voltage itself.

## Comparator kept its last decision

With a 2 mV input that changed sign every cycle, the first StrongARM output never toggled at typical or slow_cold. The NAND set-reset latch loaded outp and outn unequally, by an amount that depended on its own state, so the latch favoured the previous decision. Two equal inverters now buffer the latch outputs before the set-reset latch, and the comparator resolves 0.2 mV alternating inputs at every corner.

## Comparator offset twice its estimate

The first offset estimate left out the kit's geometry factor on the nfet_01v8 threshold mismatch, and the minimum-size latch devices added tens of millivolts. The pair is now 14/0.5 um and the latch devices 2/0.3 um, for about 2.4 mV sigma from 60 mismatch samples at typical.

## Logic leakage at fast_hot

A pfet_01v8 of 0.15 um length leaks about 45 nA per um at fast_hot when it is off with the supply across it. The first control gates drew 327 nA and the comparator up to 382 nA with en low. Every logic PMOS is now 0.25 um long (about 2.5 pA per um), and the bias block draws its off-state PMOS at 0.5 um.

## Core testbench collapsed through section 2's stand-in

The first section1 testbench held n3 and n4 at vcm through 40 kOhm. At enable the native Sn switches, with their gates low and n1 still near vss, connected n4 to n1, and the 40 kOhm loads pulled vcm down to 0.26 V. The CMFB references followed it and n1 stayed collapsed. In the filter, n4 is held by section 2's own cells and not by vcm, so the testbench now holds n3 and n4 through 40 kOhm from a source of their own.

## Output common mode fell with the signal

With 200 mV differential at the output the common mode settled 56 to 67 mV under vcm, because the CMFB sense devices ran near weak inversion and their summed current rose with the square of the swing. Each sense device now has its own res_high_po of about 100 kOhm to the shared tail, which holds the common mode within 6 mV of vcm at every corner.

## Static offset from the sense degeneration

With equal sense resistors the output common mode sat about 10 mV low at zero input. The CMFB diodes run at a higher drain voltage than the loads and draw about 5% more current, and the degeneration multiplies the input difference that this needs. The resistors on the vcm side are 10% shorter.

## Slow wake with the degenerated sense pairs

With the first 270 fF compensation capacitors the degenerated loop settled in 2.40 us at slow_cold, with a 114 mV common-mode overshoot. The compensation capacitors were reduced to 133 fF (8 um MIM), which gave 1.84 us and more than 85 deg of common-mode margin at every node.

## Split-tail sense pairs

Separate half tails for the two sense pairs were tried before the resistors. The half tails left their saturation at slow_cold and the common mode fell 49 mV. Rejected.

## pfota common-mode loop held n4 in section 2

With the degenerated cells, the pfota's own common-mode loop held n4 in section 2 mode, and the cell loop gain at n4 fell to 0.74 at 10 kHz. The pfota sense devices now run at gm/ID 8 (1.5/4 um). A 0.75 um wide version left only 79 mV of headroom on its tail at slow_cold.

## Comparator kickback on the sense bus

Every comparator clock edge put up to 166 mV differential and 198 mV common-mode spikes on the sense bus at slow_cold, as large as the oscillation, and the pfota senses the same bus. A preamplifier with an lvt pair and diode loads, biased only in test mode, now isolates the latch. A first 4/2 um pair still passed 9 mV through its gate capacitance at fast_hot. The 2/1 um pair passes at most 3.3 mV differential and 5.2 mV common mode.

## Short PMOS across the supply

xinvp in the bias block and xen2 in every ota were 0.15 um pfet_01v8 devices with the full supply across them while enabled, 48 nA and 32 nA each at fast_hot. They and the other off-state PMOS of bias, ota and pfota are now 0.5 um long. Removing the leakage of xsw2 and xbtp into pbias raised every cell current by about 0.4%.

## Loop-breaking cmfb testbench lost n1 and n2

Once n1 and n2 moved into the core, the cmfb testbench found no cells on n1, because it rewrote only the filter top. It now drives a common-mode current into each node and reads the loop from the node's admittance, which reaches the extracted core through its ports. The loop-breaking measure remains behind `--break` and rewrites the core too.

## Oscillation start read at a stray crossing

A mismatch sample read a start of 1.5 ns, because a zero crossing left by the change of section and a slow swell counted as one long period above the threshold. Every counted period must now last at most 1.5 times the final one.

## Layout drawn twice

A second layout run loaded the .mag files of the first and drew every device twice, with thousands of DRC errors. `make layout` empties build/layout first.

## Resistors extracted as generic poly

The res_high_po devices extracted as res_generic_po, because the full DRC check before `gds write` dropped the RPM layer. The GDS is now written before the DRC check.

## Layout rule errors on the first draw

The generators' lower gate contact on short gates is under the metal1 minimum area, so a wider metal1 patch is painted over it. The n-well fill over a PMOS row took its height from the last device only and now spans the row. Metal3 tracks within 1.34 um of a MIM plate broke capm.11, so MIM rows keep 1.5 um gaps.

## Node wiring on the first layout

Full-width tracks gave n1p 38 fF of coupling to ginn and 679 fF in all. Each track now runs only to its own pins between static nets, and n1p carries 522 fF.

## Cutoff low with the core extracted

The extracted core lowered the cutoff to 1.733, 1.415 and 2.185 MHz at typical, slow_cold and fast_hot, because the node wiring adds about 0.3 pF of differential capacitance to each of n1 and n2, and section 2 takes the same wire loads. The ladder script now subtracts the extracted wiring. n2's three floating units would then have fallen below the 20 um minimum, so n2 and n3 have two floating units each, and the cutoff reads 1.889, 1.541 and 2.378 MHz. n1's single unit sits at 20.1 um, so a higher centre would break the minimum side.

## Comparator dead at slow_cold behind the preamplifier

The first whole-circuit run with the preamplifier read no toggle at slow_cold, and the sequencer failed both sections with counts of 0. The preamplifier's pfet_01v8 diode loads held its outputs at 0.45 V at slow_cold, below the threshold of the latch's input pair. The loads are now pfet_01v8_lvt, which hold 0.90, 1.20 and 1.47 V at slow_cold, typical and fast_hot, and the self-test reads 127 and 127 at slow_cold.

## HD3 read from the first sample in the window

The Fourier measure of benches/measure.py began its integral at the first sample inside the analysis window, not at the window's edge. The HD3 figure then moved with where the simulator's time points fell, by up to 1.2 dB on a synthetic record with a known -50 dBc, and the typical hd3 run read -52.23 dBc against -51.80 dBc from an FFT of the same record. The record is now interpolated at both edges of the window, and a test holds a known -50 dBc within 0.01 dB at four phases. The typical HD3 reads -51.80 dBc. The comparator-spike figures of the osc testbench take their smooth fit from the same window, and they fell from 2.7 and 11.0 mV to 2.3 and 3.7 mV at typical (differential and common mode), so the earlier common-mode spikes were partly the error of the fit.

## Sequencer leakage from the flow's defaults

The first routed sequencer leaked 4.62 uW at the ff, 100 C, 1.95 V Liberty with en low. Yosys had mapped 36 half adders, hold repair had added 49 delay cells because the setup uncertainty of 0.25 ns also applied to hold, the clock tree used clkbuf_16, and the port buffers were clkdlybuf4s15 cells. The flow now maps no adders, takes 0.05 ns of hold uncertainty, builds the tree from clkbuf_2 and clkbuf_4 and buffers ports with buf_1. The leakage is 3.56 uW, and the 55 reset flip-flops take 1.94 uW of it.

## Unconstrained synchroniser inputs

A plain false path on en, start and cmp left three endpoints unconstrained in check_setup (the first synchroniser stages and the clock gate's enable). Those inputs are now bounded to one clock period with the clock latency ignored, and their hold checks are false paths.

## First model fault railed section 2

The first planted fault meant to move a model figure wired Gt4's outputs to n3. Section 2 then swung from rail to rail near 0.45 MHz at slow_cold, too few crossings were left for a frequency, and the model testbench stopped with an error, which is no catch. Gt4 placed wholly on n3 ran at 0.70 MHz with about 440 mV of swing, with little margin on the crossing count. The fault is now a repeated G34 line in section 2, which keeps the circuit linear and moves the cutoff by 11.7% against the model at every corner.

## Route wiring on n4

The first route put both pairs of route gates in the drawn core's splitting-switch cell. n4's tracks then ran the length of the core to reach them, section 2 ran 1.9% slow at typical and the section ratio fell from 0.984 to 0.973. Section 2's route gates now sit in the schematic routesw cell beside section 2, and the ratio reads 0.990.

## Fault sample copies without a core

The first run of the transistor fault sample drew the core only in the copies whose fault was in the layout, and gave the scaled section-2 cell as a second subcircuit in cells/ota.spice. The copies with a schematic fault then found no core layout, and the sign-off netlist dropped the extra subcircuit. Every copy now draws the core, and the scaled cell is a cell file of its own listed in the copy's configuration.

## Amplitude budget with the string's own step

The first amplitude budget took the threshold step as a fixed fraction of the bias cell's I R (9.9 mV at typical) and read a good-part max/min of 1.257. The threshold string's own step is 12.2 mV at typical and tracks the amplitude less well over the corners (from 8.6 mV at slow_cold to 16.0 mV at fast_hot), and the same budget then reads 1.407. The step now comes from the string at the corner, and the miss is listed.

## Logic testbench against the model's windows

The fine-mode cases of the logic testbench were drawn for the first placeholder windows. Once the windows came from the model's budget, 46 checks failed, because each case sat at an edge that had moved. The testbench now sets the windows its cases are drawn for as parameters of its instance, and the shipped windows are judged by the sequencer around the model.

## Comparator at fast_hot near a threshold

With the difference preamplifier in place, the thresh testbench found the comparator deciding DC inputs of a few millivolts inverted at fast_hot, so no trip point could be measured there. The plain preamplifier before it did the same. The StrongARM's tail (w=3.5, l=0.15) switched on within the 0.3 ns clock edge, its common source fell by 1.2 V and pulled both preamplifier outputs about 0.42 V down through the pair's gates, with 10 to 15 mV of differential disturbance against 1 to 6 mV of signal at a preamplifier gain of 0.21. The decision was then a race of a few tenths of a nanosecond, which the testbench's 1 ns step also resolved wrongly (a probe deck at 0.1 ns decided correctly). Capacitance on the preamplifier outputs (50 to 1000 fF), a differential capacitor and less degeneration each mended one corner and broke another. A tail of w=1 and l=0.5 (about 22 uA) mended fast_hot but left the decisions chattering over more than 5 mV at slow_cold. The tail is now w=1.75 and l=0.3 (about 52 uA at typical, sized by its on-current in sizing/logic.py), which spreads the integration over a few nanoseconds, and the thresh testbench meets its row at all three corners.

## Wake-up slowed by the trim banks

With the trim banks in place and n2 and n3 still holding their two grounded 20 um units a side, the wake testbench settled in 2.36 us at slow_cold on the schematic, against 1.78 us before. The banks ground 2.4 pF a side of n2 and n3 at the default code, so the common mode of the inner nodes rose later and the differential output overshot further. The grounded fixed units were removed and their capacitance moved into the floating units, because the cells' compensation alone holds every common-mode loop above 85 deg down to code 0. Settling then read 1.92 us at slow_cold on the schematic.

## Search targets from the model's cutoff

The first search targets took both the cutoff and section 1's frequency from the model. The model's cutoff runs about 1% above the transistors', so the search on the model chose a code that left the transistors' cutoff 1.5% low at typical. The targets now take the cutoff from the transistors' ac testbench at each code and section 1's frequency from the model, which agrees with the transistors' own oscillation within the model rows.

## Model of section 1 at sf

The search targets at sf, -40 C, 1.7 V with the passives high came out 7% above every other corner's. The model testbench read 65 uS of conductance and 4.42 pF on n2 in section 1 there, against 0.5 uS and 4.12 pF at slow_cold, while the transistors' own oscillation at sf runs at 0.810 of the cutoff like every other corner. The operating point there looks normal, and the cause is not found yet. sf is left out of the targets and listed.

## Threshold search turned back at a window edge

With the planted long string segment, the thresh testbench at fast_hot found no trip within eight rounds at code 8 of both polarities and at code 16 with the low polarity, so the threshold_linearity row erred instead of failing by its figure. Each of those trips lay in an outer quarter of its first window, where locate judges the trip outside once most of that quarter's decisions agree. The search then started the next window exactly at the old edge, the trip fell in the new window's first quarter and was judged on the other side, and the case went back and forth while its window grew fourfold each round. The levels known to lie on the near side of the trip now form the middle half of the next window, and a trip beyond a differential input of one supply voltage ends the search with an error. The faulted runs read 2.34, 2.31 and 2.36 steps at typical, slow_cold and fast_hot.

## Start read from the reset's wake

Once the search was added, the seqpower testbench found the synthesised sequencer in test mode with no start, drawing 17.7 uA on vccd while idle. wake holds the clock gate open while the reset synchroniser is released, and the start edge was read from the same wake. A state flop released by rst_n just ahead of its own clock took that held wake for a start, which the RTL's zero-delay reset never shows and which an earlier netlist had won by chance. The start edge is now read from a falling-edge copy of start alone, and wake only opens the gate.

## Sequencer around the model at a ratio edge

With the trim banks, the logicmodel testbench read C1 +20% and C3 +20% at slow_cold as failing where the model predicts a pass, and the earlier fast_hot reading of C2 +20% went the other way. In each case the model's continuous frequency put the two sections one count on one side of the one-sixteenth edge and the sequencer's sampled counts one count on the other. A reading now stands when each count lies within one of the prediction and the sequencer's verdict is what the rule gives for its own counts, and the testbench prints it as at an edge.

## Power-down current read on en's edge

The seqpower testbench read 8.19 uA on vccd with en low at fast_hot, where the power-down row allows 2 uA for the whole IP. Every 100 ns of that window averaged 0.89 to 1.03 uA when saved point by point. The window ended on the instant that en rose, and ngspice's average runs to the first time point past its end, which fell on the rising edge's spike of several milliamperes. Each window now ends one clock period before the next input edge, a test holds that rule, and the deck is shortened to 1.65 us.

## Wake-up check in the tune testbench

Once the tune testbench also ran the wake-up at the chosen code, the planted repeated-coupler fault went uncaught: its ladder has a passband gain 30% high, the wake record's check refused a final output more than 25% from the expected 200 mV, and the testbench stopped before it printed the trimmed cutoff, which the fault moves to 2.23 MHz. The settling check in the tune testbench now refuses only a dead or inverted output (below half or above twice the expected value) and times the rest, so the fault reaches the trimmed-cutoff row; the wake testbench at the default code keeps its own 25% check.

## Common-mode sense devices out of saturation at sf

At sf, -40 C and 1.7 V with the passives high, the regular-threshold PMOS diodes of each transconductor's common-mode feedback took about 1.33 V. The sense devices kept 19 mV (cmo side) and 64 mV (cmc side) from drain to source, so the device on the high output sat 53 mV below saturation and the output common mode settled 14.3 mV above vcm. The loads and diodes are now pfet_01v8_lvt (3.9/3 um), whose diode takes 0.91 V there, and every sense device keeps at least 370 mV above its saturation voltage at every corner and crossing. With the lvt diodes the diode's drain sits below the loads' at typical and fast_hot, so the reference side's degeneration was shortened from 10% to 5% below the sense side, which centres the settled common mode between slow_cold and fast_hot. The lvt loads' larger threshold mismatch raised the offset sigma at typical from 3.90 to 5.25 mV, against the 8 mV limit. Longer loads (5.4/4 um) brought it back to 4.46 mV but cut the common-mode phase margin at fast_hot to 69.6 deg and slowed settling at fs to 2.12 us, so they were not kept.

## Shields on the first cut

Vss tracks on both sides of every filter track in the core's bands and channel did not balance the nodes on their own. The metal2 risers, 0.7 um apart, still coupled inp to s2 (6.8 fF), inn to en (7.4 fF) and inp to inn (7.8 fF), and outp and outn differed by 14 fF to vss. Vss riser columns now run between the filter-node risers and on through the channel. Moving vdd out from between n1p and n1n before the shields existed made the two neighbours and coupled them by 169 fF, which the shields then removed. The shields add about 250 fF a side of grounded wiring on n1 and 150 fF on n2, so the fixed units of C1 to C4 were resized from the ladder script with the new wiring, and section 2's wire estimates were taken again from the shielded core.

## Amplitude over the threshold step moved with the corner

The amplitude over the threshold string's step moved 14% over the corners (15.7 at fast_hot to 17.7 at slow_cold in section 1), which held the amplitude budget at a good-part max/min of 1.407 and let the pfota at +20% read inside the amplitude window at fast_hot. The string's current source is a 2.5/4 um device on nbias, and it carries 0.195 to 0.226 of a 10/4 um tail unit's current from corner to corner, while the pfota ran from tail units. The old pfota's amplitude already followed its tail current times R within 2.5%, so degenerating its pair would not have helped: with unit tails the amplitude would still follow the tail unit, not the string. The pfota's tails and sense tails are now built from the string's own copy device, six of them a side, so that its current keeps a fixed ratio to the string's, and a short res_high_po in the pair sets g_ext at 1.46 times the node loss. The amplitude over the step now spans 20.7 to 22.0 in section 1 over the corners and crossings. The budget's good-part max/min fell from 1.407 to 1.333 (make budget on revision 35cf5d9). What remains of its spread is the string's own mismatch (the step moves 5.75% over the 30 samples and the amplitude 5.0%, largely together through the bias current), which the pfota cannot remove. A string source of the tail unit's geometry would remove the corner part at its root.
