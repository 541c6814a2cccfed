Traga datasheet
===============

Traga is a dB-linear programmable-gain driver for the power amplifier of a
2 GHz transmitter on IHP SG13G2. Fifteen differential cascode cells sit in
parallel on one LC tank, and exactly one of them conducts. Their input widths
step by 3 dB and their tail currents by about 3.2 dB, so a 4-bit code sets the
gain over 42 dB in 3 dB steps while the supply current falls with the gain.
The tank sees the same drain capacitance at every code, so the bandwidth stays
constant. Code 15 mutes the driver, and the range pin halves every tail current
for low-power operation.

Gain in this datasheet is transducer gain at 2 GHz from a 50 ohm differential
source into a 50 ohm differential load, through the application load network
described below.

.. code-block:: text

    rfin_p/n -> [traga_input] -> gp/gn -> [traga_array: 15 cells] -> outp/outn -> [load network] -> 50 ohm
                    ^ vcm                   ^ iref ^ vprot ^ vcm ^ cg0..14 ^ selh/selhb0..14
                [traga_bias] -- vcas -----> [traga_driver: 17 level shifters, cascode-gate switches]
                     ^ rngh/rnghb, muteh/muteb <-----'
    clk, rst_n, code[3:0], range -> [traga_decoder (SV)] -> sel[14:0], rng, mute (1.2 V) ---^

The input block holds the AC-coupling capacitors and a 2 x 100 ohm
termination to VCM. The bias block makes the reference current, VCAS, VPROT
and VCM. The driver shifts the decoder's selects to VDD and switches the
cascode gates. The load network is not part of the IP.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Description
   * - clk
     - input
     - vdig
     - Clock, 100 MHz. Code and range are registered on its rising edge.
   * - rst_n
     - input
     - vdig
     - Asynchronous reset, active low. Reset gives mute in the full range.
   * - code[3:0]
     - input
     - vdig
     - Gain code, synchronous to clk. 0 to 14 select cell 0 (lowest gain) to
       cell 14, and 15 mutes the driver.
   * - range
     - input
     - vdig
     - Synchronous to clk. 1 selects the full tail current and 0 half of it.
   * - rfin_p, rfin_n
     - input
     - RF
     - Differential input from a 50 ohm differential source. The pins are
       AC-coupled inside the IP (about 16 pF a side), so you must not bias them.
   * - outp, outn
     - output
     - RF
     - Differential current output into the tank. The tank's centre tap
       supplies them from VDD, and they swing above VDD.
   * - vdd
     - supply
     - vdd
     - Analog supply, 3.0 to 3.6 V.
   * - vdig
     - supply
     - vdig
     - Logic supply of the decoder and the low side of the level shifters,
       1.08 to 1.32 V.
   * - vss
     - ground
     -
     - Common ground of both domains and the substrate.

The logic inputs swing between vss and vdig. The driver shifts every select,
rng and mute to VDD, so no other signal crosses between the domains.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply vdig
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Clock frequency
     -
     - 100
     -
     - MHz
   * - Carrier frequency
     -
     - 2
     -
     - GHz

Most rows are simulated at three corners, and the electrical table says where a
row runs at fewer. The typical corner (tt) is tt
devices at 3.3 V, 1.2 V and 27 C. The slow corner is ss devices with the
worst-case passives at 3.0 V, 1.08 V and -40 C, and the fast corner is ff
devices with the best-case passives at 3.6 V, 1.32 V and 105 C. Rows that the
specification asks over temperature also run at -40, 27 and 105 C at each
corner. The corners' supplies are not yet applied: every bench but the
model's sets vdd = 3.3 V, and vdig = 1.2 V where it uses it, after the
corner's own values, and ngspice keeps the last. So every slow, fast and
crossing figure here outside the model rows was taken at 3.3 V and 1.2 V
(corner_supply in signoff/pending).

Application load network
~~~~~~~~~~~~~~~~~~~~~~~~

You must supply the tank and the match. Every figure here was taken with the
network that the testbenches model: 3.02 nH per side centre-tapped to VDD,
0.13 pF across the tank, and 0.85 pF in series with each side of the 50 ohm
differential load. Each element has a Q of 10 at 2 GHz. With the array, bias
and driver extracted, the whole circuit peaks at 2.00 GHz with this network at
code 14, tt and 27 C, in an AC sweep of 10 MHz steps. Another network changes
the gain, the bandwidth and the output compression.

Programming model
-----------------

Code and range are registered on the rising edge of clk, and the selects come
straight from flip-flops. A new code therefore takes effect at the next rising
edge and never glitches between edges. Exactly one cell conducts at codes 0 to
14, and none in mute.

