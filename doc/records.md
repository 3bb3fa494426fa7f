# Recorded runs

These runs are too long for CI or belong to a review finding, so they are make targets whose results are kept here. Each was run on 2026-12-23 at commit ade816e unless its section names another (the cells have not changed since, and of the layout only the switches, whose rail gates were strapped at both ends later, which moves switch_ron's POL delay by about 2 ps an edge with capacitance only), with the op-amp, comparator, intcap and switches simulated from their extracted layouts (capacitance only) and the bias and ladder as schematics. Each heading names its target, and `make -k records` runs them all, going on past a record whose testbench misses its row (signoff sim then exits non-zero).

## Intercept over mismatch (`make record-intercept-mismatch`)

The intercept testbench over 30 fixed seeds at tt and at ss_cold. The nominal intercept is -0.56 ns at tt and +1.87 ns at ss_cold (single runs on the same commit).

| corner | seeds that convert | largest departure from a straight line | intercept, mean and sigma | intercept, range | slope range |
|---|---|---|---|---|---|
| tt | 30 of 30 | 0.24 % | -1.67 ns, 2.00 ns | -7.6 to +1.6 ns | 17.1 to 23.0 ns/kOhm |
| ss_cold | 30 of 30 | 0.32 % | +0.17 ns, 3.08 ns | -8.2 to +4.5 ns | 20.3 to 27.4 ns/kOhm |

Every seed now converts with a period linear in R, where the comparator before the longer loads and mirrors lost its window on 9 seeds at tt and 14 at ss_cold. The intercept still spreads with the weight g over mismatch, by about 6 ns at tt and 9 ns at ss_cold at 3 sigma. The slope spreads with the trip levels, which cancel in the ratio.

The mean shift from the nominal intercept plus 3 sigma is 1.11 + 6.00 = 7.1 ns at tt and 1.70 + 9.24 = 10.9 ns at ss_cold, against the 2.0 ns that the error budget allows it. The two crossings and each seed's 20 kOhm ratio are the next two records.

## Intercept over mismatch at the crossings (`make record-intercept-mismatch-crossings`)

The intercept testbench over the same 30 fixed seeds at the two crossings of passives against transistors, run at commit eaad0ee on 2026-12-24 with `signoff sim -j 7` (the target's command on 7 cores), the four drawn blocks extracted. The nominal intercept is +6.00 ns at ss_cold with low R and C and -6.43 ns at ff_hot with high R and C (single runs in the same record, as in the whole CI run at that commit).

| corner | seeds that convert | largest departure from a straight line | intercept, mean and sigma | intercept, range | slope range | mean shift plus 3 sigma |
|---|---|---|---|---|---|---|
| ss_cold, low R and C | 30 of 30 | 0.31 % | +4.69 ns, 2.36 ns | -1.7 to +7.8 ns | 15.9 to 21.4 ns/kOhm | 1.31 + 7.07 = 8.4 ns |
| ff_hot, high R and C | 30 of 30 | 0.22 % | -7.32 ns, 2.68 ns | -14.7 to -2.8 ns | 17.2 to 23.8 ns/kOhm | 0.89 + 8.04 = 8.9 ns |

Both miss the 2.0 ns by a factor of four, as at tt and ss_cold: the spread is the weight g's over mismatch, and at the crossings it adds to a nominal intercept already beyond the 3 ns of the specification.

## 20 kOhm ratio over mismatch (`make record-ratio-mismatch`)

The ratio20k testbench over the same 30 fixed seeds at tt, ss_cold and both crossings, run at commit eaad0ee on 2026-12-24 with `signoff sim -j 7`, the four drawn blocks extracted. The seeds are signoff's fixed draws, numbered as in the record above, and at the crossings a seed's ratio error follows its intercept there with a correlation of 0.98 and 0.92 and a slope of 0.19 and 0.15 % a ns, as one die's figures would.

| corner | nominal | mean and sigma over 30 seeds | range | seeds beyond 1.5 % | seeds beyond 1.0 % |
|---|---|---|---|---|---|
| tt | +0.01 % | -0.17 %, 0.36 % | -1.04 to +0.49 % | none | 1 (seed 1) |
| ss_cold | +0.39 % | +0.13 %, 0.45 % | -0.87 to +0.82 % | none | none |
| ss_cold, low R and C | +1.39 % | +1.12 %, 0.47 % | +0.03 to +1.88 % | 7 (seeds 6, 9, 14, 16, 19, 28, 30) | 19 |
| ff_hot, high R and C | -1.12 % | -1.27 %, 0.44 % | -2.23 to -0.46 % | 9 (seeds 1, 4, 5, 7, 12, 17, 23, 24, 29) | 20 |

At tt and ss_cold every seed is inside the 1.5 % of the specification. At the crossings 16 of 60 seeds are beyond it, worst +1.88 % (seed 28) and -2.23 % (seed 1): the nominal ratio there sits near the limit, and the spread of g over mismatch moves it by 0.45 % at one sigma. The ratio row of the specification is judged on the nominal die only, so signoff shows it as met; this record is where the die-to-die miss shows, and the pending list keeps it open. Each seed's figures, with misses beyond 1.5 % in bold:

| seed | ratio20k, tt | ss_cold | ss_cold, low R and C | ff_hot, high R and C | intercept, ss_cold, low R and C | ff_hot, high R and C |
|---|---|---|---|---|---|---|
| 1 | -1.04 % | -0.87 % | +0.03 % | **-2.23 %** | -1.72 ns | -14.71 ns |
| 2 | +0.09 % | +0.38 % | +1.32 % | -0.89 % | +5.48 ns | -5.57 ns |
| 3 | -0.10 % | +0.31 % | +1.33 % | -1.34 % | +5.71 ns | -7.52 ns |
| 4 | -0.59 % | -0.11 % | +0.81 % | **-1.90 %** | +3.07 ns | -12.28 ns |
| 5 | -0.88 % | -0.66 % | +0.56 % | **-1.97 %** | +2.92 ns | -8.86 ns |
| 6 | +0.23 % | +0.77 % | **+1.84 %** | -0.80 % | +7.77 ns | -4.26 ns |
| 7 | -0.75 % | -0.80 % | +0.05 % | **-1.87 %** | -1.58 ns | -12.48 ns |
| 8 | -0.20 % | +0.03 % | +0.99 % | -1.42 % | +4.40 ns | -7.83 ns |
| 9 | +0.05 % | +0.44 % | **+1.53 %** | -0.96 % | +6.60 ns | -5.59 ns |
| 10 | +0.10 % | +0.45 % | +1.49 % | -0.89 % | +6.48 ns | -5.05 ns |
| 11 | -0.34 % | -0.18 % | +0.63 % | -1.38 % | +2.23 ns | -9.35 ns |
| 12 | -0.39 % | -0.10 % | +1.08 % | **-1.56 %** | +4.90 ns | -6.80 ns |
| 13 | -0.17 % | +0.15 % | +1.07 % | -1.35 % | +4.58 ns | -8.44 ns |
| 14 | +0.09 % | +0.54 % | **+1.53 %** | -1.07 % | +6.72 ns | -5.89 ns |
| 15 | +0.02 % | +0.31 % | +1.17 % | -0.94 % | +5.10 ns | -6.40 ns |
| 16 | +0.23 % | +0.54 % | **+1.60 %** | -0.66 % | +6.59 ns | -3.69 ns |
| 17 | -0.54 % | -0.36 % | +0.75 % | **-1.78 %** | +3.68 ns | -8.32 ns |
| 18 | -0.04 % | +0.27 % | +1.17 % | -1.14 % | +5.15 ns | -7.60 ns |
| 19 | +0.13 % | +0.57 % | **+1.56 %** | -1.00 % | +6.81 ns | -5.24 ns |
| 20 | -0.04 % | +0.32 % | +1.32 % | -1.23 % | +6.01 ns | -6.80 ns |
| 21 | -0.31 % | -0.33 % | +0.63 % | -1.14 % | +1.70 ns | -7.66 ns |
| 22 | +0.06 % | +0.46 % | +1.41 % | -1.10 % | +6.21 ns | -6.19 ns |
| 23 | -0.51 % | -0.23 % | +0.75 % | **-1.82 %** | +3.23 ns | -10.17 ns |
| 24 | -0.32 % | +0.10 % | +1.14 % | **-1.64 %** | +5.05 ns | -8.30 ns |
| 25 | +0.04 % | +0.44 % | +1.37 % | -1.11 % | +6.03 ns | -6.33 ns |
| 26 | +0.02 % | +0.19 % | +1.29 % | -0.77 % | +5.21 ns | -4.02 ns |
| 27 | -0.20 % | +0.00 % | +0.91 % | -1.23 % | +3.99 ns | -7.36 ns |
| 28 | +0.49 % | +0.82 % | **+1.88 %** | -0.46 % | +7.74 ns | -2.79 ns |
| 29 | -0.51 % | -0.30 % | +0.77 % | **-1.72 %** | +3.18 ns | -9.19 ns |
| 30 | +0.23 % | +0.68 % | **+1.67 %** | -0.75 % | +7.45 ns | -4.95 ns |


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

comp_delay drives VO with ramps at the 20 kOhm and 200 kOhm slopes and times the current reversal in a 20 kOhm resistor on the extracted switches from the VO crossing of the static trip level. The fixed part is 1.83 / 3.05 / 1.15 ns on the VH edge and 1.65 / 2.81 / 1.03 ns on the VL edge at tt / ss_cold / ff_hot, and the comparator draws 220 / 197 / 266 uA. The budget of the plan is 0.65 ns at tt and 0.85 ns at ss_cold, which is not met (design notes). The same testbench in the whole CI run at commit eaad0ee (extracted comparator and switches) gives fixed parts of 1.84 / 3.05 / 1.16 ns (VH) and 1.65 / 2.81 / 1.02 ns (VL), a preamp gain from VO of 0.90 / 1.19 / 0.73 (VH) and 0.52 / 0.77 / 0.38 (VL), and a preamp lag on the 20 kOhm ramp of -1.14 / -1.04 / -1.15 ns (VH) and -1.32 / -1.19 / -1.27 ns (VL); a negative lag is a preamp output that reaches its slow-ramp level before VO reaches the matching level.

## Supply crossings (`make record-crossings`)

| figure | ss_cold at 1.89 V | ff_hot at 1.71 V |
|---|---|---|
| ratio20k error | +0.18 % | -0.97 % |
| phase margin | 85.9 deg | 71.8 deg |
| loop modulus margin | 0.69 | 0.79 |
| bias settling | 0.059 us | 0.067 us |
| decision-stage window | -0.156 V | -0.648 V |
| flips at a reversal | 0 | 0 |
| odd 20 kOhm periods | 0 | 0 |
| switch on-resistance, VDD / VSS | 17.6 / 14.4 Ohm | 18.3 / 18.1 Ohm |

Every block works at both crossings, and every row that these testbenches carry is met there. The crossings of the passives against the transistors are corners of the sign-off configuration itself, so CI runs every row there.

## Counter in the loop (`make record-counter-loop`)

One conversion at tt with the counter in ngspice through d_cosim (Icarus, GATE_CLOCKS = 2048, a 32 MHz digital clock) and the transistor loop, EN and SEL returned to the chip through 1 kOhm and the 2 pF pins, at commit 0044079.

| sensor | sensor counts | reference counts | ratio | flags | EN | wall time |
|---|---|---|---|---|---|---|
| 60 kOhm | 52 periods, 1979 clocks | 31 periods, 1967 clocks | 0.59979 (-0.035 %) | none, done | rises at 0.21 us, SEL at 82.0 us, falls at 148.2 us | 7 min |
| 1 Ohm | 0, 0 | 0, 0 | | error_short, done | rises at 0.21 us, falls at 16.39 us | 52 min |

The 60 kOhm reading lies within the quantization of a 2048-clock gate (about 0.05 % on the ratio). With the sensor shorted the loop toggles at about 57 MHz through the 16 us start-up, the first periods of the settling wait are under 8 clocks, and the counter raises error_short and drops EN at once (review cases R3 and R7). The shorted run is slow because the loop toggles so fast, and it shared the machine with a whole CI run.

## Loop waveform (`make record-waveform`)

VO, SUM, POL and DRVS over 2 us of the 20 kOhm loop at tt, for the datasheet, run at commit eaad0ee with the four drawn blocks extracted. The period there is 396.8 ns.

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
