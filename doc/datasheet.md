# interval-ohmmeter datasheet

interval-ohmmeter converts the resistance of an off-chip NTC thermistor into counts. The sensor and a 100 kOhm reference take turns as the timing resistor of one integrating relaxation oscillator on a 10 pF MIM capacitor, and a counter on a 32 MHz clock counts whole oscillator periods over a 0.5 ms gate on each. The period is 2RC, 0.4 us at 20 kOhm to 4 us at 200 kOhm. Supply, capacitance and the comparator's window scale both periods alike, so the ratio of the two mean periods gives the sensor resistance with no trim. The analog core runs on the 1.8 V devices of sky130A and the counter is sky130_fd_sc_hd logic.

A conversion takes just over 1 ms. The counter raises EN, selects the sensor, waits 16 us for start-up and two periods, counts over one gate, selects the reference, waits two periods, counts over a second gate and drops EN. The host computes the ratio and the resistance from the four counts (`python3 -m ohmmeter.counts`), and the NTC temperature from the resistance.

## Pins of the analog core

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| EN | input | 1 runs the loop, 0 stops every static current and opens every switch |
| SEL | input | 0 selects the sensor, 1 the reference |
| DRVS | output | drive pin of the sensor |
| DRVR | output | drive pin of the reference resistor |
| SUM | inout | summing node, common end of both resistors |
| OSC | output | oscillator output, one period per oscillator period |

## Counter

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 32 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low; must be released synchronously to clk |
| start | input | 1 | starts a conversion from idle or after done |
| osc | input | 1 | OSC of the core, asynchronous, through a two-flop synchronizer |
| en, sel | output | 1 | EN and SEL of the core |
| busy | output | 1 | a conversion is running |
| done | output | 1 | the conversion has ended, with or without an error |
| error | output | 1 | any of the three flags below |
| error_overflow | output | 1 | a count would pass 16 bits |
| error_timeout | output | 1 | no OSC edge within 64 us, or a gate that closes with no whole OSC period inside it |
| error_short | output | 1 | an OSC period shorter than 8 clocks (a shorted or very low sensor) |
| sensor_periods, sensor_clocks | output | 16 each | whole sensor periods in the gate, and the clocks between their first and last edge |
| reference_periods, reference_clocks | output | 16 each | the same for the reference |

| parameter | default | meaning |
|---|---|---|
| GATE_CLOCKS | 16000 | gate length, 0.5 ms |
| STARTUP_CLOCKS | 512 | start-up wait after EN rises, 16 us |
| SETTLE_PERIODS | 2 | OSC periods waited after each change of SEL |
| TIMEOUT_CLOCKS | 2048 | longest wait for an OSC edge, 64 us |
| MIN_PERIOD_CLOCKS | 8 | shortest legal OSC period |

The sensor reading is R = Rref (sensor_clocks / sensor_periods) / (reference_clocks / reference_periods). Each end of a gate is quantized to one clock, which is 0.006 % of a 0.5 ms gate. On an error the counter drops EN at once and raises done. The counts of a channel that finished before the error are kept.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | 0 to 70 C |
| sensor | 20 to 200 kOhm (about 10 to 60 C for a 100 kOhm, B = 3950 K part) |
| reference | 100 kOhm |
| counter clock | 32 MHz |

## Limits on the board

| parameter | value | reason |
|---|---|---|
| SUM pin load | 2 pF, the value the figures assume | the intercept moves by about 0.9 ns per pF (records) |
| drive pin loads | 2 pF each | |
| shunt capacitance across each resistor | 0.1 pF in the figures, the two matched within 0.025 pF | each 0.025 pF of difference costs 0.5 % of reading (records) |

The shunt capacitance across a resistor couples each drive step into SUM and shortens every half period by 2 R C_R, whatever the window. It cancels in the ratio only if both resistors carry the same shunt, so the board must route the sensor and the reference alike, with their pads and traces symmetric about SUM.

## Specification

Every figure is from the whole CI run at commit b52ee43 on 2026-12-25, with the op-amp, comparator, intcap and switches simulated from their extracted layouts and the bias and ladder as schematics, unless the source column says otherwise. In that run the intercept testbench ran past signoff's 30 minutes at every corner while other simulations shared the machine, so the intercept row is from `signoff sim signoff/ohmmeter.toml intercept` at the six corners on the same commit. The three right-hand corners cross the passives against the transistors, the last of them at the low supply, and are the project's own.