.. list-table::
   :header-rows: 1

   * - code[3:0]
     - Cell
     - Nominal gain
   * - 0 to 14
     - cell k = code
     - maximum gain less 3 dB x (14 - code)
   * - 15
     - none
     - mute, below the gain of code 0

.. list-table::
   :header-rows: 1

   * - range
     - Tail current
     - Use
   * - 1
     - full
     - linearity, and every specification row
   * - 0
     - half
     - low-power operation

rst_n is asynchronous and active low. While it is asserted, the driver is
muted in the full range, and the bias steers its reference current into a
dummy diode. When the driver leaves mute for the top code, its gain 30 ns
later is within 0.2 dB of its value at 72 ns (row mute_exit below). The
whole-circuit testbench steps the codes every 20 ns through the decoder and
finds every code within 1 dB of the ideal ladder.

Electrical characteristics
--------------------------

The table gives every row of the sign-off configuration, those of the
specification first and the project's own after them. Each figure comes from
the CI sign-off run of commit 17059cc (2026-12-24). In that run the array,
the bias and the driver are simulated from their drawn and extracted layouts
(capacitance only), and the input from its schematic. The row array_step is the drawn
array alone, extracted, in the same CI run. Min and Max span every corner and
temperature at which the row runs, and Typ is tt at 27 C. The mismatch rows
span 12 samples at tt and have no typical. The last column says where the
figure comes nearest its limit. The model rows compare the model fitted at
each corner with that corner's whole circuit, the logic rows come from the
decoder RTL and the model in Icarus, and the flow rows from the decoder routed
by the stock OpenROAD flow.

.. include:: datasheet_rows.inc

Gain and phase per code
~~~~~~~~~~~~~~~~~~~~~~~

The gain, the step from the code below, the phase and the 3 dB bandwidth at
the typical corner and 27 C are given per code below. They come from the gain
bench in the CI sign-off run of commit 17059cc, with the extracted array, bias
and driver and the schematic input.

.. include:: datasheet_codes.inc

.. figure:: datasheet_gain_phase.png

   Gain and phase at 2 GHz against code, full range, at the three corners and
   27 C. CI sign-off run of commit 17059cc, extracted array, bias and
   driver with the schematic input.

Note that the phase moves most between the lowest codes. The largest change
between adjacent codes over every corner is in the rows phase_full and
phase_half.

.. figure:: datasheet_gain_sweep.png

   Gain against frequency at codes 0, 5, 10 and 14, full range, tt, 27 C.
   CI sign-off run of commit 17059cc, extracted array, bias and driver
   with the schematic input.

The response keeps its shape over the codes because the tank sees the same
drain capacitance at every code. The bandwidth of every code and corner is in
the rows bandwidth_full and bandwidth_half and in the table below.

Other characteristics
~~~~~~~~~~~~~~~~~~~~~

The table below comes from the logs of the CI sign-off run of commit 17059cc,
with the extracted array, bias and driver and the schematic input. Mute gain, bandwidth and input impedance span the three corners at
-40, 27 and 105 C. The drift bench gives the supply current at seven
temperatures at each corner, and the function bench gives it at each corner's
own temperature with a 2 GHz tone and the code set through the decoder.

.. include:: datasheet_characteristics.inc

Only the supply current at tt is limited by the specification. At the hot end
the tail current rises by design to hold the gain, so the fast corner draws
more than 24 mA.

Supply current per code comes from the model bench's block simulations at
each corner (I_bias + I_k, extracted array, bias and driver with the schematic
input, in the CI sign-off run of commit 17059cc).

.. include:: datasheet_supply.inc

.. figure:: datasheet_supply.png

   Supply current against code in both ranges at the three corners (27 C at
   tt, -40 C at slow, 105 C at fast). Model bench of the CI sign-off run of
   commit 17059cc.

The input is not matched to 50 ohm. Its impedance is set by the gate
capacitance of the 15 input pairs behind the 2 x 100 ohm termination. The
table below gives it per code at 2 GHz as a differential series resistance
and reactance, at tt and 27 C, from the gain bench of the CI sign-off run of
commit 17059cc. The codes 0 and 14 over every corner are in the table above.

.. include:: datasheet_impedance.inc

Only the selected pair has an inverted channel, so the input capacitance
grows towards the top code, where the selected pair is widest.

Linearity
~~~~~~~~~

.. figure:: datasheet_p1db.png

   Output power against available input power at code 14, full range, at the
   three corners and 27 C, with each output P1dB marked. CI sign-off run of
   commit 17059cc, extracted array, bias and driver with the schematic input.

The stage is current-limited, so the output P1dB follows the tail current.
It is lowest at the slow corner and -40 C (row op1db).

