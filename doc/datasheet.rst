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
               device in an isolated p-well with its body on w (gain 1.002 to 1.007 over the range)
============== ================================================================================================

The bias cell holds vcg, through a replica input stage and an error amplifier, where the replica's input sits at the vref pin, so the inputs that the ac bench reads (p1, n1, p3 and n3) sit within 0.35 mV of vref at the five corners (X) and the pin carries only a gate's current.

Pins
----

===== ========= =================== =====================================================================
pin   direction level               function
===== ========= =================== =====================================================================
vdd   supply    1.08 to 1.32 V      analog supply
vss   ground    0 V                 ground and substrate
vref  input     0.25 V              signal ground shared with the bus and the ADC; a gate's current only
en    input     CMOS at vdd, driven high enables the filter; low opens the bus switch and turns every
                by a logic gate     current off
iin   input     virtual ground at   bus current, 15 uApp full scale
                vref
out   output    vref +- 75 mV       drives the ADC's sampling switch and 2 pF
===== ========= =================== =====================================================================

Cumlad has no logic. en is a static pin driven by a logic gate of the microcontroller, and the few gates of the bus switch's enable act only at its edges, so no logic rows and no digital implementation flow apply.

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

Every transistor figure is from the drawn CDBA: the project's own extraction of its layout (``make own-extract``, one device for each schematic device, 283 wiring capacitors, 2216.9 fF) stands in all five instances in every bench, with the bias cell and the bus switch as schematics. Sources are named as follows.

