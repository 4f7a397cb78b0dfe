Design review
=============

The plan was reviewed before design by hand calculation, and a second reading of the plan and the specification raised three more cases. The first cut on transistors was then run over the crossing grid, which showed six more faults. Two architecture changes answered them, a regulated-cascode input stage and a folded follower, and each was reviewed by one reviewer before it was built into the cells. The filter with the drawn CDBA in all five instances then showed nine more cases, and a third change, a bias cell whose current does not follow the supply, was reviewed by one reviewer before it was built. Each row gives the case, its severity, what was done, and the test or run that covers it with its present result. Every present result is on the project's extraction of the drawn CDBA. Unless another run is named, results are from the CI run of the revision that the README describes (its spec/table.md under build/signoff), from ``make crossings`` (Crossings) and from ``make budget`` (Error budget), on the revisions that the README names.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix or reason for none
     - Test and present result
   * - The follower's body effect makes alpha = v_w / v_z less than 1, and every integrator scales by it, so the specification's capacitors put the corner low.
     - serious
     - M6 sits in an isolated p-well with its body on w, and the folded follower holds M6's Vds constant, so alpha is 1.002 to 1.007 over the grid (``make budget`` on the extraction). The capacitors are drawn from the block bench at tt (model/centre.py) and scaled once against the transistors' corner at tt.
     - block bench over the grid (``make budget`` on revision be492c5, extracted CDBA): alpha 1.0017 to 1.0069; corner_typical at tt and the corner row at every named corner, CI run.
   * - A diode-connected vcg replica runs M1 at another Vds than the stages, so every input sits below vref and the output shifts.
     - serious
     - Each input stage's OTA takes its reference from vcg, which the bias cell's error amplifier sets so that a replica stage's input sits at the vref pin. The pin sees only a gate.
     - ac prints the inputs against vref: within 0.35 mV at every named corner on the extraction (full signoff run on revision 7bd0056); replica phase margin 64.2 to 72.4 degrees over the grid.
   * - The offset budget left out the input stages' voltage offsets, the length mismatch and the copies' Vds imbalance, and used 3 sigma where all 30 samples must pass.
     - serious
     - No current is copied in the input stage any more. The offset comes from the sinks (100u/10u), the n path's mirror (24u/1.25u, under the plan's 2.5 um, because a longer mirror's delay spread D by 1.024), the OTAs' pairs and loads, and the error amplifier, whose loads were enlarged. The budget prints each term from the kit's coefficients.
     - mc_offset over 30 samples at slow_cold, CI run: -7.5 to 13.0 mV; budget 14.55 mV for the systematic part plus 3.2 sigma (``make budget``).
   * - Under the bias law M2 enters triode at the hot corners, and an uncascoded copy then has a gain far from 1.
     - serious
     - The regulated cascode has no shunt and no copy: the input current passes through M1 to z or to the mirror.
     - block bench beta 0.998 to 1.001 over the grid; beta's share of D 1.0014 (``make budget``).
   * - Mirrors sized for matching put about 1.5 pF on y; the current transfer's delay is well above the budget's 0.6 degrees and does not track the filter's R C over corners.
     - serious
     - The delay was cancelled by an rppd in series with each z capacitor until the crossing grid showed that the cancellation does not track (case 12 below). The regulated cascode leaves 0.2 to 0.3 ns on the p path, and a gate resistor cancels the n path's mirror; the series rppd is gone.
     - ``make budget``: delay's share of D 1.0069; D spreads 1.0118 over the grid against 1.024.
   * - Each input is inductive, L_in about C_y / (gm1 gm2), which moves the corner and the passband.
     - serious
     - The rin and block benches print L_in at 2 MHz, and the budget and the model carry it. With the regulated cascode L_in is 3.8 to 11 uH.
     - ``make budget``: L_in's share of D 1.0068; model row within 0.61% of the extracted filter, CI run.
   * - The drawn CDBA's DRC, LVS and extraction would not be checked by a configuration of kind models.
     - serious
     - signoff/cdba.toml, of kind analog, runs the kit's DRC, signoff's LVS and extraction and the input resistance rows. signoff can't handle the isolbox, so LVS and extraction are open items with 'tool:' reasons, and ``make own-check`` stands in.
     - drc passes with no error (``signoff run signoff/cdba.toml``, CI run); own LVS matches 38 devices and 28 nets (``make own-check``); every bench of signoff/cumlad.toml runs on the project's own extraction.
   * - An enable edge or power-up can pull the bus input and draw current from vref while vcg charges.
     - minor
     - A bus switch joins the bus to cdba1's input only after the replica loop has been in regulation for a delay, and opens on en alone (case 16).
     - bus_excursion row (own), CI run.
   * - w1 swings about +-158 mV at slow_cold, and M7 leaves saturation at its trough; I_B and I_F were sized at tt.
     - minor
     - Node scaling of the resistors from w1 to w4 keeps every w within about +-80 mV; M7 is 64u/0.13u.
     - follower headroom rows at the named corners (CI run) and over the grid: M7 keeps 22.0 mV at least.
   * - Centred at 1.98 MHz, slow_hot has about 1% of room.
     - minor
     - The capacitors are centred on the geometric middle of the crossing grid's spread, 1.976 MHz at tt.
     - ``make crossings`` on the extraction: 1.605 to 2.493 MHz over the 36 points.
   * - A function bench with a 100 us ramp and the switched load would break CI's time.
     - minor
     - The function bench uses the 1 us ramp; the startup bench, on the bias cell, the bus switch and one CDBA, covers 100 us.
     - .ci/run prints its time.

