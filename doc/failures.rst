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
- The startup bench's operating point at zero supply did not converge at slow_cold once the input stage grew ("timestep too small"). The deck now gives every node 100 GOhm to ground (.option rshunt=1e11, lowered from 1e12 when the regulated-cascode stages were built), which carries at most 13 pA at 1.32 V, 13 uV across the bus's 1 MOhm.
- With the sensor headroom change (vref at 0.25 V, the follower's current doubled) the same operating point failed again at slow_cold in a CI run, after dynamic and true gmin stepping and source stepping had all failed, and both of that corner's startup runs gave no value. More iterations and 50 gmin and 50 source steps (.option itl1=1000 gminsteps=50 srcsteps=50) converged there, but the next CI run failed the same way at fast_cold. Operating points at zero supply at the five corners, run directly with ngspice, converged everywhere with rshunt at 1e10 or with gmin at 1e-10, and the deck now has rshunt=1e10 (10 GOhm to ground at every node, at most 132 pA at 1.32 V and 0.13 mV across the bus's 1 MOhm).
- The startup measurement's supply window ended at the enable's half-supply crossing, so a sample on the falling edge, where the currents already drop, could fail the flatness check at fast_cold. The window now stops 2% of its length short of the edge, and a test holds that case.
- The model bench's THD run on the model ladder stopped with 'unknown subckt sg13g2_inv_1', because signoff puts the kit's inverter for the sampling clock only into the netlists of decks that name it. The model bench now includes the kit's standard-cell netlist from PDK_ROOT.
- ngspice repeats a time point at some breakpoints of a sine source, and the THD measurement refuses a time axis that does not rise. The linearity sweep drops the repeated points before it measures.
- Once the block bench printed the model's extra figures, signoff sim shortened its summary line to '... and 1 more', and ``make budget`` stopped at the first point on an unreadable figure. The grid scripts now read the whole set from the run's logs when the line is shortened, and check it against the names that the line shows.
- The first planted mirror fault (M5 25% wide) left the filter without a -3 dB crossing, so the ac bench errored instead of failing; a crash is no catch. That fault is now judged on the function row, whose gain it moves out of range.
- In ``make crossings`` on revision 02028a8 the thd measurement refused its time axis at one grid point (tt, wcs, 1.32 V, 85 C): the written file repeated a time stamp near the sampling clock's edges, where ngspice's steps are shorter than the file's 11 digits. The THD measurement now keeps the last sample of each repeated stamp and still refuses a time axis that falls, and a test holds both cases. The point reads -57.5 dB since.
- In the full signoff run of revision 7bd0056 the build of one planted fault's copy stopped in the kit's pycell library with "No such file or directory: '/tmp/via_stack_code_pre.py'", and a fault whose build fails is no catch. The library writes each preprocessed module under a fixed name in the temporary folder and removes it after loading, so two layout builds side by side (signoff builds its fault copies in parallel) remove each other's file. Every KLayout call of the layout makefile now has a temporary folder of its own, and the faults, run again alone with this change, were all caught (3 of 3).

Corner over the crossing grid
-----------------------------

The four named corners met the corner row, but the grid of process against passive corners, 1.08 and 1.32 V, -40 and 85 C did not: the corner ran from 1.525 to 2.593 MHz and the CDBA's own corner factor D spread 1.143 against the 1.024 that the passives leave (``make budget`` on the first cut). The current paths' delay (14 to 22 ns, about 12 degrees at 2 MHz) was cancelled by an rppd in series with each z capacitor, whose R times C follows the passives (x1.49 from bcs to wcs), while the delay followed them only x1.26 and also moved 14% with temperature. The four named corners sat where the two drifts cancel. The delay came from the 2.5 pF cap_cmim on each y node and the gates of the shunt and its copy, and for a copy pair limited by its threshold mismatch the offset current times the delay grows with the square root of the gate area, so no sizing cuts the delay six-fold at the same offset.

- Attempt 1: the cap_cmim on y removed. The delay fell to 5.9 to 11.6 ns, but the delay term of D still spread 1.123. Dropped.
- Attempt 2: a regulated cascode with the OTA's reference on the vref pin and a large mirror. The n path's delay fell to 3.2 ns, but L_in spread 1.025 and the inputs sat up to 6 mV off vref. Dropped.
- Attempt 3: the same with a faster OTA. The bus input's phase margin fell to 24 to 33 degrees. Dropped.
- Attempt 4, kept: the OTA's reference taken from vcg, which the bias cell's replica loop holds at vref's level, and a smaller M1 with an RC on the OTA's output. The p path's delay is now 0.2 to 0.3 ns and the n path's mirror is cancelled by a gate resistor RG, so the delay term spreads 1.0075.

The follower's gain, 0.943 to 0.962 over the grid, spread D by 1.020 on its own; the folded follower below brought that term to 1.011. With both, D spreads 1.022 over the grid (``make budget`` on the revision that the README describes).

Input resistance at fast_hot
----------------------------

In the flipped-voltage-follower sensor M1's drain sat at Vgs2, so its Vds was Vgs2 - vref. At ff, 85 C and 1.08 V Vgs2 fell toward vref, M1 entered triode and the input resistance reached 658 Ohm against 400. The regulated cascode has no such stack: its pass device's drain is z or the mirror's diode, and the input resistance is 20 to 72 Ohm over the named corners.

Mirror of the n path
--------------------

In the regulated-cascode subtractor the mirror's cascode M4c was in triode at seven hot grid points (-49 mV at ff, bcs, 1.32 V, 85 C, and -74 mV with a full-scale tone). The margins of M4 and M4c add up to Vsg4 - Vdsat4 - Vdsat4c, whatever vcp is.

- The mirror at the plan's L of 2.5 um (16u/2.5u) raised Vsg4 by 250 mV and put M1n, whose drain is the mirror's diode, 176 mV into triode.
- At L of 2.5 um with a W/L of 12.8 to 25.6, M4c stayed at -16 to -53 mV with the old vcp generator, and once that was fixed the mirror's time constant, which grows as L squared, left a delay term of 1.024. 34u/1.8u gave 1.012.
- Kept: 24u/1.25u (W/L 19), cascodes 60u/0.5u, and a vcp generator (a PMOS diode 15u/2.5u fed by MNV at L of 4 um) whose Vsd tracks Vdsat. Plain PMOS diodes, a diode with a series rppd and a PMOS over NMOS stack each failed at one end of the grid. With MNV at L of 2 um the generator added 6% per 0.24 V of supply. The mirror's L stays under the plan's 2.5 um, and the mismatch run at slow_cold shows the offset inside its row.

Error amplifier of the replica loop
-----------------------------------

Once vcg sat at vref, the error amplifier's output sink had 22 mV of Vds margin at hot, high-supply points. Widening it left its 10u/10u loads in triode and the replica's input 6 to 7 mV below vref. The loads were sized to the sink's current density (22u/8u), the pair widened, the tail moved to vbt (on vbp it was 164 mV in triode at ss, bcs, 85 C) and the degeneration cut, after which the loop's phase margin fell to 30 to 48 degrees until the Miller capacitor went from 5 to 10 pF (65 to 68 degrees).

Follower headroom at 85 C
-------------------------

The flipped voltage follower's f is Vgs7, which falls with heat and at ff, so M6 left saturation at 1.08 V and 85 C at every process (-61 mV at fast_hot, -71 mV at ff, bcs). Its gain error 1/(gm6 ro6) was 20 to 48 for any L from 1 to 4 um and fell with heat.

- Attempt 1: a resistor level shift from f to M7's gate, M9 still on vbp. M7 came positive, but M6 at cdba5 stayed at -55 mV and M9 fell to 13 mV. The gain's spread was unchanged.
- Attempt 2: C1 from f to w. The sampling kick took M6 at cdba5 to -104 mV.
- Attempt 3: a folded follower with its common gate on vbp. M6 kept 250 mV, but the gain still spread 1.8% and M9 had 5 mV.
- Attempt 4: the common gate on w, M9 still on vbp. The gain was about 1.000, but at ss and 85 C the stack needed 1.14 V.
- Kept: the folded follower with its common gate MCG on w, so that x follows w and M6's Vds stays constant, and M9 from a local low-density mirror (Vdsat 0.15 to 0.2 V). C1 alone left 9 to 27 degrees of phase margin; a cap from x to w 16 to 45; from f to w 34 to 46. C1 on f with CX from x to f gives 55 to 64 degrees and carries the sampling kick to M7's gate. Without CX, x collapsed at the kick and M6 fell to -60 to -80 mV. The least headroom over the 18 points at 1.08 V is now 147 mV for M6 and 27 mV for M7 (grid run of the builder, before the capacitors were re-centred).

Regenerative turn-on of the folded follower
-------------------------------------------

At about 0.75 V of a slow supply ramp, while z is below w + Vth6, M6 is off, x sits at vdd, and w, MCG's gate, f and M7 close a positive loop. w snaps from 0.265 to 0.14 V in 0.1 us and rings for a microsecond until z lifts M6. It is not a latch (sweeps of z up and down agree within 2.7 mV), but ngspice stopped there with 'timestep too small' at tt, wcs, 1.32 V, -40 C with the 100 us ramp. No small change removed the transition, so the startup deck limits the step to 5 ns.

Series resistor at z with the folded follower
---------------------------------------------

With the folded follower the passband deviation at tt rose from 0.04 to 0.20 dB. Its gain rises about 1.3% toward 2 MHz with a lead of 0.2 to 0.5 degrees, which adds to the lead of the 100 Ohm rppd in series with each z capacitor. Without the rppd the deviation is 0.03 dB at tt. The budget now carries the follower's gain as a pole and a zero fitted at 2 MHz, and the centring script chooses between no resistor and the rppd lengths.

Bus input at power-up and enable
--------------------------------

With the first sensor the bus input fell about 265 mV below vref at the supply ramp and at each enable edge. y rose within 50 ns on I_B while vcg, which the replica loop drives through 4 pF and the gates of ten stages, still sat low, so M2 sank current that M1 could not yet carry and the bus (1 MOhm and 2 pF) could not supply. While disabled, M1's leakage pulled the bus 28 to 257 mV low (fast_hot). With the regulated cascode the same happens through the sinks, whose line vbs decays slowly at the disable edge. A bus switch now joins the bus to cdba1's p input only after the replica loop has been in regulation for a delay, and opens on en alone, ahead of the bias cell's off when en's edge is as fast as the startup bench's 10 ns.

- The first switch logic was a NOR of en, delay and regulation. At a supply of 0.13 to 0.16 V every internal node starts at zero and the long-channel pull-ups cannot charge, so the NOR put the switch on and it leaked 51 to 56 mV onto the bus at fast_hot with the 100 us ramp. It is now a NAND of three active-high inputs and an inverter, whose power-up state holds the switch open.
- A regulation detector on the error amplifier's output alone fired while vcg was still 0.4 V above its level during the 100 us ramp (147 to 160 mV on the bus). The detector now also needs the replica OTA's mirror node, and the delay is emptied whenever the loop leaves regulation.

Signoff and the isolated p-well
-------------------------------

M6 sits in the kit's isolated p-well (isolbox) with its body on w. signoff's device table has no isolbox, so its LVS refuses the schematic ("uses isolbox, which is neither a defined subcircuit nor a device of the kit"), and its extraction sends the cell to a netlist of the project's own, whose comparison fails on the same table. Taking the isolbox out would put M6's body on vss, whose body effect spread the follower's gain by 2.4% before, so the design keeps it. The drawn CDBA is checked by the project's own Magic and netgen run instead (``make own-lvs``), and the rows that need signoff's extraction are listed in signoff/pending with reasons that start with 'tool:'.

Model in a transient
--------------------

The first THD run of the Verilog-A ladder stopped at 0.6 us with 'timestep too small'. The block bench's p and n paths rise 0.1 to 0.3% above their DC gain at 2 MHz while their phase lags, and a pole and a zero fitted to both have negative time constants. AC takes such a pair, and a transient grows without bound. Such a path now keeps its phase as a pole and drops the rise (model/modelbench.py), which moved the model's corner at tt by less than 0.1%. The follower's output impedance, an inductance of 2.9 uH behind 5.6 Ohm, rang with the 2 pF hold capacitor at each clock edge. The block bench now also reads the impedance's real part near 100 MHz (about 1.1 kOhm), which the model puts in parallel with the inductance.

Model THD against the transistors
---------------------------------

With the large-signal terms of each current path and of the follower fitted to the block bench's DC sweeps, the model gave -63.2 dB at the THD row's point at tt against -56.3 dB for the transistors, and -81 dB of second harmonic against -60 dB. Copies of the thd bench's deck at tt, run directly with ngspice on the schematic, separated the gap. With the clocked switch replaced by 2 pF on out the transistors still gave -59.6 dB, nearly all second harmonic, and a DC sweep of the bus current gave the same second harmonic at out (-64 dB at 7.5 uA, against -63.4 dB from a 20 kHz tone into the same load), so most of the missing term was static. Of the candidate terms, the curvature of the z node's capacitance (-0.17 per V) and of its conductance, and the follower's output resistance against load current, each give under -75 dB. The n path's gain changes by -0.57% per volt of z, because the mirror's output sits at z. In the ladder at low frequency i_p and i_n nearly cancel at z, and that change leaves a product of z's swing and the stage's current, which the loop must answer through the feedback resistors. The block bench now measures each path's gain 50 mV either side of z's level, and the model carries the change as beta_p_z and beta_n_z.

``make linearity`` then ran the schematic filter at full scale beside the model, and the transistors' second harmonic rose about 5 dB an octave above 200 kHz (-47.0 dB at 1 MHz at tt) while the model's stayed near -60 dB. The block bench found the n path's delay 0.78 ns longer with 7.5 uA in the path than with -7.5 uA, because the gate resistor's zero cancels a mirror pole that moves with the current, and each input's inductance 30% larger. A delay that moves with the current gives a second harmonic that grows with frequency. The bench now measures each path's delay and inductance at both currents, and the model carries their slopes (tau_p_slope, tau_n_slope, lin_p_slope, lin_n_slope). With these terms the model at tt is within 0.4 dB of the transistors up to 200 kHz and within 2 dB at 1 MHz (doc/linearity.rst).

These were the first two attempts on the model's linearity. Once M1 of the p sensors kept saturation (Input sensor headroom at full scale, attempt 3), ``make linearity`` on revision 3f80520 put the model within 0.9 dB of the schematic filter up to 1 MHz at tt and within 0.7 dB up to 500 kHz at fast_hot, where it had read 3 dB better at 20 kHz before. One gap remains, where the model is optimistic, and the clocked load's is now small.

- At 2 MHz it reads 5.5 dB better at tt (-58.5 against -53.0 dB) and 8.3 dB better at fast_hot (-68.4 against -60.1 dB), and at 1 MHz 2.9 dB better at fast_hot. Single runs at fast_hot, 2 MHz and full scale with the switch held, reading the second harmonic at every w and z (the schematic with the capacitors of an earlier centring, 0.2% smaller, and the model from the model bench's deck), found the transistors' harmonic growing again in the last stages, where the model's falls away (-64.6 against -77.4 dBc at w4), and each follower adding to it between z and w (-46.2 dBc at z1, -44.9 dBc at w1), where the model's w follows z. A third attempt gave the model's output inductance a slope against the follower's load current, measured in the block bench with 15 uA pushed into w either way (1.52 to 2.04 uH at fast_hot). It moved no harmonic at any node by 0.1 dB and was taken out again. The follower's term at 2 MHz has not been found.
- With the clocked load at 200 kHz the model is now within 0.4 dB on the optimistic side (fast_cold) and up to 1.7 dB pessimistic (slow_hot) over the five corners (CI run of revision 7ad349e), where it had read 0.4 to 3.5 dB better before, so this gap is closed within 1 dB of optimism.

These gaps are listed in signoff/pending. The project's own row model_thd prints the model's figure at the THD row's point in the same table as the transistors' thd row.

Input sensor headroom at full scale
-----------------------------------

M1 of the p sensors has z for its drain, and z sits Vgs6 above w. At ff and 85 C Vgs6 was 169 mV and M1's Vdsat 137 mV, so with a full-scale tone M1 left saturation at the trough of z. A swing run at fast_hot with probes on both sensors' M1 and on M4, M4c, M5 and M5c in all five CDBAs found M1 of the p sensors 51 mV into triode at 200 kHz and 50 mV at 1 MHz, worst in cdba5, whose z carries the output's swing while its p input carries the largest current. (An earlier probe had reported 5 mV of margin at 200 kHz. That run was not kept, and its figure is not used here.) The regulation loop then loses gain at the crest. With the ADC's switch held closed the schematic filter's THD at full scale was -54.6 dB at 200 kHz and -43.6 dB at 1 MHz at fast_hot, against -57.9 and -45.3 dB at slow_hot, where M1 kept 27 mV. No row judged the sensors' or the mirror's headroom.

The room for z is bounded below by vref + Vdsat1 and above by vdd - Vsd5 - Vdsat5c, where M5c, the mirror's cascode, also has z for its drain. At 1.08 V and 85 C this window was 405 to 647 mV, and a full-scale tone takes about 85 mV from each side. z ran from 440 mV at fast_hot to 515 mV at slow_hot, so raising it alone moved the fault to M5c, which kept 46 mV at slow_hot. Four changes were tried, each first with single-bench runs on the schematic at fast_hot and slow_hot. The first three follow, and the fourth is below.

1. vref lowered from 0.27 to 0.25 V, which widens the window from below; M4c and M5c widened from 60 to 120 um with MPV re-cut (15 to 19 um) to keep M4 and M5 at their Vsd, which widens it from above by 15 mV; and M6 cut from 80 to 26 um to raise Vgs6. M1 kept 16 mV and M5c 17 mV, and the THD at 1 MHz at fast_hot rose to -47.1 dB. But the narrower M6, in moderate inversion, lowered gm6: the follower's gain rose 2.4% toward 2 MHz at ss, bcs, 1.08 V, -40 C (1.7% before) and its output resistance went from 5.5 to 7.3 Ohm, so D spread 1.025 over the grid (``make budget``) and the corner over the grid ran from 1.604 to 2.513 MHz, which misses at ss, bcs, 1.08 V, -40 C.
2. As 1, with M6 at 55u/3u, whose Vgs6 spreads 61 mV over process at 85 C where 26u/1u spreads 74 mV. The long M6 made the follower slower still (0.92 degrees of lead at 2 MHz against 0.54), and D spread 1.028.
3. As 1, with M6's current doubled (MP, the diode of the follower's local mirror, halved to 10 um) and M6 at 60u/1u. Vgs6 rises by the current and a smaller share by the width, while gm6 stays high: the follower's output resistance fell to 2.1 Ohm and D spreads 1.021. The supply power rises from 1.22 to 1.49 mW at tt, under the 1.6 mW limit.

Attempt 3 is built. The swing bench now runs its full-scale tone at 1 MHz as well as at 2.4 MHz and judges three more rows of the project's own: M1 of every sensor, the sensors' sinks MS (now at 0.25 V), and M4, M4c, M5 and M5c, each at least 0 mV. In the CI run of revision 912100f the least margins at the named corners are 16.5 mV for M1 (fast_hot), 50.5 mV for the sinks (fast_hot) and 14.2 mV for the mirror (slow_cold), with M7 of the follower at 23.8 mV and MCG at 31.9 mV, and the THD row reads -58.3 dB at fast_hot (-54.0 dB before) and -55.6 dB at worst (slow_cold). With the switch held closed the full-scale THD at 1 MHz at fast_hot is -47.5 dB (``make linearity``), which is now set by the same second harmonic that grows with frequency at every corner (Model THD against the transistors).

Over the crossing grid (``make crossings``) the mirror misses at one point: M5c is 10.6 mV into triode at ss, bcs passives, 1.08 V, 85 C, where the bias law's currents are about 23% above those at wcs. That takes 28 mV from the room under M5c and raises z by 15 mV, so the named corner slow_hot, with wcs passives, keeps 18 mV while this point does not. A fourth attempt lowered the sinks' current by 15% (MSD in the bias cell from 40 to 47 um) and re-cut MPV to 22 um, which lowers M5's Vdsat and gives z 16 mV more room under M5c. The mirror then kept 5.3 mV at that point, and the noise at fast_hot fell to 302.9 uVrms. But the mirror's pole moved against RG's zero, the passband deviation at tt rose to 0.12 dB and the corner over the grid spread 1.5665 times (1.601 to 2.508 MHz), wider than the 1.5625 that the corner row allows. RG at 130 um brought the grid to 1.601 to 2.500 MHz, with no room at either end and 0.22 dB of passband deviation, and the sensor loop's phase margin at slow_cold fell to 47.2 degrees. Attempt 4 is not built, and the grid point stays listed in signoff/pending with its best figure from the built design, -10.6 mV.

The cascoded bias cell (Unit current against the supply) made this worse. The old cell's unit current fell about 12% from 1.2 to 1.08 V, which gave the stack its room at the low supply; the new one holds its current there. ``make crossings`` on revision 02028a8 found M5c 35.4 mV into triode at ss, bcs passives, 1.08 V, 85 C and 12.4 mV at ss, typical passives, 1.08 V, 85 C, while slow_hot kept 3.8 mV. At rest M4c had 165 mV to spare at the first point, where M5c had 33 mV, and M4 was the limit at ff, -40 C (35 mV at rest, 8.8 mV with the tone).

5. MPV, the diode that sets vcp, at 28 um with MNV at 47 um, a lower density whose Vsg grows less with heat, to move room from M4 to M5c when hot. ``make crossings`` on revision 5e85624 gave -15.3 mV at ss, bcs, 1.08 V, 85 C and 6.6 mV at ss, typical, but M4 lost its room at ff, 1.08 V: -5.5 mV at ff, wcs, 85 C (the named corner fast_hot), -5.5 mV at ff, typical, 85 C, and -1.2 to -1.8 mV at three more points. Single runs at ff, 1.08 V, 85 C had not been made before the grid. Attempt 5 was taken out again.

The row stays listed with -35.4 mV, the built design's figure over the grid, which ``make crossings`` on revision be492c5 repeats.

Output noise, stretch row
-------------------------

The output noise from 10 kHz to 2 MHz is 270.9 uVrms at tt and 320.8 uVrms at fast_hot, against the stretch row's 300 uVrms (CI run). ngspice's per-device contributions at fast_hot give the n path's PMOS mirror M4 and M5 38% of the mean-square noise (15% flicker), its gate resistor RG 24%, the sensors' sinks MS 16%, the bias cell 7%, the sensors' amplifiers 7%, the followers 5% and the ladder's ten rppd only 4%. The noise is current noise on the z nodes, integrated as the signal is, so node scaling does not change it, and at a fixed 10 kOhm transimpedance only the bias currents' noise can be cut. RG carries no DC current, so its noise voltage moves the mirror's gates and M5 turns it into 4kT RG gm5^2 at z, about 2.5 times M5's own channel noise, because RG gm4 must be about 3 to cancel the mirror's pole. Noise is highest hot because of kT and the bias law (35.7 uA in the mirror at fast_hot, 20.6 uA at slow_cold). Each attempt degenerates the mirror with an rppd under M4 and M5, puts the same resistor under the bias cell's MPV (so that vcp follows M4's source) and under the replica's MPR, and re-cuts RG for the slower pole. Degeneration lowers both the flicker noise and the gm^2 that carries RG's noise by (1 + gm Rs)^2.

- Attempt 1: Rs of 6 um (about 810 Ohm at tt), RG from 75 to 100 um. Noise 291.6 uVrms at fast_hot and 248.0 at tt. The corner (1.6134 to 2.4443 MHz), passband, stopband, power, THD (-54.5 dB at fast_hot), phase margins, follower headroom, start-up and the mismatch rows stay met, and the n path's delay moves under 0.04 ns. The n path's headroom at the crest of a full-scale tone at 1.78 MHz falls from 15 to 3 mV for M4 and M5 at fast_hot and from 58 to 10 mV for M1 of the n sensor at slow_hot.
- Attempt 2: Rs of 9 um, RG 112 um. Noise 282.1 uVrms at fast_hot, but M1 of the n sensor (-13 mV) and M4 and M5 (-3 and -2 mV) leave saturation at the same crest.
- Attempt 3: Rs of 3 um, RG 48 um, and a PMOS gate capacitor (24u/2.5u) on the mirror's gate, so that the zero needs a smaller RG. Noise 287.0 uVrms at fast_hot with 9 to 11 mV of headroom for M4 and M5, but the corner at fast_hot falls to 1.6094 MHz and the n path's delay spread over the corners grows from 0.40 to 0.64 ns, which the crossing grid's low end (1.602 MHz) does not have room for.

These were single-corner runs on a copy of this revision, schematic only (noise at the five corners, the other rows at the corners named above); the crossing grid, the budget, the rin, function and model rows and the planted faults were not run on them. Attempt 1 meets the stretch row but is not built into this revision: it takes two more rppd into every drawn CDBA, and it leaves the n path 3 mV from triode at the crest at fast_hot, where no row judges the n path's headroom yet. The row stayed missed at 320.8 uVrms. On the extraction, with the circuit since built (the sensors' pairs at 40u/4u on their tails, the cascoded bias cell), the full signoff run on revision 7bd0056 gives 281.3 uVrms at tt and 334.7 uVrms at fast_hot, and the row is listed in signoff/pending with that figure; no attempt has been run on that circuit.

