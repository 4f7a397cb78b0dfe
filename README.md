# Cumlad

Cumlad is a current-mode fifth-order Butterworth low-pass filter with a 2 MHz corner, built as analog IP for a microcontroller's front end on IHP SG13G2. It takes a current from the analog bus, filters it and drives the sampling capacitor of the SAR ADC. Five current differencing buffered amplifiers (CDBAs) simulate a doubly terminated RLC ladder by the leapfrog method, and one bias cell serves them. It runs from 1.08 to 1.32 V over -40 to 85 C, with sg13_lv MOS devices, rppd resistors and cap_cmim capacitors only.

```
            vbp, vcp, vcg, vbs, vbt, off   (bias: cascoded beta multiplier on rppd, start-up, enable, vcg loop around a replica at vref)
        bus switch
 iin ->---/ --- p1 CDBA1 w1 -> p2 CDBA2 w2 -> p3 CDBA3 w3 -> p4 CDBA4 w4 -> p5 CDBA5 w5 -> out
                n1 <- w1, w2   n2 <- w3       n3 <- w4       n4 <- w5       n5 <- w5
                z1 5.57 pF     z2 10.92 pF    z3 10.80 pF    z4 7.28 pF     z5 2.50 pF
```

Each CDBA holds two input sensors, a current subtractor and a follower. The input sensor is a regulated cascode: a sink MS carries the bias current, the common-gate device M1 passes the input current to its drain, and a PMOS-input amplifier, its pair in its own n-well on its tail, holds the input at the level of vcg by driving M1's gate. The p sensor's drain is z. The n sensor's drain is the diode of a cascoded PMOS mirror, whose output takes i_n back out of z, so z integrates i_p - i_n on its capacitor. The follower is a folded flipped voltage follower whose common gate is bootstrapped from w, with its input device M6 in an isolated p-well whose body is w, so its gain is 1.002 to 1.007 over the range (`make budget` on revision be492c5). Every arrow is one rppd resistor. The resistors leaving w1 to w5 are 9, 12, 15, 18 and 20 kOhm and the z capacitors are scaled to match, so that every w swings within vref +- 80 mV at full scale. The DC transimpedance is 10 kOhm, so 15 uApp in gives 150 mVpp out.

The bias cell is a constant-gm beta multiplier on rppd whose core, copies and tail line are cascoded, so the unit current moves 0.6 to 1.4% from 1.08 to 1.32 V at eight of nine process and temperature points and 2.65% at ss, 85 C, where it was 10 to 13% before. The CDBAs' tails still rise 1.2 to 1.8% over the supply, with their own Vsd (supply sweeps of the bias cell, doc/failures.rst, Unit current against the supply). The input sensors' amplifier pairs sit in n-wells of their own, tied to their tail, so vcg's ripple and the supply's reach them through neither the well's capacitance nor the body effect.

The bus switch joins iin to cdba1 only after the bias cell's replica input stage regulates, and opens on en, so the bus stays within 13 mV of vref through power-up and each enable edge of 10 ns when it carries no current (with a bus current and en low nothing holds it yet: see the open items). A slow edge on en can let the bias cell turn off first, and cdba1's input then pulls the bus below vref until the switch opens, so en must be driven by a logic gate.

## Pins

| pin | level | function |
|---|---|---|
| vdd | 1.08 to 1.32 V | supply |
| vss | 0 V | ground and substrate |
| vref | 0.25 V | signal ground shared with the bus and the ADC; draws only a gate's current |
| en | CMOS at vdd, driven by a logic gate | high enables the filter, low turns every current off; a static pin of the microcontroller |
| iin | vref, 15 uApp full scale | bus current |
| out | vref +- 75 mV | drives the ADC's sampling switch and 2 pF |

vref is 0.25 V. The input sensor's sink MS sits at Vds = vref, and the follower's shunt M7 at Vds = w, so both must stay saturated at the trough of a full-scale swing at 1.08 V and 85 C. z sits Vgs6 above w, and M1 of the p sensor below it and M5c of the mirror above it both have z for their drain, so z's room at 1.08 V is vref + Vdsat1 to vdd - Vsd5 - Vdsat5c less the swing on each side. A lower vref widens that room from below. The headroom rows below are the margins that these choices leave.

## Results

