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
       of the on and an off cell at 3 dBm out and at P1dB: at most 3.11 V
       over every corner, the off cascode's gate to drain at fast, 105 C,
       with VPROT at 0.95 VDD (CI run of commit 3b87e79; 2.96 V with VPROT
       at 0.9 VDD). The protective drains reach 4.8 V above the substrate at
       fast and P1dB, a junction that the fix does not cover. That is open.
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
     - Planted fault tests/faults/cascode_gate_select.patch on
       spec:function_typical (one run at tt), in the CI run.
   * - R7
     - The layout fault "diode and tail finger swapped" gives the same
       netlist and cannot fail LVS.
     - serious
     - The fault leaves out one tail finger's drain contact.
     - Planted fault tests/faults/array_tail_contact.patch on lvs of the
       drawn array, caught in the CI run.
   * - R8
     - One input divider for every code is wrong by 0.4 to 0.6 dB at
       code 14, and a bare load network resonates near 2.36 GHz.
     - serious
     - The model takes the divider per code and the load network loaded by
       the array's output capacitance.
     - Row model_agreement: the model's H_in per code and Z_21 loaded by the
       array's output admittance agree with the whole circuit within
       0.011 dB at every corner (CI run of commit 3b87e79), and the planted
       swap of two select wires gives 3.1 dB.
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

Review after the first cut
--------------------------

The first cut was simulated again at review, and the plan was revised. Results
below name their runs. "Schematic" figures come from `signoff sim` runs of one
bench with `--schematic` on the design of that moment: the gain, drift, P1dB,
supply and headroom figures before the cascode-gate decaps were cut to 0.5 pF,
and the function, startup, stability and stress figures before the flat share
was raised from 0.43 to 0.49. "Extracted" figures come from `signoff sim` runs
on the drawn array, and "CI run" means the whole `.ci/run` on a clean clone
of commit caab347, whose worst figures the README gives; the crossings below
ran on the same design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Top-code gain fell 2.0 dB from -40 to 105 C at every corner, and to
       5.02 dB at slow and 105 C, because the T/R-like core raised the tail
       44% while the input gm/I fell from 8.8 to 5.0 /V.
     - serious
     - Tail reference as the sum of a constant-gm share, whose core device
       is one input finger at the top cell's density, and a flat share of
       0.49 of the 27 C sum.
     - gain_drift 1.20, 1.42 and 1.07 dB at tt, slow and fast; max gain
       7.03 dB at slow and 105 C (schematic). Max gain 9.07 dB at tt, 27 C
       and 7.57 dB at slow, 105 C (extracted). Rows max_gain and gain_drift
       in the CI run.
   * - R11
     - The depleted pairs load the gate lines, so the gate voltage was 7.6
       to 8.6 dB below the EMF.
     - serious
     - Termination 2 x 100 ohm on rppd; tail steps restore the range.
     - The gain bench prints the input divider and impedance at codes 0 and
       14: -5.76 dB and 10.8 - j48.4 ohm at code 0, tt (schematic, flat share
       0.43); -5.60 dB at code 0 (extracted, tt, 27 C). Range
       42.55 dB worst (schematic, slow, -40 C).
   * - R12
     - The switched cascode kept 19 mV above Vdsat at slow, 105 C, 3.0 V.
     - serious
     - VCAS from a replica of the cell's stack at the tail's density.
     - Project row cascode_headroom, now judged at slow and at fast, both at
       105 C and 3.0 V: 0.148 and 0.120 V in the CI run (extracted), after
       the ff, bcs, 105 C, 3.0 V crossing read 0.080 V with the former
       reference (doc/failures.rst).
   * - R13
     - 219 devices had 3.6 V across two terminals on unrated lengths at fast.
     - serious
     - Rated lengths (0.6 um NMOS, 0.5 um PMOS) on every full-swing device.
     - Project row overstress_devices: 0 at fast and at ss, -40 C, 3.6 V
       (schematic); CI run on the extracted array.
   * - R14
     - iref rose to VDD in mute and at each code change; the gain was
       0.56 dB high 16 ns after leaving mute.
     - serious
     - Dummy diode in mute, make-before-break steering.
     - Project row mute_exit: 0.139, 0.137 and 0.141 dB at tt, slow and fast
       (schematic); 0.129 to 0.146 dB (fast) in the CI run, and at most
       0.1995 dB at the crossings (extracted), after the vcas replica was
       given three times its current.
   * - R15
     - MIM devices above the 75 x 75 um of MIM.g.
     - moderate
     - Every MIM at most 75 x 75 um; VCAS carries six of them.
     - The netlists, read for this table.
   * - R16, R22
     - CI took 25 to 62 minutes before extraction, with 3.1 GB in one run.
     - serious
     - Shorter function windows, cheaper gain operating points, merged
       extraction, benches saving only what they measure.
     - CI run, timed; per-bench times in the README. With the model, logic
       and flow benches, 24 min 50 s on a clean clone of commit 3b87e79
       (36 min on 087f354, before the model bench ran its decks side by
       side).
   * - R17
     - The drain-to-substrate row rested on a rule that the process
       specification does not have.
     - moderate
     - Reported, not limited; the row is gone.
     - p1db prints the protective drains' peak to substrate.
   * - R18
     - A pure constant-gm tail leaves about 2 dBm of P1dB at slow, -40 C.
     - serious
     - The flat share (0.49 of the sum).
     - op1db 3.61 dBm at slow, -40 C (schematic); row op1db in the CI run.
   * - R19
     - The stack lacked headroom at slow, 105 C, 3.0 V with the hot current.
     - serious
     - Switched cascode 0.8 and protective pair 0.4 of the input width;
       top tail sized for about 40 mA.
     - Operating point at slow, 105 C: tail, input, cascode and protective
       Vds 0.450, 0.565, 0.390 and 1.55 V against Vdsat 0.276, 0.256, 0.282
       and 0.355 V (schematic, flat share 0.43); cascode_headroom 0.107 V in
       the CI run.
   * - R20
     - A whole 40 um replica core would take the typical supply to 24 mA.
     - serious
     - Core device of one finger, about 28 uA a branch.
     - supply_current 22.96 mA at tt (schematic); 23.39 mA in the CI run,
       with the vcas replica at three times its current.
   * - R21
     - Nothing in the bias knew that the code was 15.
     - moderate
     - Registered decoder mute output, a 17th level shifter, muteh and muteb
       on the bias.
     - The function bench's step from mute, and the logic bench, which
       checks mute for code 15 and in reset (0 failures in the CI run of
       commit 3b87e79; the planted decoding of code 15 as code 14 gives 58).