The THD stretch row (-46 dB) has been met since the regulated-cascode sensor, at -54.0 dB worst (fast_hot) and -54.0 dB over the crossing grid, so no attempt was made on it.

Unit current against the supply
-------------------------------

The beta multiplier's unit current rose 11.2% from 1.08 to 1.32 V at tt, 27 C, and the CDBAs' tail copies 19%, because the drains of the core's NMOS pair and of every copy followed vdd. On the extraction the corner then left its row at both ends of the crossing grid: 1.5973 MHz at ff, wcs, 1.32 V, 85 C and 2.5152 MHz at ss, bcs, 1.08 V, -40 C, a spread of 1.575 that no centring can fit into the window's 1.5625. A scratch run that held MNB's drain at a fixed level left a rise of 0.43%, and a longer MNB (L = 8 um) alone still gave 7.8%.

The bias cell now cascodes its core and its copies (Design review, Review of the supply-independent bias). Three steps were run with the supply swept at ss, 85 C, the point with the least room under vbp, on the bias cell of working copies of revision 8776f2a.

1. MNA as a plain diode and cascodes on the copies only: the unit current rose 4.0% there.
2. MNA on a low-voltage cascode as well, so that MNA and its copies sit at the same Vds: 2.04%.
3. As 2, with RB at 42.5 um so that the unit current at tt, 27 C, 1.2 V is that of the old cell: 2.65%, and 4.8% with bcs passives.

