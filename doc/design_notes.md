# Design notes

Each note is a design failure met while building the blocks, with its cause and the fix. Figures are from the schematic, and each names the testbench that showed it.

## Op-amp

- **Systematic offset.** The first cut had a mean offset of about 1.5 mV and 5.77 mV at 3 sigma (offset testbench, 30 seeds, tt). The second-stage NMOS ran at a VGS 58 mV above the mirror's, which unbalances the pair by that much over the first-stage gain of 46. Widening the second-stage device from 24 to 60 um matched the VGS and raised its gm, and the offset came to a mean of 0.18 mV and 4.42 mV at 3 sigma.
- **GBW short of target.** With a 1 pF Miller capacitor the GBW was about 45 MHz. We cut it to 0.73 pF for 60 MHz, which dropped the ff_hot phase margin with the resistor to VSS at 20 kOhm to 55.4 degrees, because the output stage sources 47 uA there and its gm is lowest. A nulling resistor of 4.3 kOhm instead of 1.7 kOhm puts its zero near 60 MHz and restored 59.5 degrees (opamp_ac testbench).
- **Nulling resistor too large.** At 5.6 kOhm the loop gain flattened at ss_cold and the crossover jumped from 41 MHz to 65 to 79 MHz. We went back to 4.3 kOhm.
- **GBW read at the wrong place.** The op-amp gain with the real load notches near its 0 dB crossing, so a GBW read there gave a misleading 27 to 29 MHz. The opamp_ac testbench now reads |A| at 1 MHz, in the single-pole region.

## Bias, ladder and switches

- **Ladder leakage when disabled.** The minimum-length PMOS header leaked 152 nA at ff_hot. Header and footer moved to l = 0.5 um, which gives 12 pA.
- **Rail-switch leakage into SUM.** At l = 0.15 um the rail PMOS leaks 1.8 nA/um at ff_hot, so the parked channel would have put about 0.5 uA into SUM. The PMOS is now l = 0.22 um and the NMOS l = 0.18 um, for about 80 pA.
- **Break-before-make on the falling POL edge (first cut).** The low-side gate rose while the high-side gate was still near 0.65 V. We weakened the NMOS of the low-side first inverter to 0.42 um. A 1.5 um PMOS in the second inverter instead pushed the POL delay to 0.90 ns at tt, so it was 4 um. The second cut below replaced this driver.
- **False shoot-through reading.** The overlap measure first read 92 uA. Turning off the 288 um PMOS kicks the pin about 90 mV above VDD, and the device then carries reverse current, not shoot-through. The switch_ron testbench counts each switch only while the pin is on the far side from its own rail.
- **Bias current low.** The first bias cut gave 7.0 uA at tt. The source resistor was shortened to l = 75 um (about 17.5 kOhm) for 10.2 uA.
- **Measures that found nothing.** A `.meas` with `cross=last` on a level that is never crossed voids the run, and string tests in ngspice control blocks do not work. The bias settle time is taken from the last sample outside the 5 % band with vector expressions only.

- **POL delay of 0.68 ns.** The first cut decoded SEL into NAND and NOR gates with skewed thresholds right at POL, so on the 1 ns testbench edge the low-side turn-on waited about 0.17 ns for POL to reach 0.6 V, and the delay was 0.68 / 0.90 / 0.54 ns at tt / ss_cold / ff_hot (switch_ron). One inverter near mid-supply now takes POL for both channels, the select gates the final driver stage, and the skew comes from the series and parallel stacks there. The delay is 0.475 / 0.591 / 0.414 ns, and POL presents 27 fF instead of 17 fF.
- **Overlap of 2.8 mA in the second cut.** After the turn-on paths were sped up, the low-side gate rose on a falling POL before the PMOS gate reached VDD - 0.4 V, because the PMOS turn-off path (2 um into a 16 um load) was slow. The final pull-up is 64 um, and the select gating moved to the final stage.
- **More taper stages were slower.** A five-stage taper gave 0.47 ns against three stages, because each stage that sees the slow edge costs about 0.07 ns.
- **Shorter rail PMOS leaks.** At ff_hot a rail PMOS of l = 0.18 um leaks 2.0 nA and one of l = 0.20 um 0.2 nA, against 47 pA at l = 0.22 um. It stays at l = 0.22 um and was trimmed from 288 to 256 um (20.6 Ohm at ss_cold).
- **Corner spread of the input inverter.** Its switching point moves with the corner, so the falling edge is slowest at ss_cold and the rising edge at ff_hot, and no ratio fixes both. This is about 0.05 ns of the 0.18 ns spread and is not fixed.

## Comparator