Every transistor figure below is from the drawn CDBA: the project's own extraction of its layout (`make own-extract`: one device for each schematic device, 283 wiring capacitors, 2216.9 fF) stands in all five instances in every bench, with the bias cell and the bus switch as schematics. The figures are from the full `signoff run signoff/cumlad.toml` on revision 7bd0056 (five corners, 30 mismatch samples at slow_cold). Its rows met 27 of 28: the supply ripple row of the project's own missed at every corner and is listed in signoff/pending. Its planted faults did not all build, because the kit's pycell library raced between two layout builds (doc/failures.rst, Bench faults); run again alone with that mended, all 3 were caught. signoff's table words each row 'on the schematic'; each bench's netlist in that run holds 'cdba, extracted by the project' in cdba's place. The CI run that `bash .ci/run` made on a clean clone of revision e589b0d, the same circuit and benches, was green in 7 min 27 s: it gave every row's least, typical and greatest figure of that run to five digits, ended SIGNOFF OPEN for cumlad with the supply ripple row as its only open row and 3 of 3 planted faults caught, and left signoff/cdba.toml open on lvs alone.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| -3 dB corner (MHz) | 1.6 to 2.5 | 1.982 | 1.610 (fast_hot), 2.477 (fast_cold) | met |
| corner at tt (MHz) | 1.94 to 2.06 | 1.982 | | met |
| passband deviation to 0.8 fc (dB) | at most 0.5 | 0.078 | 0.146 (fast_cold) | met |
| attenuation at 10 MHz (dB) | at least 50 | 72.2 | 63.2 (fast_cold) | met |
| input resistance at p, 100 kHz, cdba5's place (Ohm) | at most 400 | 72.5 | 98.8 (fast_hot) | met |
| input resistance at n, 100 kHz, cdba5's place (Ohm) | at most 400 | 14.9 | 29.0 (slow_hot) | met |
| THD, 200 kHz, 150 mVpp, clocked load (dB) | at most -40 | -57.9 | -55.8 (slow_cold) | met |
| THD, stretch (dB) | at most -46 | -57.9 | -55.8 (slow_cold) | met (stretch) |
| corner over 30 mismatch samples (MHz) | 1.6 to 2.5 | | 1.643 (slow_cold) | met |
| offset over 30 mismatch samples (mV) | +-20 | | 13.0 (slow_cold) | met |
| power at 1.2 V, 27 C (mW) | at most 1.6 | 1.529 | | met |
| output noise, 10 kHz to 2 MHz, from .noise (uVrms, stretch) | at most 300 | 281.3 | 334.7 (fast_hot) | missed (stretch) |
| transimpedance from power-up (dB Ohm) | 78.5 to 81.5 | 79.98 | 78.96 (fast_cold), 80.92 (slow_hot) | met |
| start-up (us) | at most 10 | 2.12 | 2.54 (slow_cold, 100 us ramp) | met |
| phase margin, input sensor (deg) | at least 45 | 55.9 | 50.4 (fast_cold) | met |
| phase margin, follower (deg) | at least 45 | 62.2 | 59.3 (fast_cold) | met |
| phase margin, vcg replica loop (deg) | at least 45 | 69.4 | 68.5 (fast_cold) | met |
| model corner against transistors (%) | at most 3 | 0.13 | 0.61 (fast_hot) | met |
| model's own corner (MHz) | 1.6 to 2.5 | 1.985 | 1.620 (fast_hot) | met |
| model THD at the THD row's point (dB) | at most -40 | -58.3 | -54.8 (slow_cold) | met |
| follower M6 headroom at 1.2 fc (mV) | at least 0 | 293.4 | 209.2 (fast_hot) | met |
| follower M7 headroom at 1.2 fc (mV) | at least 0 | 47.3 | 22.4 (fast_hot) | met |
| follower M9, MCG, MS headroom (mV) | at least 0 | 265.7, 55.0, 256.7 | 97.2 (slow_hot), 31.2 (slow_hot), 130.9 (fast_hot) | met |
| sensor M1, sensor MS, mirror headroom at 1 and 2.4 MHz (mV) | at least 0 | 115.2, 81.9, 21.2 | 19.5 (fast_hot), 45.5 (slow_hot), 3.8 (slow_hot) | met |
| bus excursion from vref, power-up and enable (mV) | at most 50 | 9.6 | 12.6 (fast_cold, 1 us ramp) | met |
| supply ripple gain, vdd to out, 10 kHz to 20 MHz (dB) | at most -30 | -20.3 | -15.3 (slow_hot) | missed |

The model's own corner, the model's THD, the headroom rows, the bus excursion and the supply ripple are rows of the project's own. The headroom rows run a full-scale tone through the filter and read Vds - Vdsat sample by sample in all five CDBAs: each follower device at 2.4 MHz, and the least of the sensors' M1, of their sinks MS and of the mirror's M4, M4c, M5 and M5c at 1 and 2.4 MHz. With the clocked load at the THD row's point the model's THD is within 0.5 dB of the transistors' on the optimistic side (fast_cold) and up to 3.5 dB pessimistic (slow_hot); with the switch held at 1 and 2 MHz it is optimistic (doc/failures.rst, Model THD against the transistors).