Step 3 is built. At the other eight process and temperature points the unit current moves 0.6 to 1.4% from 1.08 to 1.32 V and the tails 1.2 to 1.8%, where their own Vsd follows vdd. At ss, 85 C and 1.08 V the vbp branch's cascode is 179 mV below its Vdsat, because vbp keeps its old density for the CDBAs' sources, so the 2% aim is missed at that point alone. The corner at the grid's two ends moved to 1.6066 and 2.4818 MHz with the old input sensors.

Supply ripple
-------------

A ripple on vdd, with en on the same rail, reached out at -10.5 dB at 2.0 MHz at tt on the extraction (psrr bench, signoff sim on revision 3c3e67b). With the bias cell on a quiet supply the CDBAs alone gave -11.6 dB with their bias lines following vdd. The ripple entered through vcg, through the sensors' PMOS pairs, whose n-well on vdd couples about 2.9 pF into each pair and modulates its threshold, and through the follower. Four attempts were run at tt on the extraction, on working copies between revisions 8776f2a and 02028a8 (single psrr and ac runs with signoff sim), the whole filter unless named.

1. The sensors' pairs on their tail t, at the old 80u/2u: -16.8 dB, but t fell 78 mV with the body effect gone and MPA was 5 mV into triode at tt and 22 mV at slow_hot. At 40u/4u (the same gate area, so the same matching) MPA keeps 31 to 43 mV at every corner and the whole gives -16.1 dB at tt and -15.6 dB at fast_hot. At 20u/8u t reached 0.94 V at slow_hot, which took MT out of saturation. The 40u/4u pair is built.
2. The follower's M9 at 140u/4u and its diode MP at 4.65u/4u, to hold M9's gate on vdd: -18.3 dB, but the follower's rise toward 2 MHz vanished (alpha at 2 MHz 1.009 against 1.019), the passband deviation reached 0.39 dB at tt and the corner 2.4884 MHz at fast_cold. A capacitor of 4 or 8 pF from M9's gate to vdd added 0 to 1.5 dB more. Not built.
3. A capacitor of 0.5 to 2 pF from the mirror's node m to vdd: the whole was 0.3 to 1.3 dB worse than without it. Not built.
4. The cascoded bias cell of the previous section with the old sensors: -11.1 dB. With attempt 1 and the replica's pair at 40u/4u on its own tail, as the sensors': -20.3 dB at 2.1 MHz at tt.

