Design failures
===============

Each entry is a failure met while the design was built, with its cause and
its fix. Figures are from the schematic unless an entry says extracted. Unless
an entry names the sign-off run, they come from single ngspice runs of the
block or whole-circuit bench made outside CI at tt on the design of that
moment, and those runs are not kept.

Input device lagging at 2 GHz
-----------------------------

A top-cell input device drawn as one 800 um instance lagged its gm by about
35 degrees at 2 GHz. The kit's model adds a fixed gate resistance to every
instance, whatever its width. The wide devices are now split into units of at
most 40 um, and the layout must draw the same units.

Step error from mixed finger widths
-----------------------------------

Cells whose input fingers had different widths showed a 0.32 dB step error,
because gm/I moved with finger width in the model. Every input finger is now
about 3.2 um and every cascode finger about 2.1 um, which brought the worst
step to 0.15 dB.

Switched cascode in triode
--------------------------

With VPROT at VDD - 0.6 V the switched cascode of the top cell ran in triode at
tt (Vds 0.34 V against Vdsat 0.43 V). The protective device's source sits
about 1.5 V above the substrate, so its Vgs is 1.3 to 1.43 V. VPROT was raised
to VDD - 0.4 V.

Tank off resonance
------------------

With 3.3 nH per side the transducer gain peaked at 2.175 GHz and the top code
gave 4.9 dB at 2 GHz. The inductance had been set before the array's drain
capacitance (0.45 pF per side with the wire load) was known. It is now 3.9 nH,
which puts the peak at 2.0 GHz and gives 7.3 dB at tt.

Cascode-gate decap drained VCAS
-------------------------------

Each turn-on of cell 14 took about 60 pC from VCAS, because its cascode-gate
decap was 25 pF. The differential signal cancels on cg_k, which both cascodes
of a cell share, so the decap only grounds the common mode. It is now 0.5 pF at
cell 14, scaled down with the cells (see the VCAS sag below), and VCAS carries six 75 x 75 um MIM
devices (about 50 pF).

Bias kicked by the reference output
-----------------------------------

Leaving mute kicked the constant-gm core by 18% and moved VCM by 0.46 V and
VCAS by 0.71 V, because the iref output swings to VDD in mute and its mirror
shared the core's gate lines. The output mirrors now hang on their own
decoupled gate lines, and the core and replicas move by less than 5 uV.

Slow cascode-gate settling
--------------------------

With the first switch sizes cg14 settled to 2% of VCAS in 15 ns, because the
PMOS switch slewed the decap while saturated. The PMOS was doubled to 128 um
and the NMOS raised to 32 um.

Top-code gain falling with temperature
--------------------------------------

