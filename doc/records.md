# Recorded runs

These runs are too long for CI or belong to a review finding, so they are make targets whose results are kept here. Each was run on 2026-12-23 at commit ade816e unless its section names another, with the op-amp, comparator, intcap and switches simulated from their extracted layouts (capacitance only) and the bias and ladder as schematics. Three changes came after most of them: the switches' rail gates were strapped at both ends (about 2 ps of POL delay an edge), the switches park the deselected pin through an interlock with slow gate ramps (commit 3003c37), and the comparator's VL preamp has its VO pair's wells on VDD and seven SUM units a side (commit b52ee43). Only the sections run on the circuits and layout of commit b52ee43 are on the present design; the others were not run again, and their figures are those of the design named in them. Each heading names its target, and `make -k records` runs them all, going on past a record whose testbench misses its row (signoff sim then exits non-zero).

## Intercept over mismatch (`make record-intercept-mismatch`)

The intercept testbench over 30 fixed seeds at tt and at ss_cold, on the comparator before the VL preamp change; it was not run again on the present comparator, whose VL preamp's g has a longer tail over mismatch (20 kOhm ratio over mismatch, below). The nominal intercept was -0.56 ns at tt and +1.87 ns at ss_cold (single runs on the same commit).

| corner | seeds that convert | largest departure from a straight line | intercept, mean and sigma | intercept, range | slope range |
|---|---|---|---|---|---|
| tt | 30 of 30 | 0.24 % | -1.67 ns, 2.00 ns | -7.6 to +1.6 ns | 17.1 to 23.0 ns/kOhm |
| ss_cold | 30 of 30 | 0.32 % | +0.17 ns, 3.08 ns | -8.2 to +4.5 ns | 20.3 to 27.4 ns/kOhm |

On that comparator every seed converted with a period linear in R, where the comparator before the longer loads and mirrors lost its window on 9 seeds at tt and 14 at ss_cold. The intercept still spread with the weight g over mismatch, by about 6 ns at tt and 9 ns at ss_cold at 3 sigma. The slope spreads with the trip levels, which cancel in the ratio.

The mean shift from the nominal intercept plus 3 sigma is 1.11 + 6.00 = 7.1 ns at tt and 1.70 + 9.24 = 10.9 ns at ss_cold, against the 2.0 ns that the error budget allows it. The two crossings and each seed's 20 kOhm ratio are the next two records.

## Intercept over mismatch at the crossings (`make record-intercept-mismatch-crossings`)

