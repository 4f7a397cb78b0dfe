# Cumlad

Cumlad is a current-mode fifth-order Butterworth low-pass filter with a 2 MHz corner, built as analog IP for a microcontroller's front end on IHP SG13G2. It takes a current from the analog bus, filters it and drives the sampling capacitor of the SAR ADC. Five current differencing buffered amplifiers (CDBAs) simulate a doubly terminated RLC ladder by the leapfrog method, and one bias cell serves them. It runs from 1.08 to 1.32 V over -40 to 85 C, with sg13_lv MOS devices, rppd resistors and cap_cmim capacitors only.

```
            vbp, vcp, vcg, off   (bias: beta multiplier on rppd, start-up, enable, vcg loop around a replica at vref)
        +--------------+--------------+--------------+--------------+
 iin -> p1 CDBA1 w1 -> p2 CDBA2 w2 -> p3 CDBA3 w3 -> p4 CDBA4 w4 -> p5 CDBA5 w5 -> out
        n1 <- w1, w2   n2 <- w3       n3 <- w4       n4 <- w5       n5 <- w5
        z1 5.15 pF     z2 10.1 pF     z3 10.0 pF     z4 6.74 pF     z5 2.32 pF
```

Each CDBA holds two input sensors (a common-gate transistor with a shunt feedback transistor, so the input is a virtual ground at vref), a current subtractor that puts i_p - i_n into z, and a flipped voltage follower that copies z to w. Every arrow is one rppd resistor. The resistors leaving w1 to w5 are 9, 12, 15, 18 and 20 kOhm and the z capacitors are scaled to match, so that every w swings within vref +- 80 mV at full scale. Each z capacitor sits behind an rppd resistor whose zero cancels the mean delay of the CDBA's two current paths. The DC transimpedance is 10 kOhm, so 15 uApp in gives 150 mVpp out.

## Pins

| pin | level | function |
|---|---|---|
| vdd | 1.08 to 1.32 V | supply |
| vss | 0 V | ground and substrate |
| vref | 0.27 V | signal ground shared with the bus and the ADC; draws no steady current |
| en | CMOS at vdd | high enables the filter, low turns every current off |
| iin | vref, 15 uApp full scale | bus current |
| out | vref +- 75 mV | drives the ADC's sampling switch and 2 pF |

vref is 0.27 V. The input sensor's shunt M2 sits at Vds = vref and needs about 0.27 V to stay saturated at slow_hot with the largest input current, while the common-gate M1 above it has Vgs2 - vref of room and loses it at every higher vref. The follower's margins pull the other way: with a full-scale tone at 1.2 times the corner, M6 keeps 0.4 mV above Vdsat at fast_cold and M7 8.6 mV at slow_hot, and every millivolt of vref moves one margin against the other.

## Results

Every figure comes from the schematic: transistor netlists with the kit's models, junction areas computed by the kit from each device's width and fingers, and estimated wire loads. No layout is drawn yet. The run is a full `signoff run signoff/cumlad.toml` of this revision: four corners, 30 mismatch samples at slow_cold, and the two planted faults. Its spec/table.md and spec/values.csv under build/signoff/cumlad hold every corner and sample.

| row | limit | tt | worst | at | status |
|---|---|---|---|---|---|
| -3 dB corner (MHz) | 1.6 to 2.5 | 1.977 | 1.616, 2.475 | slow_hot, fast_cold | met |
| corner at tt (MHz) | 1.94 to 2.06 | 1.977 | | tt | met |
| passband deviation to 0.8 fc (dB) | at most 0.5 | 0.14 | 0.29 | slow_hot | met |
| attenuation at 10 MHz (dB) | at least 50 | 70.0 | 58.4 | fast_cold | met |
| input resistance at p, 100 kHz (Ohm) | at most 400 | 173 | 220 | slow_hot | met |
| input resistance at n, 100 kHz (Ohm) | at most 400 | 171 | 219 | slow_hot | met |
| THD, 200 kHz, 150 mVpp, sampled load (dB) | at most -40 | -45.3 | -42.4 | slow_hot | met |
| THD, stretch (dB) | at most -46 | -45.3 | -42.4 | slow_hot | missed (stretch) |
| corner over 30 mismatch samples (MHz) | 1.6 to 2.5 | | 1.606 | slow_cold | met |
| offset over 30 mismatch samples (mV) | +-20 | | 13.2 | slow_cold | met |
| power at 1.2 V, 27 C (mW) | at most 1.6 | 1.22 | | tt | met |
| output noise, 10 kHz to 2 MHz (uVrms, stretch) | at most 300 | 278 | 319 | slow_hot | missed (stretch) |
| transimpedance from power-up (dB Ohm) | 78.5 to 81.5 | 80.1 | 79.2, 80.9 | fast_cold, slow_hot | met |
| start-up (us) | at most 10 | 2.8 | 3.6 | slow_cold, 100 us ramp | met |
| phase margin, input sensor (deg) | at least 45 | 76 | 75 | fast_cold | met |
| phase margin, follower (deg) | at least 45 | 58 | 55 | fast_cold | met |
| phase margin, vcg replica loop (deg) | at least 45 | 68 | 67 | fast_cold | met |
| model corner against transistors (%) | at most 3 | 0.71 | 0.77 | slow_cold | met |
| follower M6 headroom at 1.2 fc (mV) | at least 0 | 45 | 0.4 | fast_cold | met |
| follower M7 headroom at 1.2 fc (mV) | at least 0 | 20 | 8.6 | slow_hot | met |

The last two rows are the project's own: a full-scale tone at 2.4 MHz through the filter, with the Vds - Vdsat of each follower's M6 and M7 read sample by sample in all five CDBAs. The error budget at the four corners gives a corner-factor ratio of 1.008 against the allowed 1.024 and an offset of 18.1 mV for the systematic part plus 3.2 sigma. The stages' inputs sit 1.0 to 1.5 mV below vref, and the output's systematic offset is -1.7 to +5.3 mV over the corners.

Parts not built yet are listed in signoff/pending with their reasons: the drawn CDBA with its DRC, LVS and extraction, the own rule checks and the layout fault that come with it, and a fix for the bus input's excursion at an enable edge. The documents in doc/ carry the error budget at the four corners (Error budget), the project's own review of the plan (Design review) and the design failures met on the way (Design failures).

![Response at tt](doc/response_tt.png)

doc/response_tt.png is written by `make main`.

## Setting up

The project needs ngspice 45, xschem, OpenVAF, GNU make, Python 3 with the packages in requirements.txt, the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command that judges the benches against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. The parts listed in signoff/pending under keys of the project's own (the drawn CDBA and what comes with it) are not judged by that verdict yet.

    make main     # netlists the cells and runs the whole filter at tt; prints its response and writes doc/response_tt.png
    make test     # the Python tests, then signoff run on every configuration in signoff/, then the open items

`bash .ci/run` installs the Python packages and runs `make test`, as CI does.

## Layout of the repository

| folder | holds |
|---|---|
| cells | leaf schematics (xschem: current_sensor, subtractor, follower, bias) and the SPICE levels above (cdba, cumlad) |
| benches | ngspice decks, one a bench, and the measurement code that the decks' post steps run |
| model | the Verilog-A CDBA (cdba.va) and its bench (modelbench.py), the linearised ladder and error budget (budget.py), its corner runs (corners.py) and the sizing of the z capacitors (centre.py) |
| signoff | the configuration, the locked limits and the open items |
| tests | pytest tests; tests/cases holds inputs that the project wrote, tests/faults the planted faults |
| doc | design review, error budget, failures, and the plots |