- X: the full ``signoff run signoff/cumlad.toml`` on revision 7bd0056 (build/signoff/cumlad/spec/values.csv). Its rows met 27 of 28; the supply ripple row of the project's own missed at every corner and is listed in signoff/pending. Its planted faults did not all build, because the kit's pycell library raced between two layout builds (Design failures, Bench faults); run again alone with that mended, all 3 were caught. signoff's table words each row 'on the schematic'; each bench's netlist in that run holds 'cdba, extracted by the project' in cdba's place. The CI run that ``bash .ci/run`` made on a clean clone of revision e589b0d, the same circuit and benches, was green in 7 min 27 s and gave every row's least, typical and greatest figure of run X to five digits, with 3 of 3 planted faults caught.
- G: ``make crossings`` on revision be492c5, on the same extraction (Crossings).
- M: the Verilog-A model, fed at each corner from the block bench on the same extraction.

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
     - 1.610 (fast_hot)
     - 1.982
     - 2.477 (fast_cold)
     - 1.605 to 2.493
     - X, G
   * - -3 dB corner at tt (MHz)
     - 1.94 to 2.06
     -
     - 1.982
     -
     -
     - X
   * - passband deviation from a Butterworth at the measured corner, to 0.8 of it (dB)
     - at most 0.5
     - 0.036 (fast_hot)
     - 0.078
     - 0.146 (fast_cold)
     - 0.034 to 0.159
     - X, G
   * - attenuation at 10 MHz (dB)
     - at least 50
     - 63.2 (fast_cold)
     - 72.2
     - 92.0 (slow_cold)
     - 61.9 to 92.0
     - X, G
   * - input resistance at p, 100 kHz, cdba5's place (Ohm)
     - at most 400
     - 64.5 (fast_cold)
     - 72.5
     - 98.8 (fast_hot)
     - 57.4 to 98.8
     - X, G
   * - input resistance at n, 100 kHz, cdba5's place (Ohm)
     - at most 400
     - 7.7 (fast_cold)
     - 14.9
     - 29.0 (slow_hot)
     - 7.0 to 29.0
     - X, G
   * - THD, 200 kHz, 150 mVpp at out, clocked load (dB)
     - at most -40 (stretch -46)
     - -58.8 (slow_hot)
     - -57.9
     - -55.8 (slow_cold)
     - -61.9 to -54.4
     - X, G
   * -
     -
     - -58.3 (tt)
     - -58.3
     - -54.8 (slow_cold)
     -
     - M
   * - transimpedance at 100 kHz from power-up (dB Ohm)
     - 78.5 to 81.5
     - 78.96 (fast_cold)
     - 79.98
     - 80.92 (slow_hot)
     -
     - X
   * - supply power at 1.2 V, 27 C (mW)
     - at most 1.6
     -
     - 1.529
     -
     -
     - X
   * - output noise, 10 kHz to 2 MHz (uVrms)
     - stretch: at most 300
     - 221.1 (fast_cold)
     - 281.3
     - 334.7 (fast_hot), missed
     -
     - X, .noise
   * - supply ripple gain, vdd to out, 10 kHz to 20 MHz, worst (dB)
     - at most -30
     - -20.3 (tt)
     - -20.3
     - -15.3 (slow_hot), missed
     - -21.7 to -11.4, missed
     - X, G
   * - phase margin, input sensor with the bus (deg)
     - at least 45
     - 50.4 (fast_cold)
     - 55.9
     - 60.6 (slow_hot)
     - 50.4 to 60.6
     - X, G
   * - phase margin, follower with its loads (deg)
     - at least 45
     - 59.3 (fast_cold)
     - 62.2
     - 67.2 (slow_cold)
     - 58.5 to 67.2
     - X, G
   * - phase margin, vcg replica loop (deg)
     - at least 45
     - 68.5 (fast_cold)
     - 69.4
     - 72.0 (slow_cold)
     - 64.2 to 72.4
     - X, G
   * - follower M6 headroom, full scale at 2.4 MHz (mV)
     - at least 0
     - 209.2 (fast_hot)
     - 293.4
     - 407.1 (slow_cold)
     - 176.8 to 407.1
     - X, G
   * - follower M7 headroom (mV)
     - at least 0
     - 22.4 (fast_hot)
     - 47.3
     - 77.5 (slow_cold)
     - 22.0 to 80.0
     - X, G
   * - follower M9 headroom (mV)
     - at least 0
     - 97.2 (slow_hot)
     - 265.7
     - 431.7 (fast_cold)
     - 67.9 to 460.2
     - X, G
   * - follower MCG headroom (mV)
     - at least 0
     - 31.2 (slow_hot)
     - 55.0
     - 68.4 (fast_cold)
     - 28.8 to 72.1
     - X, G
   * - follower MS headroom (mV)
     - at least 0
     - 130.9 (fast_hot)
     - 256.7
     - 375.0 (slow_cold)
     - 128.2 to 383.7
     - X, G
   * - sensor M1 headroom, full scale at 1 and 2.4 MHz (mV)
     - at least 0
     - 19.5 (fast_hot)
     - 115.2
     - 141.4 (slow_cold)
     - 19.5 to 217.4
     - X, G
   * - sensor MS headroom (mV)
     - at least 0
     - 45.5 (slow_hot)
     - 81.9
     - 126.5 (slow_cold)
     - 26.7 to 127.6
     - X, G
   * - mirror headroom, least of M4, M4c, M5 and M5c (mV)
     - at least 0
     - 3.8 (slow_hot)
     - 21.2
     - 21.9 (slow_cold)
     - -35.4 to 40.2, missed
     - X, G
   * - start-up, supply at 90% or en's edge to bias settled (us)
     - at most 10
     - 1.98 (fast_cold)
     - 2.12
     - 2.54 (slow_cold)
     -
     - X
   * - bus excursion from vref, power-up, disable and enable (mV)
     - at most 50
     - 6.0 (fast_hot, 1 us ramp)
     - 9.6
     - 12.6 (fast_cold, 1 us ramp)
     -
     - X
   * - model's corner against the transistors' (%)
     - at most 3
     - 0.13 (tt)
     - 0.13
     - 0.61 (fast_hot)
     -
     - M against X
   * - model's own corner (MHz)
     - 1.6 to 2.5
     - 1.620 (fast_hot)
     - 1.985
     - 2.470 (fast_cold)
     -
     - M

The least and greatest figures are named with their corner. The rin bench measures one CDBA in cdba5's place, where its termination holds z. A CDBA whose z sits on its capacitor alone, as cdba2 to cdba4 taken out of the ladder, has a higher input resistance at p and at n, which the rin bench does not measure. The headroom rows give Vds - Vdsat (Vsd - Vsdsat for the mirror's PMOS), the least over a full-scale tone in all five CDBAs: the follower's devices at 2.4 MHz, and the sensors and the mirror at 1 and 2.4 MHz. The grid runs the ac, rin, swing, stab, thd and psrr benches. At its 36 points every row that it runs holds but two: the mirror's headroom misses at ss, bcs passives, 1.08 V, 85 C (-35.4 mV, M5c in triode with a full-scale tone) and at ss, typical passives, 1.08 V, 85 C (-12.4 mV), and the supply ripple misses everywhere, worst at ss, bcs passives, 1.08 V, 85 C. The corner holds its row at every point, but not the 0.5% inside it (1.608 to 2.487 MHz) that the design aims at: it reaches 1.605 MHz at ff, wcs, 1.32 V, 85 C and 2.493 MHz at tt, bcs, 1.08 V, -40 C. Each miss is listed in signoff/pending. The headroom rows, the bus excursion, the supply ripple and the model's own corner and THD are the project's own rows, and the others are the specification's. The offset of out from vref without mismatch is -1.03 to 2.09 mV over the five corners (X) and -2.17 to 3.47 mV over the grid, and the inputs that the ac bench reads (p1, n1, p3 and n3) sit within 0.35 mV of vref at the five corners (X).

