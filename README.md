# interval-ohmmeter

interval-ohmmeter is a resistance-to-digital front end in SKY130 for a wearable skin-temperature patch. An off-chip NTC thermistor and an off-chip 100 kOhm reference take turns as the timing resistor of one integrating relaxation oscillator, and a counter ratios the two periods. Supply, capacitance and the comparator's window scale both periods alike, so the ratio needs no trim. Everything is on the 1.8 V devices of the sky130A PDK.

```
             VDD VSS                          EN  SEL
              |   |                            |   |
  DRVS o------[ switches ]<--------POL---------+   |
  DRVR o------[ (3 TGs a channel) ]<---------------SEL
     sensor and reference off chip, far ends on SUM; the unselected pin is parked on SUM
  SUM  o---+-------------[ intcap 10 pF ]---------+
           |                                       |
           +--(-)[ opamp ]-------------------------+-- VO
      VCM -----(+)                                 |
                              VH VL VCM SUM VO     |
  [ ladder ] VH VCM VL ---> [ comparator ] <-------+
  [ bias ]   IBO IBC              |
                                  +--> POL (to the switches), OSC o (to the counter)
```

The switches drive the selected resistor from VDD or VSS into SUM, which the op-amp holds at VCM = VDD/2. VO ramps between VL = VDD/4 and VH = 3VDD/4, so the period is 2RC: 0.4 us at 20 kOhm, 2 us at 100 kOhm and 4 us at 200 kOhm. The comparator output is the polarity (POL) itself. POL = 1 drives the resistor from VDD and ramps VO down.

The comparator compares VO - g (SUM - VCM) with the window level in two differential-difference preamps, one for each crossing. The op-amp's input error during a ramp is proportional to the slope, so the g term trips the comparator early by a fixed time per crossing, which cancels the op-amp's finite bandwidth and the decision delay in the period. The decision stage is proteretic: a Schmitt trigger with the input fed forward through a summer, held by a Schmitt third stage, whose rising threshold lies below its falling one, so the stage trips early on the selected preamp's edge.

## Results

Every figure below is from the schematic (hand-written SPICE of every block, junction areas and estimated wire loads, no layout yet) and comes from one whole `signoff run signoff/ohmmeter.toml`, the run that `make test` makes, on 2026-12-23. The benches are plain ngspice decks in `benches/`. Limits are the specification's. Rows that the specification states on the extracted core are met here on the schematic only, because no block is drawn yet.

| row | limit | tt | ss_cold | ff_hot | ss_cold, low R and C | ff_hot, high R and C | status |
|---|---|---|---|---|---|---|---|
| ratio error, 20 kOhm against 100 kOhm | within 1.5 % | -0.16 % | +0.48 % | -0.77 % | +0.60 % | -1.47 % | met on the schematic |
| ratio error, 50 kOhm | within 1.5 % | -0.04 % | +0.15 % | -0.19 % | +0.21 % | -0.34 % | met on the schematic |
| ratio error, 200 kOhm | within 1.5 % | +0.02 % | -0.09 % | +0.09 % | -0.14 % | +0.18 % | met on the schematic |
| conversion, 60 kOhm then 100 kOhm | within 1.5 % | -0.02 % | +0.11 % | -0.13 % | +0.14 % | -0.23 % | met on the schematic |
| intercept of period against resistance | within 3 ns | -0.73 ns | +3.39 ns | -2.88 ns | +3.58 ns | -6.66 ns | missed, pending |
| op-amp offset, 3 sigma of 30 seeds | below 6 mV | 4.42 mV | | | | | met on the schematic |
| phase margin in the loop | at least 55 deg | 83.4 deg | 82.1 deg | 80.9 deg | 76.9 deg | 80.0 deg | met on the schematic |
| first edge from VSS, 200 kOhm | within 10 us | 1.55 us | 3.32 us | 0.89 us | 2.56 us | 1.38 us | met on the schematic |
| first edge from VDD, 200 kOhm | within 10 us | 4.24 us | 3.60 us | 3.88 us | 2.88 us | 4.72 us | met on the schematic |
| bias settling | within 3 us | 0.08 us | 0.16 us | 0.03 us | 0.14 us | 0.03 us | met on the schematic |
| supply current, 20 kOhm | below 500 uA | 381 uA | | | | | met on the schematic |
| decision-stage window (rising less falling threshold) | below -0.02 V | -0.378 V | -0.039 V | -0.903 V | -0.039 V | -0.903 V | met on the schematic |
| switch on-resistance to VDD | at most 25 Ohm | 18.0 Ohm | 20.6 Ohm | 16.2 Ohm | 20.6 Ohm | 16.2 Ohm | met on the schematic |
| switch on-resistance to VSS | at most 25 Ohm | 18.2 Ohm | 18.5 Ohm | 19.3 Ohm | 18.5 Ohm | 19.3 Ohm | met on the schematic |
| model against transistors, period at 50 kOhm | within 1 % | | | | | | pending, the model is not built yet |
| ratio noise of a 1 ms conversion (stretch) | below 0.02 % | | | | | | not measured, the model is not built yet |
| counter testbench, reset test and flow | | | | | | | pending, the counter is not built yet |

Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, high R and C) and ff_hot (ff, 1.89 V, 70 C, low R and C). The last two columns cross the passives against the transistors, and the project keeps them as corners of its own, because the intercept moves most there. The decision-stage window and the two switch rows are the project's own. Everything still open is listed in `signoff/pending`, which CI prints. The recorded runs outside CI are in `doc/records.md`, and the design failures met so far, with the three attempts at the intercept, in `doc/design_notes.md`.

## Use

| command | what it does |
|---|---|
| `make run RS=60k` | simulates one conversion at tt for the sensor value given (default 60 kOhm) and prints both periods, the ratio and the resistance and NTC temperature it implies |
| `make test` | the test command: builds the Python environment, runs the extractor's unit tests, runs `signoff run` whole on each configuration in `signoff/`, prints `signoff/pending` and the wall time |
| `make records` | the recorded runs outside CI (SUM load, equal channels, shunt-capacitance mismatch, faulty sensors, half step, weight mismatch, supply crossings) |

The project needs these tools on the machine: ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with venv, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. `.ci/run` installs the system packages it uses and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block (bias, ladder, switches, opamp, comparator, intcap) and the top cell `ohmmeter`, which only wires them |
| `benches/` | the ngspice testbenches that signoff runs |
| `ohmmeter/` | Python: period, ratio, intercept and start-up extraction from the testbench waveforms, NTC conversion, `make run` |
| `tests/` | pytest tests of the extractor |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `records/` | configurations and decks of the recorded runs |
| `doc/` | datasheet, design review, design notes, records |
