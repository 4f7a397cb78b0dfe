Error budget
============

The budget is the linearised ladder of model/budget.py, fed with the parameters that the block bench (benches/block.sp) measures on one CDBA at each corner, and with the z capacitors, series resistors and ladder resistors as drawn in cells/cumlad.spice. The bench holds z at its level with a slow servo, drives p and n in turn and prints the current gains, the delay of each path at 2 MHz, the input resistance and inductance, the follower gain and output impedance, the z node's conductance and capacitance, and the sheet and MIM factors of the corner. ``make budget`` runs it (model/corners.py) and prints the table below.

Results
-------

Run: ``python3 model/corners.py`` on the revision that the README's results table describes.

========== ========== ======= ============ ========== ========
corner     f3db (MHz) D       passband dB  10 MHz dB  DC (Ohm)
========== ========== ======= ============ ========== ========
tt         1.906      0.776   0.50         71.4       10101
slow_cold  1.572      0.767   0.68         76.1       10580
slow_hot   1.540      0.767   0.41         80.8       10590
fast_cold  2.405      0.786   0.53         62.2       9151
========== ========== ======= ============ ========== ========

D is the corner with these CDBAs against the corner of ideal CDBAs with the same passives. It sits near 0.78 because the capacitors are drawn about 20% smaller than the specification's to absorb the follower gain (0.85 to 0.87) and the rest of the CDBA's error at tt.

Corner factor
-------------

The budget gives D_fast_cold / D_slow_hot = 1.025 against the allowance of 1.024, so the sizing does not close on paper. The transistor filter spreads more: its corners are 1.608 MHz at slow_hot and 2.534 MHz at fast_cold, a ratio of 1.576 where the passives alone give 1.526, so its own D ratio is 1.033. The corner row therefore misses at fast_cold and is listed as open.

The spread has three sources that the budget separates:

- The delays of the input sensor and the PMOS mirror (15 to 31 ns over the corners) are cancelled by the series resistor of each z capacitor. The resistor tracks the filter's R times C, but the delays follow the bias law and Cox, so the cancellation leaves about 1 ns of error at the corners.
- The beta multiplier holds gm times R only to about +-9% over the corners, which moves the same delays.
- The follower gain and the current gains move by about 1% between corners.

Offset
------

The offset is estimated at slow_cold, where the mismatch row is judged, with I_B = 16.8 uA. Each CDBA's offset current at z has a sigma of 170 nA from four pairs (the two I_B sources, M2 against each copy, and M4 against M5), taken from the kit's coefficients (3.9 mV um and 0.5% um for NMOS, 2.2 mV um and 0.33% um for PMOS) with a gm/Id of 8 to 12 per volt. The input sensors add 0.62 mV per input from M1 (W L of 80 um^2) against the replica. With the ladder's DC weights (10 kOhm for each z, and 1.83 at n1 down to 0.5 at n5 for input offsets, because node scaling lowers the resistors from w1 to w4), the result is:

- systematic part -3.2 mV, from the block bench's offset current at z and the inputs' level against vref,
- sigma 4.5 mV,
- systematic part plus 3.2 sigma 17.5 mV, within 20 mV.

The transistor Monte Carlo (30 samples at slow_cold in the full signoff run) spans -12.7 to +10.5 mV.

Agreement with the transistors
------------------------------

At tt the budget's corner is 1.906 MHz where the transistor filter gives 1.999 MHz, 4.6% apart, and its passband deviation is 0.50 dB where the transistors give 0.27 dB. The linear ladder takes one CDBA's parameters for all five and models each path's delay as one pole, so it is used for trends and for sizing, and the capacitors are scaled once more against the transistor run at tt (model/centre.py, the transistor correction). Its three tests (exact Butterworth, 1.905 MHz with every capacitor 5% high, and agreement within 0.1 dB with an ngspice AC run of the same linear ladder) pass in tests/test_budget.py.
