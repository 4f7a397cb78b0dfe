Error budget
============

The budget is the linearised ladder of model/budget.py, fed with the parameters that the block bench (benches/block.sp) measures on one CDBA at a corner, and with the z capacitors and ladder resistors as drawn in cells/cumlad.spice. The bench sets z by a sweep so that w sits at vref, drives p and n in turn and prints the current gains, the phase and magnitude of each path at 2 MHz, the input resistance and inductance, the follower's gain at 100 kHz and at 2 MHz with its phase, its output impedance, the z node's conductance and capacitance, and the sheet and MIM factors of the corner. Each current path, and the follower's rise toward 2 MHz, is modelled as one pole and one zero fitted to the measured phase and magnitude at 2 MHz.

``make budget`` (model/corners.py) runs the block bench at the 36 points of the crossing grid and prints, at each, the budget's corner, D, passband deviation, attenuation at 10 MHz and DC transimpedance, then the spread of D by term and the offset estimate. D is the corner with these CDBAs against the corner of ideal CDBAs with the same passives, so the passives' own spread is left out.

Corner factor
-------------

Run: ``make budget`` on revision be492c5, with the block bench on the project's extraction of the drawn CDBA.

D runs from 1.0048 (ff, bcs, 1.32 V, 85 C) to 1.0167 (ss, bcs, 1.08 V, -40 C), a spread of 1.0118, within the 1.0135 that would keep the corner 0.5% inside its row over the grid, and within the 1.024 that the passives leave. Its spread by term, with the rest of the CDBA ideal:

======================= ======
term                    spread
======================= ======
delay                   1.0069
r_in                    1.0005
L_in                    1.0068
alpha                   1.0092
beta                    1.0014
z node                  1.0100
follower output         1.0009
all but delay           1.0106
sensors and subtractor  1.0090
======================= ======

D still moves with the supply and the temperature, but less than before: it is 1.0090 to 1.0167 at 1.08 V and 1.0048 to 1.0113 at 1.32 V, and higher when cold. The cascoded bias cell holds the unit current within 0.6 to 1.4% over the supply at eight of nine process and temperature points (2.65% at ss, 85 C), where it rose about 11% before (Design failures, Unit current against the supply), and the CDBAs' tails still rise 1.2 to 1.8% with their own Vsd. The follower's gain alpha is 1.0017 to 1.0069 over the grid. Before the cascoded bias cell D was 1.003 to 1.014 at 1.08 V and 0.993 to 1.001 at 1.32 V on the schematic, and the first cut spread 1.143, with the delay and its series rppd alone at 1.187 (Design failures, Corner over the crossing grid).

Against the transistors' corner that ``make crossings`` gives at the same 36 points on revision be492c5, the budget's corner is 0.03 to 0.19% low with bcs passives, 0.14 to 0.41% high with typical passives and 0.65 to 0.91% high with wcs passives (1.6166 against 1.605 MHz at ff, wcs, 1.32 V, 85 C). So the budget lacks a term that follows the passives' corner: the transistors' corner spans 1.553 over the grid where the budget's spans 1.540, and D's spread of 1.0118 does not keep the transistors' corner 0.5% inside its row (Design failures, Corner over the range on the extraction).

Offset
------

The offset is estimated at slow_cold, where the mismatch row is judged, from the kit's coefficients (3.9 mV um and 0.5% um for NMOS, 2.2 mV um and 0.33% um for PMOS). Each CDBA's offset current at z has a sigma of 160 nA, from the two sinks and the n path's mirror. Each input adds 0.50 mV from its OTA's pair and loads, and 0.76 mV is common to every input from the error amplifier and the replica stage. With the ladder's DC weights (10 kOhm for each z, and 1.9 at n1 down to 0.5 at n5 for input offsets, because node scaling lowers the resistors from w1 to w4):

- systematic part -1.10 mV, from the block bench's offset current at z and the inputs' level against vref,
- sigma 4.20 mV,
- systematic part plus 3.2 sigma 14.55 mV, within 20 mV.

The transistor Monte Carlo, the mc_offset row of the full signoff run on revision 7bd0056 with the extraction in all five instances, gives -7.5 to 13.0 mV over its 30 samples.

Tests
-----

The calculator's tests pass in tests/test_budget.py: an exact Butterworth for ideal parameters (poles at 2 MHz with Q of 0.5, 0.618 and 1.618), 1.905 MHz with every capacitor 5% high, and agreement within 0.1 dB with an ngspice AC run of the same linear ladder, with every term of the CDBA set, written by budget.spice_netlist.