At tt the top-code gain fell from 8.4 dB at -40 C to 5.2 dB at 105 C, and to
2.9 dB at ss and 105 C. VCAS was a replica Vgs plus an IR drop carrying the
core's T/R current, so it rose by 0.66 V over temperature, while VPROT, VDD
less a drop of the same current, fell. The switched cascode's Vds shrank from
0.76 V to 0.27 V.
The bias lines were then reworked. VPROT became 0.9 VDD from a resistor
divider (0.95 VDD since the hot crossing's entry below), and VCAS copies the cell's stack from a tap of that divider, so the
switched cascode keeps about 0.125 VDD of Vds at every temperature. This
brought the spread at tt to 2.8 dB, which still misses the 2 dB limit. The
rest comes from the input devices, whose gm/I falls from 8.8 to 5.0 between
-40 and 105 C while the tail current rises by only 44%.

In a third attempt the top input grew to 1200 um (every cell scaled with it),
the switched cascode and protective devices to half the input width, and the
bias core moved nearer strong inversion (xn1 12.5 um, xrcore 94 um) so that
its current rises faster at the hot end. The tank was retuned to 3.02 nH. The
sign-off run now gives a spread of 2.03 dB at tt, 2.13 dB at slow and 2.03 dB
at fast, and 5.0 dB of gain at slow and 105 C. Both still miss (2 dB and 6 dB).
A steeper core drops the cold current at slow below 0.7 of typical, which the
output compression at the cold end needs.

The tail reference was then rebuilt as the sum of a constant-gm share, whose
core device is one input finger at the top cell's density, and a flat share.
The CI run on the extracted array gives a spread of at most 1.39 dB (slow).

The three attempts give 3.22, 2.78 and 2.03 dB at tt, all from the schematic
(the first two with the tank resistor error described below).

Level shifters powering up selected
-----------------------------------

With a 1 ms supply ramp every level shifter latched with selh high while vdig
was still too low to set it, so all fifteen cells were selected at once. When
vdig came up, the fifteen latches flipped together and the transient stopped
with a time step too small. Skewing the latch by widening the PMOS on the
deselected side to three times the other did not hold at slow, because that
wider gate couples the other latch node to the rising supply. A 75 fF MIM from
the deselected-side node to VDD now sets the state, and the whole circuit
starts from 0 V with both ramps at tt and slow.

Top codes too slow for a clocked code change
--------------------------------------------

Stepping the code every 20 ns through the decoder gave the right gain up to
code 10, but code 14 measured 25 dB low and drew 1.9 mA instead of 21.5 mA.
The top cell's mirror gate was about 20 pF (4520 um at L = 1 um), which iref
charges in about 50 ns. The mirror L was cut to 0.5 um, which cut the gate to
about 5 pF and the settling to about 15 ns within 2%. The mirror L now follows
the cell (0.45 um at cell 14, up to 2 um at the small cells), so that every
mirror settles about as fast as cell 14's, and the function bench steps the
code every 20 ns.

Tank resistor left at the old inductance
----------------------------------------

When the tank inductance moved from 3.3 to 3.9 nH, its series resistor stayed
at the value for 3.3 nH, so the inductor's Q was 11.8 instead of 10 and the
gain read about 0.5 dB high. The resistor now follows the inductance
(3.795 ohm at 3.02 nH).

Half-range steps over mismatch
------------------------------

With the tail mirrors at L = 0.5 um, the worst half-range step over 12 mismatch
samples at tt is 0.76 dB against 0.6 dB, while the full range stays at
0.54 dB. The shorter mirrors settle fast enough for a clocked code change but
match worse, and at half current their overdrive is lower. With the mirror
length following the cell the schematic gives 0.44 dB (signoff sim, 12
samples at tt). On the extracted array the CI run gives 0.66 dB, for a reason
not found yet, so the row is open.

Level shifters without a DC operating point
-------------------------------------------

The first make-before-break shifter closed a loop of two gates between its
outputs, so that each output waited for the other. The whole circuit then had
no DC operating point. The order now runs one way only: outh falls through a
NOR, and outhb rises through a NAND with a higher threshold only after outh
has fallen.

Low codes reading low in the function bench
-------------------------------------------

The function bench read the lowest codes up to 2 dB low. Their small outputs
were integrated in time steps sized for the large bias charges. A small RC in
the bench, driven by the same burst envelope, now keeps every burst near
20 ps a step.

Slow factorization at the slow corner
-------------------------------------

At the slow corner the whole-circuit transient spent most of its time in the
matrix factorization, because the default sparse solver pivoted into about
six times the fill-in. The benches use KLU.

Array extraction read from the Magic views
------------------------------------------

Extracting the drawn array from its .mag files gave coupling capacitances
about a hundred times too large. The extraction now reads the GDS that the
drawing script writes.

Whole-circuit runs on one device per finger
-------------------------------------------

Magic's extraction writes one device per finger, about 10,000 for the array,
which made every whole-circuit run several times slower. Parallel fingers
are now merged into about 200 devices with a multiplier, and the runs take
about as long as on the schematic. Magic's own merge (ext2spice merge
conservative) did this at first; layout/extract.tcl now merges the fingers
itself (see the failure on merged fingers below).

Gate-to-drain feedthrough in the drawn array
--------------------------------------------

The first drawn array ran the gate buses beside the output buses, and their
side-wall coupling fed the input to the output around the cells. A vss bus now
sits between each output bus and its gate bus.

Tank detuned by the drawn array
-------------------------------

The first drawn array added about 0.5 pF to each output, and the extracted
whole circuit peaked at 1.79 GHz with 2.60 dB of gain at 2 GHz at tt
(extracted), against about 7 dB on the schematic. The explicit tank capacitor
of 0.2 pF could not absorb that. Most of the shift turned out to come from the
two extraction errors below, not from wiring. Once they were fixed the
extracted whole circuit peaks at 2.00 GHz with the 3.02 nH tank (signoff sim of
the gain bench at tt, 27 C, extracted), so the tank was kept.

Cascode-gate decaps sagging VCAS at the high-current crossing
-------------------------------------------------------------

At ss, rppd bcs, 105 C and 3.0 V each turn-on took the charge of the 2 pF
cell-14 decap and the cascode gates from VCAS, which sagged by about 190 mV
and recovered slowly. The sag built up over the function bench's code sweep
and pushed the input pair towards triode, so code 13 read 1.4 dB low and the
gain 30 ns after leaving mute was 0.31 dB off. The decaps are now 0.5 pF at
cell 14, which gives 15 codes and 0.14 dB there; the tt gain and P1dB did not
move.

Compression at the slow cold corner
-----------------------------------

With a flat share of 0.43 of the tail, op1db at slow and -40 C was 3.31 dBm
against a design target of 3.5 dBm. The cold slow tail was 0.71 of its
typical value, and compression in the input pair goes about as the tail
current to the power 2.2. The flat share is now 0.49, paid for by halving the
cascode replica, which gives 3.61 dBm.