The intercept testbench over the same 30 fixed seeds at the two crossings of passives against transistors, run at commit eaad0ee on 2026-12-24, on the comparator before the VL preamp change and not run again since with `signoff sim -j 7` (the target's command on 7 cores), the four drawn blocks extracted. The nominal intercept is +6.00 ns at ss_cold with low R and C and -6.43 ns at ff_hot with high R and C (single runs in the same record, as in the whole CI run at that commit).

| corner | seeds that convert | largest departure from a straight line | intercept, mean and sigma | intercept, range | slope range | mean shift plus 3 sigma |
|---|---|---|---|---|---|---|
| ss_cold, low R and C | 30 of 30 | 0.31 % | +4.69 ns, 2.36 ns | -1.7 to +7.8 ns | 15.9 to 21.4 ns/kOhm | 1.31 + 7.07 = 8.4 ns |
| ff_hot, high R and C | 30 of 30 | 0.22 % | -7.32 ns, 2.68 ns | -14.7 to -2.8 ns | 17.2 to 23.8 ns/kOhm | 0.89 + 8.04 = 8.9 ns |

Both miss the 2.0 ns by a factor of four, as at tt and ss_cold: the spread is the weight g's over mismatch, and at the crossings it adds to a nominal intercept already beyond the 3 ns of the specification.

## 20 kOhm ratio over mismatch (`make record-ratio-mismatch`)

The ratio20k testbench over signoff's fixed mismatch seeds, run on the circuits and layout of commit b52ee43 on 2026-12-25 with the four drawn blocks extracted. The target's command was run with the first 8 of its 30 seeds at its four corners (`signoff sim -j 8 signoff/ohmmeter.toml ratio20k --corner tt,ss_cold,ss_cold_low_rc,ff_hot_high_rc --samples 8`), and again with 16 seeds at tt and all 30 at ss_cold (`--corner tt --samples 16` and `--corner ss_cold --samples 30`, `-j 4` each), which repeat seeds 1 to 8 to the last digit. The whole target, 30 seeds at four corners, has not been run on the present comparator. A seed is one draw of every device's mismatch, numbered as signoff numbers them.

| corner and seeds | nominal | seeds that convert | mean and sigma | range | seeds beyond 1.5 % | seeds beyond 1.0 % |
|---|---|---|---|---|---|---|
| tt, seeds 1 to 16 | +0.02 % | 16 of 16 | -0.15 %, 0.23 % | -0.58 % to +0.18 % | none | none |
| ss_cold, seeds 1 to 30 | +0.17 % | 30 of 30 | -0.12 %, 0.55 % | -1.61 % to +0.60 % | 1 (seed 24) | 3 (seeds 12, 24, 29) |
| ss_cold, low R and C, seeds 1 to 8 | +1.14 % | 8 of 8 | +0.95 %, 0.39 % | +0.30 % to +1.37 % | none | 4 (seeds 1, 3, 7, 8) |
| ff_hot, high R and C, seeds 1 to 8 | -0.91 % | 8 of 8 | -1.03 %, 0.17 % | -1.22 % to -0.80 % | none | 4 (seeds 2, 4, 5, 6) |

Seed 24 at ss_cold (-1.61 %) reads beyond the 1.5 % of the specification. The seeds are few for the tail that the VL preamp's weight g has over mismatch: comp_weight in the whole CI run at the same commit, which simulates the comparator alone with its own draws, reads g of the VL preamp up to 5.0 at tt and 5.8 at ss_cold, and at ss_cold two of its 30 seeds never trip with SUM 10 mV below VCM. The ratio row of the specification is judged on the nominal die only, and the spread over mismatch stays open in the pending list. Each seed's figures:

| seed | tt | ss_cold | ss_cold, low R and C | ff_hot, high R and C |
|---|---|---|---|---|
| 1 | +0.13 % | +0.40 % | +1.37 % | -0.80 % |
| 2 | -0.22 % | -0.24 % | +0.81 % | -1.21 % |
| 3 | +0.10 % | +0.33 % | +1.35 % | -0.84 % |
| 4 | -0.21 % | -0.09 % | +0.90 % | -1.14 % |
| 5 | -0.46 % | -0.68 % | +0.30 % | -1.16 % |
| 6 | -0.50 % | -0.74 % | +0.53 % | -1.22 % |
| 7 | -0.04 % | +0.10 % | +1.05 % | -0.98 % |
| 8 | +0.04 % | +0.24 % | +1.24 % | -0.88 % |
| 9 | -0.11 % | +0.07 % |  |  |
| 10 | -0.58 % | -0.56 % |  |  |
| 11 | -0.19 % | -0.37 % |  |  |
| 12 | -0.39 % | -1.19 % |  |  |
| 13 | +0.18 % | +0.43 % |  |  |
| 14 | +0.07 % | +0.23 % |  |  |
| 15 | -0.05 % | +0.24 % |  |  |
| 16 | -0.15 % | -0.24 % |  |  |
| 17 |  | +0.34 % |  |  |
| 18 |  | -0.15 % |  |  |
| 19 |  | +0.41 % |  |  |
| 20 |  | -0.03 % |  |  |
| 21 |  | -0.01 % |  |  |
| 22 |  | +0.30 % |  |  |
| 23 |  | -0.27 % |  |  |
| 24 |  | **-1.61 %** |  |  |
| 25 |  | -0.02 % |  |  |
| 26 |  | -0.65 % |  |  |
| 27 |  | +0.33 % |  |  |
| 28 |  | +0.60 % |  |  |
| 29 |  | -1.23 % |  |  |
| 30 |  | +0.44 % |  |  |

## SUM load (`make record-sum-load`)

The intercept testbench at tt with 1, 2 and 4 pF on the SUM pin gives -1.50, -0.56 and +1.25 ns, with the period linear within 0.15 %. The intercept moves by about 0.9 ns for each pF on SUM, so the datasheet states the 2 pF that the testbenches assume.

## Equal channels (`make record-equal`)

The conversion testbench with a 100 kOhm sensor against the 100 kOhm reference reads an error of +0.0069 % at tt, +0.0058 % at ss_cold and +0.0058 % at ff_hot, inside the 0.05 % that the parked pin must hold.

## Shunt-capacitance mismatch (`make record-shunt-mismatch`)

ratio20k at tt reads +0.036 % with equal 0.1 pF shunts (whole signoff run). With 0.075 pF across the sensor it reads +0.533 %, and with 0.125 pF -0.472 %. The same changes across the reference read -0.468 % and +0.534 %. That is about 0.5 % for each 0.025 pF, as 2 dC/C predicts, so the datasheet limits the difference to 0.025 pF.

## Faulty sensor (`make record-faulty-sensor`)

With the sensor shorted the loop toggles with periods down to 17.5 ns and draws 2.00 mA, and with 5 kOhm the shortest period is 17.7 ns and the current 0.92 mA. Both are far below 8 clocks of 32 MHz (250 ns), the rule by which the counter flags a shorted sensor. The counter in the loop below shows the flag.

## Half step (`make record-half-step`)

ratio20k at tt with reltol = 5e-5 and a 1 ns maximum step reads +0.038 %, against +0.036 % in the whole signoff run at reltol = 1e-4 and 2 ns. It moves by 0.002 %, less than the 0.05 % allowed.

## Comparator delay (`make record-comp-delay`)

comp_delay drives VO with ramps at the 20 kOhm and 200 kOhm slopes and times the current reversal in a 20 kOhm resistor on the extracted switches from the VO crossing of the static trip level. The fixed part is 1.83 / 3.05 / 1.15 ns on the VH edge and 1.65 / 2.81 / 1.03 ns on the VL edge at tt / ss_cold / ff_hot, and the comparator draws 220 / 197 / 266 uA. The budget of the plan is 0.65 ns at tt and 0.85 ns at ss_cold, which is not met (design notes). On the present design the same testbench in the whole CI run at commit b52ee43 (extracted comparator and switches) gives fixed parts of 1.83 / 3.05 / 1.15 ns (VH) and 1.55 / 2.68 / 1.00 ns (VL), a preamp gain from VO of 0.90 / 1.19 / 0.73 (VH) and 0.61 / 0.84 / 0.46 (VL), a preamp lag on the 20 kOhm ramp of -1.14 / -1.05 / -1.16 ns (VH) and -1.35 / -1.29 / -1.29 ns (VL), and a comparator current of 229 / 205 / 274 uA; a negative lag is a preamp output that reaches its slow-ramp level before VO reaches the matching level.

## Supply crossings (`make record-crossings`)

The supply against the corner's own direction, run on the circuits and layout of commit b52ee43 on 2026-12-25 with the four drawn blocks extracted: ss_cold and ss_cold with low R and C at 1.89 V, ff_hot (low R and C) at 1.71 V, and the intercept alone at ff, 1.71 V, 70 C with nominal R and C (the `sum_load` testbench of records/records.toml at its default 2 pF on SUM, which is the intercept testbench). ff, 1.71 V, 70 C with high R and C is a corner of the sign-off configuration itself.

| figure | ss_cold at 1.89 V | ss_cold, low R and C, at 1.89 V | ff_hot at 1.71 V | ff, 1.71 V, 70 C, nominal R and C |
|---|---|---|---|---|
| intercept (limit 3 ns) | -0.33 ns | **+3.24 ns** | -2.53 ns | **-4.85 ns** |
| ratio20k error | +0.01 % | +0.82 % | -0.38 % | |
| phase margin | 85.9 deg | 73.6 deg | 71.8 deg | |
| loop modulus margin | 0.69 | 0.78 | 0.79 | |
| bias settling | 0.059 us | 0.052 us | 0.067 us | |
| decision-stage window | -0.154 V | -0.154 V | -0.590 V | |
| flips at a reversal | 0 | 0 | 0 | |
| odd 20 kOhm periods | 0 | 0 | 0 | |
| switch on-resistance, VDD / VSS | 17.6 / 14.4 Ohm | 17.6 / 14.4 Ohm | 18.3 / 18.1 Ohm | |
| rail PMOS off to parking TG on | 45.8 ns | 45.8 ns | 40.8 ns | |

The intercept misses, in bold, where the passives do not follow the transistors: at ss with low R and C and at ff with nominal R and C, as at the three crossings of the configuration. Where they follow, at ss_cold and ff_hot with the supply crossed, it meets, and every other row that these testbenches carry is met. The first `signoff sim` of the target exits non-zero on the intercept's miss, and the target runs the other two before it fails.

## Counter in the loop (`make record-counter-loop`)

One conversion at tt with the counter in ngspice through d_cosim (Icarus, GATE_CLOCKS = 2048, a 32 MHz digital clock) and the transistor loop, EN and SEL returned to the chip through 1 kOhm and the 2 pF pins, at commit 0044079.

| sensor | sensor counts | reference counts | ratio | flags | EN | wall time |
|---|---|---|---|---|---|---|
| 60 kOhm | 52 periods, 1979 clocks | 31 periods, 1967 clocks | 0.59979 (-0.035 %) | none, done | rises at 0.21 us, SEL at 82.0 us, falls at 148.2 us | 7 min |
| 1 Ohm | 0, 0 | 0, 0 | | error_short, done | rises at 0.21 us, falls at 16.39 us | 52 min |

The 60 kOhm reading lies within the quantization of a 2048-clock gate (about 0.05 % on the ratio). With the sensor shorted the loop toggles at about 57 MHz through the 16 us start-up, the first periods of the settling wait are under 8 clocks, and the counter raises error_short and drops EN at once (review cases R3 and R7). The shorted run is slow because the loop toggles so fast, and it shared the machine with a whole CI run.

## Loop waveform (`make record-waveform`)

VO, SUM, POL and DRVS over 2 us of the 20 kOhm loop at tt, for the datasheet, run on the circuits and layout of commit b52ee43 on 2026-12-25 with the four drawn blocks extracted. The period there is 398.3 ns.

## Gate resistance of the switches (`make record-switch-gate-resistance`)

Sign-off extracts capacitance only, so this record gives the switches' four rail-gate nets (GPS, GNS, GPR, GNR) their resistance from Magic's extresist and runs switch_ron on that netlist, outside sign-off. Every other net keeps the capacitance-only extraction. The whole block with resistance, some 9,000 resistors, did not finish switch_ron at tt within the 30 minutes that signoff allows. The target extracts build/gds/switches.gds with `records/switch_gate_resistance.tcl` and then runs `signoff sim records/switch_gate_resistance.toml switch_ron --corner tt,ss_cold,ff_hot` beside the same bench on the capacitance-only extraction.

We ran both steps on two drawings, with the extraction script of commit 8060bc7 and one ngspice run a corner:
- one end: the rail-gate fingers contacted at the driver's end only, as drawn at commit 5521ba4
- both ends: the fingers also contacted at their far end and strapped to the driver, commit 2c99460

The table gives the POL delay to the current reversal on the sensor channel for the rising and falling POL edge. The reference channel reads within 1 ps of it. `make record-switch-gate-resistance` at commit f8c5e25 gave the two both-ends columns again to the last digit.

| corner | one end, capacitance only | one end, rail gates with resistance | both ends, capacitance only | both ends, rail gates with resistance |
|---|---|---|---|---|
| tt | 0.406 / 0.413 ns | 0.474 / 0.454 ns | 0.408 / 0.415 ns | 0.449 / 0.439 ns |
| ss_cold | 0.524 / 0.531 ns | 0.599 / 0.572 ns | 0.527 / 0.533 ns | 0.571 / 0.559 ns |
| ff_hot | 0.345 / 0.336 ns | 0.406 / 0.377 ns | 0.347 / 0.337 ns | 0.383 / 0.361 ns |

The rail gates' resistance added 68 / 41 ps at tt on the one-end drawing and adds 41 / 24 ps with both ends contacted. The strap itself costs about 2 ps of capacitance. What is left comes from what the fingers still carry and from the rest of those nets (the drivers' drain contacts, the bars' contacts and the wiring), which we did not split further. The earlier extraction of the whole block with resistance added about 0.19 ns at tt (Design notes, Switches layout), so most of that lies elsewhere, in nets that this record leaves at capacitance only. The rail devices' overlap with gate resistance was 82 / 97 / 94 ps at tt / ss_cold / ff_hot on the one-end drawing and is 102 / 103 / 114 ps with both ends, against 103 / 107 / 109 ps on the capacitance-only extraction. On-resistance does not change, 18.0 / 20.6 / 16.2 Ohm to VDD.
