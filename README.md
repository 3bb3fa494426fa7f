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

The comparator compares VO - g (SUM - VCM) with the window level in two differential-difference preamps, one for each crossing. The op-amp's input error during a ramp is proportional to the slope, so the g term trips the comparator early by a fixed time per crossing, which cancels the op-amp's finite bandwidth and the loop delay in the period. g is a ratio of unit counts (six SUM units against two VO units on the VH preamp and seven against two on the VL preamp, 2.5 uA each), and a clamp pair on VO alone keeps a SUM kick at a reversal from flipping the new preamp back. A restoring chain follows each preamp, then a POL selector and the proteretic decision stage: a Schmitt trigger with the input fed forward through a summer, held by a Schmitt third stage, whose rising threshold lies below its falling one. The bias is a beta multiplier whose resistor is an NMOS in triode, so the op-amp's bandwidth follows the transistor corner as the loop delay does. The switch drivers make before they break, which the drive pin allows because it passes VCM.

The op-amp, the comparator, the integrating capacitor and the switches are drawn by short klayout.db scripts, one a block beside `layout/rules.py` (the kit's layers, rules and drawing steps), and are simulated from their extracted layouts. The bias and the ladder are schematics.

The counter (`rtl/counter.sv`) runs on a 32 MHz clock. It sequences EN and SEL, counts the whole OSC periods inside a 0.5 ms gate on each input and the clocks between their first and last edge, and flags a stopped oscillator, a period under 8 clocks and an overflow. It goes through the stock OpenROAD flow on sky130hd (`flow/`). The Python package turns the four counts into the ratio, the sensor resistance and the NTC temperature, and `ohmmeter/model.py` models the period from block simulations at each corner.


## Results

Every figure below comes from one whole `.ci/run` in a fresh clone at commit b52ee43 on 2026-12-25, with an empty HOME (exit 0, 9494 s at 8 cores, against the 30 minutes that CI aims at), unless its row says otherwise. Other simulations shared the machine for much of that run, which lengthened its wall time, and under that load the intercept testbench ran past signoff's 30 minutes at every corner, so signoff left the intercept row unmeasured (the row is in the pending list); the intercept figures come from `signoff sim -j 2 signoff/ohmmeter.toml intercept` at the six corners on the same commit, run after it. In the loop rows and in the model the op-amp, comparator, intcap and switches are simulated from their extracted layouts (capacitance only) and the bias and ladder as schematics. signoff labels the rows "schematic" because the bias and ladder are. Limits are the specification's, and the corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, high R and C) and ff_hot (ff, 1.89 V, 70 C, low R and C). The last three columns cross the passives against the transistors, the last of them at the low supply (ff, 1.71 V, 70 C, high R and C), corners the project keeps of its own.

| row | limit | tt | ss_cold | ff_hot | ss_cold, low R and C | ff_hot, high R and C | ff, 1.71 V, high R and C | status |
|---|---|---|---|---|---|---|---|---|
| ratio error, 20 kOhm | within 1.5 % | +0.02 % | +0.17 % | -0.16 % | +1.14 % | -0.91 % | -1.15 % | met |
| ratio error, 50 kOhm | within 1.5 % | -0.04 % | +0.01 % | -0.11 % | +0.26 % | -0.26 % | -0.34 % | met |
| ratio error, 200 kOhm | within 1.5 % | +0.04 % | +0.00 % | +0.08 % | -0.13 % | +0.16 % | +0.20 % | met |
| conversion, 60 kOhm | within 1.5 % | -0.02 % | +0.01 % | -0.08 % | +0.16 % | -0.18 % | -0.24 % | met |
| intercept (`signoff sim`, see above) | within 3 ns | -0.54 ns | +0.53 ns | -1.38 ns | +5.01 ns | -5.40 ns | -7.38 ns | missed at the three crossings, pending |
| op-amp offset, 3 sigma of 30 seeds | below 6 mV | 3.83 mV | | | | | | met, extracted op-amp |
| phase margin | at least 55 deg | 80.1 | 79.8 | 73.2 | 66.9 | 85.1 | 83.8 | met |
| first edge from VSS, 200 kOhm | within 10 us | 3.38 us | 4.63 us | 1.05 us | 3.73 us | 1.53 us | 1.38 us | met |
| first edge from VDD, 200 kOhm | within 10 us | 2.85 us | 2.96 us | 3.96 us | 2.01 us | 4.91 us | 5.14 us | met |
| bias settling | within 3 us | 0.06 us | 0.16 us | 0.005 us | 0.15 us | 0.005 us | 0.055 us | met |
| supply current of the analog core, 20 kOhm | below 500 uA | 477 uA | | | | | | met |
| model against transistors, period at 50 kOhm | within 1 % | +0.23 % | +0.13 % | +0.32 % | +0.17 % | +0.23 % | +0.15 % | met |
| ratio noise of a 1 ms conversion, model (estimate) | below 0.02 % rms, stretch | 0.040 % | 0.039 % | 0.045 % | 0.037 % | 0.049 % | 0.055 % | stretch, missed, pending |