Review of the first cut over the crossing grid
----------------------------------------------

The first cut met every row at its four named corners. The crossing grid (ss, tt and ff against rppd and cap_cmim at wcs, typical and bcs, at 1.08 and 1.32 V, -40 and 85 C) showed these faults, and the locked corners gained fast_hot (ff, 1.08 V, 85 C, wcs passives).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix or reason for none
     - Test and present result
   * - 12. The corner spanned 1.525 to 2.593 MHz and D 0.870 to 0.991 (ratio 1.139 against 1.024). The current paths' delay (17.6 and 14.8 ns at tt) followed the MOS, the supply and the temperature, and the series rppd that cancelled it followed the passives.
     - serious
     - The regulated-cascode input stage, whose delay is under 0.5 ns, and the folded follower, whose gain no longer falls with heat (reviews below). Design failures, Corner over the crossing grid.
     - ``make budget``: D 1.0048 to 1.0167, spread 1.0118; ``make crossings``: 1.605 to 2.493 MHz, inside the row at every point.
   * - 13. Passband deviation above 0.5 dB at 10 of 36 points, up to 1.51 dB.
     - serious
     - As case 12.
     - ``make crossings``: 0.034 to 0.159 dB.
   * - 14. At 1.08 V and 85 C M6 left saturation at every process (-61 mV at fast_hot), M7 reached -20 mV.
     - serious
     - The folded follower: M6's drain is x, which its common gate holds at w + Vsg, and M9 comes from a local low-density mirror.
     - follower headroom rows (M6, M7, M9, MCG, MS) at every named corner, CI run; ``make crossings``: least margins M6 177, M7 22, M9 68, MCG 29, MS 128 mV.
   * - 15. The THD bench drove a fixed 7.5 uA, so w did not carry 150 mVpp at every corner; THD was -34.1 dB at fast_hot.
     - serious
     - The THD bench sets its drive from the run's own transimpedance at 200 kHz and prints the fundamental it got.
     - thd row at every named corner, CI run; ``make crossings``: 149.8 to 150.0 mVpp, THD -61.9 to -54.4 dB.
   * - 16. An enable edge pulled the bus input about 250 mV below vref.
     - minor
     - Fixed at its cause, the input stages running before they regulate: the bus switch (Design failures, Bus input at power-up and enable).
     - bus_excursion row at every named corner, both ramps and both edges, CI run.
   * - 17. M1's Vds was Vgs2 - vref; at ff and 85 C M1 entered triode and the input resistance reached 658 Ohm.
     - serious
     - The regulated cascode has no such stack.
     - rin rows on the extracted cell (``signoff run signoff/cdba.toml`` and the full run, CI run): at most 98.8 Ohm at p and 29.0 Ohm at n; ``make crossings``: 7.0 to 98.8 Ohm.

