# Crossings, section ratio and common-mode margin

The sign-off corners pair slow devices with high resistance and capacitance at the cold end, and fast devices with low resistance and capacitance at the hot end. The specification's ranges (supply 1.7 to 1.9 V, -40 to 85 C, every process and passive corner of the PDK) also allow the crossings below, where transistors, passives, supply and temperature move apart. Each block's shortest testbench was run once at every crossing by `make crossings`, with the core extracted and the rest of the filter as a schematic with wire estimates. Its configuration, runs/crossings.toml, holds the crossings as corners of its own and the specification's limits for each figure, and includes no locked file. The run prints its table and exits non-zero while any row is missed.

## Crossings

| crossing | process | supply | temperature | resistors and capacitors |
| --- | --- | --- | --- | --- |
| slow_cold | ss | 1.7 V | -40 C | high |
| fast_hot_1v7 | ff | 1.7 V | 85 C | low |
| fast_hot_rc_high | ff | 1.7 V | 85 C | high |
| slow_cold_rc_low | ss | 1.9 V | -40 C | low |
| slow_hot_rc_high | ss | 1.7 V | 85 C | high |

slow_cold is the sign-off corner of that name, repeated as the reference at the slow end. The supply of slow_hot_rc_high is not fixed by the passive crossing and is taken at 1.7 V, where slow devices have the least headroom.

## Figures

The crossing columns come from `make crossings` on revision 2450676 and the typical column from the CI run of the same revision (`signoff run signoff/pavetestfilter.toml`). Every figure has the core extracted and the rest of the filter as a schematic.

| figure | limit | typical | slow_cold | fast_hot_1v7 | fast_hot_rc_high | slow_cold_rc_low | slow_hot_rc_high | testbench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -3 dB cutoff (MHz) | 1.5 to 2.5 | 1.889 | 1.541 | 2.349 | **1.433** | **2.574** | **1.456** | ac |
| settling after enable (us) | at most 3 | 1.585 | 1.899 | 1.989 | 2.199 | 1.016 | 2.456 | wake |
| section 1 start (us) | at most 5 | 0.422 | 0.604 | 0.335 | 0.542 | 0.330 | 0.563 | osc |
| section 2 start (us) | at most 5 | 1.200 | 1.046 | 0.441 | 1.587 | 1.404 | 0.703 | osc |
| section 1 frequency (MHz) | model not built | 1.554 | 1.258 | 1.924 | 1.193 | 2.086 | 1.205 | osc |
| section 2 frequency (MHz) | model not built | 1.529 | 1.256 | 1.892 | 1.172 | 2.059 | 1.193 | osc |
| section ratio, s2 over s1 | 0.9375 to 1.0667 | 0.9838 | 0.9986 | 0.9832 | 0.9826 | 0.9871 | 0.9901 | osc |
| comparator spike on the sense bus, differential (mV) | none | 2.74 | 2.64 | 4.20 | 2.19 | 1.93 | 3.47 | osc |
| comparator spike on the sense bus, common mode (mV) | none | 11.04 | 10.76 | 15.07 | 4.18 | 17.84 | 10.38 | osc |
| self-test, sections passed and counts | both pass, counts 75 to 150 | 2, 102/104 | 2, 127/127 | 2, 84/84 | 2, 134/136 | 2, 77/77 | 2, 133/134 | selftest |
| common-mode margin, injected (deg) | at least 45 | 90.3 | 94.3 | 90.7 | 94.7 | 85.0 | 96.2 | cmfb |
| common-mode margin, loop broken (deg) | at least 45 | not run | 94.3 | 90.0 | 95.8 | 84.5 | 95.1 | cmfb_break |
| bias current, slow ramp over fast enable | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | startup |
| bias reference current (uA) | none | 4.94 | 3.46 | 6.67 | 4.57 | 5.18 | 4.68 | startup |
| power-down current (nA) | at most 2000 | not run | not run | 2.0 | 2.0 | not run | 2.9 | pdown |
| power-up after a supply ramp, differential output (mV) | 150 to 250 | 189.4 | 189.3 | 188.5 | 188.8 | 189.7 | 189.1 | powerup |
| power-up after a supply ramp, output common mode less vcm (mV) | -150 to 150 | -0.2 | -5.9 | -7.8 | 0.2 | -2.3 | -5.2 | powerup |
| power-up at 1.7 V after enable, differential output (mV) | 150 to 250 | 189.2 | 189.3 | 188.5 | 188.8 | 189.5 | 189.1 | powerup |
| power-up at 1.7 V after enable, output common mode less vcm (mV) | -150 to 150 | -2.9 | -5.9 | -7.8 | 0.2 | -7.4 | -5.2 | powerup |