P1dB bench without an operating point at fast
---------------------------------------------

The p1db bench found no operating point at fast, -40 and 27 C, because its
sources read a level node. The level is now a function of time, and the sweep
ends at 6 dBm in, since higher levels stalled the transient far beyond
compression.

Unrounded lengths from the sizing table
---------------------------------------

The sizing table handed lengths such as 1.2000000000000002 um to the device
generator, which drew broken long-L mirrors: mixed gate lengths in one device,
DRC errors and extracted lengths that no cell has. Every drawn length is now
rounded to 10 nm.

Gate area counted twice in the extraction
-----------------------------------------

The kit's Magic rules give poly its field capacitance to the substrate over
the channel as well, although the model already carries the gate capacitance
there. That added 1.89 pF to the array and about 200 fF to each gate line
(extracted). The extraction script takes W L times the rule's area
capacitance back off each gate net's capacitance to vss.

Model layout estimate on extracted devices
------------------------------------------

The kit's MOS model adds its own estimate of the layout's gate fringe while
pre_layout is 1, its default, and each merged finger is an instance of its
own, so the estimate came in once per finger on top of the extracted
coupling. That cost about 0.7 dB on the input divider and pulled the tank
about 0.1 GHz low. The extracted devices now carry pre_layout = 0. With both
extraction fixes and the redrawn gate wiring the whole circuit gives 9.07 dB
at tt, 27 C (extracted), against 8.57 dB on the schematic, and the drawn
wiring costs about 0.5 dB of the input divider.

Long contact strips beside the input gates
------------------------------------------

Contacts along 80 to 100% of each input and protective finger coupled gate to
source and drain. These devices now have 1.5 um contacts in the middle of
each finger, and each input side is drawn on lines of its own, so that no
gate track runs along a line of the other side.

Start-up figure resting on a nodeset
------------------------------------

The startup bench set four bias nodes with a nodeset and timed an inner core
device by name, so a resized bias could start from the nodeset rather than
from 0 V, and a renamed device broke the bench. It now times the core's
replica finger with no nodeset, and writes no tables when the operating point
finds the core below 1 uA, so that an off core fails instead of settling
against a reference near zero.

Array step read against the gate voltage
----------------------------------------

The array bench first referred the array's transconductance to the voltage
between the gate lines, drove them through 2 x 50 ohm and held VCM at 0.44 VDD
and VCAS at VDD - 0.9 V. It read 0.85 dB at slow and 105 C (extracted). The
sizing table gives the wide cells extra tail current for the loss at the input
pole, which a figure taken at the gates counts as step error. The bench now
refers the current to the source EMF through the input block's 2 x 100 ohm
termination, with VCM at 1.45 V and VCAS 0.54 V below VPROT as the bias gives
them, and reads 0.61 dB against 0.6 dB (attempt 1). Its reference current was
still 0.4 and 0.2 mA where the bias gives about 0.5 and 0.25 mA at tt, so the
wide cells ran at 80% of their current and the pole trim overshot. With iref at
the bias's 0.5 and 0.25 mA (attempt 2) the row is met at all nine corners and
temperatures, 0.27 to 0.50 dB, worst 0.499 dB at slow and 105 C (extracted, run
``signoff sim signoff/traga_array.toml array -j 1``). With the fingers merged
as drawn (next failure) it reads 0.18 to 0.29 dB, worst 0.287 dB at
slow and 105 C (extracted, the same run after that fix).

Merged fingers carrying one finger's diffusion
----------------------------------------------

step_half_mismatch read 0.658 dB over the 12 mismatch samples at tt on the
extracted array against 0.442 dB on the schematic, and the extracted gain of
cell 11 sat about 0.2 dB below its neighbours, which gave the half range a
nominal step error of +0.35 dB from code 11 to 12. The cause was the
extraction script: Magic's own merge of parallel fingers gives the merged
device the drain and source areas of the first finger it meets, and where
that finger sat at the end of its row, every finger of the device carried
the end's full contact strip (1.34 um2 against 0.75 um2 for a shared strip).
The input and cascode devices of cell 11 had both started at an end on the
node between them, which came out with 326 um2 of junction instead of
198 um2 (summed from the two extracted netlists); that node is the input
device's drain, and its extra capacitance cost that cell gain at 2 GHz. The
two output nodes came out unequal (435 and 398 um2) for the same reason.
layout/extract.tcl now extracts one device per finger and merges them
itself (layout/merge_fingers.tcl, with tests of known answer in
tests/merge_test.tcl), summing each net's area and perimeter over the
fingers. The nominal half-range step from code 11 to 12 is then +0.13 dB and
step_half_mismatch 0.537 dB (tt sample 10, step 13 to 14), extracted, run
``signoff sim signoff/traga.toml gain --corner tt --samples 12``. No sizing
changed for this row; the one sizing attempt on it, a mirror density of 150
in place of 100, gave 0.533 dB with step_full_mismatch rising from 0.335 to
0.464 dB (same run on that layout), and was not kept.

