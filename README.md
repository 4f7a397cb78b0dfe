# Cumlad

Cumlad is a current-mode fifth-order Butterworth low-pass filter with a 2 MHz corner, built as analog IP for a microcontroller's front end on IHP SG13G2. It takes a current from the analog bus, filters it and drives the sampling capacitor of the SAR ADC. Five current differencing buffered amplifiers (CDBAs) simulate a doubly terminated RLC ladder by the leapfrog method, and one bias cell serves them. It runs from 1.08 to 1.32 V over -40 to 85 C, with sg13_lv MOS devices, rppd resistors and cap_cmim capacitors only.

```
            vbp, vcp, vcg, off   (bias: beta multiplier on rppd, start-up, enable, vcg loop around a replica at vref)
        +--------------+--------------+--------------+--------------+
 iin -> p1 CDBA1 w1 -> p2 CDBA2 w2 -> p3 CDBA3 w3 -> p4 CDBA4 w4 -> p5 CDBA5 w5 -> out
        n1 <- w1, w2   n2 <- w3       n3 <- w4       n4 <- w5       n5 <- w5
        z1 4.1 pF      z2 9.0 pF      z3 8.9 pF      z4 6.0 pF      z5 2.1 pF
```

Each CDBA holds two input sensors (a common-gate transistor with a shunt feedback transistor, so the input is a virtual ground at vref), a current subtractor that puts i_p - i_n into z, and a flipped voltage follower that copies z to w. Every arrow is one rppd resistor. The resistors leaving w1 to w5 are 10, 12, 15, 18 and 20 kOhm and the z capacitors are scaled to match, so that every w swings within vref +- 80 mV at full scale. Each z capacitor sits behind an rppd resistor whose zero cancels the mean delay of the CDBA's two current paths. The DC transimpedance is 10 kOhm, so 15 uApp in gives 150 mVpp out.

## Pins

| pin | level | function |
|---|---|---|
| vdd | 1.08 to 1.32 V | supply |
| vss | 0 V | ground and substrate |
| vref | 0.27 V | signal ground shared with the bus and the ADC; draws no steady current |
| en | CMOS at vdd | high enables the filter, low turns every current off |
| iin | vref, 15 uApp full scale | bus current |
| out | vref +- 75 mV | drives the ADC's sampling switch and 2 pF |

vref is 0.27 V. The input sensor's shunt M2 sits at Vds = vref and needs 0.27 V to stay saturated at slow_hot with the largest input current, while the common-gate M1 above it has less room at every higher vref, and the follower's crest and trough margins close above 0.29 V.

## Results

Every figure comes from the schematic (transistor netlists with kit models, junction areas from the kit and estimated wire loads), from the run named beside it. `signoff run signoff/cumlad.toml` is the full run: four corners and 30 mismatch samples at slow_cold. No layout is drawn yet.

| row | limit | tt | worst | at | status |
|---|---|---|---|---|---|
| -3 dB corner (MHz) | 1.6 to 2.5 | 1.999 | 2.534 | fast_cold | missed |
| corner at tt (MHz) | 1.94 to 2.06 | 1.999 | | tt | met |
| passband deviation to 0.8 fc (dB) | at most 0.5 | 0.27 | 0.49 | slow_cold | met |
| attenuation at 10 MHz (dB) | at least 50 | 65.7 | 55.3 | fast_cold | met |
| input resistance at p, 100 kHz (Ohm) | at most 400 | 220 | 279 | slow_hot | met |
| input resistance at n, 100 kHz (Ohm) | at most 400 | 220 | 281 | slow_hot | met |
| THD, 200 kHz, 150 mVpp, sampled load (dB) | at most -40 | -39.8 | -28.5 | slow_hot | missed |
| corner over 30 mismatch samples (MHz) | 1.6 to 2.5 | | 1.613 | slow_cold | met |
| offset over 30 mismatch samples (mV) | +-20 | 0.9 | -12.7 | slow_cold | met |
| power at 1.2 V, 27 C (mW) | at most 1.6 | 1.04 | | tt | met |
| output noise, 10 kHz to 2 MHz (uVrms, stretch) | at most 300 | 227 | 254 | slow_hot | met |
| transimpedance from power-up (dB Ohm) | 78.5 to 81.5 | 80.1 | 79.3 | fast_cold | met |
| start-up (us) | at most 10 | 2.3 | 3.5 | slow_cold, 100 us ramp | met |
| phase margin: sensor, follower, replica loop (deg) | at least 45 | 75, 59, 69 | 74, 58, 68 | fast_cold | met |
| model corner against transistors (%) | at most 3 | | | | not built |

The table is taken from a full `signoff run signoff/cumlad.toml` of this revision; the run's spec/table.md and spec/values.csv under build/signoff/cumlad hold every corner and sample. Rows that are missed, and parts not built yet, are listed in signoff/pending with their reasons. The documents in doc/ carry the error budget at the four corners (Error budget), the project's own review of the plan (Design review) and the design failures met on the way (Design failures).

![Response at tt](doc/response_tt.png)

doc/response_tt.png is written by `make main`.

## Setting up

The project needs ngspice 45, xschem, GNU make, Python 3 with the packages in requirements.txt, the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command that judges the benches against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. Cumlad's runs end SIGNOFF OPEN while signoff/pending lists open items.

    make main     # netlists the cells and runs the whole filter at tt; prints its response and writes doc/response_tt.png
    make test     # the Python tests, then signoff run on every configuration in signoff/, then the open items

`bash .ci/run` installs the Python packages and runs `make test`, as CI does.

## Layout of the repository

| folder | holds |
|---|---|
| cells | leaf schematics (xschem: current_sensor, subtractor, follower, bias) and the SPICE levels above (cdba, cumlad) |
| benches | ngspice decks, one a bench, and the measurement code that the decks' post steps run |
| model | the linearised ladder and error budget (budget.py), its corner runs (corners.py) and the sizing of the z capacitors (centre.py) |
| signoff | the configuration, the locked limits and the open items |
| tests | pytest tests; tests/cases holds inputs that the project wrote |
| doc | design review, error budget, failures, and the plots |