Over the crossing grid of the specification's range (36 points: ss, tt and ff against both passives at wcs, typical and bcs, at 1.08 and 1.32 V and -40 and 85 C, on the same extraction, `make crossings` on revision be492c5, doc/crossings.rst) the corner runs from 1.605 MHz (ff, wcs, 1.32 V, 85 C) to 2.493 MHz (tt, bcs, 1.08 V, -40 C), inside its row at every point but not the 0.5% inside it (1.608 to 2.487 MHz) that the design aims at. The passband deviation is at most 0.159 dB, THD at most -54.4 dB, the input resistance in cdba5's place at most 98.8 Ohm and the phase margins at least 50.4 degrees. The mirror's headroom misses at ss, 1.08 V, 85 C with bcs passives (-35.4 mV) and typical passives (-12.4 mV), and the supply ripple gain reaches -11.4 dB at ss, bcs, 1.08 V, 85 C. The error budget over the same grid (`make budget` on revision be492c5, doc/budget.rst) gives a corner factor D that spreads 1.0118, where the corner's 0.5% margin needs 1.0135 or less. THD of the model over amplitude (to twice full scale) and frequency (10 kHz to 2 MHz) is in doc/linearity.rst (`make linearity` on revision be492c5), with the extracted filter at full scale beside it at tt and fast_hot. The THD row is judged at 200 kHz only, and in-band THD at full scale rises with frequency, nearly all second harmonic: with the ADC's switch held closed the extracted filter gives -46.2 dB at 1 MHz at tt and -47.0 dB at fast_hot.

Open items are listed in signoff/pending, which CI prints: signoff's LVS of the drawn CDBA, which stops at the isolated p-well (a tool row, with `make own-lvs` standing in); the supply ripple row, with four attempts in doc/failures.rst; the noise stretch row, with three attempts; the mirror's headroom over the crossing grid, with five attempts; the corner's 0.5% margin at the grid's two ends; the unit current's rise over the supply at ss, 85 C (2.65% against the bias cell's 2% aim), with three steps; the model's THD where it is optimistic, with three attempts; and the five cases of the design review not built yet (the supply current with en low, overload, the bus parked while disabled, power-up with vref late, and the noise that the ADC samples).

doc/datasheet.rst is the reference manual of the IP, with the source and run of each figure and its plots (written by `make datasheet` from the tables of the full run above and of `make linearity`), and the README and the datasheet give the same figures.

![Response at tt](doc/response_tt.png)

doc/response_tt.png is written by `make main`, and the drawn CDBA is pictured in doc/cdba_layout.png.

## Setting up

The project needs ngspice 45, xschem, OpenVAF, KLayout, Magic, netgen, GNU make, Python 3 with the packages in requirements.txt, the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command that judges the benches and the layout against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. The rows listed in signoff/pending are not judged by that verdict.

    make main        # netlists the cells, extracts the CDBA and runs the whole filter at tt; writes doc/response_tt.png
    make test        # the Python tests, signoff run on every configuration in signoff/, then make own-check
    make own-check   # the specification's two layout rules, Magic and netgen LVS, and the own extraction that every bench simulates
    make layout      # build/gds/cdba.gds from layout/cdba.py; make picture draws doc/cdba_layout.png
    make budget      # the error budget over the crossing grid, from the block bench on the extracted CDBA
    make crossings   # the short benches over the crossing grid on the extracted CDBA, into doc/crossings.rst
    make linearity   # THD of the model over amplitude and frequency, beside the filter on the extracted CDBA, into doc/linearity.rst
    make datasheet   # the datasheet's plots, from the last full signoff run and make linearity

`bash .ci/run` installs from Debian whichever of ngspice, xschem, KLayout, netgen, make, patch and git the machine lacks, and the Python packages, then runs `make test`, as CI does. Magic, OpenVAF, signoff and the PDK have no Debian package and must already be on the machine.

## Layout of the repository

| folder | holds |
|---|---|
| cells | leaf schematics (xschem: current_sensor, subtractor, follower, bias, bus_switch) and the SPICE levels above (cdba, cumlad) |
| benches | ngspice decks, one a bench, and the measurement code that the decks' post steps run |
| model | the Verilog-A CDBA (cdba.va) and its bench (modelbench.py), the linearised ladder and error budget (budget.py), its grid runs (corners.py, crossings.py), the sizing of the z capacitors (centre.py) and the linearity sweep |
| layout | the CDBA's layout script, the two rule checks, the project's own LVS and extraction, and the picture |
| signoff | the configurations, the locked limits and the open items |
| tests | pytest tests; tests/cases holds inputs that the project wrote, tests/faults the planted faults |
| doc | the datasheet, design review, error budget, crossings, linearity, failures, and the plots |