| row | limit | tt | ss_cold | ff_hot | ss_cold, low R and C | ff_hot, high R and C | ff, 1.71 V, 70 C, high R and C | source | status |
|---|---|---|---|---|---|---|---|---|---|
| ratio error, 20 kOhm | within 1.5 % | +0.02 % | +0.17 % | -0.16 % | +1.14 % | -0.91 % | -1.15 % | transistors, extracted | met on the nominal die |
| ratio error, 50 kOhm | within 1.5 % | -0.04 % | +0.01 % | -0.11 % | +0.26 % | -0.26 % | -0.34 % | transistors, extracted | met |
| ratio error, 200 kOhm | within 1.5 % | +0.04 % | +0.00 % | +0.08 % | -0.13 % | +0.16 % | +0.20 % | transistors, extracted | met |
| conversion, 60 kOhm against 100 kOhm | within 1.5 % | -0.02 % | +0.01 % | -0.08 % | +0.16 % | -0.18 % | -0.24 % | transistors, extracted | met |
| intercept of period against R | within 3 ns | -0.54 ns | +0.53 ns | -1.38 ns | +5.01 ns | -5.40 ns | -7.38 ns | transistors, extracted, `signoff sim` | missed at the three crossings |
| op-amp offset, 3 sigma of 30 seeds | below 6 mV | 3.83 mV | | | | | | extracted op-amp | met |
| phase margin of the integrator loop | at least 55 deg | 80.1 deg | 79.8 deg | 73.2 deg | 66.9 deg | 85.1 deg | 83.8 deg | transistors, extracted | met |
| first edge from VSS, 200 kOhm | within 10 us | 3.38 us | 4.63 us | 1.05 us | 3.73 us | 1.53 us | 1.38 us | transistors, extracted | met |
| first edge from VDD, 200 kOhm | within 10 us | 2.85 us | 2.96 us | 3.96 us | 2.01 us | 4.91 us | 5.14 us | transistors, extracted | met |
| bias settling | within 3 us | 0.06 us | 0.16 us | 0.005 us | 0.15 us | 0.005 us | 0.055 us | bias schematic | met |
| supply current of the analog core, 20 kOhm | below 500 uA | 477 uA | | | | | | transistors, extracted | met |
| model against transistors, period at 50 kOhm | within 1 % | +0.23 % | +0.13 % | +0.32 % | +0.17 % | +0.23 % | +0.15 % | model and transistors | met |
| ratio noise of a 1 ms conversion (stretch) | below 0.02 % rms | 0.040 % | 0.039 % | 0.045 % | 0.037 % | 0.049 % | 0.055 % | model, an estimate from .noise | missed |
| counter testbench failures | 0 | 0 of 730 checks | | | | | | RTL in Icarus | met |
| unknown counter outputs after reset | 0 | 0 in 484 samples | | | | | | RTL in Icarus | met |
| setup slack at 32 MHz, slow and fast, 5 % derate | at least 0 | 4.37 ns | | | | | | routed counter | met |
| hold slack, slow and fast, 5 % derate | at least 0 | 0.16 ns | | | | | | routed counter | met |
| routing, antenna and electrical violations | 0 | 0 | | | | | | routed counter | met |

The intercept misses wherever the passives do not follow the transistors, at either supply: at the three crossings in the table, at ss, 1.89 V, 0 C with low R and C (+3.24 ns) and at ff, 1.71 V, 70 C with nominal R and C (-4.85 ns), while at ss_cold and ff_hot with the supply crossed it meets (-0.33 and -2.53 ns; records, supply crossings). The comparator's delay in the loop, 2.7 to 4.9 ns a crossing as the model reads it, is cancelled by a fixed weight g of about 3 against the op-amp's 1/wu, and the passives and the supply move delay and wu apart. The ratio rows are judged on the nominal die. Over signoff's fixed mismatch seeds, dies read the 20 kOhm ratio beyond 1.5 % at the slow corner of the specification (seed 24 at ss_cold, -1.61 %; error budget below), because the VL preamp's weight g has a long tail over mismatch, and those 8 to 30 seeds a corner do not bound how many dies fall beyond it or how far. The counter is timed at the ss_100C_1v60 and ff_n40C_1v95 libraries of sky130_fd_sc_hd, which bound the supply and temperature range, with the routed parasitics scaled by 1.1 and 0.9. The routed counter has 847 cells on a die of 148.9 x 148.9 um.