Figures in bold miss their limit. The comparator-spike rows were measured before the Fourier window of benches/measure.py was interpolated at its edges, which lowered the same figures at typical from 2.74 and 11.04 mV to 2.26 and 3.69 mV (the design failures page, section HD3 read from the first sample in the window), so these rows are upper bounds. Power-down current is taken only at the hot crossings, where leakage bears on it. At a 1.7 V crossing the two power-up runs end in the same state and read alike. The filter never stayed collapsed in a power-up run.

## Misses

The cutoff misses at the three passive crossings, as the budget of the architecture expects. Gm of every cell tracks 1/R of res_high_po and the node capacitors are MIM, so the cutoff follows 1/(RC), and at these crossings R and C move together away from the temperature that would offset them. The 25% window spans 0.794 to 1.323 of the typical cutoff of 1.889 MHz.

| crossing | cutoff (MHz) | over typical | RC budget factor | limit |
| --- | --- | --- | --- | --- |
| fast_hot_rc_high | 1.433 | 0.759 | 0.757 | at least 1.5 |
| slow_hot_rc_high | 1.456 | 0.771 | 0.757 | at least 1.5 |
| slow_cold_rc_low | 2.574 | 1.363 | 1.366 | at most 2.5 |

The measured factors lie within 2% of the RC budget. The remainder moves with the transistor corner, since fast_hot_rc_high reads 1.6% below slow_hot_rc_high at the same passives, supply and temperature. No untrimmed centre frequency holds a spread of 0.76 to 1.36 within 25%, because the ratio of the two ends (1.80) exceeds that of the window (1.67). These crossings close only with the cutoff tuning loop. The untrimmed cutoff also misses at two corners that `make crossings` does not run: it lies above 2.5 MHz at ff, -40 C, 1.9 V with the resistors and capacitors low, and below 1.5 MHz at ss, 85 C, 1.9 V with them high. Every other figure meets its limit at every crossing of the section Figures. The settling time reaches 2.46 us at slow_hot_rc_high, the closest to its limit of any crossing. The self-test passes at every crossing, but its counts of 77 at slow_cold_rc_low and 136 at fast_hot_rc_high leave 2 and 14 counts to the edges of the absolute window, so the lower edge is the closer one. The self-test figures come from `signoff sim runs/crossings.toml selftest` on revision 70d60b7, which `make crossings` now includes.

### Centre frequency

The cutoff was run at the passive crossings with three centre frequencies. The drawn centre is the extracted core of the table above. The schematic centre is the same filter run with `--schematic`, in which the core's wiring is absent. The low centre is a copy of the schematic with every node capacitor's side scaled by 1.040 (8.2% more area), which was run only for this comparison and is not part of the design.

| centre | typical | fast_hot_rc_high | slow_hot_rc_high | slow_cold_rc_low |
| --- | --- | --- | --- | --- |
| low, schematic with capacitors scaled | 1.846 | **1.395** | **1.419** | **2.535** |
| drawn, extracted core | 1.889 | **1.433** | **1.456** | **2.574** |
| schematic | 1.980 | **1.497** | 1.520 | **2.715** |

Every centre misses at least one end. The high end needs a centre of at most 2.5 / 1.372 = 1.822 MHz and the low end at least 1.5 / 0.756 = 1.984 MHz, which cannot both hold. The schematic and low-centre figures come from `signoff sim runs/crossings.toml ac --schematic --corner CROSSING` and `signoff sim signoff/pavetestfilter.toml ac --schematic --corner typical` on revision 52f8178 and on its scaled copy.

## Section ratio under mismatch

The sequencer passes a part whose two counts lie within one sixteenth of the larger, which for the frequencies is a ratio of 0.9375 to 1.0667. The osc testbench prints `ratio`, the frequency of section 2 over that of section 1. `make osc-mismatch` runs the osc testbench at typical with 30 fixed-seed mismatch samples (configuration runs/mismatch.toml, whose rows hold every sample inside the window and print the mean and sigma). A run of `signoff sim signoff/pavetestfilter.toml osc --samples N` also draws mismatch, although no row of the osc testbench has samples, but it has no row on the ratio.

| figure | value |
| --- | --- |
| ratio without mismatch | 0.9838 |
| mean of 30 samples | 0.9842 |
| sigma | 0.0014 |
| lowest and highest sample | 0.9811 (sample 24) and 0.9866 |
| lowest sample to the window's lower edge | 0.0436, 31 sigma |
| mean to the nearer edge (0.9375) | 0.0467, 33 sigma |