Change after the crossings
--------------------------

VPROT was raised from the plan's 0.9 VDD after the crossing runs. The change
was checked by rerunning the benches in the last column, not reviewed apart.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - At ss, bcs, 105 C, 3.0 V range_full was 41.81 dB. The top input pair
       kept 0.43 V of Vds, 0.145 V over Vdsat, and the top step gained only
       3.38 dB of gm at 2 GHz (extracted; split by the model bench).
     - serious
     - VPROT at 0.95 VDD, with the cascode reference's tap moved up at the
       same Thevenin resistance, so the stack gains 0.15 V at 3.0 V. The
       protective pair then sits closer to VDD than the plan's VDD - 0.8 V,
       so the off cascode holds more of the drain voltage.
     - range_full 42.07 dB at that crossing (make crossings benches); every
       CI row met in the CI run of commit 3b87e79; the off cascode's peak
       gate to drain 3.11 V at fast, 105 C (p1db), and no device over 3.3 V
       on a short channel (stress).

Crossings
---------

``make crossings`` ran the gain, headroom, supply, startup, function,
stability and stress benches at the four crossings of the corner ranges, and
p1db at the least-current one, on the design with VPROT at 0.95 VDD (commit
69f8541) and the extracted array (every crossing at 3.0 V except ss, -40 C,
3.6 V). At ss, bcs, 105 C the gain and function benches ran on their own with
the same command. Worst figures per crossing:

.. list-table::
   :header-rows: 1

   * - Row
     - ss, wcs, -40 C, 3.6 V
     - ff, bcs, 105 C, 3.0 V
     - ff, wcs, -40 C, 3.0 V
     - ss, bcs, 105 C, 3.0 V
   * - max_gain (dB)
     - 9.25
     - 8.86
     - 8.76
     - 8.67
   * - range_full, range_half (dB)
     - 42.30, 42.56
     - 42.22, 42.88
     - 42.28, 42.55
     - 42.07, 42.86
   * - step_full, step_half (dB)
     - 0.12, 0.24
     - 0.14, 0.20
     - 0.16, 0.29
     - 0.17, 0.21
   * - phase_full, phase_half (deg)
     - 4.57, 5.93
     - 4.19, 4.92
     - 4.70, 5.97
     - 4.31, 4.93
   * - supply current (mA, limited at tt only)
     - 17.62
     - 32.40
     - 15.64
     - 34.75
   * - function (codes), mute_exit (dB)
     - 15, 0.120
     - 15, 0.125
     - 15, 0.146
     - 15, 0.009
   * - startup (us)
     - 0.30
     - 0.35
     - 0.04
     - 1.26
   * - cascode_headroom (V)
     - 0.238
     - 0.123
     - 0.220
     - 0.135
   * - mu, overstressed devices, peak on a short channel (V)
     - 1.0002, 0, 2.81
     - 1.0002, 0, 2.59
     - 1.0002, 0, 2.44
     - 1.0002, 0, 2.46
   * - op1db (dBm)
     -
     -
     - 3.16
     -