Runs with one path rippled at a time and ideal bias lines name what remains: the subtractor's mirror (-22 dB at 1 MHz and -17.6 dB at 20 MHz), whose node m must follow vdd and so charges its capacitance to vss into z, the follower through M9, whose gate holds to vdd only by the ratio of its gate capacitance to Cgd9 (-17.4 dB at 1.6 MHz), and vcg (an ideal vcg at the CDBAs moves the whole from -15.7 to -22.0 dB at 2 MHz). The sensors now pass -35 dB or less. The full signoff run on revision 7bd0056 gives -20.3 dB at 2.0 MHz at tt and -15.3 dB at 1.59 MHz at slow_hot, and ``make crossings`` -11.4 dB at ss, bcs passives, 1.08 V, 85 C. The row stays listed in signoff/pending with these figures.

Corner over the range on the extraction
---------------------------------------

The corner's row is 1.6 to 2.5 MHz, and over the crossing grid the design aims to hold it 0.5% inside, 1.608 to 2.487 MHz, a spread of 1.5466. The cascoded bias brought the grid's two ends to 1.6066 and 2.4818 MHz (1.5448) with the old input sensors. The sensors' pairs on their tails (Supply ripple, attempt 1) widened it again. Single runs of the ac bench at the two ends (ff, wcs, 1.32 V, 85 C and ss, bcs, 1.08 V, -40 C) on working copies of revision 2def153, before the capacitors were re-centred, each with the pairs of the sensors and the replica changed in the extraction and the schematic netlists alike, gave these spreads.