The model gives the conversion error over the whole sensor range at every corner (conversion curve below). It lists no point beyond 1.5 % at any corner. Its worst points are all at 20 kOhm: +0.22 / +0.16 / +0.11 / +1.19 / -0.66 / -1.23 % at tt / ss_cold / ff_hot / ss_cold with low R and C / ff_hot with high R and C / ff at 1.71 V with high R and C (model testbench in the same run). The model's intercept through 20 and 50 kOhm lies within 1 ns of the transistor loop's at ss_cold and at the crossings of passives at ss and at the low supply (+0.08, +0.24 and -0.45 ns), and reads +1.15 / +1.03 / +1.26 ns from it at tt / ff_hot / ff_hot with high R and C, which misses the model_intercept row there; there the model's 20 kOhm point reads 0.20 / 0.27 / 0.25 % of reading above the loop's ratio20k.

## Error budget

The budget is for the 20 kOhm ratio, where a fixed time per period weighs most, about 0.2 % of reading per ns. Terms that scale both periods alike (supply, capacitance, window, static trip offsets) cancel and are not listed. The fixed times per period are the model's terms at 50 kOhm at each corner, from the block simulations of the model testbench in the whole CI run at commit b52ee43. The extracted blocks are used there as in the loop.

| term per period, at 50 kOhm | tt | ss_cold | ff_hot | ss_cold, low R and C | ff_hot, high R and C | ff, 1.71 V, high R and C |
|---|---|---|---|---|---|---|
| switch on-resistance, 2 Rsw C | +0.34 ns | +0.44 ns | +0.27 ns | +0.34 ns | +0.35 ns | +0.41 ns |
| comparator delay in the loop, both crossings | +13.95 ns | +18.80 ns | +11.24 ns | +18.67 ns | +11.11 ns | +12.15 ns |
| ride of the VCM tap | -2.57 ns | -2.92 ns | -2.16 ns | -2.27 ns | -2.82 ns | -2.99 ns |
| op-amp with the SUM load, less the weight g | -11.78 ns | -16.81 ns | -9.72 ns | -12.11 ns | -13.56 ns | -17.88 ns |
| sum of the fixed terms at 50 kOhm | -0.06 ns | -0.49 ns | -0.37 ns | +4.64 ns | -4.92 ns | -8.30 ns |
| intercept of the model, least squares over the intercept testbench's four resistances | +0.49 ns | +0.19 ns | +0.03 ns | +5.05 ns | -4.21 ns | -7.58 ns |
| intercept of the transistor loop, same fit (intercept row, `signoff sim`) | -0.54 ns | +0.53 ns | -1.38 ns | +5.01 ns | -5.40 ns | -7.38 ns | |
| intercept through 20 and 50 kOhm, model less transistor loop | +1.15 ns | +0.08 ns | +1.03 ns | +0.24 ns | +1.26 ns | -0.45 ns |

The model takes C, the switch resistances, the trip levels, the comparator's delay at each crossing with SUM riding on VCM as it does in the loop, g of each preamp, the op-amp's wu with its real load and the SUM load (4.6 pF, so beta of 0.66 to 0.71) from block simulations. The weight g is 2.86 to 2.90 on the VH preamp and 3.22 to 3.55 on the VL preamp, and wu is 2.87e8 to 4.40e8 rad/s. The comparator's delay in the loop is 3.60 / 3.38 ns at the VH / VL crossing at tt, 4.87 / 4.53 ns at ss_cold, 2.88 / 2.74 ns at ff_hot and 3.00 / 3.08 ns at ff with 1.71 V; each crossing counts it about twice, as VO overshoots by the delay and the next ramp must undo it. The tap term is the ride of VCM through the comparator's wiring, which SUM follows (design notes, loop time at the reversal). The intercept testbench's least-squares line and the model's differ from the terms at 50 kOhm because the tap's ride depends on the ramp's length.

| term of the 20 kOhm ratio | figure | source |
|---|---|---|
| residual intercept | -0.16 to +0.17 % at the three corners of the specification, +1.14, -0.91 and -1.15 % at the three crossings | ratio20k, whole CI run at commit b52ee43, extracted |
| spread over mismatch | beyond 1.5 %: seed 24 at ss_cold (-1.61 %), out of 16 seeds at tt (worst -0.58 %), 30 at ss_cold (worst -1.61 %) and 8 at each crossing of passives (worst +1.37 % and -1.22 %); sigma 0.23 % at tt and 0.55 % at ss_cold; the VL preamp's weight g has a long tail over mismatch (comp_weight in the whole CI run: g up to 5.0 at tt and 5.8 at ss_cold, and two of 30 seeds at ss_cold that never trip with SUM 10 mV below VCM), which these seeds do not bound | records, 20 kOhm ratio over mismatch, on commit b52ee43, extracted |
| channel mismatch of switches and leakage | +0.006 to +0.007 % with 100 kOhm on both inputs | records, equal channels, on the switches before the parking interlock |
| shunt-capacitance difference at its 0.025 pF limit | 0.5 % | records, shunt-capacitance mismatch |
| simulator accuracy, half the tolerance and step | 0.002 % | records, half step |
| counter quantization, one clock at each end of two 0.5 ms gates | 0.013 % at most | calculation |
| noise of one conversion | 0.037 to 0.055 % rms | model, an estimate |