Output P1dB and OIP3 at every code and range come from the model
(``make compression``: single-tone and two-tone sweeps of the model in
Icarus with the typical parameters, model/traga_tt.txt). Each cell runs at
about the same current per um, so the input-referred compression is nearly the
same at every code and the output figures fall with the gain. At the top code
of the full range the model gives 5.6 dBm of output P1dB, against 5.4 dBm
from the transistors at tt and 27 C (p1db bench in the CI sign-off run of
commit 17059cc, extracted array, bias and driver), and 16.25 dBm of OIP3 (row
model_oip3). The model's cubic is fitted to small two-tone levels, so it
places the 1 dB point about 0.2 dB high. OIP3 lies 10.6 dB above the output
P1dB at every code, the relation of a pure cubic, so the cubic term and not
the tail-current limit sets the model's compression.

.. figure:: datasheet_compression.png

   Output P1dB and OIP3 against code in both ranges, from the model with the
   typical parameters (``make compression``).

Temperature
~~~~~~~~~~~

.. figure:: datasheet_drift.png

   Gain at code 14 against temperature, full range, at each corner's supply.
   CI sign-off run of commit 17059cc, extracted array, bias and driver
   with the schematic input.

Device voltages
~~~~~~~~~~~~~~~

The p1db bench records the peak voltage across each terminal pair of the on
cell and of an off cell as the drive rises. The table gives the largest
magnitude over the three corners and -40, 27 and 105 C, at 3 dBm of output
and at the output P1dB. The on cascode's gate sits below its drain, so its
gate-drain figure is negative.

.. include:: datasheet_voltages.inc

The protective gates sit at VPROT, 0.95 VDD. An off cell's switched cascode
(0.45 um long) therefore holds its drain up to 3.11 V above its grounded gate
at fast, 105 C, below the 3.3 V rating, and the stress bench finds no device
above 3.3 V on a short channel at 3.6 V (both from the CI sign-off run of
commit 17059cc, extracted array).

Every device whose gate or drain swings across the full supply is at least
0.6 um long (NMOS) or 0.5 um (PMOS), the lengths that the SG13G2 process
specification rates for 3.3 V. At the 3.6 V corner these devices see 10%
above that rating, which is the supply range that the specification asks.
The protective drains' voltage to the substrate is a junction, rated by its
breakdown (BVNPWhv, 12 V typical, in the HV-NMOS section of the process
specification). It is reported, not limited.

Area
----

.. include:: datasheet_area.inc

The cell array, the bias and the driver are drawn. Their areas, as their
sign-off runs in the CI run of commit 17059cc report, are 0.255 mm2 (the
array, 283 x 902 um), 0.181 mm2 (the bias, about 291 x 621 um) and 0.047 mm2
(the driver, 105 x 450 um), 0.484 mm2 together. The input is a schematic, and
its MIM capacitors alone take 0.029 mm2 of plate area. The decoder has no
layout yet, and the blocks are not yet placed as one macro, so the area of the
whole IP is not known, and the sum of these figures is only a lower bound.

.. figure:: traga_array_layout.png
   :width: 100%

   The drawn traga_array, cell 0 on the left and cell 14 on the right, with
   the gate and output buses along its length (``make picture``).

.. figure:: traga_bias_layout.png
   :width: 40%

   The drawn traga_bias: device rows above, the MIM capacitors below.

.. figure:: traga_driver_layout.png
   :width: 25%

   The drawn traga_driver: 17 level shifters stepped from sel0 at the bottom,
   each with its cell's cascode-gate switches and decap on its right.

Beyond the corners
------------------

The shortest benches also run outside CI at the crossings of the corner
ranges (``make crossings``). They were last run before the bias and the
driver were drawn, and their figures in the crossings table of
doc/design_review.rst belong to that design. Every row held there. The least
margin was range_full at ss devices with best-case passives, 105 C and 3.0 V
(42.07 dB against 42 dB), and output P1dB at ff devices with worst-case
passives, -40 C and 3.0 V (3.16 dBm against 3 dBm). They have not been rerun
on the drawn core.

Regenerating this datasheet
---------------------------

The tables included here and the plots are written by
``scripts/datasheet_plots.py``. You run it through make after a sign-off run:

.. code-block:: text

    make datasheet RUN=build/signoff/traga RUN_NAME="the CI sign-off run of commit 17059cc"

``make plot-tools`` creates the Python environment with matplotlib in
build/plots first. The script reads the run's values.csv, the run logs and
tables of each bench, the array's run beside it (build/signoff/traga_array),
and the model's compression sweep. A missing or unreadable input stops it with
a message that names the file. On a run that lacks some inputs, you can
write the tables and plots that it does hold with the script's ``--only``
option (for example ``--only table:rows,plot:drift``). The name given in
RUN_NAME is printed under every plot and in the header of every table. ``tests/datasheet_test.py`` checks the table code on the cases
that ``tests/cases/make_datasheet_cases.tcl`` writes, and runs in ``make
measure-tests``.
