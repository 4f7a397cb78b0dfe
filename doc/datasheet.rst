Cumlad datasheet
================

Cumlad is a current-mode fifth-order Butterworth low-pass filter with a -3 dB corner of 2 MHz, for the analog front end of a microcontroller on IHP SG13G2. It takes a current from the analog bus, with the input held as a virtual ground at vref, and delivers a voltage about vref that drives the sampling capacitor of the SAR ADC directly. Its DC transimpedance is 10 kOhm, so the full-scale input of 15 uApp gives 150 mVpp at out. It is built from sg13_lv MOS devices, rppd resistors and cap_cmim capacitors, and runs from 1.08 to 1.32 V over -40 to 85 C.

Five current differencing buffered amplifiers (CDBAs) simulate a doubly terminated RLC ladder by the leapfrog method. One bias cell serves them and a bus switch joins the bus to the first stage once the bias has settled.

Block diagram
-------------

::

                vbp, vcp, vcg, vbs, vbt, off   (bias cell: cascoded beta multiplier on rppd, start-up, enable, vcg loop)
            bus switch
     iin ->---/ --- p1 CDBA1 w1 -> p2 CDBA2 w2 -> p3 CDBA3 w3 -> p4 CDBA4 w4 -> p5 CDBA5 w5 -> out
                    n1 <- w1, w2   n2 <- w3       n3 <- w4       n4 <- w5       n5 <- w5
                    z1 5.57 pF     z2 10.92 pF    z3 10.80 pF    z4 7.28 pF     z5 2.50 pF

Every arrow between a w and a p or n input is one rppd resistor. The resistors leaving w1 to w5 are 9, 12, 15, 18 and 20 kOhm, and each z capacitor is scaled by the same factor, so every w swings within vref +- 80 mV at full scale.

Each CDBA contains these blocks.

============== ================================================================================================
block          function
============== ================================================================================================
input sensor   regulated cascode: a sink MS carries the bias current, the common gate M1 passes the input
               current to its drain, and a PMOS-input amplifier holds the input at vcg's level through M1's gate
subtractor     cascoded PMOS mirror that takes the n sensor's current back out of z, so z integrates i_p - i_n
follower       folded flipped voltage follower from z to w, its common gate bootstrapped from w and its input
               device in an isolated p-well with its body on w (gain 1.002 to 1.006 over the range)
============== ================================================================================================

The bias cell holds vcg, through a replica input stage and an error amplifier, where the replica's input sits at the vref pin, so the inputs that the ac bench reads (p1, n1, p3 and n3) sit within 0.4 mV of vref at the five corners (S) and the pin carries only a gate's current.

Pins
----

===== ========= =================== =====================================================================
pin   direction level               function
===== ========= =================== =====================================================================
vdd   supply    1.08 to 1.32 V      analog supply
vss   ground    0 V                 ground and substrate
vref  input     0.25 V              signal ground shared with the bus and the ADC; a gate's current only
en    input     CMOS at vdd         high enables the filter; low opens the bus switch and turns every
                                    current off
iin   input     virtual ground at   bus current, 15 uApp full scale
                vref
out   output    vref +- 75 mV       drives the ADC's sampling switch and 2 pF
===== ========= =================== =====================================================================

Cumlad has no logic. en is a static pin driven by the microcontroller, and the few gates of the bus switch's enable act only at its edges, so no logic rows and no digital implementation flow apply.

Operating conditions
--------------------

=================================== =========================================
condition                           range
=================================== =========================================
supply vdd                          1.08 to 1.32 V
temperature                         -40 to 85 C
vref                                0.25 V, from a source of 1 kOhm or less
bus source                          1 MOhm and 2 pF at iin (as benched)
load                                kit MOS sampling switch and 2 pF, clocked at 4 MHz
process and passives                sg13_lv typical, slow and fast; rppd and cap_cmim typical, wcs and bcs
=================================== =========================================

Electrical characteristics
--------------------------

Each row gives the least, typical and greatest figure over the five named corners, and the range over the crossing grid. The five corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), slow_hot (ss, 1.08 V, 85 C, wcs), fast_cold (ff, 1.32 V, -40 C, bcs) and fast_hot (ff, 1.08 V, 85 C, wcs). The crossing grid is 36 points: ss, tt and ff against both passives at wcs, typical and bcs, at 1.08 and 1.32 V and at -40 and 85 C.

Sources are named as follows.

