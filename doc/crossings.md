# Crossings, section ratio and common-mode margin

The sign-off corners pair slow devices with high resistance and capacitance at the cold end, and fast devices with low resistance and capacitance at the hot end. The specification's ranges (supply 1.7 to 1.9 V, -40 to 85 C, every process and passive corner of the PDK) also allow the crossings below, where transistors, passives, supply and temperature move apart. Each block's shortest testbench was run once at every crossing on the schematic, with wire estimates, by `make crossings`. Its configuration, runs/crossings.toml, holds the crossings as corners of its own and the specification's limits for each figure, and includes no locked file. The run prints its table and exits non-zero while any row is missed.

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

Every figure below is schematic. The typical column comes from `signoff sim signoff/pavetestfilter.toml BENCH --corner typical` on the same revision.

| figure | limit | typical | slow_cold | fast_hot_1v7 | fast_hot_rc_high | slow_cold_rc_low | slow_hot_rc_high | testbench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -3 dB cutoff (MHz) | 1.5 to 2.5 | 1.907 | 1.538 | 2.402 | **1.429** | **2.635** | **1.454** | ac |
| settling after enable (us) | at most 3 | 1.239 | 1.618 | 0.956 | 1.599 | 0.777 | 1.574 | wake |
| section 1 start (us) | at most 5 | 0.413 | 0.552 | 0.320 | 0.538 | 0.312 | 0.543 | osc |
| section 2 start (us) | at most 5 | 0.544 | 1.002 | 0.426 | 1.151 | 0.851 | 1.539 | osc |
| section 1 frequency (MHz) | model not built | 1.569 | 1.259 | 1.995 | 1.184 | 2.146 | 1.208 | osc |
| section 2 frequency (MHz) | model not built | 1.561 | 1.263 | 1.988 | 1.177 | 2.148 | 1.205 | osc |
| section ratio, s2 over s1 | 0.9375 to 1.0667 | 0.9950 | 1.0026 | 0.9968 | 0.9948 | 1.0008 | 0.9976 | osc |
| common-mode margin, injected (deg) | at least 45 | 56.0 | 65.7 | 50.8 | 62.1 | 51.8 | 60.7 | cmfb |
| common-mode margin, loop broken (deg) | at least 45 | 55.3 | 64.9 | 50.5 | 61.3 | not measured | 60.3 | cmfb_break |
| bias current, slow ramp over fast enable | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | startup |
| bias reference current (uA) | none | 4.94 | 3.46 | 6.63 | 4.53 | 5.18 | 4.68 | startup |
| power-down current (nA) | at most 2000 | not run | not run | 1.7 | 1.7 | not run | 2.8 | pdown |
| power-up after a supply ramp, differential output (mV) | 150 to 250 | 189.8 | 189.8 | 187.6 | 188.9 | 190.4 | 188.5 | powerup |
| power-up after a supply ramp, output common mode less vcm (mV) | -150 to 150 | -61.4 | -67.0 | -54.9 | -58.1 | -65.7 | -56.7 | powerup |
| power-up at 1.7 V after enable, differential output (mV) | 150 to 250 | 189.1 | 189.8 | 187.6 | 188.9 | 188.9 | 188.5 | powerup |
| power-up at 1.7 V after enable, output common mode less vcm (mV) | -150 to 150 | -61.0 | -67.0 | -54.9 | -58.1 | -64.6 | -56.7 | powerup |

Figures in bold miss their limit. Power-down current is taken only at the hot crossings, where leakage bears on it. At a 1.7 V crossing the two power-up runs end in the same state and read alike.

## Misses

The cutoff misses at the three passive crossings, as the budget of the architecture expects. Gm of every cell tracks 1/R of res_high_po and the node capacitors are MIM, so the cutoff follows 1/(RC), and at these crossings R and C move together away from the temperature that would offset them. The 25% window spans 0.787 to 1.311 of the typical cutoff of 1.907 MHz.

| crossing | cutoff (MHz) | over typical | RC budget factor | limit |
| --- | --- | --- | --- | --- |
| fast_hot_rc_high | 1.429 | 0.750 | 0.757 | at least 1.5 |
| slow_hot_rc_high | 1.454 | 0.763 | 0.757 | at least 1.5 |
| slow_cold_rc_low | 2.635 | 1.382 | 1.366 | at most 2.5 |

The measured factors lie within 1.5% of the RC budget. The remainder moves with the transistor corner, since fast_hot_rc_high reads 1.7% below slow_hot_rc_high at the same passives, supply and temperature. No untrimmed centre frequency holds a spread of 0.75 to 1.38 within 25%, because the ratio of the two ends (1.84) exceeds that of the window (1.67). These crossings close only with the cutoff tuning loop. Every other figure meets its limit at every crossing.

