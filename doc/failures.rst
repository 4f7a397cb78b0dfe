Design failures
===============

Each failure met while designing Cumlad, with its cause and its fix. Open ones are also listed in signoff/pending. The figures are from ``signoff sim`` runs of the benches named, at the revision of the time.

Subtractor output conductance and offset
----------------------------------------

The first subtractor had a plain PMOS mirror M4 to M5. Its z conductance was 1.2 to 2.0 uS, and the offset current at z reached 0.33 uA, because M4's Vsd is its own Vsg while M5's is vdd - z, and vdd moves by 240 mV over the corners. The whole filter showed -8.6 mV of systematic offset at slow_cold and 14.1 mV at fast_cold, and the mismatch row reached -19.8 mV. The fix is a low-voltage cascode on both sides (M4c, M5c, gate vcp from the bias cell), which holds M4 and M5 at the same Vsd. The systematic offset fell to -3.3 mV at slow_cold and the conductance to 0.4 to 0.75 uS.

Stopband lost through vcp
-------------------------

With 40u/1u cascodes and 1 pF on vcp, the attenuation at 10 MHz fell from 73 dB to 43 dB, flat above 6 MHz. Signal on the cascodes' sources and drains coupled into vcp, which is shared by all five CDBAs, and so into the last stage. The cascodes were cut to 10u/0.5u (a quarter of the gate area) and vcp's decoupling to vdd raised to 10 pF, which restored 66 to 68 dB at tt.

Current-sensing replica loop
----------------------------

The plan's vcg loop sensed the replica's shunt current with its input tied to the vref pin. Its loop gain depended on the impedance that drives vref, its offset needed a resistor that turned 50 nA of mismatch into 1 mV, and it had false operating points at vcg = 0 and, at fast_cold, at vcg = 0.36 V with 12 uA in the pin. The bias cell now compares the replica's input voltage with the vref pin in a degenerated PMOS pair and drives vcg from a second stage, so the pin carries only a gate's current.

THD at the slow corners
-----------------------

The first cut gave -39.9 dB at tt, -33.3 dB at slow_cold and -28.5 dB at slow_hot, almost all second harmonic, growing stage by stage from w1. Runs with ideal parts in place of each block separated three sources: the p path's PMOS mirror, whose M4 and M5 had 13 mV of Vds - Vdsat at rest and went 36 to 40 mV into triode at the signal's crest at the slow corners; the input sensors, whose M1 has only Vgs2 - vref of drain-source voltage and leaves saturation at the negative peak of its current, so each input's voltage carries -15 to -17 dB of second harmonic; and the capacitance on y and on the mirror's gate, charged by y's distorted swing, which grows with frequency. The follower and the sampling load were not a cause (-56 dB with ideal sensors and subtractor).

- Attempt 1: M6 in an isolated p-well (for the corner spread) took the follower's body-effect nonlinearity out as well: -41.4, -36.0, -34.4 and -42.0 dB at tt, slow_cold, slow_hot and fast_cold.
- Attempt 2: the PMOS mirror at W/L 32 and its cascodes wider with their bulk on vdd, so that both keep saturation at the crest: -42.2, -43.5, -40.5 and -40.8 dB, with thin margins.
- Attempt 3: a level shift between y and M2's gate for M1's headroom (a 35 kOhm rppd carrying I_B/8, bypassed by 2 pF) gave -46.8 dB at tt but -39.4 dB at slow_hot, moved the inputs 2 to 5 mV above vref because the replica has no such shift, raised L_in by up to 45% and cut the sensor's phase margin to 51 degrees. It was not kept.
- Attempt 4: every signal-path current 1.25 times larger, at the same current densities (I_B sources, M1, M2 and their copies, the mirror and the replica), with the mirror shortened to L = 1.25 um for the corner spread: -45.3, -45.1, -42.4 and -44.5 dB. Power rose from 1.04 to 1.22 mW at tt and output noise from 254 to 319 uVrms at slow_hot, over the stretch row's 300 uVrms. Kept.

A scaling of 1.5 reached -44.6 dB at slow_hot and -47 dB elsewhere but put noise at 331 uVrms and the offset at fast_cold at 6.6 mV; the stretch row of -46 dB stays missed at every corner.

Corner spread
-------------

The first cut spread from 1.594 MHz at slow_hot to 2.518 MHz at fast_cold, a ratio of 1.579 where the passives alone give 1.526, so the corner row missed at one end whatever the centre.

