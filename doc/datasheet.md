# interval-ohmmeter datasheet

interval-ohmmeter converts the resistance of an off-chip NTC thermistor into the ratio of two oscillator periods. The sensor and a 100 kOhm reference take turns as the timing resistor of one integrating relaxation oscillator on a 10 pF MIM capacitor, and a counter ratios the periods. The period is 2RC, 0.4 us at 20 kOhm to 4 us at 200 kOhm, and supply, capacitance and the comparator window cancel in the ratio. The figures of every specification row, and their status, are in the results table of the README. This page gives the pins, the conditions the figures hold under, and the curves.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| EN | input | 1 runs the loop, 0 stops every static current and opens every switch |
| SEL | input | 0 selects the sensor, 1 the reference |
| DRVS | output | drive pin of the sensor |
| DRVR | output | drive pin of the reference resistor |
| SUM | inout | summing node, common end of both resistors |
| OSC | output | oscillator output, one period per oscillator period |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | 0 to 70 C |
| sensor | 20 to 200 kOhm (about 10 to 60 C for a 100 kOhm, B = 3950 K part) |
| reference | 100 kOhm |
| SUM pin load | 2 pF, the value the figures assume; the intercept moves by about 0.9 ns per pF |
| drive pin loads | 2 pF each |
| shunt capacitance across each resistor | 0.1 pF in the figures; the two must match within 0.025 pF |

The shunt capacitance across a resistor couples each drive step into SUM and shortens every half period by 2 R C_R, whatever the window. It cancels in the ratio only if both resistors carry the same shunt, and each 0.025 pF of difference costs 0.5 % of reading in either direction (recorded run in the records). The board must therefore route the sensor and the reference alike, with their pads and traces symmetric about SUM.

## Error budget

The budget is for the 20 kOhm ratio, where a fixed time per period weighs most. Terms that scale both periods alike (supply, capacitance, window, static trip offsets) cancel and are not listed.

| term | share of the 1.5 % |
|---|---|
| residual intercept | 0.35 % |
| slope-dependent delay | 0.30 % |
| channel mismatch of switches and leakage | 0.10 % |
| shunt-capacitance difference at its 0.025 pF limit | 0.50 % |
| simulator accuracy | 0.05 % |
| counter quantization | 0.01 % |
| total | 1.31 % |

The residual intercept is the term the design does not hold yet: +6.01 ns with low R and C at ss_cold and -6.43 ns with high R and C at ff_hot are 1.35 % and 1.12 % of reading at 20 kOhm (whole CI run at commit 4ead7c8, op-amp, comparator, intcap and switches extracted), against the 0.35 % given here.

## Block currents at tt

| block | current | source |
|---|---|---|
| bias | 30.5 uA, outputs included | bias testbench |
| comparator | 220 uA | comp_delay testbench (records) |
| whole chip, 20 kOhm selected | 466 uA | supply testbench, whole CI run |

The bias figure is from the schematic, the comparator and whole-chip figures with the drawn blocks extracted. The op-amp, the ladder, the switches and the resistor drive take the rest. Only the last line is a sign-off row.

## Curves

![Ratio error against sensor resistance](img/ratio_error.png)

The ratio error over the sensor range at the five corners, from the ratio and conversion testbenches (whole CI run at commit 4ead7c8, op-amp, comparator, intcap and switches extracted, bias and ladder schematic). The error grows toward 20 kOhm because a fixed time per period weighs most on the shortest period.

![Period against resistance](img/period_residual.png)

The period less the fitted slope times R, at the four resistances of the intercept testbench (whole CI run at commit 4ead7c8, op-amp, comparator, intcap and switches extracted, bias and ladder schematic). A flat line is a linear period, and its level is the intercept.

![Layout of the op-amp](img/layout_opamp.png)
![Layout of the comparator](img/layout_comparator.png)
![Layout of the switches](img/layout_switches.png)
![Layout of the integrating capacitor](img/layout_intcap.png)

The four drawn blocks, from build/gds by doc/layout_images.py. The bias and the ladder are not drawn.
