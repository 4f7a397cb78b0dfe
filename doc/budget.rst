Error budget
============

The budget is the linearised ladder of model/budget.py, fed with the parameters that the block bench (benches/block.sp) measures on one CDBA at each corner, and with the z capacitors, series resistors and ladder resistors as drawn in cells/cumlad.spice. The bench holds z at its level with a slow servo, drives p and n in turn and prints the current gains, the phase and magnitude of each path at 2 MHz, the input resistance and inductance, the follower gain and output impedance, the z node's conductance and capacitance, and the sheet and MIM factors of the corner. Each current path is modelled as one pole and one zero fitted to its phase and magnitude at 2 MHz. The p path is flatter than a single pole with the same phase (0.98 of its DC gain at 2 MHz where one pole would give 0.96), and a single pole put the budget's corner 4.6% below the transistors'.

``make budget`` runs the block bench at the four corners and prints the table below (model/corners.py).

Results
-------

Run: ``python3 model/corners.py`` on the revision that the README's results table describes.

========== ========== ======= ============ ========== ========
corner     f3db (MHz) D       passband dB  10 MHz dB  DC (Ohm)
========== ========== ======= ============ ========== ========
tt         1.967      0.927   0.04         64.3       10109
slow_cold  1.624      0.917   0.20         68.5       10845
slow_hot   1.607      0.926   0.17         72.5       11123
fast_cold  2.467      0.933   0.01         55.9       9084
========== ========== ======= ============ ========== ========

The transistor filter's corners in the same revision are 1.977, 1.634, 1.616 and 2.475 MHz, within 0.6% of the budget's.

D is the corner with these CDBAs against the corner of ideal CDBAs with the same passives. It sits near 0.93 because the capacitors are drawn about 6% smaller than the specification's (after node scaling) to absorb the follower gain of 0.95, the current gains of 0.99 and the rest of the CDBA's error at tt.

Corner factor
-------------

D_fast_cold / D_slow_hot is 1.008, within the allowance of 1.024. The transistor filter spreads from 1.616 MHz at slow_hot to 2.475 MHz at fast_cold, a ratio of 1.532 where the passives alone give 1.526.

The three changes that brought the ratio down from the first cut's 1.033 are recorded in Design failures (Corner spread): the follower's M6 in an isolated p-well, which took its body effect and most of alpha's spread out; a shorter PMOS mirror in the subtractor (L of 1.25 um), whose delay follows Cox and the PMOS mobility and not the filter's R times C; and series resistors sized against the measured phase of each path. What is left splits into the delays' tracking (about +1% at fast_cold) and the follower and current gains (about -0.5% at slow_hot each).

Offset
------

The offset is estimated at slow_cold, where the mismatch row is judged, with the stages' I_B of 21 uA. Each CDBA's offset current at z has a sigma of 203 nA from four pairs (the two I_B sources, M2 against each copy, and M4 against M5), taken from the kit's coefficients (3.9 mV um and 0.5% um for NMOS, 2.2 mV um and 0.33% um for PMOS) with a gm/Id of 8 to 12 per volt. The input sensors add 0.55 mV per input from M1 (W L of 100 um^2) against the replica. With the ladder's DC weights (10 kOhm for each z, and 1.9 at n1 down to 0.5 at n5 for input offsets, because node scaling lowers the resistors from w1 to w4), the result is:

- systematic part -1.4 mV, from the block bench's offset current at z and the inputs' level against vref,
- sigma 5.2 mV,
- systematic part plus 3.2 sigma 18.1 mV, within 20 mV.

The transistor Monte Carlo (30 samples at slow_cold in the full signoff run) spans -11.4 to +13.2 mV.

Tests
-----

The calculator's three tests pass in tests/test_budget.py: an exact Butterworth for ideal parameters (poles at 2 MHz with Q of 0.5, 0.618 and 1.618), 1.905 MHz with every capacitor 5% high, and agreement within 0.1 dB (3.5e-5 dB seen) with an ngspice AC run of the same linear ladder written by budget.spice_netlist.
