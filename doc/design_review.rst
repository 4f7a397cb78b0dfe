Design review
=============

The plan was reviewed before design by hand calculation, and a second reading of the plan and the specification raised three more cases. Each row below gives the case, its severity, what was done, and the test or run that covers it with its present result. Results come from the full ``signoff run signoff/cumlad.toml`` of the revision that the README describes, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix or reason for none
     - Test and present result
   * - The follower's body effect makes alpha = v_w / v_z less than 1, and every integrator scales by it, so the specification's capacitors put the corner low.
     - serious
     - The capacitors are drawn from the block bench's alpha, beta and C_par at tt (model/centre.py), then scaled once against the transistor run at tt. With M6's body at vss alpha was 0.848 to 0.868, lower than the plan's 0.92 to 0.94, so M6 now sits in an isolated p-well with its body on w: alpha is 0.948 to 0.961.
     - block bench alpha at four corners; ac corner_typical 1.977 MHz at tt (met), corner 1.616 MHz at slow_hot (met).
   * - A diode-connected vcg replica runs M1 at another Vds than the stages, so every input sits below vref and the output shifts.
     - serious
     - vcg comes from a loop in the bias cell: an error amplifier compares the replica sensor's input with the vref pin and drives vcg, so the replica runs at the stages' own levels and the pin only sees a gate. A loop that sensed the replica's current was tried first and had false operating points (Design failures).
     - ac prints p1 and n1 against vref: 1.0 to 1.5 mV below it at every corner; replica phase margin 67 to 70 degrees (met).
   * - The offset budget left out the input stages' voltage offsets, the length mismatch and the copies' Vds imbalance, and used 3 sigma where all 30 samples must pass.
     - serious
     - M1 and the replica's M1 have W L of 100 um^2, M2 and its copies L of 5 um (138 um^2), both copies are cascoded, and the PMOS mirror is cascoded as well so that M4 and M5 see the same Vds. The PMOS mirror has L of 1.25 um, under the plan's 2.5 um, because its delay does not track the filter (Design failures, Corner spread); its pair adds about 90 nA of the 203 nA sigma. The budget prints each term from the kit's coefficients.
     - mc_offset over 30 samples at slow_cold: -11.4 to +13.2 mV (met); budget 18.1 mV for the systematic part plus 3.2 sigma. The DC weights are tested on the linear ladder only; no transistor weight run was made.
   * - Under the bias law M2 enters triode at the hot corners, and an uncascoded copy then has a gain far from 1.
     - serious
     - Each copy has a cascode gated by vcg, the same device as M1, so its drain sits at the input's level.
     - block bench beta_p 0.984 at slow_hot against 0.989 at tt; ac corner at slow_hot 1.616 MHz (met).
   * - Mirrors sized for matching put about 1.5 pF on y; the current transfer's delay is well above the budget's 0.6 degrees and does not track the filter's R C over corners.
     - serious
     - y carries a 2.5 pF cap_cmim besides about 2 pF of gates, and the beta multiplier holds gm constant on rppd. The remaining delay is cancelled by an rppd resistor in series with each z capacitor.
     - budget D_fast_cold / D_slow_hot = 1.008 against 1.024 (met); ac corner 1.616 to 2.475 MHz over the corners (met); mc_corner least sample 1.606 MHz (met).
   * - Each input is inductive, L_in about C_y / (gm1 gm2), which moves the corner and the passband.
     - serious
     - The rin bench prints the 2 MHz impedance and L_in, and the budget carries L_in and the follower's output impedance.
     - rin and block benches at 2 MHz: L_in 7.7 to 17 uH; model row (Verilog-A ladder fed from the block bench against the transistors) 0.61 to 0.77% (met).
   * - The drawn CDBA's DRC, LVS and extraction would not be checked by a configuration of kind models.
     - serious
     - A configuration of kind analog for the drawn CDBA comes with the layout.
     - not built; listed as open.
   * - An enable edge or power-up can pull the bus input and draw current from vref while vcg charges.
     - minor
     - en drives off, which holds every y and the replica's yr low while disabled; the replica loop compares voltages, so the vref pin carries only a gate's current. Holding y until vcg is up is not built.
     - startup bench: vref pin peak 3.0 to 7.4 uA over the corners (met), bus input about 250 mV below vref for under 1 us after the enable edge (open). Holding y until vcg is up was tried and made it worse (Design failures).
   * - w1 swings about +-158 mV at slow_cold, and M7 leaves saturation at its trough; I_B and I_F were sized at tt.
     - minor
     - Node scaling: the resistors from w1 to w4 are 0.45, 0.6, 0.75 and 0.9 of 20 kOhm and the z capacitors grow by the inverse, so every w stays within about +-80 mV. I_F is 1.5 bias units, 25 uA at slow_cold.
     - swing bench (15 uApp at 2.4 MHz, all corners): M7 keeps 8.6 mV at slow_hot and 54 mV at slow_cold (met, own row).
   * - Centred at 1.98 MHz, slow_hot has about 1% of room.
     - minor
     - The sizing script centres the linear ladder at 1.982 MHz; the transistor filter is then set to 1.98 MHz at tt, which leaves about 1% at each end of the range.
     - ac corner_typical 1.977 MHz (met); corner 1.616 MHz at slow_hot and 2.475 MHz at fast_cold (met).
   * - A function bench with a 100 us ramp and the switched load would break CI's time.
     - minor
     - The function bench uses the 1 us ramp; the startup bench, on the bias cell and one CDBA, covers 100 us.
     - .ci/run prints its time; the full signoff run takes under 3 minutes on 8 cores.
   * - At slow_hot with a full-scale tone near 1.2 fc the follower of CDBA1 clips, because M6's drain f is only Vgs7 and hot lowers Vth7.
     - serious
     - The same node scaling keeps w1 within about +-80 mV, and M6 is wider (80u/1u) for a lower Vdsat. The run is kept as two rows of the project's own: Vds - Vdsat of M6 and of M7 in every CDBA over a full-scale tone at 2.4 MHz.
     - swing bench: M6 keeps 45 mV at slow_hot and 0.4 mV at fast_cold, where cdba5's M6 takes the sampling kick (met, own row).
   * - The 1:1 PMOS mirror's delay alone is several degrees at 2 MHz, and scaling capacitors cannot remove the peaking it causes.
     - serious
     - An rppd resistor in series with each z capacitor, with Rz C near the mean delay of the p and n paths (model/centre.py). Every ladder loop holds one p and one n path, so the remaining half difference cancels around each loop.
     - ac passband 0.08 to 0.29 dB over the corners (met).
   * - The cascoded copies are inexact once M2 leaves saturation, because the copy's cascode carries the signal and M1 does not.
     - serious
     - The bias cell's law gives a unit current of 26.8 uA at slow_hot (not 32 uA), which keeps M2 nearer saturation; the copies stay within 1.6% of unity gain.
     - block bench beta at slow_hot 0.984 and 0.984; the corner at slow_hot is met, and THD at slow_hot is -42.4 dB (met).
