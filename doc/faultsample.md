# Transistor fault sample

Each of the 28 element-level faults of the coverage list is applied in its own copy of the project and simulated at typical on transistors, with the core drawn and extracted and the rest of the filter as a schematic. `make fault-sample` (benches/faultsample.py, configuration runs/faultsample.toml) makes the copies from one snapshot of the project, applies the fault, draws the core and runs the oscroute testbench in each copy, three copies at a time (the recorded run below used two). oscroute records each section on its own with route low for 12 us after selection and route high for the next 10 us, and reads the start, the frequency over the last eight periods and the amplitude (the smallest differential peak of those periods on the sense bus) before the route, and the frequency after it.

## Faults

A cell fault draws the whole cell 20% larger or smaller: every transistor of the input pair, tails, loads and common-mode sense is widened or narrowed by the factor (junction areas with it), every res_high_po is shortened or lengthened by it and the compensation MIMs are scaled in area by it. The enable and power-down switches keep their size. A capacitor fault scales the node's own MIM units in area (sides times the square root of 1.2 or 0.8), and nothing else on the node.

| element | where | how the fault is made |
| --- | --- | --- |
| Gin (both cells), Gt1, G12, G21, G32 | drawn core | the layout script draws a scaled copy of the ota cell (otaf) and places it for the faulted instances |
| pfota | drawn core | the layout script's pfota cell and the pfota schematic are scaled |
| C1, C2 | drawn core | the layout script's capacitor sides (c1, or c2g and c2f) are scaled, so that the extraction sees the resized units |
| G23, G34, G43, Gt4 | schematic | a scaled copy of the ota as a cell of its own, used by the faulted instance |
| C3, C4 | schematic | the MIM instances of the node are resized |

Note that a whole-cell fault also changes the cell's output conductance and the capacitance it puts on its nodes, while the model's fault scales the cell's transconductance alone. The sample therefore also tests that simplification.

## Verdicts

`python3 benches/faultsample.py --judge TRANSISTORS MODEL --step-mv STEP` turns each transistor reading into what the sequencer would read (8-period and 32-period counts, the routed count and the amplitude code of both polarities at the threshold step given) and judges it by the rules parsed from rtl/sequencer.sv. The model's column is the coverage testbench's own table for the same case. A case whose fine-mode verdicts differ is a disagreement, and it stays listed below. The readings are taken from continuous waveforms, so the 20 MHz sampling of the peak is in neither column.

## Run

The transistor columns come from `python3 benches/faultsample.py --jobs 2` (the command behind `make fault-sample`) on revision d7a8fc5 (nominal, the drawn elements and the pfota), 6c8b3b1 (C3 and C4) and 93e6b4c (G23, G34, G43 and Gt4). The circuits are the same in the three revisions, which differ only in the sample's script. The first run of the schematic cases found no core layout and no cell file for the scaled cell in the copies, and those cases were run again once the script drew the core and wrote the cell in every copy. These revisions predate the threshold generator and the difference preamplifier, whose threshold pair is not on the sense bus. The model's columns come from `signoff sim signoff/pavetestfilter.toml coverage --corner typical` on revision 9bf891f, with the fine-mode windows of that revision and a threshold step of 12.21 mV, which is the threshold string's own step at typical and also the step used for the transistor codes.

