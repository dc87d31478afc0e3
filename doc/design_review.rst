Design review
=============

The plan was reviewed before any design work by reviewers who had the requirements and the plan only. Each case below was shown with a failing example and the plan was changed. Status gives what the project's own runs show now (schematic, first cut).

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
     - osc testbench at three corners; model testbench not built
     - osc run, model pending
   * - 3
     - a count window drawn from the linear frequency fails a good part at slow_cold and wraps a 7-bit counter
     - blocks function at slow_cold
     - window 75 to 150 counts, 8-bit counters that stop at the window top
     - selftest printing both counts, three corners; crossing runs not done
     - typical passes, crossings pending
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
     - ac at three corners; extracted section not drawn yet
     - schematic run, extracted pending
   * - 9
     - a free-running sequencer clock breaks the power-down budget
     - blocks powerdown
     - clock gated by en through a clock-gate cell, registers held in reset
     - pdown at fast_hot (analog supply); Liberty estimate of vccd waits for the flow
     - analog part run, vccd pending
   * - 10
     - frequency alone cannot reach 90% fault coverage
     - minor, stretch row
     - ceiling stated, miss list printed by the coverage testbench
     - coverage testbench
     - not built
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
     - osc testbench; model not built
     - model pending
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
     - ac around the extracted section
     - pending (drawn core)