Four cases failed on the way and are in doc/failures.rst: the cascode
headroom at ff, bcs, 105 C, 3.0 V (0.080 V; the cascode reference is lower
and the row cascode_headroom is judged at fast, 105 C, 3.0 V as well), the
function bench at ss, bcs, 105 C, 3.0 V after that change (14 codes, 0.243 dB
after mute; the vcas replica runs at three times its current), range_full at
ss, bcs, 105 C, 3.0 V (41.81 dB; the top input pairs had too little Vds, and
VPROT is now 0.95 VDD), and ``make crossings`` stopping at its first miss.
The supply current at the two hot crossings is above 24 mA, which the
specification limits at tt only.

Review of the landed design and of the plan beyond the specification
--------------------------------------------------------------------

The landed design (every row met, the array drawn) was reviewed once more,
together with the plan for the rest of the core, the margins, the modes and
the views. Rows R24 and R31 to R33 belong to the step-yield and power-down
work that follows and are open. Figures marked CI come from the clean-clone
CI run named in the README. Other figures come from single benches at tt,
outside CI, on the design of that moment, as doc/failures.rst records.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Half-range steps over 60 mismatch samples at tt: mean plus three
       deviations 0.575 dB, worst 0.612 dB, against CI's 12 samples.
     - serious
     - Open. Longer top mirrors with a driven mirror gate, or a half range
       that keeps the diode's density, judged by a 60-sample yield run.
     - Open. step_half_mismatch in CI (12 samples) is the only figure so far.
   * - R25
     - The merged extraction marked every device pre_layout = 0 and dropped
       the model's contact-to-gate estimate, so the extracted circuit gave
       more gain than the schematic (9.15 against 8.70 dB at tt, 27 C).
     - serious
     - Every drawn block's fingers are written back as the schematic's
       devices (total w, l, ng) with the kit's default pre_layout; Magic
       adds only the wiring.
     - Gain bench at tt, 27 C on the schematic without wire loads (8.70 dB),
       the old extraction (9.15 dB) and the new one (8.02 dB), all with the
       other blocks as schematics (doc/failures.rst); every row rerun in CI.
   * - R26
     - The input's coupling plates put their Metal5 bottom plate on gp/gn,
       and the input had no wire load.
     - moderate
     - Plates turned, bottom plate on the source side, with 100 fF of plate
       capacitance (by the Magic rules' Metal5 area and fringe figures) and
       15 fF of wiring per line. The input is drawn later with the macro.
     - Range rows in CI with the array, bias and driver extracted. The input
       stays a schematic.
   * - R27
     - Both range switches conducted during each range edge and tied vboc
       to VDD. Switching the half's cascode gate also dumped its charge on
       vboc, and its source swing kicked vbo.
     - moderate
     - Each range switch driven by its own inverter, and then the half's
       cascode gate held on vboc with its drain steered between iref and a
       dump diode (0.25 mA more in the half range only).
     - Project row range_settle (0.2 dB, every corner). At tt the figure
       went 0.207, 0.199, 0.187 dB over the three steps (function bench).
   * - R28
     - Mute feedthrough 17.2 dB (full) and 12.8 dB (half) below code 0,
       through wiring coupling in the drawn array.
     - serious
     - Open. Compact cascode straps, drain and source tracks apart,
       grounded Metal4 plates under the gate and output buses, and a trim of
       the small cells' tails met 25 dB at every corner, but raised the
       nominal half-range step error to 0.39 dB at tt and made the 12-sample
       mismatch row miss (0.746 dB), so the array as landed is kept.
     - Open (signoff/pending, mute_feedthrough). Three attempts and the
       shielded array's figures are in doc/failures.rst.
   * - R29
     - With VDD up and vdig absent, no select and no mute was high, so iref
       rose to VDD (3.30 V at tt).
     - moderate
     - The mute shifter powers up in mute, with weak keepers in every
       shifter so that the latch holds its power-up state.
     - Start-up case with vdig 10 us late: iref at most 0.84 V during the
       wait at tt. Project row startup_iref_wait (1.5 V, every corner).
   * - R30
     - Stability shown at the top code in differential mode only.
     - moderate
     - Stability bench at codes 0, 7 and 14, both ranges, differential and
       common mode.
     - Project row stability_modes (mu at least 1, every corner). At tt the
       least mu was 1.0002 differential and 1.0008 common mode, both at
       0.1 GHz, set by the match capacitors.
   * - R31, R32, R33
     - Power-down current, floating nodes in power-down, and the vdig-absent
       state with an active-high power-down.
     - serious
     - Open, with the power-down mode.
     - Open.
   * - R34
     - The mute-feedthrough row would fail on the landed design.
     - moderate
     - The row comes with the layout change, which is not in the design yet.
     - Open.
   * - R35
     - CPU minutes move with load, and the bias and driver extracted finger
       by finger would double the whole circuit's devices.
     - serious
     - The CI budget is a ratio timed in one session. Every drawn block's
       extraction merges fingers (bias 501 fingers into 63 MOS, driver 835
       into 404, the schematic's count; the array's 771 devices as 466
       lines, identical units other than the input pairs' with the kit's m).
     - Two clean-clone CI timings in the README.