The noise line is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model testbench takes the decision noise of each preamp and the noise density on SUM from .noise at the operating point of each crossing, and treats every crossing's error as staying in the later edges. It misses the stretch target of 0.02 %, mostly from the preamps, whose gain from VO of 0.90 / 0.61 at tt (VH / VL preamp, comp_delay, extracted comparator) leaves 2.7 / 3.7 mV rms referred to VO. The kit's res_high_po gives exactly 4kTR in .noise (a lone resistor in the same testbench), so the ladder's and the bias's poly resistors are not silent.

## Supply current

| block | current at tt | source |
|---|---|---|
| bias, its 10 uA outputs included | 30.1 uA | bias testbench, schematic |
| op-amp | 167.4 uA, mean of 30 seeds | offset testbench, extracted op-amp |
| comparator, idle | 238.6 uA | comp_thresholds testbench, extracted comparator |
| ladder, switches and resistor drive | 41 uA, the remainder | |
| analog core (ohmmeter), 20 kOhm selected | 477 uA | supply testbench, extracted blocks |

The counter's current is not included and was not simulated. All figures are from the whole CI run at commit b52ee43. Only the last line is a row of the specification. The resistor drive alone is about 22.5 uA at 20 kOhm ((VDD/2)/R for half of each period). With EN low the bias draws 0.02 nA and the comparator 0.02 uA. The revised fixed-time plan (design review) aims the analog core at 450 uA at tt with about 210 uA for the comparator. The count-ratio comparator kept here draws 238.6 uA idle, so that target stays open in the pending list.

## Curves

![Ratio error against sensor resistance](img/ratio_error.png)

The ratio error at the six corners. The points are the transistor loop (ratio and conversion testbenches) and the lines the model over 20 to 200 kOhm, both from the whole CI run at commit b52ee43. The error grows toward 20 kOhm because a fixed time per period weighs most on the shortest period.

![Conversion error over the sensor range](img/conversion_range.png)

The model's ratio error over the sensor range, drawn against the temperature of a 100 kOhm, B = 3950 K thermistor, at the six corners (whole CI run at commit b52ee43, model).

![Period against resistance](img/period_residual.png)

The period less the fitted slope times R, at the four resistances of the intercept testbench at the six corners (`signoff sim signoff/ohmmeter.toml intercept` at commit b52ee43, extracted). A flat line is a linear period, and its level is the intercept.

![Decision-stage thresholds](img/thresholds.png)

The decision stage's output against its input on slow rising and falling VO ramps (comp_thresholds, whole CI run at commit b52ee43, extracted comparator). The stage trips on a rising input below the level at which it trips on a falling one, which is the inverted (proteretic) window: -0.271 / -0.039 / -0.769 V at tt / ss_cold / ff_hot.

![Loop waveform](img/loop_waveform.png)

VO, SUM, POL and the sensor's drive pin in the 20 kOhm loop at tt (`make record-waveform` on commit b52ee43, extracted). SUM steps by about 40 mV at each reversal, mostly the drive step coupled through the resistor's shunt capacitance, and settles within 10 ns.

![Layout of the op-amp](img/layout_opamp.png)
![Layout of the comparator](img/layout_comparator.png)
![Layout of the switches](img/layout_switches.png)
![Layout of the integrating capacitor](img/layout_intcap.png)

The four drawn blocks of the analog core, from build/gds by doc/layout_images.py: op-amp 75.5 x 51.2 um, comparator 91.6 x 72.0 um, switches 71.0 x 75.0 um, intcap 109.9 x 51.5 um, drawn at commit b52ee43. The bias and the ladder are not drawn.

![Layout of the counter](img/layout_counter.png)

The counter after the stock OpenROAD flow on sky130hd, a die of 148.9 x 148.9 um (`make flow` in the whole CI run at commit b52ee43).