- **Preamp loads left the pairs in triode.** pfet_01v8 diode loads sat about 1.35 V below VDD, which put the NMOS pairs of the VH preamp in triode with a gain near 0.3. The loads are pfet_01v8_lvt (w = 2, l = 0.35), and the VL preamp has nfet_01v8_lvt loads.
- **A long inverter integrated the ramp.** An l = 0.5 inverter after the push-pull node (gain about 0.8) gave 3 to 9 ns of slope-dependent delay. It became a short lvt inverter whose threshold tracks the diode-connected inverter load within 20 mV over the corners, followed by minimum inverters.
- **Trip offset from the second mirror.** Unequal drain voltages in the mirror into the push-pull node gave +85 mV of trip offset on VL and +36 mV on VH. The mirror uses normal-threshold devices so the drain voltages match, and the offset is under 10 mV at tt.
- **Window not inverted.** The first measured decision-stage window was positive, because prot_out lagged the fast prot_in edge and the summer's input devices coupled the output swing back into prot_in. The summer's input devices now sit at the rails and are lvt, the summer is wider, and the first trigger and the third stage are long.
- **Window lost at ss_cold.** Sharper low-side edges removed the slope dependence but made the ss_cold window positive again. A long pull-down (l = 0.5) on the last low-side inverter slows the falling prot_in edge and brings the window back to -0.037 V (comp_thresholds, ss_cold).
- **No bin for short lvt PMOS.** A pfet_01v8_lvt at l = 0.15 gives "incomplete or empty netlist" in ngspice, because the model has no bin below l = 0.35. Every lvt PMOS is l = 0.35 or longer.
- **Faster first inverter lost its threshold tracking.** An l = 0.15 NMOS in the first restoring inverter cut 0.3 ns, but the VO trip levels then drifted by up to 240 mV over the corners and the ss_cold window went to +0.67 V. The first inverter keeps the load's device types and similar lengths.
- **Weaker summer lost the inverted window.** A summer a quarter as wide with stronger prot_in drivers made the window positive at tt (+0.05 to +0.35 V) and ss_cold. The window stays inverted only if the summer switches well before prot_in finishes its edge.

## Loop

- **Intercept of 10 ns at g = 2.** The first loop run at tt gave ratio20k +2.11 % and an intercept of +10.24 ns (intercept testbench), with the comparator weight g at 2.14 (VH preamp) and 1.99 (VL preamp). Narrower, longer VO pairs (XNH1 and XNH2 at w = 0.42, l = 1; XPL1 and XPL2 at w = 0.42, l = 0.6) raised g to 2.96 and 2.73 (comp_weight, tt), and ratio20k came to +0.36 %. The intercept moves by about -9.4 ns per unit of g at tt.
- **Stability testbench without an operating point.** The first stability deck held twelve copies of the chip in one netlist, one for each case and injection. At ss_cold its operating point failed through gmin and source stepping and fell back to a transient operating point that ran for more than ten minutes. The deck now holds one chip and runs the cases one after another with alterparam and reset, two AC runs on each operating point, in 6 s.

- **Measures lost between analyses.** comp_weight first printed nothing, because a `.meas` result lives in the plot of its own transient and is gone once the next analysis runs. The first run's trip levels are now copied into vectors made before any analysis (the const plot), and the weight is formed from those.
- **make run read 0.11 % off the testbench.** The one-conversion command read -0.137 % at 60 kOhm against -0.024 % from the conversion testbench, because its deck ran at ngspice's default reltol of 1e-3 while signoff applies 1e-4. The deck that `make run` writes now sets reltol = 1e-4 and reads -0.022 %.

## Intercept at ss_cold

The intercept row misses at ss_cold on the schematic. Its best figure so far is +3.39 ns against the 3 ns limit, with -0.73 ns at tt and -2.88 ns at ff_hot (whole signoff run). The intercept is 4 td + (2 + 4/beta - 4g)/wu + 2 Rsw C per period, and g is set larger than the 0.5 + 1/beta that cancels the op-amp term alone, so it also absorbs the decision delay td. That only holds while td tracks 1/wu. It does not: the comparator delay from the VO crossing to POL is 2.3 ns at tt, 3.4 ns at ss_cold and 1.6 ns at ff_hot (comp_delay), while wu moves far less (56 to 63 MHz over the three corners). Four times that spread of td is about 7 ns, more than the 6 ns window. These are the three recorded attempts:

1. **Weight g centred at tt.** g went from 2.14 and 1.99 to 2.96 and 2.73 (VH and VL preamps, comp_weight at tt). The intercept estimated from ratio20k came to +1.8 ns at tt, +6.2 ns at ss_cold and -0.9 ns at ff_hot.
2. **Faster comparator.** Nine trial versions of the comparator's restoring chain, summer and prot_in drivers were run (comp_delay, comp_thresholds at every corner). The best cut the delay only from 2.26 to 2.18 ns at tt and kept the 1.7 ns spread, and the faster versions lost the inverted decision-stage window at tt or ss_cold or the VO trip tracking, so none was taken. The path is preamp 0.48 ns, first restoring inverter 0.63 ns (a linear stage with a gain near 20), two inverters 0.33 ns, prot_in driver 0.22 ns, summer 0.44 ns and POL buffer 0.16 ns at tt.
3. **Faster switch drivers and g centred over the corners.** The switch delay came down from 0.68 / 0.90 / 0.54 ns to 0.475 / 0.591 / 0.414 ns (switch_ron), and the VO pairs were lengthened (l = 1.18 and 0.71) to g = 3.12 and 2.90 at tt, which puts ss_cold and ff_hot about equally far out. The whole signoff run gives +3.39 ns at ss_cold and -2.88 ns at ff_hot.

The way out is a decision path fast enough that g can stay near 0.5 + 1/beta, so the residual no longer rides on 1/wu. The crossings of the passives against the transistors show the same weakness from the other side: with high R and C at ff_hot the op-amp's wu falls with the bias current to 28 to 36 MHz of crossover, the over-cancelling g term grows, and the intercept goes to about -7 ns.