Supply ripple
-------------

The psrr bench puts a ripple on vdd, with en on the same rail, and reads it at out with the sampling switch held, from 10 kHz to 20 MHz. The gain is about -42 dB up to 100 kHz and peaks near the filter's corner, where the ladder's high Q carries what the CDBAs' z nodes pick up: -20.3 dB at 2.0 MHz at tt and -15.3 dB at 1.59 MHz at slow_hot (X). The row of the project's own, at most -30 dB, is missed at every corner and over the grid (worst -11.4 dB at ss, bcs passives, 1.08 V, 85 C); what remains comes through the subtractor's mirror node, the follower's M9 and vcg (Design failures, Supply ripple). A ripple above 2 MHz folds into the band at the ADC's 4 MHz sampling. A system that shares vdd with switching logic needs a quiet supply for the filter or a local filter on vdd.

.. image:: datasheet_ripple.png

Mismatch
--------

Thirty fixed-seed mismatch samples at slow_cold (ss, 1.08 V, -40 C, wcs passives), the corner that the specification names, run on the whole filter with the extraction in all five instances (X).

============================================== =========== =============== =============== ======
row                                            limit       least           greatest        source
============================================== =========== =============== =============== ======
-3 dB corner in every sample (MHz)             1.6 to 2.5  1.643           1.667           X
untrimmed offset of out from vref (mV)         +-20        -7.5            13.0            X
============================================== =========== =============== =============== ======

The error budget (Error budget) puts the offset at 14.55 mV for its systematic part plus 3.2 sigma, and the spread of the corner factor D over the crossing grid at 1.0118 (``make budget`` on revision be492c5), where the corner's 0.5% margin inside its row needs 1.0135 or less.

Start-up and enable
-------------------

The bias cell's start-up circuit kicks the beta multiplier out of its zero state on a supply ramp or at en's rising edge. The bus switch closes only after the replica loop has regulated for a delay, and opens on en's falling edge alone. With en's edges of 10 ns, as the startup bench drives them, it opens ahead of the bias cell's off, so the bus is never left on a stage whose input is not held. A slow edge on en can let the bias cell turn off first, and cdba1's input then pulls the bus below vref until the switch opens, so en must be driven by a logic gate. The start-up bench runs the bias cell, the bus switch and cdba1 with the other stages' gate loads, from supply ramps of 1 us and 100 us, then disables for 20 us and enables again.

========== ============= ================ ================ ============== ================
corner     supply ramp   supply to bias   enable to bias   start-up row   bus excursion
           (us)          settled (us)     settled (us)     (us)           (mV)
========== ============= ================ ================ ============== ================
tt         1             1.88             2.12             2.12           9.6
tt         100           0                2.12             2.12           9.6
slow_cold  1             2.26             2.54             2.54           9.6
slow_cold  100           0                2.54             2.54           9.6
slow_hot   1             2.16             2.37             2.37           6.5
slow_hot   100           1.47             2.37             2.37           6.5
fast_cold  1             1.59             1.98             1.98           12.6
fast_cold  100           0                1.98             1.98           12.6
fast_hot   1             1.95             2.20             2.20           6.0
fast_hot   100           0                2.20             2.20           8.3
========== ============= ================ ================ ============== ================

Each time runs from the supply's 90% point or from en's rising edge to the moment that every bias current stays within 5% of its final value; 0 means that every current was already within 5% at the 90% point, as the cascoded bias cell's currents no longer follow the supply. The start-up row's limit is 10 us, and the bus excursion's (the largest distance of iin from vref through power-up, disable and enable, a row of the project's own) is 50 mV. The figures are from the startup bench of run X. The bench's bus carries no current, so the excursion is the filter's own disturbance of the bus; with a bus current and en low nothing holds the bus yet (Not verified).

.. image:: datasheet_startup.png