Review of the regulated-cascode input stage
-------------------------------------------

The proposal replaced each input sensor by a regulated cascode (a sink MS, a pass device M1 and an OTA that drives M1's gate), fed the p path straight to z and the n path through a cascoded PMOS mirror with a gate resistor, and turned the bias cell's replica into one such stage at vref. One reviewer ran the scratch netlists over the grid.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix or reason for none
     - Test and present result
   * - The corner over the grid still spread 2.504 / 1.594 = 1.571 against the 1.5625 window, mostly from the old follower's alpha (share 1.020).
     - serious
     - The folded follower (next review), then the capacitors re-centred.
     - ``make crossings``: 1.605 to 2.493 MHz.
   * - The proposal dropped the bus switch; the bus moved up to 303 mV at power-up, enable and disable edges, and 164 mV while disabled at fast_hot.
     - serious
     - The bus switch is kept, and its ready signal now also needs the replica loop in regulation.
     - bus_excursion row, CI run.
   * - The n path's mirror cascode M4c was in triode at seven hot points (-49 mV, -74 mV with a tone).
     - minor
     - Mirror at W/L 19 (24u/1.25u), cascodes 60u/0.5u, and a vcp generator that tracks Vdsat. The plan's L of 2.5 um cost the delay term (1.024), so it was not taken.
     - the builder's tone at 1.78 and 2.4 MHz over the grid: M4c +4 mV, M4 +5 mV; M5c -1 mV at ss, bcs, 1.08 V, 85 C, which no row judges.
   * - The bus input's phase margin fell to 46.1 degrees with +7.5 uA into p1.
     - minor
     - The stab bench measures the bus loop at +-7.5 uA too, and RC was raised to 5.2 kOhm.
     - sensor phase margin over the grid 50.4 to 60.6 degrees (``make crossings``).
   * - The offset budget's parts were wrong (OTA loads 0.44 mV, not 0.2; the error amplifier's loads 1.60 mV of the common 1.74 mV).
     - minor
     - The pair table in model/corners.py was corrected, and the error amplifier's loads enlarged to 22u/8u.
     - ``make budget``: 160 nA per CDBA at z, 0.50 mV per input, 0.76 mV common; mc_offset, CI run.
   * - Found after the build, by a swing run with probes on the sensors: M1 of the p sensors leaves saturation at full scale at fast_hot (51 mV into triode at 200 kHz in cdba5), because z sits only Vgs6 above w. Full-scale THD with the switch held is -43.6 dB at 1 MHz there.
     - serious
     - vref lowered to 0.25 V, M4c and M5c widened with MPV re-cut, and M6's current doubled with M6 at 60u/1u, which lifts z by 50 mV at fast_hot and keeps gm6 (Design failures, Input sensor headroom at full scale, attempt 3).
     - swing rows sensor_m1_headroom, sensor_ms_headroom and mirror_headroom at 1 and 2.4 MHz, CI run; ``make crossings``: M1 19.5 mV at least, the mirror -35.4 mV at ss, bcs, 1.08 V, 85 C and -12.4 mV at ss, typical passives, 1.08 V, 85 C (listed in signoff/pending).
   * - The noise stretch row missed at three of six corners (up to 324 uVrms).
     - minor
     - None: a stretch row.
     - noise row (stretch), CI run.
   * - vcg at vref left the error amplifier's sink 22 mV of margin.
     - minor
     - The sink was widened to 55u/5u and its loads matched to its density.
     - at least 70 mV over the grid (builder's operating point); replica phase margin 64.2 to 72.4 degrees (``make crossings``).
   * - Leaves were hand-written netlists and the text and netlist disagreed on the z resistor.
     - minor
     - current_sensor, subtractor and bias are xschem with a reason beside each device; the z resistor was later removed (Design failures, Series resistor at z).
     - ``make netlist``.

Review of the folded follower
-----------------------------

The proposal replaced the flipped voltage follower by a folded one whose PMOS common gate MCG is driven from w, with a local mirror for M9 and compensation of C1 on f and CX from x to f. One reviewer ran it in a copy of the project with the old input stage.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix or reason for none
     - Test and present result
   * - 1. With the old input stage the corner row still failed (fast_cold 2.606, fast_hot 1.636 MHz, ratio 1.593).
     - serious
     - Built together with the regulated-cascode input stage, whose delay is small.
     - corner row at every named corner, CI run; ``make crossings``.
   * - 2. With the old input stage D spread 1.179, because the old follower's alpha had partly cancelled the delay's drift.
     - serious
     - As case 1.
     - ``make budget``: 1.0118.
   * - 3. The corner moved 4.7 to 7.4%, and the follower's gain rises 1 to 1.5% toward 2 MHz with a lead of 0.3 to 0.5 degrees.
     - serious
     - The block bench prints alpha at 2 MHz and its phase; the budget and the centring carry them as a pole and a zero; the capacitors were re-centred.
     - corner_typical at tt, CI run.
   * - 4. The passband margin became thinner (0.37 dB at slow_cold).
     - minor
     - The series rppd at z, whose lead added to the follower's, was removed.
     - ``make crossings``: at most 0.16 dB.
   * - 5. THD at fast_hot -38.0 dB, from before cdba1's follower.
     - serious
     - The regulated-cascode input stage.
     - thd row, CI run; ``make crossings``: -54.4 dB at worst.
   * - 6. The startup bench stopped with 'timestep too small' at tt, wcs, 1.32 V, -40 C on the 100 us ramp; the follower's turn-on is regenerative while M6 is off.
     - minor
     - No small change removed the transition, which is not a latch; the deck limits the step to 5 ns.
     - startup row, CI run.
   * - 7. The swing bench measured M6 against f, and the stab and block benches landed on a false operating point.
     - minor
     - swing measures M6 as x - w and adds M9, MCG and MS; stab and block set z by a sweep to w = vref; the follower_body fault was regenerated.
     - follower headroom rows and the fault, CI run.
   * - 8. Headroom was thin (MCG 16.9, M9 30.7, M7 20.2 mV).
     - minor
     - M7 widened to 64u, the currents trimmed; a headroom row for each device.
     - ``make crossings``: MCG 29, M9 68, M7 22 mV at least.
   * - 9. The function row came within 0.01 dB of its maximum at fast_hot.
     - minor
     - Rechecked after re-centring.
     - function row, CI run.
   * - 10. The noise stretch row missed when hot (330 uVrms at fast_hot).
     - minor
     - None: a stretch row.
     - noise row (stretch), CI run.

Review of the drawn CDBA in the filter
--------------------------------------

The filter was run with the project's extraction of the drawn CDBA in all five instances through signoff's ``extracted`` key, at the ends of the crossing grid, and with a ripple on its supply, and scratch decks built from the project's benches ran it at its limits (sleep, overload, enable with a bus current, power-up without vref, noise beyond the band). The cases are numbered on from the first cut's. Cases 22 to 26 are not built yet: each stays in signoff/pending under its own key, and the datasheet lists them under Not verified.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix or reason for none
     - Test and present result
   * - 18. Three tool rows of signoff/pending (cdba:pex, cdba:spec and extracted-cdba) no longer held with signoff 1.6c: with ``extracted`` naming the project's extraction, pex and the rin rows passed in signoff/cdba.toml, and signoff/cumlad.toml ran the ac bench on the extraction in all five instances. cdba:lvs held: the schematic side of signoff's LVS stops at the isolbox.
     - serious
     - Both configurations name ``build/extracted/cdba_own.spice`` as the cdba cell's ``extracted`` netlist, and the three rows left signoff/pending. cdba:lvs stays, with ``make own-lvs`` (Magic and netgen, the isolbox checked on the GDS) standing in.
     - ``signoff run signoff/cdba.toml`` on revision be492c5: SIGNOFF OPEN on lvs alone, with pex PASS (2217 fF of wiring), spec PASS (rin_p 64.5 to 98.8 Ohm and rin_n 7.7 to 29.0 Ohm over the five corners) and drc PASS. The full ``signoff run signoff/cumlad.toml`` on revision 7bd0056 ran every bench on the extraction in all five instances.
   * - 19. The own extraction wrote every finger as a device (325 MOS devices a CDBA against the schematic's 31) and named inner nets by position, so a transient ran about 9 to 14 times slower (thd at tt 10 min 20 s) and probes and loop breaks could not reach the CDBA's nodes.
     - serious
     - layout/own_lvs.py merges each device's fingers into one instance with their ng and summed junction areas and perimeters, drops the shorted dummies, and names devices and nets as the schematic does, from labels on the inner nets. The stab bench opens the CDBA's loops on a copy of the extraction. The leaves' estimated wire loads and the configuration cumlad-extracted are gone.
     - ``make own-extract``: 38 devices (30 shorted dummies dropped), 283 wiring capacitors, 2216.9 fF. The full ``signoff run signoff/cumlad.toml`` on revision 7bd0056 ran every bench on the extraction in 7 min 17 s for its rows and 5 min 6 s for its planted faults, the thd bench at tt in 2 min 24 s, with ``make crossings`` running beside it.
   * - 20. On the extraction the corner was 1.5973 MHz at ff, wcs, 1.32 V, 85 C and 2.5152 MHz at ss, bcs, 1.08 V, -40 C, a span of 1.575 against the window's 1.5625, because the bias law's unit current rose about 11% from 1.08 to 1.32 V.
     - serious
     - The cascoded bias cell (next review), so the unit current moves 0.6 to 1.4% over the supply at eight of nine process and temperature points and 2.65% at ss, 85 C. The z capacitors were re-centred on the extraction between the grid's two ends (Design failures, Unit current against the supply, and Corner over the range on the extraction).
     - ``make crossings`` on the extraction: 1.605 MHz (ff, wcs, 1.32 V, 85 C) to 2.493 MHz (tt, bcs, 1.08 V, -40 C), inside the row at every point but 0.2 to 0.3% short of the 0.5% margin at both ends (listed in signoff/pending); ``make budget``: D 1.0048 to 1.0167, spread 1.0118 against 1.0135.
   * - 21. A supply ripple reached out at -9.9 dB at 1.89 MHz at tt and -10.2 dB at 1.59 MHz at fast_hot. vcg carried it to every input, and the sensors and the follower each passed it at -4 to -5 dB.
     - serious
     - The cascoded bias cell, the sensors' and the replica's amplifier pairs in n-wells of their own tied to their tails at 40u/4u, and vcg's capacitor from 4 to 1.35 pF. Three more attempts are in Design failures (Supply ripple).
     - supply_ripple row (psrr bench) at every named corner, full run on revision 7bd0056: -20.3 dB at tt to -15.3 dB at 1.59 MHz at slow_hot; ``make crossings``: -21.7 to -11.4 dB (ss, bcs, 1.08 V, 85 C). Missed, listed in signoff/pending.
   * - 22. With en low the bus switch's ready signal floated; at ff, 1.32 V, 85 C it sat at mid-rail and the switch's inverter drew 33.7 uA (38.6 uA in all).
     - serious
     - Not built yet: a defined level on every node with en low.
     - none yet; listed in signoff/pending (sleep-current).
   * - 23. Four times full scale into iin cut off M1 of cdba1's p sensor at slow_cold and moved the bus by volts; at slow_hot +30 uA DC cut off cdba1's n sensor and the ladder oscillated at 1.78 MHz with 307 mVpp.
     - serious
     - Not built yet: input stages that hold their node beyond the sink's current.
     - none yet; listed in signoff/pending (overload).
   * - 24. With a bus current and en low, or before the switch closes at power-up, nothing held the bus: it swung to 3.8 V through the bench's 1 MOhm, and the switch closed 3.4 us after en rose.
     - moderate
     - Not built yet: a park path for the bus while disabled.
     - none yet; the bus excursion row runs with no bus current; listed in signoff/pending (bus-park).
   * - 25. With vref absent the detector still asserted its ready signal and the switch closed.
     - minor
     - Not built yet: the detector also sees the inputs at vref.
     - none yet; listed in signoff/pending (vref-late).
   * - 26. The ADC samples the noise above 2 MHz as well: 422 uVrms at tt and 450 at fast_hot to 200 MHz, against 271.6 and 322.1 in the row's band. The n path's mirror with its gate resistor gave 61% of the in-band noise at fast_hot.
     - moderate
     - Not built yet: the datasheet's noise rows give the sampled noise as an estimate; the stretch row is unchanged.
     - none yet; listed in signoff/pending (sampled-noise).
   * - 27. In scratch decks a slow en edge turned the bias off before the bus switch opened. The rin rows measure cdba5's place alone.
     - minor
     - The datasheet and README require a logic gate on en and name rin's place.
     - none

Review of the supply-independent bias
-------------------------------------

The proposal kept the constant-gm law of the beta multiplier and cascoded its NMOS pair (MNAc and MNBc on a new line vbc) and the tail copy MNT, with MIM decoupling of the PMOS lines to vdd and of the NMOS lines to vss, so that the unit current stays within 2% from 1.08 to 1.32 V at nine process and temperature points. One reviewer ran the scratch netlists with the supply swept at those points. The reviewer held the diagnosis, the cascodes' Vds at ff, 85 C, 1.32 V, the room for MNT's cascode under vbt, the power (about 17 uW more), the mismatch of the new devices, the sinks' line vbs (-38 to -53 dB of ripple) and MIMs to vdd on vbp, vbt and vcp.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix or reason for none
     - Test and present result
   * - 1. vbp has the least room when hot: 0.267 V at ss, 85 C, bcs passives, 1.08 V, against about 0.39 V for a cascoded stack. vbp also feeds the follower's MB, the bus switch and the cell's own sources.
     - serious
     - The core has its own wide mirror, MPCD and MPCM at 80u/8u on a line vbm, cascoded on vbp. vbp is made as before by MPD from a copy of MNA, so every source on vbp keeps its ratio.
     - The vbp branch's copy is still 179 mV below its Vdsat at ss, bcs, 85 C, 1.08 V, where the unit current rises 4.8% over the supply (Design failures, Unit current against the supply).
   * - 2. A low-density diode gives vbc no valid level.
     - serious
     - vbc comes from a diode of the cascodes' density over a 15 kOhm rppd carrying I_B/2, so its drop follows the copies' Vdsat. MNBc runs at a quarter of MNAc's density.
     - unit current within 0.6 to 1.4% over the supply at eight of the nine points (supply sweeps of the bias cell on working copies of revision 8776f2a; Design failures, Unit current against the supply).
   * - 3. The cascodes add a state with no current (vbc at 0 V).
     - serious
     - MPSTC lifts vbc from the start-up branch, whose sensor now watches vbp, because vbm sagged while the PMOS cascodes were off and locked the cell at slow_cold with the 100 us ramp.
     - startup row at every named corner with both ramps, CI run.
   * - 4. vcg carries the ripple into the ten sensors' MPB, whose n-well on vdd couples about 2.9 pF; a MIM on vcg would need about 180 pF, and the replica loop loses its margin beyond about 15 pF.
     - serious
     - The sensors' pairs and the replica's pair sit on their own n-wells tied to their tails. vcg's own capacitor went from 4 to 1.35 pF.
     - supply_ripple row, CI run: -20.3 dB at tt to -15.3 dB at slow_hot (listed in signoff/pending).
   * - 5. There is no room for a cascode under vcp (0.318 V at ss, 85 C, bcs).
     - moderate
     - MNV stays uncascoded at L = 4 um, re-cut to 38 um for vcp's old level.
     - mirror headroom row, CI run; ``make crossings``.
   * - 6. The tails still rise about 2% with ideal cascodes, because their own Vsd follows vdd.
     - minor
     - None in the bias cell: the tail is the CDBA's.
     - tails 1.2 to 1.8% over the supply; ``make budget`` prints D's spread.
   * - 7. The unit current falls 7 to 10% with MNB's drain at 0.30 V.
     - minor
     - RB from 44 to 42.5 um and MNT to 11 um restore the unit current and the tails of the old cell at tt, 27 C, 1.2 V.
     - ac corner at tt moved by 0.5 kHz (single ac runs at tt on working copies of revision 8776f2a, schematic).
   * - 8. vbc and the cascodes' midpoints float with en low.
     - minor
     - Off switches on vbm, vbc and every cascode midpoint.
     - startup bench with en low (CDBA supply current under 0.9 uA at tt, a single run on a working copy of revision 8776f2a); the sleep row of the project's own is not built yet (signoff/pending, sleep-current).
