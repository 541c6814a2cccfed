Design review
=============

The plan of Traga was reviewed before any circuit was drawn. Each finding
below has a failing case, its severity, the fix taken into the plan, and the
bench or run that covers it, with its result where it has run. Results are from
the schematic. "Sign-off run" means the full `signoff run signoff/traga.toml`
made on 2026-12-22 on the design of commit 3cd1d7f; "run outside CI" means a
single ngspice run of the named bench.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow (ss, 3.0 V, -40 C, rppd high) a constant-gm core in strong
       inversion leaves the top tail near 12 mA, and output P1dB falls to
       2.8 to 3.5 dBm (0.7 to 2.3 dBm at ff, rppd high, -40 C), against 3 dBm.
     - serious
     - Core in weak to moderate inversion, so its current moves as T/R and
       hardly with the MOS corner. Top tail 21.5 mA. The budget counts the
       0.84 fraction of the tail at 1 dB compression. For the gain drift the
       core later moved nearer strong inversion, which keeps the slow cold
       tail at 0.71 of typical.
     - Row op1db at every corner and temperature: worst 4.02 dBm at slow,
       -40 C (sign-off run), met. The crossing ff, res wcs, -40 C, 3.0 V has
       not been run yet.
   * - R2
     - An rsil termination (+3100 ppm/K) moves the input divider by about
       2 dB from -40 to 105 C, which uses the whole gain-drift limit.
     - serious
     - Termination in rppd (+170 ppm/K).
     - Row gain_drift at every corner: 2.03, 2.13 and 2.03 dB at tt, slow and
       fast (sign-off run), missed and pending. The termination itself is not
       the cause: the input divider at code 14 moves by 0.11 dB from -40 to
       105 C at tt (run outside CI).
   * - R3
     - Cells at exactly 3 dB give a 42.0 dB nominal range, and the input
       pole takes 0.2 to 0.4 dB more at code 14 than at code 0, so the range
       falls below 42 dB.
     - serious
     - Widths step by 3 dB, tail currents by about 3.2 dB, so gm steps about
       3.1 dB and the nominal range is 43.4 dB.
     - Rows range_full and range_half at every corner and temperature: worst
       42.37 and 42.81 dB (sign-off run), met.
   * - R4
     - At fast (3.6 V, 105 C) an off cascode gate at 0 V sees 3.6 V to its
       drain at rest and 4.5 to 5.75 V at large signal.
     - serious
     - A protective common-gate pair per cell above the switched cascodes,
       gated at VPROT.
     - The p1db bench prints the peak gate-drain and drain-source voltages
       of the on and an off cell at 3 dBm out and at P1dB: at most 2.96 V
       over every corner (sign-off run). The protective drains reach 5.1 V
       above the substrate at fast and P1dB, which the fix does not cover.
       That is open.
   * - R5
     - A start-up figure taken at the iref output reads 0 in mute whatever
       the core does, and a core stuck at zero is within 2% of a final 0.
     - serious
     - The figure is taken on the core's own branch against the started
       core's operating point, timed from the end of the ramp.
     - Row startup at every corner: 1.41, 1.70 and 1.22 us at tt, slow and fast
       (signoff sim of the startup bench after the level-shifter fix), met. A run outside
       CI at tt with the start-up device removed left the core at 58 pA after
       both ramps, so the measurement gave no value, as it must.
   * - R6
     - The planted fault "cg pull-down removed" moves step_full by about
       0.04 dB and cannot fail it.
     - serious
     - The fault drives one cell's cascode-gate switch pair from selh_k
       instead of selhb_k.
     - Planted fault on spec:step_full (not built yet, on the pending list).
   * - R7
     - The layout fault "diode and tail finger swapped" gives the same
       netlist and cannot fail LVS.
     - serious
     - The fault leaves out one tail finger's drain contact.
     - Planted fault on lvs of the drawn array (not built yet).
   * - R8
     - One input divider for every code is wrong by 0.4 to 0.6 dB at
       code 14, and a bare load network resonates near 2.36 GHz.
     - serious
     - The model takes the divider per code and the load network loaded by
       the array's output capacitance.
     - Row model_agreement (model not built yet).
   * - R9
     - With Q = 10 and the input pole, gain is about 8.3 dB at tt and 7 dB
       at slow. Cascodes as wide as the input put about 1 pF on each drain.
     - moderate
     - Gain budget 8.5 dB, cascode and protective widths a third of the
       input width, tank capacitor of at least 0.2 pF, inductance set from
       the real total capacitance.
     - Row max_gain at every corner and temperature: 7.07 dB at tt and
       27 C, 5.02 dB at slow and 105 C (sign-off run), missed and pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At code 14 the off cells' tails float and leak towards 0 V, so their
       pairs (gates at VCM) invert fully. That adds about 5 pF per side to
       the input, costs several dB of top-code gain, and makes gain drift
       slowly after a code change.
     - serious
     - Each cell has a switch, driven by selhb_k, that ties its tail to vcm
       while the cell is off. The array gained a vcm port.
     - Row max_gain. A run outside CI of the array alone at tt gave 3.1 pF
       of input capacitance per side at code 14 with the switches and 6.2 pF
       without them (then with 800 um top input devices).
   * - S2
     - The polarity of the range pin was not defined, so a decoder that
       clears its flip-flops and a bias that reads rngh = 1 as full current
       could disagree while every row passes.
     - serious
     - range = 1 and rng = 1 mean the full current, and reset sets rng to 1.
       The function bench switches the range through the decoder.
     - Project row range_polarity (supply current at range 1 over range 0,
       at least 1.7): 2.01 at tt and 1.98 at fast (signoff sim of the function
       bench after the level-shifter fix), 2.01 at slow (sign-off run), met.
   * - S3
     - Constant bandwidth, part of the main figure, was never measured, so
       cells resized to fix the steps at 2 GHz could leave the bandwidth
       moving with code by twice the target.
     - moderate
     - The gain bench sweeps 1 to 3.5 GHz at every code and range and reports
       the spread of the 3 dB bandwidth.
     - Project rows bandwidth_full and bandwidth_half (spread at most 10%):
       worst 2.37% and 1.81% (sign-off run), met.