| case | s1 / s2 frequency (MHz) | s1 / s2 routed (MHz) | s1 / s2 amplitude (mV) | transistors: fcount, rcount, amp of s1 / s2 | fine verdict | eight-period verdict | model: fcount, rcount, amp of s1 / s2 | model verdict | |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nominal | 1.5429 / 1.5277 | 2.1405 / 2.1319 | 202.39 / 210.15 | 415, 299, 32 / 419, 300, 34 | pass | pass | 417, 297, 32 / 421, 300, 34 | pass |  |
| gin+20 | 1.6011 / 1.5277 | 2.2195 / 2.1319 | 201.09 / 210.01 | 400, 288, 32 / 419, 300, 34 | fail | pass | 417, 297, 32 / 421, 300, 34 | pass | **differs** |
| gin-20 | 1.5595 / 1.5277 | 2.1632 / 2.1319 | 204.09 / 210.27 | 410, 296, 32 / 419, 300, 34 | pass | pass | 417, 297, 32 / 421, 300, 34 | pass |  |
| gt1+20 | 1.5963 / 1.5277 | 2.2044 / 2.1319 | 140.48 / 210.31 | 401, 290, 22 / 419, 300, 34 | fail | pass | 409, 292, 22 / 421, 300, 34 | fail |  |
| gt1-20 | 1.5224 / 1.5277 | 2.1123 / 2.1319 | 277.76 / 210.17 | 420, 303, 44 / 419, 300, 34 | fail | pass | 427, 303, 44 / 421, 300, 34 | fail |  |
| g12+20 | 1.7025 / 1.5277 | 2.2572 / 2.1319 | 202.05 / 210.17 | 376, 284, 32 / 419, 300, 34 | fail | fail | 380, 283, 32 / 421, 300, 34 | fail |  |
| g12-20 | 1.3827 / 1.5277 | 2.0406 / 2.1319 | 202.97 / 210.15 | 463, 314, 32 / 419, 300, 34 | fail | fail | 468, 313, 32 / 421, 300, 34 | fail |  |
| g21+20 | 1.7239 / 1.5277 | 2.3881 / 2.1319 | 201.76 / 210.32 | 371, 268, 32 / 419, 300, 34 | fail | fail | 379, 270, 32 / 421, 300, 34 | fail |  |
| g21-20 | 1.3823 / 1.5277 | 1.9203 / 2.1319 | 203.38 / 210.17 | 463, 333, 32 / 419, 300, 34 | fail | fail | 469, 333, 32 / 421, 300, 34 | fail |  |
| g23+20 | 1.5429 / 1.5243 | 2.1405 / 2.2243 | 202.46 / 209.77 | 415, 299, 32 / 420, 288, 34 | fail | pass | 417, 297, 32 / 421, 286, 34 | fail |  |
| g23-20 | 1.5429 / 1.5311 | 2.1405 / 2.0322 | 202.79 / 210.45 | 415, 299, 32 / 418, 315, 34 | fail | pass | 417, 297, 32 / 421, 316, 34 | fail |  |
| g32+20 | 1.5566 / 1.5277 | 2.2569 / 2.1319 | 201.94 / 210.32 | 411, 284, 32 / 419, 300, 34 | pass | pass | 417, 283, 32 / 421, 300, 34 | fail | **differs** |
| g32-20 | 1.5467 / 1.5277 | 2.0408 / 2.1319 | 202.8 / 210.24 | 414, 314, 32 / 419, 300, 34 | fail | pass | 417, 313, 32 / 421, 300, 34 | fail |  |
| g34+20 | 1.5429 / 1.6683 | 2.1405 / 2.3259 | 202.55 / 210.66 | 415, 299, 32 / 384, 275, 34 | fail | fail | 417, 297, 32 / 383, 273, 34 | fail |  |
| g34-20 | 1.5429 / 1.3674 | 2.1405 / 1.911 | 202.33 / 211.01 | 415, 299, 32 / 468, 335, 34 | fail | fail | 417, 297, 32 / 474, 337, 34 | fail |  |
| g43+20 | 1.5429 / 1.6679 | 2.1405 / 2.2245 | 202.6 / 211.18 | 415, 299, 32 / 384, 288, 34 | fail | fail | 417, 297, 32 / 384, 286, 34 | fail |  |
| g43-20 | 1.5429 / 1.3684 | 2.1405 / 2.0321 | 202.42 / 210.6 | 415, 299, 32 / 468, 315, 34 | fail | fail | 417, 297, 32 / 473, 316, 34 | fail |  |
| gt4+20 | 1.5429 / 1.5448 | 2.1405 / 2.1479 | 202.45 / 147.5 | 415, 299, 32 / 414, 298, 24 | fail | pass | 417, 297, 32 / 413, 295, 24 | fail |  |
| gt4-20 | 1.5429 / 1.5067 | 2.1405 / 2.1011 | 202.77 / 288.5 | 415, 299, 32 / 425, 305, 46 | fail | pass | 417, 297, 32 / 431, 306, 46 | fail |  |
| pf+20 | 1.493 / 1.4782 | 2.0866 / 2.0769 | 267.73 / 276.27 | 429, 307, 42 / 433, 308, 44 | fail | pass | 431, 304, 42 / 435, 307, 44 | fail |  |
| pf-20 | 1.5838 / 1.5695 | 2.1836 / 2.1765 | 116.92 / 126.82 | 404, 293, 18 / 408, 294, 20 | fail | pass | 406, 291, 18 / 410, 293, 20 | fail |  |
| c1+20 | 1.472 / 1.5277 | 2.044 / 2.1319 | 202.05 / 210.15 | 435, 313, 32 / 419, 300, 34 | fail | pass | 436, 311, 32 / 421, 300, 34 | fail |  |
| c1-20 | 1.6249 / 1.5277 | 2.2516 / 2.1319 | 202.67 / 210.16 | 394, 284, 32 / 419, 300, 34 | fail | fail | 397, 282, 32 / 421, 300, 34 | fail |  |
| c2+20 | 1.415 / 1.5277 | 1.9674 / 2.1319 | 203.05 / 210.18 | 452, 325, 32 / 419, 300, 34 | fail | fail | 453, 321, 32 / 421, 300, 34 | fail |  |
| c2-20 | 1.7103 / 1.5277 | 2.3669 / 2.1319 | 201.48 / 210.15 | 374, 270, 32 / 419, 300, 34 | fail | fail | 378, 270, 32 / 421, 300, 34 | fail |  |
| c3+20 | 1.5429 / 1.4083 | 2.1405 / 1.9703 | 202.38 / 210.82 | 415, 299, 32 / 454, 325, 34 | fail | fail | 417, 297, 32 / 457, 324, 34 | fail |  |
| c3-20 | 1.5429 / 1.6816 | 2.1405 / 2.3398 | 202.33 / 209.28 | 415, 299, 32 / 381, 274, 34 | fail | fail | 417, 297, 32 / 383, 273, 34 | fail |  |
| c4+20 | 1.5429 / 1.4575 | 2.1405 / 2.0346 | 202.41 / 209.78 | 415, 299, 32 / 439, 315, 34 | fail | pass | 417, 297, 32 / 442, 314, 34 | fail |  |
| c4-20 | 1.5429 / 1.6091 | 2.1405 / 2.2445 | 202.38 / 210.58 | 415, 299, 32 / 398, 285, 34 | fail | pass | 417, 297, 32 / 400, 284, 34 | fail |  |