| logic row | limit | figure | status |
|---|---|---|---|
| counter testbench failures | 0 | 0 of 730 checks, 30 cases | met |
| unknown counter outputs after reset, Icarus | 0 | 0 in 484 samples | met |
| worst setup slack, slow and fast, 5 % derate, 32 MHz | at least 0 | 4.37 ns (slow) | met |
| worst hold slack, slow and fast, 5 % derate | at least 0 | 0.16 ns (fast) | met |
| routing, antenna and electrical violations after the stock flow | 0 | 0 | met |

The three planted faults of the ohmmeter configuration (a bias start-up switch on the inverted enable, an op-amp bias unit wired to the comparator, a short-period check one clock short) each turn their row from met to failing, and the intcap configuration's layout fault fails its capacitance row.

Project rows, all at the six corners of the same run:

| project row | limit | tt | ss_cold | ff_hot | ss_cold, low R and C | ff_hot, high R and C | ff, 1.71 V, high R and C | status |
|---|---|---|---|---|---|---|---|---|
| decision-stage window | below -0.02 V | -0.271 V | -0.039 V | -0.769 V | -0.039 V | -0.769 V | -0.590 V | met |
| flips at a 100 mV SUM kick after a reversal | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| odd periods of the 20 kOhm conversion | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| loop modulus margin | at least 0.5 | 0.74 | 0.74 | 0.78 | 0.76 | 0.70 | 0.73 | met |
| switch on-resistance, worst of the two rails | at most 25 Ohm | 18.0 | 20.6 | 16.5 | 20.6 | 16.5 | 18.3 | met |
| shortest OSC interval after SEL steps to the reference, worst of eight phases | at least 8 clocks | 63.7 | 75.3 | 51.8 | 59.0 | 66.3 | 70.7 | met |
| rail PMOS off to parking TG on, at a change of SEL | at least 0 ns | 44.0 ns | 67.3 ns | 29.1 ns | 67.3 ns | 29.1 ns | 40.8 ns | met |
| model's intercept through 20 and 50 kOhm less the loop's | within 1 ns | +1.15 ns | +0.08 ns | +1.03 ns | +0.24 ns | +1.26 ns | -0.45 ns | missed at tt, ff_hot and ff_hot with high R and C, pending |
| 20 kOhm period's excess over 2RC less the reversal testbench's parts | within 0.5 ns | +0.16 ns | +0.15 ns | +0.04 ns | -0.09 ns | -0.08 ns | +0.01 ns | met |
| fixed delay of the later crossing, comp_delay | -1.25 to +0.25 ns | +1.83 ns | +3.05 ns | +1.15 ns | +3.05 ns | +1.15 ns | +1.46 ns | missed, pending |
| fixed delay of the earlier crossing, comp_delay | -1.25 to +0.25 ns | +1.55 ns | +2.68 ns | +1.00 ns | +2.68 ns | +1.00 ns | +1.17 ns | missed, pending |

comp_delay, comp_thresholds, comp_kick and switch_ron simulate a block alone, so the crossings of passives repeat their transistor corners. In comp_weight of the same run the VL preamp never trips with SUM 10 mV below VCM at ss_cold on seeds 4 and 10, and on seed 4 neither measure of the VH preamp is found either, so signoff reports both weight rows as not measured, missed and pending. Over the seeds that give a value, sigma of g is 0.12 / 0.15 on the VH preamp (30 and 29 seeds) and 0.44 / 0.60 on the VL preamp (30 and 28 seeds) at tt / ss_cold, against 0.0233, with the VL preamp's g reaching 5.0 at tt and 5.8 at ss_cold. Each drawn block passes its own configuration (zero DRC errors in KLayout and Magic, LVS match) with its row on the extracted layout:

| block | size | row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| opamp | 75.5 x 51.2 um | phase margin, at least 55 deg | 65.1 | 71.4 | 57.5 |
| comparator | 91.6 x 72.0 um | flips at a 100 mV SUM kick, at most 0 | 0 | 0 | 0 |
| intcap | 109.9 x 51.5 um | capacitance, 8.5 to 11.5 pF | 10.08 | 11.31 | 8.91 |
| switches | 71.0 x 75.0 um | on-resistance to VDD, at most 25 Ohm | 18.0 | 20.6 | 16.2 |

Everything still open is in `signoff/pending`, which CI prints. The intercept misses wherever the passives do not follow the transistors, at either supply: at the three crossings above, at ss, 1.89 V, 0 C with low R and C (+3.24 ns) and at ff, 1.71 V, 70 C with nominal R and C (-4.85 ns), while at ss_cold and ff_hot with the supply crossed it meets (-0.33 and -2.53 ns; records, supply crossings). The recorded runs outside CI are in `doc/records.md`. Over signoff's fixed mismatch seeds on the present comparator the 20 kOhm ratio reads beyond the 1.5 % of the specification on seed 24 at ss_cold (-1.61 %), out of 16 seeds at tt (worst -0.58 %), 30 at ss_cold (worst -1.61 %) and 8 at each crossing of passives (worst +1.37 % and -1.22 %), extracted (records, 20 kOhm ratio over mismatch, on commit b52ee43). So dies beyond 1.5 % occur at the slow corner of the specification, and so few seeds do not bound how many or how far, because the VL preamp's weight g has a long tail over mismatch (comp_weight in the whole CI run: g up to 5.0 at tt and 5.8 at ss_cold, and two of 30 seeds at ss_cold that never trip with SUM 10 mV below VCM). The ratio row itself is judged on the nominal die, and the spread over mismatch stays open in the pending list. The design failures, the attempts at the intercept and at the spread of g, and the comparator with gain from VO that was drawn, extracted and not kept are in `doc/design_notes.md`. The findings of the design reviews, each with its fix or the reason for none and the run that covers it, are in `doc/design_review.rst`.

## Use

| command | what it does |
|---|---|
| `make layout` | draws the op-amp, comparator, intcap and switches into build/gds |
| `make test` | the test command: builds the Python environment, runs the Python package's unit tests, draws the layout, runs `signoff run` whole on each configuration in `signoff/`, prints `signoff/pending` and the wall time |
| `make run RS=60k` | simulates one conversion on the schematic at tt and prints both periods, the counts the counter would give, the ratio and the resistance and NTC temperature it implies |
| `make flow` | runs the counter through the stock OpenROAD flow into build/flow and prints its slack and violations |
| `python3 -m ohmmeter.counts SP SC RP RC` | ratio, resistance and NTC temperature from the counter's four counts |
| `python3 -m ohmmeter.model range --parameters FILE` | the model's conversion error over 20 to 200 kOhm from a parameters file that the model testbench wrote, with every point beyond 1.5 % listed |
| `make records` | the recorded runs outside CI |

The project needs these tools on the machine: ngspice 45 with its d_cosim library, the sky130A PDK under `$PDK_ROOT`, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with venv, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. `.ci/run` installs the system packages it uses and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block (bias, ladder, switches, opamp, comparator, intcap) and the top cell `ohmmeter`, which only wires them |
| `layout/` | `opamp.py`, `comparator.py`, `intcap.py` and `switches.py`, the klayout.db scripts of the drawn blocks, and `rules.py`, the kit's layers, design rules and drawing steps they share |
| `benches/` | the ngspice testbenches that signoff runs |
| `rtl/` | `counter.sv`, the period-ratio counter |
| `flow/` | the counter's configuration and constraints for the stock OpenROAD flow, and the script that runs and times it |
| `benches/counter/` | the counter's self-checking and reset testbenches in Icarus, their stimulus from the model, and the command that runs them |
| `benches/model/` | the decks that the model testbench runs at each corner |
| `ohmmeter/` | Python: counts to ratio, resistance and NTC temperature, the model, extraction of the loop testbenches' waveforms, `make run` |
| `tests/` | pytest tests of the Python package; `tests/cases/` holds the planted-fault patches and the model parameters that the counter testbench reads |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `records/` | configurations and decks of the recorded runs |
| `doc/` | datasheet, design review, design notes, records, the scripts that draw the plots |