- Attempt 1: the centre moved from 1.977 to 1.999 MHz. slow_hot and the mismatch row came inside the range, fast_cold stayed out at 2.534 MHz.
- Attempt 2: M6 in an isolated p-well with its body on w. alpha rose to 0.953 and its spread over the corners fell, and the corner ran from 1.604 MHz at slow_hot to 2.493 MHz at fast_cold, inside the range with under 0.5% to spare at each end.
- Attempt 3: the subtractor's PMOS mirror shortened from 2.5 to 1.25 um at the same W/L. Its delay follows Cox and the PMOS mobility rather than the filter's R times C, and at fast_cold it had grown 3.5% against the series resistors that cancel it. The corner now runs from 1.616 to 2.475 MHz (ratio 1.532), with 1% to spare at each end.

The passband is sensitive to the series resistors. With rz at 1.0, 1.1 and 1.2 times the mean delay, the passband deviation at tt was 0.54, 0.09 and 0.30 dB.

Budget against the transistors
------------------------------

The first error budget modelled each current path as a single pole with the path's phase at 2 MHz, and put the corner 4.6% below the transistors' at tt. The p path is flatter than that pole (0.98 of its DC gain at 2 MHz, where the pole gives 0.96), because its delay is spread over the sensor and the mirror. Each path is now a pole and a zero fitted to both its phase and its magnitude, which brought the budget within 0.6% of the transistors at every corner and made the sizing script's choice of rz the transistors' best too.

The first Verilog-A ladder tied the models' reference to the vref pin, which sits behind 1 kOhm, and so coupled the five stages; it read 2.6% low at slow_cold. The reference is now an ideal node at vref's level, as the transistors' inputs return their currents to vss, and the model holds within 0.8% at every corner.

Follower swing at w1
--------------------

With equal 20 kOhm resistors, w1 swings +-158 mV near the corner, and at its trough M7 was 36 to 90 mV into triode and at its crest M6 50 to 72 mV, at every corner but slow_cold. Node scaling lowers the resistors leaving w1 to w4 and raises their z capacitors by the same factor, which keeps every w within about +-80 mV with the same currents into the inputs.

Sampling kick at the output follower
------------------------------------

With a full-scale tone at 2.4 MHz, M6 of cdba5 dipped 19.7 mV into triode at fast_cold. With the sampling switch held on instead of clocked, the same stage kept 79 mV, so the dip comes from the charge that the 2 pF hold capacitor draws at each clock edge. After the changes for THD and the corner, the same run leaves 0.4 mV at fast_cold and 8.6 mV for M7 at slow_hot, so the row is met with almost no margin. w1's node scale was lowered from 0.5 to 0.45 on the way, because M7 of cdba1 had reached -0.1 mV at slow_hot.

Holding y until vcg is up
-------------------------

An enable edge pulls the bus input about 250 mV below vref for under a microsecond. The plan's remedy, holding every y low until vcg is up, was tried with a delay of about 3 us from a small current into a 3 pF cap_cmim. It made the excursion last the whole delay. While y is held at vss and vcg is already up, M1 conducts backwards from the input into y, and the bus (1 MOhm and 2 pF) cannot hold the input. The change was taken out; a fix has to keep M1 off, or y at the input's level, until the loop can run.

Bench faults
------------

- The first stab and block benches held z with a servo of unlimited gain, and ngspice found a second solution with z at 6.7 kV, where M6 is a closed switch. The servo's output is now limited to 0.4 to 0.8 V, with a nodeset.
- The first gate loads that stand in for the other four CDBAs on vcg had their sources on the vref pin and drew 10 uA from it. They now have their own sources.
- The startup bench first reported the vref source's whole current, which includes the bus capacitor's charging current; it now reads an ammeter in series with the pin alone.
- The startup bench's operating point at zero supply did not converge at slow_cold once the input stage grew ("timestep too small"). The deck now gives every node 1 TOhm to ground (.option rshunt=1e12), which carries under a picoampere.
- The startup measurement's supply window ended at the enable's half-supply crossing, so a sample on the falling edge, where the currents already drop, could fail the flatness check at fast_cold. The window now stops 2% of its length short of the edge, and a test holds that case.
- The first planted mirror fault (M5 25% wide) left the filter without a -3 dB crossing, so the ac bench errored instead of failing; a crash is no catch. That fault is now judged on the function row, whose gain it moves out of range.
