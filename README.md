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
makes before it breaks.

The input is terminated by 2 x 100 ohm on rppd and stays capacitive and
unmatched. The gain bench prints its impedance at codes 0 and 14.

## Results

Every figure below is from the clean-clone CI run of 2026-12-23 on commit 3b87e79 (`.ci/run`,
which runs `signoff run` on signoff/traga_array.toml and signoff/traga.toml).
The array is simulated from its drawn and extracted layout (capacitance only)
and the input, bias and driver from their schematics. Each row holds at every
corner (tt, slow, fast) and, where the specification asks, at -40, 27 and
105 C. The worst figure is given with where it occurred.

| Row | Specification | Worst figure | Where | Status |
|---|---|---|---|---|
| max_gain | at least 6 dB | 7.70 dB | slow, 105 C | met |
| range_full | at least 42 dB | 42.25 dB | slow, -40 C | met |
| range_half | at least 42 dB | 42.53 dB | slow, -40 C | met |
| step_full | at most 0.6 dB | 0.17 dB | slow, 105 C | met |
| step_half | at most 0.6 dB | 0.27 dB | slow, 105 C | met |
| step_full_mismatch | at most 0.6 dB | 0.33 dB | tt, 12 samples (sample 9) | met |
| step_half_mismatch | at most 0.6 dB | 0.54 dB | tt, 12 samples (sample 10) | met |
| phase_full, phase_half | at most 10 deg | 4.59 deg, 5.92 deg | slow, -40 C | met |
| phase_full_mismatch, phase_half_mismatch | at most 10 deg | 5.01 deg, 6.24 deg | tt, 12 samples | met |
| op1db | at least 3 dBm | 3.99 dBm | slow, -40 C | met |
| gain_drift | at most 2 dB | 1.29 dB | slow | met |
| supply_current | at most 24 mA | 23.41 mA | tt | met |
| function_typical, function_corners | 15 codes | 15 codes | every corner | met |
| startup | at most 10 us | 0.56 us | slow | met |
| stability | mu at least 1 | 1.0002 | every corner | met |
| model_agreement (model against the whole circuit) | at most 0.5 dB | 0.011 dB | slow | met |
| model_oip3 (stretch, model) | at least 15 dBm | 16.52 dBm | tt | met |
| logic_bench, logic_reset (RTL and model in Icarus) | 0 failures, 0 unknown bits | 0, 0 | | met |
| flow_setup, flow_hold (routed decoder, slow and fast Liberty, 5% derate) | at least 0 ns | 3.81 ns, 0.17 ns | slow; fast | met |
| flow_route | 0 violations | 0 | | met |
| array_step (drawn array alone) | at most 0.6 dB | 0.29 dB | slow, 105 C | met |
| bandwidth_full, bandwidth_half (own rows) | spread at most 10% | 0.67%, 0.81% | slow, 105 C | met |
| range_polarity (own row) | at least 1.7 | 1.97 | fast | met |
| mute_exit (own row) | at most 0.2 dB | 0.15 dB | fast | met |
| cascode_headroom (own row) | at least 0.1 V | 0.123 V (0.151 V at slow) | fast, 105 C, 3.0 V | met |
| overstress_devices (own row) | 0 | 0 | fast | met |

Every analog figure in this table comes from the extracted array with the
other blocks' schematics (signoff labels its rows "on the schematic" because
the input, bias and driver are schematics). The model rows compare the model,
fitted at each corner, with that corner's whole circuit. The crossings of the
corner ranges run outside CI (`make crossings`); every row holds there, and
their figures are in doc/design_review.rst. signoff/pending holds no row.

The drawn array is DRC clean and LVS matched in the same run, and the four
planted faults are caught: the array's missing tail contact (lvs), a cascode
gate switched by the wrong select (function_typical), two select wires
swapped at the top level (model_agreement, 3.1 dB of error) and code 15
decoded as code 14 (logic_bench). The mu factor sits just above 1 at 0.1 GHz
because the output port looks into the series match capacitor, which is
nearly lossless there. The p1db bench also prints the peak terminal-pair
voltages of the on cell and an off cell, and the protective drains' peak to
the substrate, which is a junction rated by its breakdown and is reported,
not limited.

### CI time

The whole `.ci/run` on a clean clone of commit 3b87e79 (with `CI=true` and an
empty HOME, on this machine's 8 cores) took 24 min 50 s of wall time and
165 CPU minutes, and ended with exit 0 and SIGNOFF PASS for both
configurations. The driver's benches took 1113 s and its three faults 303 s;
the array's sign-off (DRC 75 s, LVS 50 s, extraction 46 s, the array bench
150 s and its fault 135 s) ran on two cores beside them and was done after
6 minutes. An earlier clean-clone run on commit 087f354, before the model
bench ran its decks side by side, took 36 min. The minutes per run below are
wall minutes from the 3b87e79 run's folders, with up to ten runs sharing the
machine, so each run takes about twice as long as alone.

| Bench | Runs per sign-off | Minutes per run |
|---|---|---|
| gain | 21 | 2.2 to 3.8 |
| p1db | 9 | 3.3 to 3.9 |
| function | 3, and 1 for the cascode-gate fault | 5.4 to 5.8 |
| startup | 3 | 2.6 to 3.6 |
| model | 3, and 3 for the select-swap fault | 2.3 to 2.7 (eight ngspice runs side by side) |
| flow | 1 | 2.5 (two cores) |
| drift | 3 | 1.0 to 1.2 |
| stability | 3 | 0.6 to 0.8 |
| supply | 1 | 0.7 |
| stress, headroom | 1, 2 | 0.3, 0.2 |
| logic | 1, and 1 for the decoder fault | under 0.1 |

