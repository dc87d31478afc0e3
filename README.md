# pavetestfilter

pavetestfilter is a fully differential fourth-order leapfrog gm-C Butterworth low-pass filter for the SKY130 PDK, with a 2 MHz cutoff and unity passband gain. It is the anti-alias filter ahead of a column ADC in an image-sensor readout, which enables it for every frame. Ten identical source-degenerated transconductors (25 uS each) and four MIM node capacitors form the ladder, and a constant-gm bias on res_high_po makes every transconductance track 1/R.

The filter tests itself by oscillation. In test mode the PMOS splitting switches open the ladder into two second-order sections, and one positive-feedback OTA, reached through a transmission-gate multiplexer and native NMOS feedback switches, turns the selected section into an oscillator. A StrongARM comparator squares the sense bus and a SystemVerilog sequencer counts 20 MHz clock cycles over eight periods of each section.

```
 inp/inn --Si--> [Gin x2] --> n1 --[G12]--> n2 --Sp--[G23]--> n3 --[G34]--> n4 --> outp/outn
                 [Gt1] <--'   ^ '<--[G21]--' ^ '<--[G32]--Sp-- ' '<--[G43]--' '--> [Gt4]
                              C1            C2                C3            C4
 n1, n4 --TG mux--> sense --> [pfota] --Sn--> n1 or n4          sense --> [strongarm] --> cmp --> sequencer
 bias (constant-gm, res_high_po, start-up, nbias boost) --> nbias, vcm to every cell
```

## Results at typical

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads) at the typical corner (tt, 1.8 V, 27 C). Each comes from the testbench named in the table (`signoff sim signoff/pavetestfilter.toml BENCH --corner typical` repeats one), which `signoff run` also runs at slow_cold and fast_hot.

| figure | typical | limit | testbench |
| --- | --- | --- | --- |
| -3 dB cutoff | 1.904 MHz | 1.5 to 2.5 MHz (1.537 at slow_cold, 2.424 at fast_hot) | ac |
| settling to 2 mV after enable, 200 mV input | 1.24 us | at most 3 us (1.63 at slow_cold) | wake |
| HD3 at 200 mVpp, 500 kHz | -51.0 dBc | at most -35 dBc (-43.7 at slow_cold) | hd3 |
| output noise, 0.1 to 2 MHz | 147 uV rms | at most 300 uV rms | noise (.noise) |
| output offset sigma, 30 fixed-seed samples | 3.65 mV | at most 8 mV | offset |
| enabled power | 476 uW | at most 600 uW | power |
| power-down current at fast_hot | 4.3 nA | at most 2 uA | pdown |
| section 1 and 2 start after selection | 0.41 and 0.54 us | at most 5 us (0.55 and 1.05 at slow_cold) | osc |
| section 1 and 2 frequency | 1.562 and 1.561 MHz | within 15% of the model (model not built) | osc |
| sequencer verdict, whole circuit | both pass, counts 103 and 102 | both pass | selftest |
| common-mode phase margin, worst node and mode | 55.3 deg | at least 45 deg (47.8 at fast_hot) | cmfb |
| bias current after a slow ramp against a fast enable | 1.000 | 0.95 to 1.05 | startup |

The whole-circuit self-test also passes at slow_cold (counts 127 and 127) and fast_hot (81 and 81). With the pfota unbiased (`make selftest-dead`, typical) both sections fail on the start time-out and the counts read 0 and 0. The figures were taken from one `signoff run` of this revision, and the corner figures in parentheses come from the same run.

Figures still unmet, and parts not built yet, are listed in signoff/pending, which CI prints.

## Use

| command | what it does |
| --- | --- |
| `make` | builds the sequencer for d_cosim and runs the whole-circuit self-test at typical |
| `make test` | runs the unit tests, the logic testbench and `signoff run` on every configuration in signoff/ |

`make test` needs `signoff`, the project's sign-off command, installed on the machine, as well as ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog and the SKY130 PDK under $PDK_ROOT. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list.

`make selftest-dead` runs the self-test with the pfota unbiased in a copy of the project, and `make sizes` prints every size from the gm/ID sizing scripts.

## Blocks

| block | file | contents |
| --- | --- | --- |
| bias | cells/bias.spice | constant-gm generator on res_high_po, start-up branch, nbias boost, vcm divider |
| ota | cells/ota.spice | unit transconductor, nfet_01v8_lvt pair, split tails, res_high_po degeneration, CMFB steering half the PMOS load |
| pfota | cells/pfota.spice | positive-feedback transconductor without degeneration, so that it limits the amplitude |
| splitsw | cells/splitsw.spice | Sp and Si PMOS switches and the ties that hold cut inputs at vcm |
| pfmux | cells/pfmux.spice | sense transmission gates, native Sn feedback switches, kick capacitors |
| strongarm | cells/strongarm.spice | StrongARM latch with a NAND set-reset latch |
| ctrl | cells/ctrl.spice | gates that derive every switch drive from en, test and sel |
| filter | top/filter.spice | the ladder, its node capacitors and the blocks above |
| sequencer | rtl/sequencer.sv | self-test sequencer, clock gated by en |

Modes follow en, test and sel: off (en low), normal (test low), section 1 (test high, sel low) and section 2 (test high, sel high).

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.7 to 1.9 V analog supply |
| en | input | enable, low for power-down |
| test, sel | input | test mode and section select, driven by the sequencer |
| kick | input | kick pulse to the selected section |
| clk | input | 20 MHz comparator clock, gated inside by test mode |
| inp, inn | input | differential input, common mode at vdd/2 |
| outp, outn | output | differential output to the ADC |
| cmp | output | comparator output to the sequencer |

## Sequencer

| port | direction | function |
| --- | --- | --- |
| clk | input | 20 MHz clock |
| en | input | low gates the clock and holds every register in reset |
| start | input | a rising edge starts one self-test |
| cmp | input | comparator output, synchronised inside |
| test, sel, kick | output | mode drives to the filter |
| done | output | both sections judged |
| pass1, pass2 | output | section verdicts, valid with done |
| count1, count2 | output | 8-bit cycle counts over eight periods |

A section passes when its count lies between 75 and 150 and the two counts differ by at most one sixteenth of the larger. A section that does not toggle on four consecutive half periods within 5 us of selection, or whose count passes 150, fails.

## Layout of the repository

Sizes come from gm/ID tables swept from the PDK by the scripts in sizing/, and tests/test_sizing.py checks that the netlists hold the sizes those scripts give. The testbenches in benches/ are plain ngspice decks. benches/measure.py computes the settling time, HD3, oscillation start and frequency and the common-mode phase margin from the decks' waveforms, and tests/test_measure.py tests it. Planted faults are patches in tests/faults/.