These figures come from `make osc-mismatch` on revision ed18a80, with the core extracted. That revision differs from 2450676 only in the comparator preamplifier's loads, which sit behind the sense bus. Without mismatch the ratio lies 0.1 to 1.8% below 1 at every corner and crossing. Section 1 is the extracted layout and section 2 a schematic with wire loads taken from it, and section 2 runs slightly slower, so the two sections are not exactly alike in their loads. Mismatch spreads the ratio by 0.14% sigma, so the window passes good parts with a wide margin and leaves its width to the faults that it must catch. In the same run section 1 starts within 0.41 to 0.44 us and section 2 within 0.21 to 1.17 us of selection. The early starts of section 2 come from samples in which the change of section leaves section 2 ringing at a countable amplitude before its kick.

## Common-mode margin

The cmfb testbench drives one ampere of AC current into each rail of a node (the two rails in phase) and records the node's common-mode voltage. Far above the crossover the feedback has faded and the node is its own capacitance, so jwC fitted over the top decade of the sweep (100 MHz to 1 GHz) stands for the node with its loop removed. The loop gain is the ratio of that admittance to the closed-loop one, less one, and the margin is read from it at unity gain. The testbench only reaches the node's rails (xdut.n1p and the like, and outp and outn), so it works unchanged when the core is extracted flat. It runs at every node in normal mode and in both test modes.

The earlier measure (`python3 benches/cmfb.py --break`) rewrites the filter top, the core and the ota so that every cell on the node senses its output through a double injection point, and needs the schematic. `make cmfb-check` runs both on the schematic at typical and fast_hot.

| node and mode | typical, injected | typical, broken | fast_hot, injected | fast_hot, broken |
| --- | --- | --- | --- | --- |
| n1 normal | 99.7 | 97.2 | 99.8 | 97.1 |
| n1 section 1 | 93.3 | 105.9 | 92.9 | 106.8 |
| n1 section 2 | 100.0 | 96.8 | 100.0 | 96.9 |
| n2 normal | 100.4 | 99.6 | 96.0 | 95.7 |
| n2 section 1 | 100.3 | 98.4 | 96.7 | 95.0 |
| n2 section 2 | 100.3 | 98.4 | 96.7 | 95.0 |
| n3 normal | 92.1 | 91.9 | 87.5 | 87.8 |
| n3 section 1 | 90.8 | 90.5 | 86.8 | 86.7 |
| n3 section 2 | 90.9 | 90.5 | 86.8 | 86.8 |
| n4 normal | 96.8 | 96.7 | 90.2 | 90.6 |
| n4 section 1 | 94.3 | 94.6 | 88.7 | 89.5 |
| n4 section 2 | 89.5 | 140.8 | 86.3 | 134.5 |
| worst | 89.5 | 90.5 | 86.3 | 86.7 |

These figures come from `make cmfb-check` on revision 0180b9e, on the schematic. At n2, n3 and n4 in normal mode and section 1 the two measures agree within 2 deg. At n1 in section 1 and at n4 in section 2 they differ by up to 50 deg, because the two measures divide the node differently between loop and load. The broken loop counts the compensation capacitors (output to CMFB node) on the sense side, so its loop gain tends to a small negative value above 100 MHz instead of zero. At n4 in section 2 the pfota and its own CMFB hang on the node through Sn, and the broken loop keeps them in the load. Both measures see the same closed loop, and every margin lies above 86 deg in either. Before the sense devices were degenerated and the compensation capacitors halved, the worst node was n3 in section 1 at fast_hot, with 48.5 deg injected and 47.9 deg broken.

## Mixed process crossings

The crossings sf_cold_rc_high (sf, 1.7 V, -40 C, resistors and capacitors high) and fs_hot_rc_high (fs, 1.7 V, 85 C, resistors and capacitors high) are in runs/crossings.toml too. They were run with `signoff sim runs/crossings.toml ac wake osc startup cmfb pdown powerup --corner CROSSING` on revision 9bf891f, with the core extracted and the route gates and threshold generator in place. The self-test and the broken-loop margin were not run there.