Bus and ADC interface
---------------------

iin is a virtual ground at vref. The bus may present up to 1 MOhm in parallel with 2 pF, and the input sensor's loop holds its phase margin with that source (at least 50.4 degrees over the five corners and the grid). While en is low the bus switch is open and iin floats with the bus. out sits at vref plus the filter's offset and drives the ADC's sampling switch directly. The hold capacitor's charge at each 4 MHz clock edge is carried by the follower, whose loop keeps at least 58.5 degrees of phase margin with that load, and the THD row is measured with the switch clocked.

Model
-----

model/cdba.va is the view for system simulation. Each CDBA is an inverting and a non-inverting current path into z, each behind an input resistance and inductance, and a follower from z to w behind its output impedance. The block bench (benches/block.sp) measures every parameter at the corner, on the extraction of the drawn CDBA that the model stands for.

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

The model stands in for each CDBA in the same ladder, passives and loads, with an ideal reference at vref's level in place of the bias cell. Over the five corners its corner is within 0.61% of the extracted filter's (X), where the limit is 3%. At the THD row's point, with the clocked load, it gives -58.3 dB at tt against the transistors' -57.9 dB, and over the five corners it is within 0.5 dB on the optimistic side (fast_cold) and up to 3.5 dB pessimistic (slow_hot) (X). With the ADC's switch held closed and full scale it is within 1.7 dB of the extracted filter up to 500 kHz at tt and fast_hot, on the optimistic side, but it is optimistic by 1.4 dB at 1 MHz at tt and 3.6 dB at fast_hot, and by 6.4 and 10.1 dB at 2 MHz, where the transistors' followers add a second harmonic that it lacks (Linearity of the model, and Design failures, Model THD against the transistors).

THD over amplitude and frequency (``make linearity`` on revision be492c5, Linearity of the model) runs on the model with its parameters from the extracted CDBA, and the extracted filter runs at full scale beside it at tt and fast_hot.

Linearity
---------

The THD row is judged at 200 kHz, full scale, with the clocked load, where the extracted filter gives -57.9 dB at tt and -55.8 dB at worst (slow_cold). In-band THD at full scale rises with frequency, nearly all second harmonic, because each path's delay and each input's inductance move with the signal current. With the ADC's switch held closed the extracted filter gives these figures at full scale (``make linearity`` on revision be492c5).

========= ======== ======== ======== ========= ========
corner    20 kHz   200 kHz  500 kHz  1 MHz     2 MHz
========= ======== ======== ======== ========= ========
tt        -62.8    -58.7    -51.9    -46.2     -52.1
fast_hot  -60.7    -57.0    -50.2    -47.0     -59.5
========= ======== ======== ======== ========= ========

Twice full scale is not run on the transistors, and the other three corners are not run with the switch held.

.. image:: datasheet_thd.png

Plots
-----

.. image:: datasheet_response.png

.. image:: datasheet_noise.png

.. image:: cdba_layout.png

The response, noise, supply ripple, start-up and THD plots are written by ``make datasheet`` from the tables of run X and of ``make linearity``, and the layout by ``make picture``.

Not verified
------------

- No silicon has been measured. Every figure is a simulation with the kit's models.
- Noise is an estimate from .noise on the enabled filter with the sampling switch held, over the stretch row's band of 10 kHz to 2 MHz. ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise that the clocked load folds into the band from above 2 MHz is not included, and the sampled noise is not stated yet.
- signoff's own LVS of the drawn CDBA stops at the isolated p-well of M6. Magic and netgen stand in (``make own-lvs``), and every bench simulates the project's own extraction (``make own-extract``), which signoff takes as the cell's extracted netlist.
- The bias cell and the bus switch are not drawn. They run as schematics in every figure, the bias cell with estimated wire loads.
- The supply current with en low, overload beyond full scale, the bus with a current on it while en is low or before the switch closes, and power-up with vref late have no rows yet.
- Open items are listed in signoff/pending, which CI prints: signoff's LVS of the drawn CDBA (the isolated p-well), the supply ripple row (-15.3 dB at slow_hot against -30), the noise stretch row (334.7 uVrms at fast_hot against 300), the mirror's headroom over the crossing grid (-35.4 mV), the corner's 0.5% margin at the grid's ends, the unit current's rise over the supply at ss, 85 C, the model's THD where it is optimistic, and the cases of the design review not built yet (sleep current, overload, the bus parked while disabled, vref late, the sampled noise).
