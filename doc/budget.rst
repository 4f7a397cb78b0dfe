Error budget
============

The budget is the linearised ladder of model/budget.py, fed with the parameters that the block bench (benches/block.sp) measures on one CDBA at a corner, and with the z capacitors and ladder resistors as drawn in cells/cumlad.spice. The bench sets z by a sweep so that w sits at vref, drives p and n in turn and prints the current gains, the phase and magnitude of each path at 2 MHz, the input resistance and inductance, the follower's gain at 100 kHz and at 2 MHz with its phase, its output impedance, the z node's conductance and capacitance, and the sheet and MIM factors of the corner. Each current path, and the follower's rise toward 2 MHz, is modelled as one pole and one zero fitted to the measured phase and magnitude at 2 MHz.

``make budget`` (model/corners.py) runs the block bench at the 36 points of the crossing grid and prints, at each, the budget's corner, D, passband deviation, attenuation at 10 MHz and DC transimpedance, then the spread of D by term and the offset estimate. D is the corner with these CDBAs against the corner of ideal CDBAs with the same passives, so the passives' own spread is left out.

Corner factor
-------------

Run: ``make budget`` on the revision that the README describes.

D runs from 0.993 (ff, wcs, 1.32 V, -40 C) to 1.014 (ss, wcs, 1.08 V, 85 C), a spread of 1.021 against the 1.024 that the passives leave. Its spread by term, with the rest of the CDBA ideal:

======================= ======
term                    spread
======================= ======
delay                   1.0112
r_in                    1.0008
L_in                    1.0087
alpha                   1.0115
beta                    1.0012
z node                  1.0090
follower output         1.0022
all but delay           1.0174
input stages and mirror 1.0125
======================= ======

D moves mostly with the supply: it is 1.003 to 1.014 at 1.08 V and 0.993 to 1.001 at 1.32 V. The bias law's unit current rises about 11% from 1.08 to 1.32 V, which lowers L_in and moves the mirror's cancellation. The first cut spread 1.143, with the delay and its series rppd alone at 1.187 (Design failures, Corner over the crossing grid).

The budget's corner lies within 0.6% of the transistors' at the grid points that ``make crossings`` runs with the same revision (for example 1.6721 against 1.668 MHz at ss, wcs, 1.08 V, -40 C).

Offset
------

The offset is estimated at slow_cold, where the mismatch row is judged, from the kit's coefficients (3.9 mV um and 0.5% um for NMOS, 2.2 mV um and 0.33% um for PMOS). Each CDBA's offset current at z has a sigma of 160 nA, from the two sinks and the n path's mirror. Each input adds 0.50 mV from its OTA's pair and loads, and 0.76 mV is common to every input from the error amplifier and the replica stage. With the ladder's DC weights (10 kOhm for each z, and 1.9 at n1 down to 0.5 at n5 for input offsets, because node scaling lowers the resistors from w1 to w4):

- systematic part -0.66 mV, from the block bench's offset current at z and the inputs' level against vref,
- sigma 4.20 mV,
- systematic part plus 3.2 sigma 14.1 mV, within 20 mV.

The transistor Monte Carlo is the mc_offset row of the CI run.

Tests
-----

The calculator's tests pass in tests/test_budget.py: an exact Butterworth for ideal parameters (poles at 2 MHz with Q of 0.5, 0.618 and 1.618), 1.905 MHz with every capacitor 5% high, and agreement within 0.1 dB with an ngspice AC run of the same linear ladder, with every term of the CDBA set, written by budget.spice_netlist.