``make layout`` also finished with status 0 when the extraction script
stopped on an error, because Magic does so, and left the previous netlist in
place. It now removes both outputs first and fails when either is missing.

Cascode headroom at the fast crossing
-------------------------------------

The switched cascode of the top cell kept 0.080 V over its Vdsat at ff,
105 C, 3.0 V with bcs resistors (extracted array, crossing run of
``make crossings``), against 0.1 V, where the row had been judged at slow and
105 C alone (0.107 V). At that crossing the tail carries the most current
(50 uA in the probe finger against 39 uA at slow, 105 C), and the low
resistors shrink the drop that the cascode reference takes through the
divider's Thevenin resistance. The reference divider now sits at 0.815 of
VDD instead of 0.829, 38 mV lower at 3.0 V: 0.120 V at that crossing and
0.148 V at slow, 105 C (extracted, the two nominal runs of ``signoff sim
signoff/traga.toml gain --corner fast,slow --at temp=105 --at vdd=3.0``,
stopped before its mismatch samples). The row cascode_headroom is now judged
at both corners at 105 C and 3.0 V.

Cascode-gate charge at the hot crossing with bcs resistors
----------------------------------------------------------

With the cascode reference 38 mV lower (previous failure), the function bench
at ss, 105 C, 3.0 V with bcs resistors counted 14 codes, and the gain 30 ns
after leaving mute was 0.243 dB below its settled value, against 0.2 dB
(extracted array, ``make crossings``). The same bench on the former
reference gave 15 codes and 0.146 dB. At that crossing the bcs resistors
raise the reference current 36% above the slow corner (0.74 mA against
0.55 mA in the top cell's diode, from an operating-point deck made from
that crossing's gain run, extracted array, at 105 C, 3.0 V), so the
input device keeps only 0.145 V over its Vdsat at the top code. Each
selected cell charges its cascode gate from vcas, about 6 pC for cell 14 by
its gate area, and vcas has only a diode-connected replica of 143 uA on
50 pF to restore it: by estimate it droops about 0.1 V and recovers with a
time constant near 20 ns, squeezing the input device further while the
function bench reads each code 15 to 19 ns after its edge. The vcas
waveform itself was not saved or measured. The vcas replica now runs at
three times the current (430 uA, with its protective replica and sink
scaled alike), which keeps its voltage and shortens that time constant by
estimate to about 7 ns. The crossing then counts 15 codes with 0.1995 dB
after mute, and tt keeps 15 codes, 0.130 dB after mute and 23.39 mA of
supply (extracted, runs ``signoff sim scripts/crossings.toml function
--corner ss_bcs_hot --at temp=105`` and ``signoff sim signoff/traga.toml
function supply --corner tt``). range_full at that crossing stays below
42 dB (41.81 dB; 41.89 dB on the former reference): steps 13 and 14 come
out 0.09 and 0.23 dB short at 36% more current. The mechanism is not
established; in that operating point the top cell's tail and input device
keep 0.16 and 0.145 V over their Vdsat. It stands in signoff/pending.

Crossings stopping at the first miss
------------------------------------

``make crossings`` left its loop at the first crossing with a missed row, so
the supply current at ff, 105 C, 3.0 V (32 mA, a row that the specification
limits at tt only) kept the two later crossings and the P1dB run from
running. Every crossing now runs, and the target fails at the end if any
missed.

Model fit reading empty currents
--------------------------------

The first fit of the model read an empty bias column, because the block deck
saved only the nodes it measured and left out the supply current, and it
read wrong tail currents after the AC analysis, because a device's current
read from the AC plot is not its operating-point current. The block deck now
saves the supply current and keeps the operating point (``.option
keepopinfo``), and the fit reads the currents from the operating-point plot.
The table reader refused both inputs rather than fitting them.

Output admittance of the selected cell
--------------------------------------

A single output admittance for the array left the model about 0.1 dB from
the whole circuit at one end of the range. The array's differential output
conductance rises from 13 uS in mute to 48 uS at the top code of the full
range at tt (capacitance 464 to 466 fF), from the selected cell's own output
conductance. The fit now measures it in mute and at each range's top code,
and gives each code the mute value plus the top code's share scaled by its
own tail current. The model then agrees with the whole circuit within
0.011 dB at tt, slow and fast (``signoff sim signoff/traga.toml model
--corner tt,slow,fast``, extracted array).

Model testbench and Icarus
--------------------------

Icarus 13 does not pass a string parameter on to an instance ("Unable to
bind variable"), so the model's testbench takes the parameter file as a
macro while the model keeps its PARAMS parameter. vvp also prints a
``$finish`` line on its standard output, which the sweep reader refused; the
reader now keeps only the model's own rows and fails when there are none.

Operating points restarting from zero
-------------------------------------

Every whole-circuit operating point takes 450 to 1000 Newton iterations,
because ngspice starts gmin stepping from zero at each code even after the
previous code's solution. Direct Newton from the previous solution stops on
a singular matrix at its first iteration, fixed-step gmin stepping failed or
did not end within a minute, and changes of gmin and the tolerances moved the
count by less than 5%. A 1e12 ohm shunt from every node (``rshunt``) cut one
operating point at code 14 from 959 to 572 iterations, and a shunt
conductance moved the gain by up to 0.005 dB, but both add elements that the
circuit does not have, so neither was taken. Dynamic gmin stepping by a factor of 3 instead of 10 took
8% fewer iterations over the gain bench's 31 operating points at tt (24646
against 26657, one ngspice run of each outside CI) and gave the same gain
table, so the gain and model decks use it. The cascode headroom, which needs one operating
point, moved from two extra gain runs at 3.0 V to its own bench.

Short top steps at the hot crossing with bcs resistors
------------------------------------------------------

At ss, 105 C, 3.0 V with bcs resistors, range_full was 41.81 dB, with steps
12 to 13 and 13 to 14 at 2.91 and 2.77 dB (extracted, ``make crossings``).
The model bench's split of the gain into H_in, gm and Z_21 at that crossing
put the loss in gm, not in the tail current: the top step gained 3.38 dB of
gm at 2 GHz against 3.51 dB at tt for the same 3.8 dB current step, and H_in
lost 0.045 dB more than at tt. With VPROT at 0.9 VDD the input pair of cell 14
kept 0.43 V of Vds, 0.145 V over its Vdsat (0.91 V at tt), so its gm/I fell
from 5.99 to 5.69 /V between cells 13 and 14 and its gds/gm rose to 0.066
(schematic operating point at the crossing). Raising VCAS alone moved room
from the cascode to the input and gained only 0.02 dB a step. VPROT is now
0.95 VDD, and the cascode reference's tap moves up with it at the same
Thevenin resistance, so the stack gains 0.15 V at 3.0 V. The input device
then keeps 0.55 V, and range_full at the crossing is 42.07 dB (extracted,
``signoff sim scripts/crossings.toml gain --corner ss_bcs_hot --at
temp=105``). The change costs up to 1 dB of output P1dB away from the slow,
-40 C corner (tt, 27 C 6.15 to 5.44 dBm), which stays at 3.99 dBm, and raises
the off cascode's gate-drain voltage at the 3 dBm point at fast, 105 C from
2.96 to 3.11 V.

CI past 30 minutes with the model bench
---------------------------------------

The first clean-clone CI run with the model, logic and flow benches (commit
087f354) took 36 min 3 s. The model bench ran its block fit and its
whole-circuit comparison one after the other, 64 operating points in all, and
took 5.5 to 6.5 minutes a corner. Its planted fault reran it at three corners
in two rounds after every other run had ended. The bench now runs its decks
as eight ngspice runs side by side, one thread each (2.3 to 2.7 minutes a
corner in CI), and the clean-clone CI of commit 3b87e79 took 24 min 50 s.

Gain sweeps written under one name
----------------------------------

The gain bench's first ``wrdata gain_sweep_code$code.txt`` wrote a single file
named ``gain_sweep_code``, because ngspice read ``$code.txt`` as the name of a
variable. The name is now written ``gain_sweep_code{$code}.txt``, which gives
one file per code.

Phase steps across 180 degrees in the decoder testbench
-------------------------------------------------------

The decoder testbench first took the plain difference between the model's
phases at adjacent codes. The model gives phase within -180 to 180 degrees,
so a step across that boundary would have read as about 360 degrees and
failed falsely. The step is now wrapped before it is checked.

Extracted gain above the schematic's
------------------------------------

The merged extraction marked every device pre_layout = 0, which takes 10 nm
(NMOS) and 24 nm (PMOS) off the model's overlap length and drops its fringe
term. Those terms stand for the contact-to-gate capacitance, which the kit's
Magic rules do not extract, because gate poly is a fet type there. The
extracted whole circuit therefore gave more gain than the schematic, although
drawn wiring can only add load. The merge also wrote each group of fingers as
one instance with m, so a group of 190 input fingers took one mismatch draw
where the schematic has 19 devices of 10 fingers.

The extraction now writes every group of fingers as the schematic's devices
(total w, l and ng, split by the schematic's instances) with the kit's default
pre_layout, so the model's estimate applies once per device and Magic adds only
the wiring. The top-code gain at tt, 27 C from the gain bench, with the input,
bias and driver as schematics:

.. list-table::
   :header-rows: 1

   * - Array
     - Gain at 2 GHz
     - Peak
   * - schematic, without wire loads in any block
     - 8.70 dB
     - 8.73 dB at 2.05 GHz
   * - old extraction (fingers with m, pre_layout = 0)
     - 9.15 dB
     - 9.15 dB at 2.00 GHz
   * - new extraction
     - 8.02 dB
     - 8.29 dB at 1.95 GHz

The old extraction lay 0.45 dB above the schematic because it removed about
the same device capacitance that the wiring adds, and the tank, tuned on it,
still peaked at 2.00 GHz. The new extraction lies below the schematic, and the
added output capacitance moves the peak down by 50 MHz.

Start-up of the select inputs with the logic supply
---------------------------------------------------

A first start-up bench fed the top select from the logic supply through the
flip-flop's 1 kohm, so that it followed vdig. On the 1 ms ramp the input sat
near the shifter's threshold for about 0.1 ms and the transient stopped at
0.54 ms with the time step too small at sel14. The ramped cases keep the
decoder's levels from the start, as before, and only the case with vdig late
lets mute and rng follow vdig.

Every shifter resolving at once
-------------------------------

With vdig arriving 10 us after VDD, all 17 shifters resolve together as vdig
rises, and the default second-to-sixth order gear stopped at 10.6 us with the
time step at 2.5e-20 s. With the drawn driver, whose shifters carry weak
keepers, the 1 ms ramp stopped the same way at 0.65 ms. Second order alone
did not help there. The start-up bench now runs at second order with a
truncation tolerance of 1, which completed every case at tt. In a clean-clone
CI run the 1 ms ramp at slow still stopped, at 0.82 ms at sel14. With gmin
raised from 1e-12 to 1e-10 S, or with trapezoidal integration, it completed
(core resistor at 71.0 mV at the end in both). The bench now also raises gmin.

Conditions compared as strings in ngspice
-----------------------------------------

The extended stability bench first chose the mode by ``if $mode =
differential``. The control language evaluates both sides as vectors, so the
run stopped on a missing vector named differential. The mode is now a number.

Reference current unloaded before the logic supply
--------------------------------------------------

With VDD up and vdig still at 0 V, every shifter, the mute shifter included,
powered up deselected, so no cell and no mute dummy took iref. In the start-up
bench with vdig 10 us late, iref rose to 3.30 V, the supply, 2.2 us after the
ramp began (tt, whole circuit with the extracted array). The mute shifter now
powers up in mute.

Range switches conducting together
----------------------------------

The range shifter holds rngh and rnghb low together during each edge, so both
PMOS range switches of the bias conducted and tied vboc to VDD. The function
bench, extended to change the range through the decoder at the top code, read
the gain 30 ns after the range returned to full 0.207 dB below its settled
value (tt, extracted array, schematic bias), against the 0.2 dB of the project
row range_settle. Each range switch is now driven by its own inverter from the
shifter output that is high only in its own range, so the two never conduct
together.

Function ladder moved by the transient tolerance
------------------------------------------------

With the bias drawn and extracted, the function bench counted 14 codes at tt.
The top code lay 1.04 dB above the ladder placed through the median code,
although the AC steps were within 0.14 dB. The bench ran at the SPICE default
tolerance of 1e-3, on the reasoning that its figures compare windows of one
run. That does not hold across codes: against AC the low codes read 1.13 dB
low and the top code 0.24 dB low. Pacing the bursts four times harder changed
nothing, so the time step was not the cause. At a tolerance of 1e-4 the ladder's
error was 0.66 dB, and at 3e-4 it was 0.77 dB. Each run took 6.0, 11.3 and
9.2 minutes of wall time on the loaded machine. The bench now runs at 3e-4.

Tank detuned by the drawn wiring
--------------------------------

With the devices kept in the extraction and the bias and driver drawn, the
top-code peak fell below 2.00 GHz. With the shielded array it lay at 1.90 GHz
(7.42 dB at 2 GHz against 8.04 dB at the peak, tt, 27 C), where 0.09 pF across
the tank restored 2.00 GHz. With the array as landed, single-code AC sweeps of
10 MHz steps at tt, 27 C put the peak at 2.01, 1.98 and 1.95 GHz for 0.12, 0.15
and 0.18 pF. The tank capacitor of the load network is now 0.13 pF. With it, the
top-code gain of the full range at tt, 27 C is 8.253 dB at 2.00 GHz, against
8.248 and 8.244 dB at 1.99 and 2.01 GHz. That figure comes from
`signoff sim signoff/traga.toml gain --corner tt --samples 0` on 56ada74, with
the array, bias and driver extracted and the input as a schematic, run on a
scratch copy of the gain bench cut to code 14 of the full range with 10 MHz steps
(not committed).

Operating point at -40 C with the drawn bias
--------------------------------------------

The gain bench stepped gmin by a factor of 3. With the bias drawn, whose
resistors are series segments with nodes of their own, gmin stepping failed at
tt, -40 C with a singular matrix at a resistor's inner node, and the source
stepping that followed failed too. At the default factor of 10 the same run
converged. The gain and model benches now step by 10.

Mute feedthrough through the drawn array
----------------------------------------

In mute the whole circuit gave -50.45 dB at tt, 27 C, against -95.8 dB with
the array's schematic. One-point AC runs with groups of the extracted
capacitors removed put the main path in a chain of strip-to-strip coupling
inside the top cells (drain to cascode 103 fF and cascode to output 24 fF per
side in cell 14), with output tracks under the gate buses and drain tracks
under the output buses beside it. Three recorded attempts on the extracted
array at tt, 27 C, full and half range isolation below code 0:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Isolation
     - Steps
   * - 1
     - Grounded Metal4 plates, compact cascode straps, a vss track on every line
     - 30.5 and 25.3 dB
     - 0.67 and 1.04 dB, missed
   * - 2
     - vss tracks and plates only where a line spans a bus
     - 28.6 and 23.8 dB, missed
     - 0.30 and 0.48 dB
   * - 3
     - Plates over the whole line, 4 um overhang
     - 32.7 and 27.7 dB
     - 0.42 and 0.69 dB, missed

The steps missed because the feedthrough had been adding in phase to the low
codes, which lost 1.7 dB (full) and 2.9 dB (half) once it was cut, and the vss
tracks loaded the small cells' nodes. The array table now gives cell 0 about
22% more tail current, falling by a factor of 0.62 from cell to cell
(low_trim_db 1.7),
which met both rows (33.75 and 29.02 dB, steps 0.17 and 0.34 dB) on that
extraction.

With the devices kept in the extraction and the bias and driver drawn, the
shielded array still met isolation at every corner of a clean-clone CI run
that was stopped early (worst 31.4 and 26.2 dB at slow, 105 C). Its nominal
half-range steps were steeper, with a 3.39 dB step from cell 3 to cell 4 where
the shielding starts, so the half-range step error at tt was 0.39 dB against
0.24 dB for the array as landed. Over the 12 mismatch samples of CI the
half-range error reached 0.746 dB (sample 8, the step from cell 13 to cell 14),
against the specification's 0.6 dB. The array as landed is kept, and the mute
feedthrough stays open with the shielded array's figures as its best.

Bias drawing and extraction
---------------------------

Tcl's integer division first drew three bias devices short (xdummy at 36 um
for 45 um, xnvfol at 45 um for 58 um, xrcasc at 68 for 69 um), which LVS
caught. Magic writes rppd without EXTBlock, so no resistor was extracted
until the layout script placed an EXTBlock cell over the resistor bank (the
driver's layout adds the layer with layout/extblock.py). The kit's MIM
generator limits a plate to 30 um unless its maximum is raised. The channel
correction first took PMOS channel area off the gate's capacitance to vss,
where the extraction puts it to the well. Magic gives each resistor body a
node joined only by capacitors, which left the simulator without an operating
point, so those capacitors are dropped.

Mute shifter half way up
------------------------

The mute shifter with the pull-ups of the select shifter swapped and its MIM
on the other node left node a at 1.76 V at tt with vdig at 0 V, because a
latch of PMOS alone cannot pull a node down. Two weak cross-coupled NMOS
keepers (0.5/2 um) in every shifter hold the power-up state. Without them the
driver testbench's 1 ms ramp ran past 26 minutes.

Driver drawing
--------------

The generator's vias on narrow fingers came within 0.15 um of the gate strap
(M2.b), a Metal4 pad to a decap crossed the vcas riser and shorted it to vss,
and the switches reached vss only through the substrate until a Metal1 bridge
joined their tie stripes. Probes of the shifters' inner nets did not reach
them until the nets were labelled INSTANCE_NET in the top cell, as signoff
names them.

Range change kicking the bias mirrors
-------------------------------------

With the range switches no longer conducting together, switching the range
half's cascode gate still put about 0.5 pC on vboc (+61 mV), and the half's
source swing of 0.4 V coupled into vbo. iref was 1.1% low 30 ns after the
return to full range and 2.0% low after 198 ns (bias alone, extracted, tt).
Shrinking the cascode cut the vboc step to 23 mV but left the vbo kick. The
half's cascode gate now stays on vboc, and two NMOS switches steer its drain
to iref or to a dump diode, which costs 0.25 mA in the half range. iref is
then within 0.2% 30 ns after either edge at tt, slow and fast.

Whole-circuit runs slowed by one line per unit
----------------------------------------------

Written as the schematic's devices one line each, the drawn array came out
with 782 devices where the earlier merge had 176, and with the bias and
driver drawn too a gain run took 4.5 to 6.5 minutes in a clean-clone CI run
against 2.2 to 3.8 before. That run was stopped before its end. Identical
devices in parallel, such as the units of one cascode, are now written once
with the kit's m. The model's contact-to-gate estimate still applies per unit.
Units written so share one draw of the kit's width and length mismatch. With
every group merged so (176 lines), the 12 mismatch samples of CI reached
0.746 dB of half-range step error on the shielded array, against 0.43 to
0.44 dB for the first samples with one line per unit, so the input pairs'
units keep a line each (466 lines).

Function bench cut at its own time-out
--------------------------------------

On a later machine the clean-clone CI of d338256 ended SIGNOFF FAIL for traga.
There, the longest run of each bench took 1.5 to 1.8 times the longest of the
17059cc run.
The three function runs, and the cascode-gate fault's run of the same bench, took
8.2 to 8.8 minutes in 17059cc and were now cut at 15 minutes. That limit was the
bench's own time-out in signoff/traga.toml, set when the bench was shortened. So
function_typical, function_corners, range_polarity, mute_exit and range_settle
gave no value, and the fault could not be judged. The time-out is now signoff's
default of 30 minutes. The deck and its tolerance are unchanged. In the
clean-clone CI of 56ada74 the function runs took 13 minutes each and every row
passed. The runs still exceed the 10-minute ceiling for one ngspice run, which
stays open under ci_budget.

Start-up ramp stopped on another machine
----------------------------------------

The clean-clone CI of cf910a0, on another machine, ended SIGNOFF FAIL for
traga. The 1 ms ramp of the start-up bench at slow stopped at 0.82 ms with the
time step too small at sel14, so startup and startup_iref_wait gave no value.
The same deck completed here. Run alone, without the 1 us ramp before it, the
1 ms ramp at slow stopped here too, at 0.74 ms, with gmin at 1e-12, 3e-11,
1e-10 and 3e-10 S, with reltol at 2e-4, with itl4 at 100 and with
trapezoidal integration. An rshunt of 1e12 ohm, or 50 fF on each decoder
output, passed some of the cases tried and failed others (rshunt at 1e11 and
1e13 ohm at slow, 50 fF at tt and with trtol at 1.5 at slow). Nodes saved up
to the stop at slow show the mute shifter leaving its power-up state, muted,
for the decoder's level as vdig passes 0.88 V, and a run at tt with the 50 fF
stopped the same way at 0.78 V. That run completed with mute tied to vdig, so
that the shifter stays muted, and with a step ceiling of 100 or 50 ns instead
of 200 ns, which took 5.3 and 8.4 minutes for the ramp alone against about 3.
The truncation tolerance is now 0.5 instead of 1. With it the ramp alone
completed at slow and fast, at slow also with gmin at 1e-12 S, reltol at 5e-5
and 2e-4, and trtol at 0.4, and at tt with reltol at 2e-4. The whole bench
passed at every corner in signoff sim (schematic input, extracted array, bias
and driver): settle 0.218 us at tt, 0.464 us at slow and 0 at fast. All of
these runs were made on this machine, so the other machine's case is seen
again only in its own CI.

Corner supplies not applied in the benches
------------------------------------------

The run deck of the start-up bench at slow holds signoff's corner values,
.param vdd=3.0 and vdig=1.08, near its top and the bench's own .param vdd=3.3
vdig=1.2 after them. ngspice keeps the last definition, and an operating point
of that deck printed v(vdd) = 3.3 V and v(vdig) = 1.2 V. Every bench that sets
vdd or vdig in its own .param line does the same, which is every bench of the
four configurations but the model's. So their slow and fast corners, and the
crossings of make crossings, ran at 3.3 V and 1.2 V with the corner's devices,
passives and temperature. No figure of those benches at 3.0 or 3.6 V has been
simulated. The fix, each bench taking vdd and vdig from signoff alone, is not
made yet and stands in signoff/pending as corner_supply.

Array metal3 tracks 0.21 um apart beside wide lines
---------------------------------------------------

The drawn array of 0be9967 broke rule M3.e at 41 places: in each line of plain
straps the first drain track over the fingers (0.5 um wide) lay 0.21 um, the
general metal3 space (M3.b), below the gate track on the strap (0.4 um wide)
along the whole line. M3.e asks for 0.24 um when one of the two lines is wider
than 0.39 um and they run side by side for more than 1 um. Sign-off's DRC
passed that layout, and so did the kit's deck run by hand with run_drc.py: a
KLayout separation check with its default shielding reports none of these
pairs. The same check without shielding, run by hand on the GDS from
`make layout`, finds all 41. The fix, 396e925, puts the first drain track at
least 0.24 um clear of the gate track (0.47 um below the gate top instead of
0.44 um). On the GDS of both trees every line keeps its tracks (680 metal3
shapes and 13,635 via2 cuts), and the extraction has the same devices. On the
fix's GDS the hand check finds no M1.e, M1.f, Mn.e or Mn.f spacing in the
array, bias or driver. The clean-clone CI of 396e925 passed the array's DRC,
LVS and tail-contact fault, with array_step 0.32 dB on the extracted array.
