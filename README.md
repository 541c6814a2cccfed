# Traga

Traga is a dB-linear programmable-gain driver for the power amplifier of a
2 GHz transmitter, on IHP SG13G2. Fifteen differential cascode cells sit in
parallel on one LC tank, and exactly one of them conducts. Their input widths
step by 3 dB and their tail currents by about 3.2 dB, so a 4-bit code sets the
gain over 42 dB in 3 dB steps while the supply current falls with it and the
tank sees the same drain capacitance at every code. Code 15 mutes the driver.
A range pin halves every tail current for low-power operation.

```
 rfin_p/n -> [traga_input] -> gp/gn -> [traga_array: 15 cells] -> outp/outn -> [load network] -> 50 ohm
                 ^ vcm                   ^ iref ^ vprot ^ vcm ^ cg0..14 ^ selh/selhb0..14
             [traga_bias] -- vcas -----> [traga_driver: 17 level shifters, cascode-gate switches]
                  ^ rngh/rnghb, muteh/muteb <-----'
 clk, rst_n, code[3:0], range -> [traga_decoder (SV)] -> sel[14:0], rng, mute (1.2 V) ---^
```

Each cell is an NMOS input pair, a switched cascode whose gate the driver
grounds when the cell is off, and a protective common-gate pair at VPROT that
keeps the gate and drain-source voltages within 3.6 V while the drains swing
above VDD. Each
cell has its own tail mirror. The reference current is the sum of a
constant-gm share, whose core device is one input finger at the top cell's
current per um, and a temperature-flat share of 0.49 of the sum at 27 C. An
off cell also ties its tail to VCM, so its input pair stays depleted and adds
no channel capacitance to the input. In mute no cell takes the reference
current, so the bias steers it into a dummy diode, and every steering switch
makes before it breaks. The mute shifter powers up in mute, so iref stays
loaded while VDD is up and vdig is not. In the half range the bias keeps the
switched half of iref running and steers it into a dump diode, so a range
change leaves the mirror gates still. This costs 0.25 mA in the half range.

The input is terminated by 2 x 100 ohm on rppd and stays capacitive and
unmatched. The gain bench prints its impedance at codes 0 and 14.

## Results

Every figure below is from the clean-clone CI run of 2026-12-24 on commit
17059cc (`.ci/run`, which runs `signoff run` on signoff/traga_array.toml,
traga_bias.toml and traga_driver.toml one after another beside
signoff/traga.toml). The array, the bias and the driver are simulated from
their drawn and extracted layouts (capacitance only), and the input from its
schematic with estimated plate and wire loads, as is the wiring between the
blocks. signoff labels the rows "on the schematic" because the input is a
schematic. Each row holds at every corner (tt, slow, fast) and, where the
specification asks, at -40, 27 and 105 C. The worst figure is given with where
it occurred. The corners' supplies are not yet applied: every bench but the
model's sets vdd = 3.3 V, and vdig = 1.2 V where it uses it, after the
corner's own values, and ngspice keeps the last. So the slow and fast figures
below, outside the model rows, are at 3.3 V and 1.2 V with the corner's
devices, passives and temperature (corner_supply in signoff/pending).

