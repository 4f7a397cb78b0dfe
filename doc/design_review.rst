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
     - The capacitors are drawn from the block bench's alpha, beta and C_par at tt (model/centre.py), then scaled once against the transistor run at tt. alpha is 0.848 to 0.868 over the corners, lower than the 0.92 to 0.94 that the plan assumed.
     - block bench alpha at four corners; ac corner_typical 1.999 MHz at tt (met), corner 1.608 MHz at slow_hot (met).
   * - A diode-connected vcg replica runs M1 at another Vds than the stages, so every input sits below vref and the output shifts.
     - serious
     - vcg comes from a loop in the bias cell: an error amplifier compares the replica sensor's input with the vref pin and drives vcg, so the replica runs at the stages' own levels and the pin only sees a gate. A loop that sensed the replica's current was tried first and had false operating points (Design failures).
     - ac prints p1 and n1 against vref: within 0.56 mV at every corner; replica phase margin 68 to 71 degrees (met).
   * - The offset budget left out the input stages' voltage offsets, the length mismatch and the copies' Vds imbalance, and used 3 sigma where all 30 samples must pass.
     - serious
     - M1 and the replica's M1 have W L of 80 um^2, the mirrors L of 2.5 um (PMOS) and 5 um (M2 and its copies), both copies are cascoded, and the PMOS mirror is cascoded as well so that M4 and M5 see the same Vds. The budget prints each term from the kit's coefficients.
     - mc_offset over 30 samples at slow_cold: -12.7 to +10.5 mV (met); budget 17.5 mV for the systematic part plus 3.2 sigma. The DC weights are tested on the linear ladder only; no transistor weight run was made.
   * - Under the bias law M2 enters triode at the hot corners, and an uncascoded copy then has a gain far from 1.
     - serious
     - Each copy has a cascode gated by vcg, the same device as M1, so its drain sits at the input's level.
     - block bench beta_p 0.975 at slow_hot against 0.988 at tt; ac corner at slow_hot 1.608 MHz (met).
   * - Mirrors sized for matching put about 1.5 pF on y; the current transfer's delay is well above the budget's 0.6 degrees and does not track the filter's R C over corners.
     - serious
     - y carries a 2 pF cap_cmim besides 1.6 pF of gates, and the beta multiplier holds gm constant on rppd. The remaining delay is cancelled by an rppd resistor in series with each z capacitor.
     - budget D_fast_cold / D_slow_hot = 1.025 against 1.024, transistors 1.033: not met, corner row open (Error budget, Corner factor).
   * - Each input is inductive, L_in about C_y / (gm1 gm2), which moves the corner and the passband.
     - serious
     - The rin bench prints the 2 MHz impedance and L_in, and the budget carries L_in and the follower's output impedance.
     - rin at 2 MHz: 14 to 21 uH; the model row is open because the Verilog-A model is not built.
   * - The drawn CDBA's DRC, LVS and extraction would not be checked by a configuration of kind models.
     - serious
     - A configuration of kind analog for the drawn CDBA comes with the layout.
     - not built; listed as open.
   * - An enable edge or power-up can pull the bus input and draw current from vref while vcg charges.
     - minor
     - en drives off, which holds every y and the replica's yr low while disabled; the replica loop compares voltages, so the vref pin carries only a gate's current. Holding y until vcg is up is not built.
     - startup bench (run with ``signoff sim signoff/cumlad.toml startup --corner tt``): vref pin peak 5.8 uA (met), bus input 262 mV below vref just after the enable edge (open).
   * - w1 swings about +-158 mV at slow_cold, and M7 leaves saturation at its trough; I_B and I_F were sized at tt.
     - minor
     - Node scaling: the resistors from w1 to w4 are 0.5, 0.6, 0.75 and 0.9 of 20 kOhm and the z capacitors grow by the inverse, so every w stays within about +-80 mV. I_F is 1.5 I_B units, 25 uA at slow_cold.
     - function and thd benches pass full-scale tones through every block; the 2.5 MHz full-scale tone at slow_cold is not built as a run yet.
   * - Centred at 1.98 MHz, slow_hot has about 1% of room.
     - minor
     - The capacitors were first sized for 1.982 MHz, then the centre moved to 1.999 MHz because the transistor spread is larger toward slow_hot and the mismatch row at slow_cold sat at its limit.
     - ac corner_typical 1.999 MHz (met); corner 1.608 MHz at slow_hot (met) and 2.534 MHz at fast_cold (missed).
   * - A function bench with a 100 us ramp and the switched load would break CI's time.
     - minor
     - The function bench uses the 1 us ramp; the startup bench, on the bias cell and one CDBA, covers 100 us.
     - .ci/run prints its time; the full signoff run takes about 2 minutes on 8 cores.
   * - At slow_hot with a full-scale tone near 1.2 fc the follower of CDBA1 clips, because M6's drain f is only Vgs7 and hot lowers Vth7.
     - serious
     - The same node scaling as above keeps w1 within about +-80 mV, so M6's Vds keeps its margin at the crest.
     - not run yet as a tone at 1.2 fc at the hot corners; listed as open.
   * - The 1:1 PMOS mirror's delay alone is several degrees at 2 MHz, and scaling capacitors cannot remove the peaking it causes.
     - serious
     - An rppd resistor in series with each z capacitor, with Rz C near the mean delay of the p and n paths (model/centre.py). Every ladder loop holds one p and one n path, so the remaining half difference cancels around each loop.
     - ac passband 0.27 dB at tt and 0.49 dB at slow_cold (met).
   * - The cascoded copies are inexact once M2 leaves saturation, because the copy's cascode carries the signal and M1 does not.
     - serious
     - The bias cell's law gives I_B = 26.8 uA at slow_hot (not 32 uA), which keeps M2 nearer saturation; the copies stay within 2.5% of unity gain.
     - block bench beta at slow_hot 0.975 and 0.986; the corner at slow_hot is met. THD at slow_hot is -28.5 dB (missed); its cause is not yet separated between M1's headroom and the copies (Design failures).