The loop-breaking common-mode measure gives no figure at slow_cold_rc_low. With the sense devices of n2 moved to the injection point, its loop gain in normal mode reads -416 at 100 Hz, so the ladder with that node's feedback removed is itself unstable through the common-mode paths of the neighbouring nodes, and the margin of the broken loop is undefined. The injected measure needs no broken circuit and reads 51.8 deg there (n3, section 1).

## Section ratio under mismatch

The sequencer passes a part whose two counts lie within one sixteenth of the larger, which for the frequencies is a ratio of 0.9375 to 1.0667. The osc testbench prints `ratio`, the frequency of section 2 over that of section 1. `make osc-mismatch` runs the osc testbench at typical with 30 fixed-seed mismatch samples (configuration runs/mismatch.toml, whose rows hold every sample inside the window and print the mean and sigma). A run of `signoff sim signoff/pavetestfilter.toml osc --samples N` also draws mismatch, although no row of the osc testbench has samples, but it has no row on the ratio.

| figure | value |
| --- | --- |
| ratio without mismatch | 0.9950 |
| mean of 30 samples | 0.9965 |
| sigma | 0.0018 |
| lowest and highest sample | 0.9928 (sample 26) and 0.9997 |
| lowest sample to the window's lower edge | 0.0553, 30 sigma |
| mean to the nearer edge (0.9375) | 0.0590, 32 sigma |

Without mismatch the ratio lies within 0.6% of 1 at every corner and crossing, and its sign changes with the corner (0.9948 at fast_hot_rc_high, 1.0026 at slow_cold), so the two sections are not exactly alike in their loads. Mismatch spreads it by 0.18% sigma, so the window passes good parts with a wide margin and leaves its width to the faults that it must catch. In the same run section 1 starts within 0.40 to 0.42 us and section 2 within 0.05 to 1.43 us of selection. The early starts of section 2 come from samples in which the change of section leaves section 2 ringing at a countable amplitude before its kick.

## Common-mode margin

The cmfb testbench drives one ampere of AC current into each rail of a node (the two rails in phase) and records the node's common-mode voltage. Far above the crossover the feedback has faded and the node is its own capacitance, so jwC fitted over the top decade of the sweep (100 MHz to 1 GHz) stands for the node with its loop removed. The loop gain is the ratio of that admittance to the closed-loop one, less one, and the margin is read from it at unity gain. The testbench only reaches the node's rails (xdut.n1p and the like, and outp and outn), so it works unchanged when the core is extracted flat. It runs at every node in normal mode and in both test modes.

The earlier measure (`python3 benches/cmfb.py --break`) rewrites the filter top, the core and the ota so that every cell on the node senses its output through a double injection point, and needs the schematic. `make cmfb-check` runs both on the schematic at typical and fast_hot.

| node and mode | typical, injected | typical, broken | fast_hot, injected | fast_hot, broken |
| --- | --- | --- | --- | --- |
| n1 normal | 104.8 | 93.0 | 106.4 | 91.2 |
| n1 section 1 | 96.0 | 101.7 | 95.8 | 103.5 |
| n1 section 2 | 105.9 | 91.7 | 107.6 | 90.5 |
| n2 normal | 58.6 | 58.9 | 51.5 | 51.9 |
| n2 section 1 | 56.3 | 55.5 | 48.8 | 48.0 |
| n2 section 2 | 56.4 | 55.6 | 48.9 | 48.1 |
| n3 normal | 58.3 | 58.7 | 51.3 | 51.7 |
| n3 section 1 | 56.0 | 55.3 | 48.5 | 47.9 |
| n3 section 2 | 56.1 | 55.3 | 48.6 | 47.9 |
| n4 normal | 78.4 | 73.3 | 65.9 | 63.3 |
| n4 section 1 | 72.6 | 69.3 | 59.5 | 58.0 |
| n4 section 2 | 86.2 | 117.3 | 82.6 | 110.5 |
| worst | 56.0 | 55.3 | 48.5 | 47.9 |

At n2 and n3, whose common-mode pole is set by grounded node capacitors, the two measures agree within 1 deg, and both place the worst case at n3 in section 1. The injected figure there reads 0.6 to 0.9 deg higher. At n1 and n4 they differ by up to 31 deg, because the two measures divide the node differently between loop and load. The broken loop counts the compensation capacitors (output to CMFB node) on the sense side, so its loop gain tends to about -0.2 above 100 MHz instead of zero. n1 has no grounded capacitor and its common-mode capacitance is mostly those compensation capacitors. At n4 in test mode the pfota and its own CMFB hang on the node through Sn, and the broken loop keeps them in the load. Both measures see the same closed loop, and the margins at n1 and n4 stay above 58 deg in either.