| Row | Specification | Worst figure | Where | Status |
|---|---|---|---|---|
| max_gain | at least 6 dB | 6.75 dB | slow, 105 C | met |
| range_full | at least 42 dB | 42.24 dB | slow, -40 C | met |
| range_half | at least 42 dB | 42.58 dB | slow, -40 C | met |
| step_full | at most 0.6 dB | 0.20 dB | slow, 105 C | met |
| step_half | at most 0.6 dB | 0.30 dB | slow, 105 C | met |
| step_full_mismatch | at most 0.6 dB | 0.21 dB | tt, 12 samples (sample 4) | met |
| step_half_mismatch | at most 0.6 dB | 0.39 dB | tt, 12 samples (sample 7) | met |
| phase_full, phase_half | at most 10 deg | 4.75 deg, 5.71 deg | slow, -40 C | met |
| phase_full_mismatch, phase_half_mismatch | at most 10 deg | 4.99 deg, 5.90 deg | tt, 12 samples (sample 10) | met |
| op1db | at least 3 dBm | 3.83 dBm | slow, -40 C | met |
| gain_drift | at most 2 dB | 1.31 dB | slow | met |
| supply_current | at most 24 mA | 22.93 mA | tt | met |
| function_typical, function_corners | 15 codes | 15 codes | every corner | met |
| startup | at most 10 us | 0.47 us | slow | met |
| stability | mu at least 1 | 1.0002 | every corner | met |
| model_agreement (model against the whole circuit) | at most 0.5 dB | 0.020 dB | fast | met |
| model_oip3 (stretch, model) | at least 15 dBm | 16.25 dBm | tt | met |
| logic_bench, logic_reset (RTL and model in Icarus) | 0 failures, 0 unknown bits | 0, 0 | | met |
| flow_setup, flow_hold (routed decoder, slow and fast Liberty, 5% derate) | at least 0 ns | 3.81 ns, 0.17 ns | slow; fast | met |
| flow_route | 0 violations | 0 | | met |
| array_step (drawn array alone) | at most 0.6 dB | 0.32 dB | slow, 105 C | met |
| bias_startup (drawn bias alone) | at most 10 us | 1.56 us | slow, 27 C | met |
| driver_function (drawn driver alone) | at least 16 codes | 16 codes | every corner and temperature | met |
| bandwidth_full, bandwidth_half (own rows) | spread at most 10% | 0.71%, 0.63% | fast, -40 C; slow, 105 C | met |
| range_polarity (own row) | at least 1.7 | 1.85 | fast | met |
| mute_exit (own row) | at most 0.2 dB | 0.09 dB | fast | met |
| range_settle (own row) | at most 0.2 dB | 0.19 dB | fast | met |
| cascode_headroom (own row) | at least 0.1 V | 0.121 V (0.149 V at slow) | fast, 105 C, 3.0 V | met |
| overstress_devices (own row) | 0 | 0 | fast | met |
| stability_modes (own row) | mu at least 1 | 1.0002 | every corner | met |
| startup_iref_wait (own row) | at most 1.5 V | 0.87 V | slow | met |

The model rows compare the model, fitted at each corner, with that corner's
whole circuit. The least mu of every code, range and mode sits just above 1
at 0.1 GHz because the ports look into the series match capacitors, which are
nearly lossless there. The range_settle figure is read 30 ns after the range
returns to full, and part of it is the bias still settling from the bench's
own start, whose mute shifter leaves iref unloaded for the first nanoseconds.
The p1db bench also prints the peak terminal-pair voltages of the on cell and
an off cell, and the protective drains' peak to the substrate, which is a
junction rated by its breakdown and is reported, not limited.

The three drawn blocks pass sign-off's DRC and are LVS matched in the same run
(the array's layout in that run broke rule M3.e, which that DRC does not
report; see Layout), and the
four planted faults are caught: the array's missing tail contact (lvs), the
cascode-gate wires of cells 7 and 8 swapped at the top level
(function_typical), two select wires swapped at the top level
(model_agreement) and code 15 decoded as code 14 (logic_bench). The mute
feedthrough (16.7 dB below code 0 in the full range and 12.6 dB in the half
range at tt, 27 C) is open in signoff/pending, with the other open parts of
the core.

### CI time