- S: schematic, a full ``signoff run signoff/cumlad.toml`` on revision 4fc7fcb, which ended SIGNOFF PASS with 27 of 27 rows and 3 of 3 planted faults (build/signoff/cumlad/spec/values.csv). Its figures agree with the README's, which are from the CI run of 912100f, the same circuit.
- X: extracted layout, ``make own-check`` on the same revision: the rows whose benches take the whole CDBA, with the project's own extraction of the drawn CDBA in all five instances (build/signoff/cumlad-extracted/spec/values.csv).
- G: schematic over the crossing grid, ``make crossings`` on revision 3f80520, whose circuit and the benches that the grid runs are those of 4fc7fcb (Crossings).
- M: the Verilog-A model, fed at each corner from the block bench on the same netlist as the row's source.

The CI run that ``bash .ci/run`` made on a clean clone of revision 00a7887 (green in 14 minutes) gave the figures of runs S and X to the digits shown, except the least sensor M1 headroom, 16.4 mV at fast_hot against 16.5.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 10 14 14 8

   * - parameter
     - limit
     - least
     - typical (tt)
     - greatest
     - crossing grid
     - source
   * - -3 dB corner (MHz)
     - 1.6 to 2.5
     - 1.612 (fast_hot)
     - 1.975
     - 2.447 (fast_cold)
     - 1.601 to 2.497
     - S, G
   * -
     -
     - 1.611 (fast_hot)
     - 1.978
     - 2.453 (fast_cold)
     -
     - X
   * - -3 dB corner at tt (MHz)
     - 1.94 to 2.06
     -
     - 1.975
     -
     -
     - S
   * -
     -
     -
     - 1.978
     -
     -
     - X
   * - passband deviation from a Butterworth at the measured corner, to 0.8 of it (dB)
     - at most 0.5
     - 0.039 (tt)
     - 0.039
     - 0.059 (slow_hot)
     - 0.032 to 0.159
     - S, G
   * -
     -
     - 0.128 (slow_cold)
     - 0.143
     - 0.163 (fast_hot)
     -
     - X
   * - attenuation at 10 MHz (dB)
     - at least 50
     - 62.0 (fast_cold)
     - 72.0
     - 82.2 (fast_hot)
     - 60.7 to 83.4
     - S, G
   * -
     -
     - 61.0 (fast_cold)
     - 70.3
     - 79.5 (fast_hot)
     -
     - X
   * - input resistance at p, 100 kHz (Ohm)
     - at most 400
     - 34.8 (fast_cold)
     - 43.9
     - 62.2 (slow_hot)
     - 33.2 to 62.2
     - S, G
   * -
     -
     - 34.7 (fast_cold)
     - 43.8
     - 62.3 (slow_hot)
     -
     - X
   * - input resistance at n, 100 kHz (Ohm)
     - at most 400
     - 20.0 (fast_cold)
     - 25.2
     - 38.4 (slow_hot)
     - 20.0 to 38.4
     - S, G
   * -
     -
     - 4.7 (fast_cold)
     - 9.4
     - 21.7 (slow_hot)
     -
     - X
   * - THD, 200 kHz, 150 mVpp at out, clocked load (dB)
     - at most -40 (stretch -46)
     - -58.6 (tt)
     - -58.6
     - -55.6 (slow_cold)
     - -60.9 to -55.6
     - S, G
   * -
     -
     - -58.8 (tt)
     - -58.8
     - -54.5 (slow_cold)
     -
     - M from S
   * -
     -
     - -58.6 (tt)
     - -58.6
     - -54.3 (slow_cold)
     -
     - M from X
   * - transimpedance at 100 kHz from power-up (dB Ohm)
     - 78.5 to 81.5
     - 78.96 (fast_cold)
     - 79.98
     - 80.92 (slow_hot)
     -
     - S
   * - supply power at 1.2 V, 27 C (mW)
     - at most 1.6
     -
     - 1.492
     -
     -
     - S
   * - output noise, 10 kHz to 2 MHz (uVrms)
     - stretch: at most 300
     - 217.4 (fast_cold)
     - 271.7
     - 322.0 (fast_hot), missed
     -
     - S, .noise
   * - phase margin, input sensor with the bus (deg)
     - at least 45
     - 48.1 (fast_cold)
     - 53.7
     - 58.1 (slow_hot)
     - 47.9 to 58.5
     - S, G
   * - phase margin, follower with its loads (deg)
     - at least 45
     - 57.3 (fast_cold)
     - 60.3
     - 64.9 (slow_hot)
     - 56.4 to 64.9
     - S, G
   * - phase margin, vcg replica loop (deg)
     - at least 45
     - 64.7 (fast_cold)
     - 65.0
     - 67.8 (slow_cold)
     - 60.4 to 69.1
     - S, G
   * - follower M6 headroom, full scale at 2.4 MHz (mV)
     - at least 0
     - 206.7 (fast_hot)
     - 293.9
     - 404.7 (slow_cold)
     - 177.0 to 405.8
     - S, G
   * - follower M7 headroom (mV)
     - at least 0
     - 23.8 (fast_hot)
     - 48.9
     - 78.9 (slow_cold)
     - 23.2 to 81.5
     - S, G
   * - follower M9 headroom (mV)
     - at least 0
     - 108.4 (slow_hot)
     - 267.5
     - 425.3 (fast_cold)
     - 81.9 to 454.1
     - S, G
   * - follower MCG headroom (mV)
     - at least 0
     - 31.9 (slow_hot)
     - 56.8
     - 70.1 (fast_cold)
     - 30.4 to 74.1
     - S, G
   * - follower MS headroom (mV)
     - at least 0
     - 130.5 (fast_hot)
     - 257.1
     - 374.1 (slow_cold)
     - 126.8 to 384.8
     - S, G
   * - sensor M1 headroom, full scale at 1 and 2.4 MHz (mV)
     - at least 0
     - 16.5 (fast_hot)
     - 114.8
     - 145.3 (slow_cold)
     - 16.5 to 219.6
     - S, G
   * - sensor MS headroom (mV)
     - at least 0
     - 50.5 (fast_hot)
     - 82.8
     - 128.9 (slow_cold)
     - 31.2 to 128.9
     - S, G
   * - mirror headroom, least of M4, M4c, M5 and M5c (mV)
     - at least 0
     - 14.2 (slow_cold)
     - 22.6
     - 24.3 (fast_cold)
     - -10.6 to 42.7, missed
     - S, G
   * - start-up, supply at 90% or en's edge to bias settled (us)
     - at most 10
     - 1.47 (fast_cold, 1 us ramp)
     - 1.79 (1 us ramp)
     - 5.38 (slow_cold, 100 us ramp)
     -
     - S
   * - bus excursion from vref, power-up, disable and enable (mV)
     - at most 50
     - 4.0 (fast_hot, 1 us ramp)
     - 6.5
     - 8.3 (fast_hot, 100 us ramp)
     -
     - S
   * - model's corner against the transistors' (%)
     - at most 3
     - 0.10 (fast_cold)
     - 0.19
     - 0.71 (slow_hot)
     -
     - M against S
   * -
     -
     - 0.14 (tt)
     - 0.14
     - 0.82 (slow_hot)
     -
     - M against X
   * - model's own corner (MHz)
     - 1.6 to 2.5
     - 1.623 (fast_hot)
     - 1.979
     - 2.444 (fast_cold)
     -
     - M from S
   * -
     -
     - 1.623 (fast_hot)
     - 1.981
     - 2.447 (fast_cold)
     -
     - M from X