`make layout` (drawing and extraction) takes about 75 s.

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
| `make layout` | Draws the array and writes its merged extraction under build/layout |
| `make test` | Runs the measurement, finger-merge, flow-report, datasheet-table and model tests, draws the array, then `signoff run` on signoff/traga_array.toml (two cores) beside `signoff run` on signoff/traga.toml, prints both logs when both are done (the driver's verdict last), then prints `signoff/pending`; this is the CI's test command |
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

Status of each block in the CI run of commit 3b87e79:

| Block | Schematic | Drawn | DRC | LVS | Simulated as |
|---|---|---|---|---|---|
| traga_input | yes | no | not run | not run | schematic |
| traga_array | yes | yes (layout/traga_array.tcl) | clean | matched | extracted, capacitance only |
| traga_bias | yes | no | not run | not run | schematic |
| traga_driver | yes | no | not run | not run | schematic |
| traga | yes (top netlist) | no | not run | not run | extracted array with the other schematics |
| traga_decoder | RTL | routed by the stock OpenROAD flow in CI (not kept) | not run (0 routing violations) | not run | Icarus, in the function and logic benches |

The array's vcm port feeds the switches that tie the tails of the off cells
to VCM. `ip/traga_array.sp` and
`ip/traga_driver.sp` are written by `scripts/make_array.tcl` and
`scripts/make_driver.tcl` from their sizing rules; edit the scripts and run
them from the project root.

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
them for the benches: 3.02 nH per side centre-tapped to VDD, 0.2 pF across the
tank and 0.85 pF in series with each side of the 50 ohm differential load, each
with Q = 10 at 2 GHz as an ideal element and its series loss resistor. Gain is
transducer gain from a 50 ohm differential source into that load. The tank
was checked once against the extracted array's output capacitance: the
extracted whole circuit peaks at 2.00 GHz, on the bench's 50 MHz grid, at tt,
27 C and at slow, 105 C (`signoff sim signoff/traga.toml gain` at each, on the
drawn array), so the inductance and the 0.2 pF capacitor were kept. With the
fingers merged as drawn (doc/failures.rst), every code of the gain runs at tt
(all temperatures and mismatch samples) and at slow, 105 C in the CI run of
commit caab347 still peaks at 2.00 GHz.

## Benches

| Bench | What it measures |
|---|---|
| gain | AC from 1 to 3.5 GHz at 15 codes and mute, both ranges: gain and phase at 2 GHz, steps, range, 3 dB bandwidth, input divider |
| drift | top-code gain at 2 GHz from -40 to 105 C, with the supply current at each temperature |
| p1db | 2 GHz source stepped by 1 dB every 3 ns at the top code: output P1dB and the peak terminal-pair voltages of the on and an off cell |
| supply | supply current at the top code under a -20 dBm tone |
| function | the whole circuit with the decoder RTL in Icarus (d_cosim): mute to code 14, then codes 0 to 14 clocked in every 20 ns, then the range pin dropped. The ideal 3 dB ladder is placed through the median code |
| startup | VDD ramps of 1 us and 1 ms from every node at 0 V, timed on the bias core's own branch |
| stability | open-circuit Z parameters from 0.1 to 10 GHz at the top code, both ranges, turned into the Edwards-Sinsky mu factor |
| stress | operating points at code 14 and in mute: devices with more than 3.3 V across two terminals on a channel shorter than rated |
| headroom | operating point at code 14: Vds less Vdsat of the top cell's switched cascode, read from a probe finger on its nodes |
| model | fits the real-number model to block simulations at the run's corner, runs it in Icarus and compares it with its own whole-circuit AC at every code and range; at tt a two-tone transient gives the third-order term and the model's OIP3 |
| logic | the decoder RTL driving the model in Icarus through every code and range with resets and code changes between edges, and a reset test counting unknown outputs |
| flow | the decoder through the stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate: worst setup and hold slack and routing violations |
| array | the drawn array alone (signoff/traga_array.toml): transconductance per volt of source EMF through the input's termination, each cell in turn, at both reference currents |

The block testbenches `benches/array_tb.sp`, `benches/bias_tb.sp` and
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
generated by `make model-params`, and the logic bench reads it.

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

`layout/traga_array.tcl` draws traga_array in Magic with the kit's device
generators, from the same sizing table (`scripts/array_table.tcl`) as the
netlist. The cells are stacked by size along straight metal5 buses of equal
length on both sides, each input pair is interdigitated in common centroid,
and each mirror diode sits between the halves of its tail with dummies.
`make layout` writes build/layout/traga_array.gds and a capacitance-only
extraction with parallel fingers merged (each net's diffusion area and
perimeter summed over the fingers), which every whole-circuit bench
simulates in place of the schematic. Wire resistance is not extracted.
The extraction marks its devices as drawn (the kit's pre_layout = 0) and takes
the channel area back off each gate's extracted capacitance, because the
model already carries it. `make picture` redraws the picture below.

![traga_array layout](doc/traga_array_layout.png)
