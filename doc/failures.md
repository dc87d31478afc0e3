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
