Design failures
===============

Each failure met while designing Cumlad, with its cause and its fix. Open ones are also listed in signoff/pending.

Subtractor output conductance and offset
----------------------------------------

The first subtractor had a plain PMOS mirror M4 to M5. Its z conductance was 1.2 to 2.0 uS, and the offset current at z reached 0.33 uA, because M4's Vsd is its own Vsg while M5's is vdd - z, and vdd moves by 240 mV over the corners. The whole filter showed -8.6 mV of systematic offset at slow_cold and 14.1 mV at fast_cold, and the mismatch row reached -19.8 mV. The fix is a low-voltage cascode on both sides (M4c, M5c, gate vcp from the bias cell, bulk on source), which holds M4 and M5 at the same Vsd. The systematic offset fell to -3.3 mV at slow_cold and the conductance to 0.4 to 0.75 uS.

Stopband lost through vcp
-------------------------

With 40u/1u cascodes and 1 pF on vcp, the attenuation at 10 MHz fell from 73 dB to 43 dB, flat above 6 MHz. Signal on the cascodes' sources and drains coupled into vcp, which is shared by all five CDBAs, and so into the last stage. The cascodes were cut to 10u/0.5u (a quarter of the gate area) and vcp's decoupling to vdd raised to 10 pF, which restored 66 to 68 dB at tt.

Current-sensing replica loop
----------------------------

The plan's vcg loop sensed the replica's shunt current with its input tied to the vref pin. Its loop gain depended on the impedance that drives vref, its offset needed a resistor that turned 50 nA of mismatch into 1 mV, and it had false operating points at vcg = 0 and, at fast_cold, at vcg = 0.36 V with 12 uA in the pin. The bias cell now compares the replica's input voltage with the vref pin in a degenerated PMOS pair and drives vcg from a second stage, so the pin carries only a gate's current.

THD at the slow corners
-----------------------

THD is -39.9 dB at tt, -33.3 dB at slow_cold and -28.5 dB at slow_hot, dominated by the second harmonic, which already shows at w1 (-42 dB at tt). The input sensor's M1 has only Vgs2 - vref of drain-source voltage, 0.06 to 0.2 V, and at the negative peak of its current it leaves saturation by 16 to 41 mV, so the sensor's loop gain falls and its input resistance rises on one half-cycle. The bus input p1 then carries -16 dB of second harmonic on its 3.7 mVpp, and each inner input turns its own distorted voltage into a current error through its resistor. A level shift between y and M2's gate would give M1 about 0.1 V more, but an rppd with a sink current adds the sink's noise to the signal path amplified by gm2 times the shift resistor. Open.

Corner spread
-------------

The first cut spread from 1.594 MHz at slow_hot to 2.518 MHz at fast_cold, and after the subtractor's cascode from 1.593 to 2.509 MHz, a ratio of 1.576 where the passives alone give 1.526. The linear budget put the largest parts of the CDBA's own spread in the follower gain (M6's body effect, alpha 0.848 to 0.868), the current gains and the z conductance, each about 1%, and in the delays that the series resistors cancel at tt only.

- Attempt 1: the centre moved from 1.977 to 1.999 MHz. slow_hot and the mismatch row came inside the range, fast_cold stayed out at 2.534 MHz.
- Attempt 2: M6 was put in an isolated p-well with its body on w. alpha rose to 0.953 and its spread over the corners fell, and the series resistors were sized again (kz = 1.1 of the mean delay). The corner now runs from 1.604 MHz at slow_hot to 2.493 MHz at fast_cold, inside the range at every corner, and the mismatch row's least sample is 1.601 MHz. The margins at both ends are under 0.5%.

The passband is very sensitive to the series resistors. With kz = 1.0, 1.1 and 1.2 of the mean delay the passband deviation at tt was 0.54, 0.09 and 0.30 dB.

Follower swing at w1
--------------------

With equal 20 kOhm resistors, w1 swings +-158 mV near the corner, and at its trough M7 was 36 to 90 mV into triode and at its crest M6 50 to 72 mV, at every corner but slow_cold. Node scaling lowers the resistors leaving w1 to w4 and raises their z capacitors by the same factor, which keeps every w within about +-80 mV with the same currents into the inputs.

Sampling kick at the output follower
------------------------------------

With a full-scale tone at 2.4 MHz, M6 of cdba5 dips 19.7 mV into triode at fast_cold. With the sampling switch held on instead of clocked, the same stage keeps 79 mV, so the dip comes from the charge that the 2 pF hold capacitor draws at each clock edge. Open.

Holding y until vcg is up
-------------------------

An enable edge pulls the bus input about 250 mV below vref for under a microsecond. The plan's remedy, holding every y low until vcg is up, was tried with a delay of about 3 us from a small current into a 3 pF cap_cmim. It made the excursion last the whole delay. While y is held at vss and vcg is already up, M1 conducts backwards from the input into y, and the bus (1 MOhm and 2 pF) cannot hold the input. The change was taken out; a fix has to keep M1 off, or y at the input's level, until the loop can run.

Bench faults
------------

- The first stab and block benches held z with a servo of unlimited gain, and ngspice found a second solution with z at 6.7 kV, where M6 is a closed switch. The servo's output is now limited to 0.4 to 0.8 V, with a nodeset.
- The first gate loads that stand in for the other four CDBAs on vcg had their sources on the vref pin and drew 10 uA from it. They now have their own sources.
- The startup bench first reported the vref source's whole current, which includes the bus capacitor's charging current; it now reads an ammeter in series with the pin alone.