The whole `.ci/run` on a clean clone of commit 17059cc (with `CI=true` and an
empty HOME, on this machine's 8 cores) took 33 min 4 s of wall time and
208 CPU minutes (user and system), and ended with exit 0 and SIGNOFF PASS for
all four configurations. The driver's benches took 1426 s and its three faults
492 s. The blocks' sign-off ran on two cores beside them: the array in about
6 minutes (DRC 59 s, its bench 216 s, its fault 80 s), then the bias (bench
80 s) and the driver (bench 430 s). A clean-clone run of 5a6362b, the commit
before the bias and driver were drawn, timed in the same session just after,
took 15 min 15 s and 98 CPU minutes and ended SIGNOFF PASS for both of its configurations. Its first five minutes overlapped the last fault run of the 17059cc run. 17059cc took 2.1 times the CPU minutes of 5a6362b, and so misses both budgets of the drawn core: at most
30 minutes of wall time on 8 cores and 1.5 times the CPU minutes of 5a6362b.
The whole-circuit netlists have about 1.5 times the device lines of before
(the array 466 against 176, because its input units are kept apart for their
mismatch, and the bias 163 against about 70, because its resistors are
segments), and the function and stability benches do more work (tolerance
3e-4, range edges, four copies per stability sweep).

| Bench | Runs per sign-off | Minutes per run in the 17059cc run |
|---|---|---|
| gain | 21 | 2.6 to 5.2 |
| p1db | 9 | 2.9 to 4.2 |
| function | 3, and 1 for the cascode-gate fault | 8.2 to 8.8 |
| stability | 3 | 4.7 to 6.3 |
| startup | 3 | 3.1 to 3.9 |
| model | 3, and 3 for the select-swap fault | eight ngspice runs side by side |
| drift | 3 | 1.0 to 1.3 |
| supply | 1 | 0.6 |
| stress, headroom | 1, 2 | 0.3, 0.1 to 0.2 |
| flow | 1 | two cores |
| logic | 1, and 1 for the decoder fault | under 0.1 |

On a later machine (Intel Xeon at 2.00 GHz, 8 cores) the longest run of each
bench took 1.4 to 1.8 times the longest of the 17059cc run. There, the clean-clone run of
56ada74, whose design, benches and figures are those of 17059cc, took 54 min 42 s
and 343 CPU minutes and ended SIGNOFF PASS for all four configurations. Its function
runs took 13 minutes each, gain 4 to 8, p1db 5 to 7, stability 7 to 9 and startup
4 to 6. The only other commit timed on that machine, d338256 (the same design), ended
SIGNOFF FAIL after 54 min 25 s and 343 CPU minutes: four function runs were cut at
that bench's former 15-minute time-out (doc/failures.rst). So no CPU ratio against
a passing earlier commit is given for that machine.

A later session on a machine of the same kind timed 5a6362b and e6a67ef (the
start-up bench at a truncation tolerance of 0.5) from clean clones. 5a6362b
took 22 min 30 s and 149.0 CPU minutes; it ran every bench and fault and failed
only the lock, which has gained files since. e6a67ef took 52 min 58 s and 345.8
CPU minutes and ended SIGNOFF PASS for all four configurations, 2.3 times the
CPU minutes of 5a6362b against the 1.5 allowed. Its function runs took 13 to 14
minutes and its startup runs 6 to 7.

`make layout` (drawing and extraction of the three drawn blocks) takes about 70 s.

## Using the design

You need ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Tcl 8.6,
Python 3, GNU make, Magic, Netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` (CI takes /opt/orfs/flow), the IHP
SG13G2 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off tool. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the decoder and runs the gain bench at the typical corner at -40, 27 and 105 C, printing gain, phase and bandwidth per code |
| `make layout` | Draws the array, the bias and the driver and writes their merged extractions under build/layout |
| `make test` | Runs the measurement, finger-merge, flow-report, datasheet-table and model tests, draws the three blocks, then `signoff run` on signoff/traga_array.toml, traga_bias.toml and traga_driver.toml one after another on two cores beside `signoff run` on signoff/traga.toml, prints every log when all are done (the whole driver's verdict last), then prints `signoff/pending`; this is the CI's test command |
| `make crossings` | Runs the gain, headroom, supply, startup, function, stability and stress benches at the four crossings of the corner ranges, and p1db at the least-current one, outside CI |
| `make flow` | Takes the decoder through the stock OpenROAD flow for ihp-sg13g2 into /tmp/traga_flow (`FLOW_OUT=...`) and prints its slacks and routing violations |
| `make model-params` | Runs the model bench at tt and keeps its parameters as model/traga_tt.txt |
| `make compression` | Sweeps single-tone P1dB and two-tone OIP3 at every code and range from the model in Icarus, into build/model/compression_table.txt |
| `make datasheet` | Installs matplotlib in build/plots (`make plot-tools`) and writes the datasheet's tables and plots from a sign-off run (`RUN=build/signoff/traga`) |

`signoff sim signoff/traga.toml BENCH --corner tt` runs one bench while you
work. A sign-off run leaves its logs and `spec/table.md` under
`build/signoff/traga/`.

## Blocks

| Block | File | Ports |
|---|---|---|
| traga_input | ip/traga_input.sp | rfin_p rfin_n gp gn vcm vss |
| traga_array | ip/traga_array.sp | gp gn outp outn iref vprot vcm cg0..cg14 selh0..selh14 selhb0..selhb14 vss |
| traga_bias | ip/traga_bias.sp | vdd vss rngh rnghb muteh muteb iref vcas vprot vcm |
| traga_driver | ip/traga_driver.sp | vdd vdig vss vcas sel0..sel14 rng mute cg0..cg14 selh0..selh14 selhb0..selhb14 rngh rnghb muteh muteb |
| traga | ip/traga.sp | rfin_p rfin_n outp outn sel0..sel14 rng mute vdd vdig vss |
| traga_decoder | rtl/traga_decoder.sv | clk rst_n code[3:0] range sel[14:0] rng mute |

Status of each block in the CI run named under Results:

| Block | Schematic | Drawn | DRC | LVS | Simulated as |
|---|---|---|---|---|---|
| traga_input | yes | no | not run | not run | schematic, with estimated plate and wire loads |
| traga_array | yes | yes (layout/traga_array.tcl) | passed sign-off's DRC, but its layout, the same as 0be9967's, broke M3.e at 41 places that this DRC does not report (see Layout) | matched | extracted, capacitance only |
| traga_bias | yes | yes (layout/traga_bias.tcl) | clean | matched | extracted, capacitance only |
| traga_driver | yes (generated) | yes (layout/traga_driver.tcl) | clean | matched | extracted, capacitance only |
| traga | yes (top netlist) | no | not run | not run | the three drawn blocks extracted, the input as a schematic, estimated wiring between the blocks |
| traga_decoder | RTL | routed by the stock OpenROAD flow in CI (not kept) | not run (0 routing violations) | not run | Icarus, in the function and logic benches |

The blocks are not yet placed as one macro, so the wiring between them is an
estimate in `ip/traga.sp`. The driver is taken as placed mirrored beside the
array's control edge, 20 um away and centred on its control pins, so each cg,
selh and selhb run is 25 to 283 um of Metal3, loaded at 0.1 fF/um (2 to 28 fF).
The gp and gn runs from the input take 10 fF each. The input's own plates and
wiring are estimated in its schematic: 100 fF of Metal5 bottom plate to the
substrate on each source line and 15 fF of wiring on each line.

The array's vcm port feeds the switches that tie the tails of the off cells
to VCM. `ip/traga_array.sp` and
`ip/traga_driver.sp` are written by `scripts/make_array.tcl` and
`scripts/make_driver.tcl` from their sizing rules (`scripts/array_table.tcl`
and `scripts/driver_table.tcl`, which the layout scripts read too); edit the
scripts and run them from the project root.

### Decoder

| Signal | Direction | Meaning |
|---|---|---|
| clk | in | 100 MHz clock; code and range are registered on its rising edge |
| rst_n | in | asynchronous, active low; gives mute in the full range |
| code[3:0] | in | 0 to 14 select cell 0 (lowest gain) to cell 14; 15 is mute |
| range | in | 1 is the full tail current, 0 is half |
| sel[14:0] | out | one-hot cell selects, straight from flip-flops |
| rng | out | registered range, 1 for the full current |
| mute | out | registered, high for code 15 and in reset |

The logic runs on vdig (1.08 to 1.32 V), and the driver shifts every select,
rng and mute to VDD. Every device whose gate or drain swings across the full
VDD is at least 0.6 um long (NMOS) or 0.5 um (PMOS), the lengths for which
the process specification rates 3.3 V. At the 3.6 V corner these devices see
10% more, which is the specification's supply range.

### Load network

The tank and L-match are not part of the IP. `benches/load_network.sp` models
them for the benches: 3.02 nH per side centre-tapped to VDD, 0.13 pF across the
tank and 0.85 pF in series with each side of the 50 ohm differential load, each
with Q = 10 at 2 GHz as an ideal element and its series loss resistor. Gain is
transducer gain from a 50 ohm differential source into that load. The tank was
retuned to the drawn core. With the array, bias and driver extracted, 0.13 pF
puts the top-code peak at 2.00 GHz in a 10 MHz AC sweep at tt, 27 C
(doc/failures.rst).

## Benches

| Bench | What it measures |
|---|---|
| gain | AC from 1 to 3.5 GHz at 15 codes and mute, both ranges: gain and phase at 2 GHz, steps, range, 3 dB bandwidth, input divider |
| drift | top-code gain at 2 GHz from -40 to 105 C, with the supply current at each temperature |
| p1db | 2 GHz source stepped by 1 dB every 3 ns at the top code: output P1dB and the peak terminal-pair voltages of the on and an off cell |
| supply | supply current at the top code under a -20 dBm tone |
| function | the whole circuit with the decoder RTL in Icarus (d_cosim): mute to code 14, the range pin dropped and raised again at the top code, then codes 0 to 13 clocked in every 20 ns. The ideal 3 dB ladder is placed through the median code, and the top-code gain is read 30 and 72 ns after leaving mute and after each range edge |
| startup | VDD ramps of 1 us and 1 ms from every node at 0 V, and a 1 us ramp with vdig 10 us late, timed on the bias core's resistor (core_src); the late case also prints the highest iref voltage during the wait |
| stability | open-circuit Z parameters from 0.1 to 10 GHz at codes 0, 7 and 14, both ranges, differential and common mode, turned into the Edwards-Sinsky mu factor (the top code's differential mu for the specification's row, all twelve for the project's) |
| stress | operating points at code 14 and in mute: devices with more than 3.3 V across two terminals on a channel shorter than rated |
| headroom | operating point at code 14: Vds less Vdsat of the top cell's switched cascode, read from a probe finger on its nodes |
| model | fits the real-number model to block simulations at the run's corner, runs it in Icarus and compares it with its own whole-circuit AC at every code and range; at tt a two-tone transient gives the third-order term and the model's OIP3 |
| logic | the decoder RTL driving the model in Icarus through every code and range with resets and code changes between edges, and a reset test counting unknown outputs |
| flow | the decoder through the stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate: worst setup and hold slack and routing violations |
| array | the drawn array alone (signoff/traga_array.toml): transconductance per volt of source EMF through the input's termination, each cell in turn, at both reference currents |
| bias | the drawn bias alone (signoff/traga_bias.toml), its outputs loaded by the array's devices: time until iref settles within 2% after 1 us and 1 ms supply ramps |
| driver | the drawn driver alone (signoff/traga_driver.toml), loaded by the array's switch and cascode gates with vcas through the bias's output impedance: codes 0 to 14 and mute held 20 ns each, counted as working from the cascode gates and every shifted output |

The block testbenches `benches/array_tb.sp`, `benches/bias_tb.sp`,
`benches/bias_range_tb.sp` (iref 30 ns after each range edge) and
`benches/driver_tb.sp` drive one block with ideal stand-ins for its
neighbours. They print operating points and per-code values while you design,
and sign-off does not run them.

The benches write their raw tables in their run folders, and
`benches/measure.tcl` turns them into figures. `tests/measure_test.tcl` checks
that script on the cases in `tests/cases/`, which `tests/cases/make_cases.tcl`
writes.

## Model

`model/traga_model.sv` is a real-number model of the driver for system
simulation. For code k and range r it gives the transducer gain
G_T = 4 |H_in,k gm_k Z_21,k|^2 and its phase, the supply current
I_bias + I_k, and the output power at a given input power from
v_out = a1 v_in - a3 v_in^3 on the gate voltage, limited to the tail current
into Z_21. In mute it gives the measured feedthrough.

| Port | Direction | Meaning |
|---|---|---|
| sel[14:0], rng, mute | in | the decoder's outputs |
| pin_dbm | in (real) | available input power from the 50 ohm differential source |
| gain_db, phase_deg | out (real) | small-signal transducer gain and phase at 2 GHz |
| pout_dbm | out (real) | output power into the 50 ohm differential load at pin_dbm |
| idd_ma | out (real) | supply current |
| valid | out | 1 for exactly one select with mute low, or none with mute high |

The model reads its parameters from a text file (parameter PARAMS, default
model/traga_tt.txt) and stops on a missing or garbled one. The model bench
writes that file at each corner from block simulations. H_in,k is the input
block loaded by the array at code k, gm_k and I_k come from the array with the
bias and driver with the outputs held at VDD, and Z_21 from the load network
loaded by the array's output admittance. The third-order term is
a3/a1 = kappa (gm/I_k)^2, with kappa fitted at tt from a two-tone transient of
the whole circuit at the top code, because every cell runs at about the same
current per um. model/traga_tt.txt is the typical fit on the extracted array,
bias and driver, written by the model bench at tt (here copied from the tt run
of the CI run named under Results, which is what `make model-params` writes),
and the logic bench reads it.

## Decoder flow

`flow/run.tcl` takes rtl/traga_decoder.sv through the stock OpenROAD flow
for ihp-sg13g2 in a folder outside the repository, with the settings in
`flow/config.mk` and the constraints in `flow/traga_decoder.sdc`: a 100 MHz
clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a
5% derate, port delays from the registers' mean clock arrival, timing
repaired after the clock tree, and fill cells without decaps. It reports the
worst setup and hold slack of both corners and the detailed-routing
violations. `flow/report.tcl` reads them, and `tests/flow_test.tcl` checks it.

## Documents

- `doc/design_review.rst`: the review of the plan, with each failing case, its fix and the run that covers it.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/datasheet.rst`: the user's datasheet, with the electrical table and plots that `make datasheet` writes from a sign-off run.

## Layout

Three blocks are drawn in Magic with the kit's device generators, each by a
short script that places devices and metal by coordinates and takes its sizes
from the same source as its netlist. `make layout` draws them one after
another (`make layout-traga_bias` draws one) and writes each GDS and its
capacitance-only extraction under build/layout. Every whole-circuit bench
simulates those extractions in place of the schematics. Wire resistance is not
extracted.

- `layout/traga_array.tcl`: the cells stacked by size along straight Metal5
  buses of equal length on both sides, each input pair interdigitated in
  common centroid, each mirror diode between the halves of its tail with
  dummies. Mute lies only 16.7 dB (full range) and 12.6 dB (half range) below
  code 0, through wiring coupling in the drawn array; a shielded version is
  recorded in doc/failures.rst and is not used (signoff/pending). The first
  drain track over the fingers keeps at least 0.24 um from the 0.4 um gate
  track on the strap, since both are wider than 0.39 um and run side by side
  (M3.e). Sign-off's DRC passed the array of 0be9967 with these pairs
  0.21 um apart; KLayout's separation check reports them only without
  shielding. The kit's wide-line spacing rules (M1.e, M1.f, Mn.e and Mn.f,
  metal1 to metal5), written as KLayout separation checks without shielding
  and run by hand on each block's GDS from `make layout` of 396e925, find
  none in the array, bias or driver. That check is not part of CI, so CI
  would not catch such a pair.
