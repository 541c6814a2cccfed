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
             [traga_bias] -- vcas -----> [traga_driver: 16 level shifters, cascode-gate switches]
 clk, rst_n, code[3:0], range -> [traga_decoder (SV)] -> sel[14:0], rng (1.2 V) ---^
```

Each cell is an NMOS input pair, a switched cascode whose gate the driver
grounds when the cell is off, and a protective common-gate pair at VPROT that
keeps every terminal pair within 3.6 V while the drains swing above VDD. Each
cell has its own tail mirror, fed from a constant-gm bias on rppd. An off cell
also ties its tail to VCM, so its input pair stays depleted and adds no channel
capacitance to the input.

## Results

The table is filled from the sign-off run named in each row. All figures are
from the schematic with estimated wire loads; no block is drawn yet.

RESULTS_TABLE

## Using the design

You need ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Tcl 8.6,
GNU make, the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the project's
sign-off tool. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the decoder and runs the gain bench at the typical corner, printing gain, phase and bandwidth per code |
| `make test` | Runs the measurement tests, then `signoff run signoff/traga.toml`, then prints `signoff/pending` |

`signoff sim signoff/traga.toml BENCH --corner tt` runs one bench while you
work. A sign-off run leaves its logs and `spec/table.md` under
`build/signoff/traga/`.

## Blocks

| Block | File | Ports |
|---|---|---|
| traga_input | ip/traga_input.sp | rfin_p rfin_n gp gn vcm vss |
| traga_array | ip/traga_array.sp | gp gn outp outn iref vprot vcm cg0..cg14 selh0..selh14 selhb0..selhb14 vss |
| traga_bias | ip/traga_bias.sp | vdd vss rngh rnghb iref vcas vprot vcm |
| traga_driver | ip/traga_driver.sp | vdd vdig vss vcas sel0..sel14 rng cg0..cg14 selh0..selh14 selhb0..selhb14 rngh rnghb |
| traga | ip/traga.sp | rfin_p rfin_n outp outn sel0..sel14 rng vdd vdig vss |
| traga_decoder | rtl/traga_decoder.sv | clk rst_n code[3:0] range sel[14:0] rng |

The array has a vcm port that the plan did not have: it feeds the switches that
tie the tails of the off cells to VCM. `ip/traga_array.sp` and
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

The logic runs on vdig (1.08 to 1.32 V), and the driver shifts every select
to VDD.

### Load network

The tank and L-match are not part of the IP. `benches/load_network.sp` models
them for the benches: 3.9 nH per side centre-tapped to VDD, 0.2 pF across the
tank and 0.85 pF in series with each side of the 50 ohm differential load, each
with Q = 10 at 2 GHz as an ideal element and its series loss resistor. Gain is
transducer gain from a 50 ohm differential source into that load.

## Benches

| Bench | What it measures |
|---|---|
| gain | AC from 1 to 3.5 GHz at 15 codes and mute, both ranges: gain and phase at 2 GHz, steps, range, 3 dB bandwidth, input divider |
| drift | top-code gain at 2 GHz from -40 to 105 C, with the supply current at each temperature |
| p1db | 2 GHz source stepped by 1 dB every 3 ns at the top code: output P1dB and the peak terminal-pair voltages of the on and an off cell |
| supply | supply current at the top code under a -20 dBm tone |
| function | the whole circuit with the decoder RTL in Icarus (d_cosim), codes 0 to 14 clocked in, then the range pin dropped |
| startup | VDD ramps of 1 us and 1 ms from every node at 0 V, timed on the bias core's own branch |
| stability | open-circuit Z parameters from 0.1 to 10 GHz at the top code, both ranges, turned into the Edwards-Sinsky mu factor |

The benches write their raw tables in their run folders, and
`benches/measure.tcl` turns them into figures. `tests/measure_test.tcl` checks
that script on the cases in `tests/cases/`, which `tests/cases/make_cases.tcl`
writes.

## Documents

- `doc/design_review.rst`: the review of the plan, with each failing case, its fix and the run that covers it.
- `doc/failures.rst`: design failures met so far, with cause and fix.