The least and greatest figures are named with their corner. The headroom rows give Vds - Vdsat (Vsd - Vsdsat for the mirror's PMOS), the least over a full-scale tone in all five CDBAs: the follower's devices at 2.4 MHz, and the sensors and the mirror at 1 and 2.4 MHz. The grid runs the ac, rin, swing, stab and thd benches, and every one of its 36 points meets every row that it runs but one: the mirror's headroom misses at ss, bcs passives, 1.08 V, 85 C, where M5c is 10.6 mV into triode with a full-scale tone (listed in signoff/pending). The headroom rows, the bus excursion and the model's own corner and THD are the project's own rows, and the others are the specification's. The offset of out from vref without mismatch is -0.36 to 1.50 mV over the five corners (S) and -0.97 to 2.30 mV over the grid.

Mismatch
--------

Thirty fixed-seed mismatch samples at slow_cold (ss, 1.08 V, -40 C, wcs passives), the corner that the specification names, run on the whole filter.

============================================== =========== =============== =============== ======
row                                            limit       least           greatest        source
============================================== =========== =============== =============== ======
-3 dB corner in every sample (MHz)             1.6 to 2.5  1.646           1.667           S
                                                           1.647           1.670           X
untrimmed offset of out from vref (mV)         +-20        -9.2            6.7             S
                                                           -10.0           5.5             X
============================================== =========== =============== =============== ======

The error budget (Error budget) puts the offset at 14.1 mV for its systematic part plus 3.2 sigma, and the spread of the corner factor over the crossing grid at 1.021 against the 1.024 that the passives leave.

Start-up and enable
-------------------

The bias cell's start-up circuit kicks the beta multiplier out of its zero state on a supply ramp or at en's rising edge. The bus switch closes only after the replica loop has regulated for a delay, and opens on en's falling edge alone, ahead of the bias cell's off, so the bus is never left on a stage whose input is not held. The start-up bench runs the bias cell, the bus switch and cdba1 with the other stages' gate loads, from supply ramps of 1 us and 100 us, then disables for 20 us and enables again.

========== ============= ================ ================ ============== ================
corner     supply ramp   supply to bias   enable to bias   start-up row   bus excursion
           (us)          settled (us)     settled (us)     (us)           (mV)
========== ============= ================ ================ ============== ================
tt         1             1.66             1.79             1.79           6.5
tt         100           3.87             1.79             3.87           6.5
slow_cold  1             1.96             2.06             2.06           6.0
slow_cold  100           5.38             2.06             5.38           6.0
slow_hot   1             2.08             2.19             2.19           4.6
slow_hot   100           4.33             2.19             4.33           4.6
fast_cold  1             1.31             1.47             1.47           7.8
fast_cold  100           3.57             1.47             3.57           7.8
fast_hot   1             1.95             2.00             2.00           4.0
fast_hot   100           2.97             2.00             2.97           8.3
========== ============= ================ ================ ============== ================

Each time runs from the supply's 90% point or from en's rising edge to the moment that every bias current stays within 5% of its final value. The start-up row's limit is 10 us, and the bus excursion's (the largest distance of iin from vref through power-up, disable and enable, a row of the project's own) is 50 mV. The figures are from the startup bench of run S. The bench's bus carries no current, so the excursion is the filter's own disturbance of the bus.

.. image:: datasheet_startup.png

Bus and ADC interface
---------------------

iin is a virtual ground at vref. The bus may present up to 1 MOhm in parallel with 2 pF, and the input sensor's loop holds its phase margin with that source (at least 48.1 degrees over the five corners). While en is low the bus switch is open and iin floats with the bus. out sits at vref plus the filter's offset and drives the ADC's sampling switch directly. The hold capacitor's charge at each 4 MHz clock edge is carried by the follower, whose loop keeps at least 57.3 degrees of phase margin with that load, and the THD row is measured with the switch clocked.

Model
-----

model/cdba.va is the view for system simulation. Each CDBA is an inverting and a non-inverting current path into z, each behind an input resistance and inductance, and a follower from z to w behind its output impedance. The block bench (benches/block.sp) measures every parameter at the corner, on the netlist that the model stands for.

================================== =========================================================================================================
term                               from the block bench
================================== =========================================================================================================
beta_p, beta_n                     current gains at 100 kHz, z held at its level
tau, zero                          a pole and a zero per path from its phase and magnitude at 2 MHz
beta_p_z, beta_n_z                 each gain's change per volt of z, 50 mV either side of its level
tau_p_slope, tau_n_slope           each path's delay against its current, from +-7.5 uA
rin, lin, lin_p_slope, lin_n_slope each input's resistance at 100 kHz, inductance at 2 MHz and its slope against current
h2_in, h3_in                       each input's curvature, from a DC sweep to four times full scale
h2, h3, clip_low, clip_high        each path's curvature and the current at which it clips
gz, cpar                           z's conductance and capacitance
alpha, alpha_pole, alpha_zero      the follower's gain and its rise toward 2 MHz
h2_w, h3_w, clip_low_w             the follower's curvature and its clipping toward vss
rout, lout, rout_hf                output resistance, inductance, and the resistance near 100 MHz
h2_out, clip_low_out, r_clip       the output's curvature against load current, the current that it can source, and the resistance beyond it
================================== =========================================================================================================

The model stands in for each CDBA in the same ladder, passives and loads, with an ideal reference at vref's level in place of the bias cell. Over the five corners its corner is within 0.71% of the schematic filter's (S), where the limit is 3%; the extracted filter was not run on this circuit. At the THD row's point, with the clocked load, it is within 0.4 dB on the optimistic side and up to 1.7 dB pessimistic (-58.8 against -58.6 dB at tt). With the ADC's switch held closed and full scale it is within 0.9 dB of the schematic filter up to 1 MHz at tt and within 0.7 dB up to 500 kHz at fast_hot, but it is 2.9 dB optimistic at 1 MHz at fast_hot and 5.5 to 8.3 dB optimistic at 2 MHz, where the transistors' followers add a second harmonic that it lacks (Linearity of the model, and Design failures, Model THD against the transistors).

THD over amplitude and frequency (``make linearity``, Linearity of the model) runs on the model with its parameters from the extracted CDBA, and the schematic filter runs at full scale beside it at tt and fast_hot.


The model stands in for each CDBA in the same ladder, passives and loads, with an ideal reference at vref's level in place of the bias cell. Over the five corners its corner is within 0.71% of the schematic filter's (S) and within 0.82% of the extracted filter's (X), where the limit is 3%. At the THD row's point, with the clocked load, it is within 0.4 dB on the optimistic side and up to 1.7 dB pessimistic (-58.8 against -58.6 dB at tt). With the ADC's switch held closed and full scale it is within 0.9 dB of the schematic filter up to 1 MHz at tt and within 0.7 dB up to 500 kHz at fast_hot, but it is 2.9 dB optimistic at 1 MHz at fast_hot and 5.5 to 8.3 dB optimistic at 2 MHz, where the transistors' followers add a second harmonic that it lacks (Linearity of the model, and Design failures, Model THD against the transistors).

THD over amplitude and frequency (``make linearity`` on revision 4fc7fcb, Linearity of the model) runs on the model with its parameters from the extracted CDBA, and the schematic filter runs at full scale beside it at tt and fast_hot.

Linearity
---------

The THD row is judged at 200 kHz, full scale, with the clocked load, where the schematic filter gives -58.6 dB at tt and -55.6 dB at worst (slow_cold). In-band THD at full scale rises with frequency, nearly all second harmonic, because each path's delay and each input's inductance move with the signal current. With the ADC's switch held closed the schematic filter gives these figures at full scale.

========= ======== ======== ======== ========= ========
corner    20 kHz   200 kHz  500 kHz  1 MHz     2 MHz
========= ======== ======== ======== ========= ========
tt        -64.9    -59.9    -52.8    -47.1     -53.0
fast_hot  -63.0    -58.2    -50.9    -47.5     -60.1
slow_cold                            -43.5
slow_hot                             -45.2
fast_cold                            -48.3
========= ======== ======== ======== ========= ========

The rows for tt and fast_hot are from ``make linearity`` on revision 4fc7fcb, which gave the same figures as on 3f80520. The 1 MHz figures at the other three corners are from copies of the swing bench's deck of revision 3f80520 at those corners, with the tone at 1 MHz, 15 uApp, and the switch held closed, run directly with ngspice. Twice full scale is not run on the transistors. The model gives -42.0 dB at 1 MHz at tt there, and it is optimistic at that frequency.

.. image:: datasheet_thd.png

Plots
-----

.. image:: datasheet_response.png

.. image:: datasheet_noise.png

.. image:: cdba_layout.png

The response, noise, start-up and THD plots are written by ``make datasheet`` from the tables of run S and of ``make linearity``, and the layout by ``make picture``.

Not verified
------------

- No silicon has been measured. Every figure is a simulation with the kit's models.
- Noise is an estimate from .noise on the enabled filter with the sampling switch held, over the stretch row's band of 10 kHz to 2 MHz. ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise that the clocked load folds into the band from above 2 MHz is not included.
- The long transients (THD, function, start-up, headroom), the stability runs and power ran on the schematic only. The stability bench opens loops inside the leaf cells, whose nets the own extraction of the drawn CDBA names by position, and that extraction writes each finger as its own device, which slows a transient many times.
- signoff's own LVS, extraction and extracted simulation of the drawn CDBA stop at the isolated p-well of M6. Magic and netgen stand in (``make own-lvs``, ``make own-extract``), and the rows above marked X ran on that extraction.
- The bias cell and the bus switch are not drawn. They run as schematics in every figure, the bias cell with estimated wire loads.
- Overload beyond full scale, supply ripple, the supply current with en low and the enable edge with a current on the bus have no rows yet.
- Open items are listed in signoff/pending, which CI prints. They are signoff's LVS, extraction and extracted simulation of the drawn CDBA (the isolated p-well), the noise stretch row (322.0 uVrms at fast_hot against 300, with three attempts in Design failures), the mirror's headroom at one point of the crossing grid (-10.6 mV, with four attempts), and the model's THD where it is optimistic.