- `layout/traga_bias.tcl`: devices in rows with a track channel under each,
  the constant-gm core's 1:4 pair in common centroid, the core and output
  mirrors interdigitated on shared drains, the other mirror families side by
  side in their rows with dummies at both ends, every rppd 1 um wide and
  upright with dummy strips, the core and flat resistors side by side, and
  MIMs of at most 75 x 75 um.
- `layout/traga_driver.tcl`: one level shifter drawn once and stepped 17
  times at a 26.45 um pitch, with each select's switch pair and decap beside
  its shifter in cell order. An 18th slot is left free.

`layout/extract.tcl` merges the fingers that Magic writes one by one back
into the schematic's devices (total w, l and ng, with each net's diffusion
area and perimeter summed over the fingers) and leaves the kit's default
pre_layout, so the model's estimate of the contact-to-gate capacitance, which
the extraction rules do not give, applies once per device as in the
schematic. Identical devices in parallel, such as the units of one cascode,
are written once with the kit's m, so the array has 466 lines for its 771
devices. Units written so share one draw of the kit's width and length
mismatch, so the input pairs' units, whose mismatch sets the steps, keep a
line each. It takes the channel area back off each gate's capacitance to its
bulk, because the model already carries it, and drops the capacitors of
resistor bodies that reach no device. `make picture` redraws the pictures
below.

![traga_array layout](doc/traga_array_layout.png)

![traga_bias layout](doc/traga_bias_layout.png)

![traga_driver layout](doc/traga_driver_layout.png)