| figure | limit | sf_cold_rc_high | fs_hot_rc_high | testbench |
| --- | --- | --- | --- | --- |
| -3 dB cutoff (MHz) | 1.5 to 2.5 | 1.537 | **1.439** | ac |
| settling after enable (us) | at most 3 | 2.113 | 2.454 | wake |
| output common mode less vcm, 200 mV input (mV) | none | 14.29 | -6.43 | wake |
| section 1 start (us) | at most 5 | 0.534 | 0.609 | osc |
| section 2 start (us) | at most 5 | 1.850 | 0.280 | osc |
| section ratio, s2 over s1 | 0.9375 to 1.0667 | 0.9897 | 0.9975 | osc |
| common-mode margin, injected (deg) | at least 45 | 95.2 | 97.4 | cmfb |
| bias current, slow ramp over fast enable | 0.95 to 1.05 | 1.000 | 1.000 | startup |
| power-down current (nA) | at most 2000 | 9.5 | 10.1 | pdown |
| power-up after a supply ramp, differential output (mV) | 150 to 250 | 188.8 | 189.1 | powerup |

At sf the regular-threshold PMOS diodes of each cell's common-mode feedback took about 1.33 V, so the sense devices kept only 19 mV (cmo side) and 64 mV (cmc side) from drain to source, read on G34 at the end of the wake record, and the output common mode sat 14.3 mV from vcm. The loads and diodes are now lvt, whose diode takes 0.91 V there. Read the same way at revision 81582bc, the sense device on the high output keeps at least 374 mV above its saturation voltage at sf and 470 mV or more at the other corners and crossings, and the settled output common mode lies within 8.7 mV of vcm everywhere (-7.9 mV at sf). The cutoff at fs_hot_rc_high is the fourth passive crossing that misses the window untrimmed, beside the three in the section Misses.

## Crossings with the trim banks

The trim banks changed every node's capacitance, so each crossing was run again with `make crossings` on revision 06d4c7c, with the core extracted and its banks drawn, section 2 a schematic with its banks and wire estimates, and the filter at the default code 32. The tune testbench, added to the run with the banks, lets the sequencer search the code around the model in d_cosim at each crossing and reads the transistors' cutoff at the chosen code. The self-test and the broken-loop margin were not run.

| figure | limit | slow_cold | fast_hot_1v7 | fast_hot_rc_high | slow_cold_rc_low | slow_hot_rc_high | sf_cold_rc_high | fs_hot_rc_high | testbench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -3 dB cutoff, code 32 (MHz) | 1.5 to 2.5 | 1.559 | 2.378 | **1.449** | **2.602** | **1.472** | 1.557 | **1.456** | ac |
| code chosen by the search | none | 10 | 51 | 7 | 61 | 7 | 4 | 6 | tune |
| -3 dB cutoff at that code (MHz) | 1.94 to 2.06 | 2.017 | 1.999 | 1.952 | 2.019 | 1.980 | **2.197** | 1.985 | tune |
| settling after enable (us) | at most 3 | 1.530 | 1.922 | 1.926 | 0.684 | 2.251 | 2.072 | 2.295 | wake |
| section 1 start (us) | at most 5 | 0.604 | 0.339 | 0.543 | 0.333 | 0.571 | 0.534 | 0.606 | osc |
| section 2 start (us) | at most 5 | 1.032 | 0.434 | 1.140 | 0.870 | 1.535 | 1.834 | 0.276 | osc |
| section ratio, s2 over s1 | 0.9375 to 1.0667 | 1.0160 | 1.0072 | 1.0002 | 1.0111 | 1.0075 | 1.0014 | 1.0093 | osc |
| common-mode margin, injected (deg) | at least 45 | 94.6 | 90.9 | 96.3 | 85.7 | 95.9 | 97.0 | 96.8 | cmfb |
| bias current, slow ramp over fast enable | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | startup |
| power-down current (nA) | at most 2000 | not run | 2.5 | 2.5 | not run | 3.5 | not run | not run | pdown |
| power-up after a supply ramp, differential output (mV) | 150 to 250 | 189.3 | 188.5 | 188.8 | 189.7 | 189.1 | 188.8 | 189.1 | powerup |
| power-up after a supply ramp, output common mode less vcm (mV) | -150 to 150 | -5.9 | -7.8 | 0.2 | -2.3 | -5.2 | 14.3 | -6.4 | powerup |

Figures in bold miss their limit. Untrimmed, the cutoff misses at the four passive crossings as before the banks, within 1.3% of the earlier figures. The search brings every crossing but sf_cold_rc_high within 2.4% of 2 MHz, at codes from 4 to 61 that stay inside the 6-bit range with room at both ends. At sf_cold_rc_high the model's section 1 runs at 0.741 of the cutoff where the transistors' own oscillation runs at 0.810, so the search stops at a code that leaves the transistors 9.8% high; this is listed in signoff/pending. The section ratio now lies 0.02 to 1.6% above 1 at every crossing, where before the banks it lay 0.1 to 1.8% below; with the banks each node's fixed side was sized again against its extracted or estimated wiring (sizing/ladder.py), and this run does not separate the causes of the shift.