==================================== ========== ========== ======== ===================
sensors' and replica's pair          low end    high end   spread   worst ripple at tt
==================================== ========== ========== ======== ===================
80u/2u, body on vdd                  1.6064     2.4812     1.5446   -11.6 dB
80u/2u, body on the tail             1.5992     2.4757     1.5481   MPA in triode
56u/3u, body on the tail             1.6085     2.4936     1.5503
40u/4u, body on the tail (built)     1.6155     2.5115     1.5546   -20.3 dB
160u/4u, body on the tail            1.6154     2.5131     1.5557
40u/4u, tail MT at 120u/8u           1.6160     2.5123     1.5547   -20.4 dB
==================================== ========== ========== ======== ===================

The body on the tail costs about 0.2% and the longer pair about 0.4% more. It is the length, not the lower gain (160u/4u spreads as much as 40u/4u) nor the tail's output resistance (MT at 120u/8u). The built design keeps the rejection, and the capacitors were re-centred between the grid's ends, which leaves 0.3% at either end of the row instead of 0.5%. ``make crossings`` on revision be492c5 gives 1.605 MHz at ff, wcs, 1.32 V, 85 C and 2.493 MHz at tt, bcs, 1.08 V, -40 C, a spread of 1.553, while ``make budget`` on the same revision puts D's spread at 1.0118, inside the 1.0135 that the aim needs. The budget's corner is 0.65 to 0.91% above the transistors' at every wcs point and 0.03 to 0.19% below it at every bcs point (Error budget), so a term that follows the passives' corner is missing from the block bench's parameters, and the budget can't yet say which part of the CDBA to change. The aim stays listed in signoff/pending with its figure.