## Disagreements

Two of the 29 cases disagree, and both stay listed.

| case | transistors | model | cause |
| --- | --- | --- | --- |
| Gin +20% | fail: section 1 runs 3.8% fast, so the section ratio leaves the fine window | pass: Gin's inputs are cut in both test modes, so a fault of its transconductance alone moves nothing | the whole-cell fault adds output conductance and capacitance to n1, which the model's transconductance fault leaves out; the same fault at -20% moves section 1 by +1.1% and passes in both |
| G32 +20% | pass: routed over base count 284/411, a ratio of 707.5 against the window's lower edge of 706 | fail: 283/417, a ratio of 694.9 | the model's routed frequency runs 1.2% higher than the transistors' against its own base frequency (routed ratio 729 against 738 at nominal), and the route window is centred on the model, so the transistors' fault lands inside it |

The routed frequency is the one figure where model and transistors part by more than 1%. The model adds the routed cell's transconductance at full value, and the transistors show about 5% less of it through the route (squared ratio 0.925 against the model's 0.976 at nominal). Until the model takes that from a block testbench of the route, the route window cannot be narrowed on its account, and the G32 +20% case stays a miss of the sample.

## Partial rerun on the shielded core

The core has since gained the trim banks, vss shields beside every filter track, end dummies, lvt loads in every transconductor and a pfota whose tails are the threshold string's copy device. Seven cases were run again with `python3 benches/faultsample.py --jobs 2 --only nominal gin+20 g32+20 pf+20 pf-20 c1+20 c1-20` on revision 863c1e1, and judged with `--judge` against the coverage testbench's table at typical on revision 35cf5d9, whose windows (32-period count 269 to 589, ratio 1002 to 1045, route 709 to 753, amplitude 35 to 54, difference at most 11) are the ones judged, with a threshold step of 12.21 mV. The circuits of the two revisions are the same, since 35cf5d9 changes only the sequencer's parameters. The other 22 cases were not rerun.

| case | s1 / s2 frequency (MHz) | s1 / s2 routed (MHz) | s1 / s2 amplitude (mV) | transistors: fcount, rcount, amp of s1 / s2 | fine verdict | eight-period verdict | model: fcount, rcount, amp of s1 / s2 | model verdict | |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nominal | 1.5072 / 1.5082 | 2.0732 / 2.0933 | 261.66 / 274.4 | 425, 309, 42 / 424, 306, 44 | pass | pass | 429, 306, 42 / 429, 306, 44 | pass |  |
| gin+20 | 1.5627 / 1.508 | 2.1479 / 2.093 | 259.71 / 274.37 | 410, 298, 42 / 424, 306, 44 | fail | pass | 429, 306, 42 / 429, 306, 44 | pass | **differs** |
| g32+20 | 1.5207 / 1.5082 | 2.1842 / 2.0933 | 260.94 / 274.38 | 421, 293, 42 / 424, 306, 44 | pass | pass | 429, 292, 42 / 429, 306, 44 | fail | **differs** |
| pf+20 | 1.4417 / 1.4409 | 1.9833 / 1.995 | 353.57 / 369.89 | 444, 323, 56 / 444, 321, 60 | fail | pass | 447, 317, 56 / 446, 317, 58 | fail |  |
| pf-20 | 1.5593 / 1.5626 | 2.1376 / 2.1619 | 144.8 / 161.72 | 410, 299, 22 / 410, 296, 26 | fail | pass | 415, 297, 24 / 414, 297, 26 | fail |  |
| c1+20 | 1.4434 / 1.5087 | 1.9872 / 2.0939 | 261.1 / 274.43 | 443, 322, 42 / 424, 306, 44 | fail | pass | 447, 319, 42 / 429, 306, 44 | fail |  |
| c1-20 | 1.5804 / 1.5078 | 2.171 / 2.0927 | 262.23 / 274.38 | 405, 295, 42 / 424, 306, 44 | fail | fail | 410, 293, 42 / 429, 306, 44 | fail |  |

The same two cases disagree, for the causes given above. Gin +20% moves section 1 by +3.7% on the transistors. G32 +20% reads a routed ratio of 712.7 on the transistors, inside the window's lower edge of 709, against 697.0 on the model. The pfota at plus and minus 20% now reads amplitude codes of 56 and 22 against the nominal 42, outside the window on both sides.
