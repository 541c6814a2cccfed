* Traga application load network

* The tank and L-match sit outside the IP. Every inductor and capacitor has
* Q = 10 at 2 GHz, modelled as an ideal element with its series loss resistor
* (R = 2 pi f L / 10 and 1 / (2 pi f C 10)). The 50 ohm differential load goes
* on loadp and loadn in the bench.

.subckt traga_load outp outn vdd loadp loadn

* tank inductor, centre tap on vdd
ltankp outp tankp 3.02n
rtankp tankp vdd 3.795
ltankn outn tankn 3.02n
rtankn tankn vdd 3.795

* tank capacitor
* 0.13 pF puts the top-code peak at 2.00 GHz with the drawn array, bias and driver
* extracted (tt, 27 C); with 0.2 pF it lay below 1.95 GHz, where 0.18 pF put it.
ctank outp tankc 0.13p
rtankc tankc outn 61.21

* series match capacitors
cmatchp outp matchp 0.85p
rmatchp matchp loadp 9.362
cmatchn outn matchn 0.85p
rmatchn matchn loadn 9.362

.ends traga_load
