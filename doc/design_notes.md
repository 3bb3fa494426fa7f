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
- **Dead time in the delay (third cut).** Once the switch_ron testbench timed each rail gate against its threshold (a replica of one finger at 0.1 uA a square), the second-cut drivers showed a dead time of 51 / 67 / 40 ps on the rising edge at tt / ss_cold / ff_hot, and that dead time counts in full in the loop delay. The drivers now make before they break by 75 to 107 ps on every edge, which costs 0.08 to 0.32 pC of rail-to-rail charge per edge and leaves the resistor current whole, because the pin passes VCM. The delay from POL to the current reversal fell from 0.537 / 0.665 / 0.464 ns to 0.413 / 0.531 / 0.346 ns (extracted layout, capacitance only). Every driver NMOS is now lvt, so that one LVTN sheet covers them.
- **Larger turn-on devices were slower.** Doubling the turn-on devices for the make-before-break gave 521 ps against 531 ps with the predrivers slower, because their load landed on POLB, the bottleneck. Smaller predrivers and a rebalanced taper did better, and a bounded search of about 120 runs at tt and ss_cold was flat between 405 and 430 ps at tt.
- **Rail NMOS widened.** It went from 48 to 56 um, five fingers at l = 0.18, for margin against contact resistance (below). The drivers were resized with it, so it costs no delay. The parked channel's leakage at ff_hot rises from 158 to 184 pA and the parking error stays at or under 0.02 mV.
- **Short period at a change of SEL.** A conversion ended with error_short at ss_cold and ss_cold_low_rc when SEL rose late in a sensor half period. The deselected channel's parking TG closed about 2 ns after SEL, while its rail gate, released only by a 2 um holder behind the slow select decode, stayed on until 3.5 to 4 ns, so the pin tied its rail to SUM. SUM fell by about 0.6 V within 4 ns, VO followed it through the integrating capacitor across the window, and two OSC rising edges came 1.80 clocks apart at ss_cold (phase 7/8) and 4.07 clocks at ss_cold_low_rc (phase 6/8) against the counter's 8 (sel_step, extracted, commit fd0a1b4). The conversion testbench changes SEL at one time a corner and drops its settling periods, so it never showed this. Two fixes were tried on the switches' schematic with the other blocks extracted:
  1. An interlock alone, with the parking request waiting until both rail gates are sensed off and the rail enable waiting until the parking TG is open. The overlap was gone, but the TG then dumped the pin's 2 pF from the rail into SUM within a few ns (0.5 mA peak into SUM held by a 10 Ohm source, a scratch deck of the switches alone at ss_cold). At ss_cold_low_rc the comparator still flipped 7 ns after SEL and back 26 ns later, and the shortest interval was 15.8 clocks at phase 5/8, a disturbance that a faster corner could push under 8.
  2. A weak parking TG instead of slow gates. Any static TG weak enough at a rail (27 to 38 uA at 0 V) was 77 kOhm at tt and 205 kOhm at ss_cold at mid-supply (DC sweep, schematic), too weak to hold the parked pin on SUM through the reversals, which is what the parking is for (design review, R4). Not kept.

  The kept fix is the interlock with slew-limited parking gates. PS rises on a long PMOS into a 5 x 5 um MOS capacitor and PSB falls on a mirrored copy of that current, in about 100 ns, so the TG follows its gate and the pin leaves its rail at 30 to 40 uA. Both open at full speed. The SUM current at the change stays within 55 uA apart from the 0.1 pF step of the newly driven pin (the same scratch deck, schematic), every case of sel_step reads one reference period, 50.5 to 75.3 clocks over the five corners and eight phases, and the parking TG starts to conduct 29 / 67 / 44 ns after the rail PMOS is off at ff_hot / ss_cold / tt (switch_ron, both extracted, on the drawn interlock). The block grew from 71.0 x 60.9 to 71.0 x 75.0 um. Its wiring on GPS and GNS grew by about 6 fF each and the POL delay moved by 1 to 3 ps.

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

## Ringing on SUM after a reversal

At tt with 20 kOhm, SUM jumps by about 45 mV within 0.5 ns of each reversal, dips below its settled error at 3.5 ns and overshoots again at 6.5 ns, and is settled within 10 ns. We ran the loop three more ways at tt (a 20 kOhm loop deck outside CI, 3.5 to 5 us):
- With the comparator's SUM input fed from a buffered copy of SUM, so its kickback cannot reach the pin, the waveform did not change. The comparator is not the cause.
- With the resistor shunt capacitance cut from 0.1 pF to 1 fF, the jump is gone and only a 25 mV bump from the current step is left. The jump is the drive-pin step coupled through the resistor's shunt capacitance, which the error budget already carries as the 4 R C_R term.
- With the op-amp's nulling resistor cut from 4.3 to 1.6 kOhm, the ringing is gone and SUM decays monotonically with a 2.5 ns time constant.

The ringing is therefore the integrator loop itself. Its phase margin is 77 to 84 deg at the first crossover (stability testbench), but the nulling resistor's zero sits near that crossover, so the loop gain falls only about 4 dB an octave beyond it and is still -8.6 dB at 178 MHz, where its phase has reached -140 deg. The least distance of the loop gain from -1 is 0.74 to 0.78 at the five corners (stability testbench, schematic, before the comparator change), a sensitivity peak of about 2.5 dB near 170 MHz. That is a modest peak, well inside the 0.5 that we hold it to as a project row, and the ring settles inside 5 % of the shortest half period. Its charge is part of the op-amp term that g cancels, so we did not change the compensation.

## Switches layout

- **Implant spacing.** The final-stage PMOS XMSHC2 sat 0.34 um from XMSHC1 against the 0.38 um implant spacing of the KLayout deck, and was moved out.
- **Diffusion too far from a tap.** Magic's latch-up rule wants every p-diffusion within 15 um of a well tap, and the 16 um rail PMOS had a tap only above it. A second well-tap strip under the channel PMOS, on li below the gate stubs, is tied to VDD at both ends.
- **POL delay on the first extracted cut.** The switch_ron testbench read 0.566 ns at tt on the first extraction against 0.465 ns on the schematic without wire loads. Removing each net's extracted capacitors in turn showed that POLB, with 43 fF of wiring, cost 63 ps, the rail-switch gates 13 ps and the predriver nets 18 ps. The POL inverter was moved so that its output drops straight onto the channel track, and that track now ends at the predrivers. POLB came to 25 fF and the delay to 0.536 ns.
- **Contact resistance outside the sign-off extraction.** Sign-off extracts capacitance only. A resistance extraction run outside it, read with a DC deck, gave 22.7 Ohm to VDD and 26.2 Ohm to VSS at tt with one contact column on the rail switches, because the kit's contacts are about 185 Ohm each on n-diffusion and 585 Ohm on p. Two contact columns brought it to 21.6 and 24.4 Ohm at tt, with 24.2 Ohm to VDD at ss_cold and 24.7 Ohm to VSS at ff_hot the worst found. Magic lumps each device terminal to one point, so these are pessimistic, but the low side had less than 1 Ohm of margin on that extraction. With the rail NMOS at 56 um the same extraction gives 22.2 Ohm to VSS at ff_hot.
- **Gate resistance outside the sign-off extraction.** The same resistance extraction added about 0.19 ns at tt to the POL delay (0.601 and 0.544 ns on the rising and falling edges against 0.406 and 0.413 ns), and each rail gate's poly fingers were contacted at one end only, about 3.5 kOhm a 16 um PMOS finger. That extraction gives every net of the block resistance, some 9,000 resistors, and switch_ron on it did not finish at tt inside the 30 minutes that signoff allows, so the record now gives resistance to the four rail gates alone. On the one-end drawing that adds 68 and 41 ps at tt. The fingers now also run into a contact bar at their far end, whose li is picked up by met1 islands between the source stripes and strapped on met2 to the gate driver's met3 drop. The VDD rail and the decode strip moved up by 0.8 um to clear the PMOS's far bar, and the block grew from 71.0 x 60.1 to 71.0 x 60.9 um. The rail gates' resistance now adds 41 and 24 ps at tt, and 45 and 25 ps at ss_cold where it added 75 and 41 ps (Recorded runs, Gate resistance of the switches). What is left was not split further between the fingers and the rest of those nets (the drivers' drain contacts, the bars' contacts and the wiring), and the rest of the 0.19 ns lies in nets that the record gives no resistance. The loop rows, on the capacitance-only extraction, see none of it.
- **Implant and LVTN spacing on the third cut.** A single-finger 3.75 um POL NMOS would have put its implant 0.24 um from the decode strip's substrate tap, so it is drawn in two fingers. Separate LVTN boxes on neighbouring lvt drivers would have been 0.33 um apart against 0.38 um, so one sheet covers the group. Moving the predrivers inward put the POLB drop on the low-side predriver's output stack, and the POL inverter moved out to clear it.

## Op-amp and intcap layout

- **Tap ring corners.** li and met1 were inset at the ends of each tap piece and left gaps under 0.17 um between the pieces of a ring. They now cover the whole tap.
- **Short gate bars.** A 0.33 um gate contact bar left its met1 under the 0.083 um2 minimum area. Bars are at least 0.41 um long.
- **Via landings on narrow stripes.** Enclosing a via on all sides broke met1 spacing at a 0.44 um stripe pitch, so the enclosures are split into the all-sides and the two-opposite-sides values of the kit's rules.
- **MIM top plate covered in met4.** A full met4 plate over each unit extracted 4.4 % more capacitance, which would have put ss_cold near 11.7 pF. Each column of units is now reached by a 2 um met4 strap, and the array extracts to 10.08 / 11.31 / 8.91 pF at tt / ss_cold / ff_hot (intcap_value testbench, extracted layout).
- **nsdm gap at the mirror.** The mirror's dummy islands sat 0.15 um from it against a 0.38 um implant spacing, so one nsdm now covers them all.
- **Notch at the bias diode.** The diode tie of XMB3 left a met1 notch against its via landing, and now covers the landing.
- **Phase margin lost to wiring at ff_hot.** The first op-amp layout extracted to 55.65 deg in the opamp_ac testbench at ff_hot against 59.5 deg on the schematic. Removing the wiring capacitors one net at a time showed D1 costing 3.0 deg, D2 2.1 deg and TAIL 1.4 deg, and the 12.5 fF between D1 and D2 alone 1.2 deg, because the second stage's gain multiplies it. Narrower drain bars, a full-width bar only for the end groups, single D1 and D2 met3 lines 4.5 um apart, pair stripes strapped in met1 only under their bars and one D1 line instead of two brought it to 57.5 deg (65.1 / 71.4 / 57.5 deg at tt / ss_cold / ff_hot, extracted layout).
- **Stability testbench without an operating point at ss_cold with low R and C.** After the comparator change the deck failed through gmin and source stepping there, on the schematic as well as with the extracted op-amp. The comparator is bistable, and a nodeset of VO and SUM at half supply and of the comparator's POL at 0 lets the operating point converge (73.4 deg at that corner).

## Comparator with g as a count ratio

The revised plan asked for a decision stage acting straight on a preamp of modest gain, g near 0.5 + 1/beta as a ratio of unit counts, and a loop delay of 0.65 ns at tt and 0.85 ns at ss_cold. The count-ratio preamps, the clamp pairs and the tracking bias were built. The fast decision path was not reached, so the first circuit's restoring chain stays behind the new preamps and g stays near 3.

- **Decision stage on the preamp output.** About 20 versions were run on a shortened comp_delay at tt, and none was faster than 6 ns at the 20 kOhm slope, against 2.4 to 2.6 ns for the restoring chain. Wide current-source units loaded the preamp output with about 130 fF (12.6 ns). The first Schmitt trigger tripped on the preamp's own swing and gated the summer off, because its upper threshold (1.20 to 1.26 V over the corners) leaves only 0.15 to 0.2 V on a preamp swing. The summer against a current-limited third stage behaved as a slow current comparator, whose delay grew with the slope (8 to 15 ns at 20 kOhm). Cross-coupled lvt loads gave 6 to 16 ns, because the VO pair's linear range of 0.3 to 0.4 V smears the output. The cause is common to all of them. With g of 2 to 3 from identical units, the VO pair carries a quarter to a third of the preamp current, 30 to 36 uS a side at 2.5 uA units, against 25 to 35 fF on the decision node, so A C/gm is 1.7 to 2.4 ns at a gain of 2.5. The plan's estimate counted the whole current budget as VO-pair gm. About eight times the current would be needed for 0.2 ns.
- **Mirror bins.** A current source mirrored from w = 0.6 to w = 6.6 crossed model bins and gave 12.6 uA instead of 27.5 uA. Every copy is now an identical unit instance.
- **Flip at a reversal.** With the SUM pair at three times the VO pair's full-scale current, comp_kick counted two flips on the VH preamp and one on the VL preamp at tt, and at ff_hot with high R and C the loop toggled every 11 to 12 ns at 20 and 50 kOhm. A VO-only clamp pair on each preamp, a 4-unit tail that feeds the side holding the present state while VO is on the far side of VCM and dumps into a rail 0.3 V past VCM, removed every flip (comp_kick, tt, ss_cold and ff_hot) and every odd period at 20 kOhm at all five corners.
- **Lost tracking of g.** The first circuit's weak-inversion SUM pair made g follow the square root of the comparator bias, which followed the op-amp's crossover over the poly corner. A fixed count ratio exposed the crossings (+8.15 ns and -12.88 ns). The beta multiplier's resistor became an NMOS in triode with its gate on EN, so the bias follows the transistor corner (10.0 / 8.1 / 11.6 uA at tt / ss_cold / ff_hot) and not the poly one. The MIM corner still moves the Miller capacitor, and wu with it, by about 11 %, which at d near 1 is about 3 ns of intercept.
- **Trip levels lost over mismatch.** With 1.25 uA units, 3 of 30 seeds at tt never tripped at VL, and the low trip spread from 0.02 to 0.70 V. Doubling the unit current halved the spread and every seed trips, but g still spreads with a sigma of 0.44 to 0.89, because the restoring chain's thresholds leave the VO pair 60 mV or more off balance at the trip.
- **Testbench slips.** In ngspice `let` lines `>` and `<` are read as redirection, so comp_kick uses `gt` and `lt`. comp_delay first measured on a `let` vector and now measures `v(drvs)=v(sum)` directly.

### Intercept attempts on the count-ratio comparator

Each attempt was run with the intercept testbench at tt / ss_cold / ff_hot / ss_cold_low_rc / ff_hot_high_rc, with the op-amp and intcap extracted and the other blocks as schematic.

1. Count-ratio preamps of 1.25 uA units behind the first circuit's chain, poly bias: +0.18 / +2.48 / -1.27 / +8.49 / -814 ns. The last corner is the flip at a reversal.
2. With the clamp pairs: -0.22 / +1.91 / -0.43 / +8.15 / -12.88 ns.
3. With the triode bias: -0.46 / +2.31 / -2.60 / +6.07 / -6.84 ns.
4. With wide clamp devices: -1.88 / +0.79 / -5.68 / +4.69 / -10.17 ns. The delay at tt fell to 1.67 and 1.28 ns, but the spread over the corners grew, so it was not kept.
5. With 2.5 uA units and a 4-unit clamp: -1.92 / -0.14 / -2.90 / +3.87 / -7.11 ns. This design was kept until the comparator was drawn. The three corners of the specification are inside 3 ns, and the two crossings of passives against transistors are not. After the faster switch drivers went in and the switches were extracted, the whole signoff run at commit 54f6dca reads -1.56 / +0.20 / -2.68 / +4.22 / -6.85 ns, the best figure, with the op-amp, intcap and switches extracted and the comparator as a schematic.
6. With the comparator drawn and extracted as well: +0.38 / +3.59 / -1.31 / +7.52 / -5.50 ns (intercept testbench, single runs, all four blocks extracted). We ran the tt case again on edited copies of the extracted netlist. Without the couplings between the comparator's inner nets it read -1.91 ns, and with the couplings from VO and SUM to VCM, VH and VL moved onto ground it read +2.19 ns. The inner capacitance therefore adds about 2.3 ns, and the 11 fF between the VO and VCM wiring takes about 1.8 ns off, because the ladder's impedance turns it into a VCM step that follows each ramp. Moving the inner couplings onto ground a group at a time (decision stage, preamp nodes, bias and restoring chains) changed the figure by 0.05 to 0.7 ns, so no single net carries it. comp_delay does not show the added time (1.97 ns at tt extracted against 2.10 ns on the schematic without wire loads), because it holds SUM on a bench source while VCM rides (Loop time at the reversal, below).
7. With the sizes of attempt 4 at the spread of g (below) on the drawn comparator: -0.56 / +1.87 / -2.06 / +6.01 / -6.43 ns, and ratio20k +1.35 % at ss_cold_low_rc and -1.12 % at ff_hot_high_rc (single runs, all four blocks extracted). The two crossings now sit about equally far out, so the count ratio was left at 6 to 2.

The loop delay of this design is 2.07 / 3.12 / 1.45 ns on the VH edge and 2.17 / 3.15 / 1.52 ns on the VL edge at tt / ss_cold / ff_hot (comp_delay through the schematic switches). Shifting g moves all five corners together, and the two crossings are 11 ns apart, so no count ratio puts both inside 3 ns. Closing them needs a loop delay near 1 ns, so that d falls from about 1 to about 0.3, or a Miller capacitor whose value does not follow the MIM corner. The kit's vertical parallel-plate capacitors move even more with the capacitance corner (1.14 to 1.3 times at the high corner), so they are no way out.

### Attempts at the spread of g

The rows weight_mismatch_high and weight_mismatch_low hold sigma of g over 30 seeds at 0.0233 (comp_weight at tt and ss_cold, schematic). The trip sits where the preamp's output currents balance, so every current mismatch in the loads, mirrors and the first restoring inverter against its load leaves the VO pair off balance at the trip. The VO pair carries only a quarter of the preamp's gm, and it compresses off balance, so g rises whichever way the trip is off (about +20 % at 100 mV). From the kit's threshold-mismatch slopes the referred offset is about 55 mV from the VH preamp's PMOS loads and mirrors, 20 to 45 mV from its NMOS mirror, 20 mV from the first inverter, 10 mV from the SUM pair and 6 mV from the VO pair, about 65 mV together against a measured trip sigma of 64 mV.

1. **Unit current doubled to 2.5 uA** (above). Sigma 0.61 / 0.89 on the VH preamp and 0.44 / 0.52 on the VL preamp at tt / ss_cold.
2. **Loads and mirrors at l = 0.7.** Sigma 0.151 (VH) and 0.332 (VL) at tt, but the loop delay grew by 0.19 ns on the VH edge and 0.14 ns on the VL edge (comp_delay, tt, schematic), so it was not kept.
3. **Normal-threshold PMOS loads on the VH preamp.** They need about 1.2 V of VGS at 20 uA, which pulled high_a to 0.57 V at tt and 0.42 V at ss_cold and put the VO pair in triode (g of 3.8 to 16 on the first eight seeds). Not kept.
4. **Loads and mirrors at l = 0.5 and the first restoring inverters at twice minimum width.** Sigma 0.233 / 0.302 (VH) and 0.326 / 0.364 (VL) at tt / ss_cold, and the loop delay fell from 2.21 to 2.07 ns at tt and from 3.21 to 3.02 ns at ss_cold (schematic), for 6 uA more. This is the design kept. On the drawn and extracted comparator the whole CI run at commit 4ead7c8 reads 0.21 / 0.35 (VH) and 0.89 / 0.97 (VL), with the VL preamp's spread again set by a few seeds far out (g of 4.7 to 7.4), and at ss_cold one seed whose VL preamp never trips with SUM 10 mV below VCM. We read the gap to the schematic figures as the other draw of the extracted netlist's devices on a tail this heavy, and have not run more seeds to show it.

A diagnostic netlist with loads, mirrors and inverters at four times their width and length still read 0.125 (VH) and 0.072 (VL) at tt, and the tail-count ratio alone is estimated at 0.013 to 0.033. Holding sigma of g at 0.0233 needs the trip within about 15 mV of the VO pair's balance, which these unit devices cannot give without cancelling the preamp's offset or a wider linear range in the VO pair. The rows stay missed and pending with the figures of the whole run.

- **Ratio beyond the specification on mismatched dies at the crossings.** On the comparator before the VL preamp change, over 30 fixed seeds, the 20 kOhm ratio read beyond 1.5 % on 7 seeds at ss_cold with low R and C (worst +1.88 %) and 9 at ff_hot with high R and C (worst -2.23 %), and on none at tt and ss_cold (`make record-ratio-mismatch` at commit eaad0ee, extracted). Cause: the nominal ratio at the crossings was +1.39 and -1.12 %, and the spread of g moved each seed's intercept by 2.4 to 2.7 ns at one sigma there, at 0.15 to 0.19 % a ns. The ratio row judges the nominal die only, so CI showed it as met. The VL preamp change (below) brought the crossings' nominal ratio to +1.14 and -0.91 %, and on the present comparator the 20 kOhm ratio reads beyond 1.5 % on seed 24 at ss_cold (-1.61 %), out of 16 seeds at tt, 30 at ss_cold and 8 at each crossing (records). Fix: none kept for the spread itself. The VL preamp's g still has a long tail over mismatch (comp_weight), which these seeds do not bound; it needs the spread of g (rows above) brought in, and the degenerated pairs of the comparator with gain from VO halved the VH preamp's spread at tt and the VL preamp's at ss_cold but left 0.85 on the VL preamp at tt (below), and that comparator was not kept.

## Comparator layout, first drawing not kept

A first drawing of the comparator (76.8 x 80.2 um) passed DRC in KLayout and Magic, matched in LVS, and held the reversal_kick row at tt, ss_cold and ff_hot on its extracted netlist. The preamp units were in one common-centroid row a preamp, with each PMOS pair's well islands tied to their own tail nodes. It was not kept, for two reasons.

- **Wired by search.** It placed devices from a row table and wired them by one track a net in each channel, with a short search for free met3 columns, where the project draws every wire by hand-written coordinates.
- **Loop delay from wiring.** Its extracted netlist lengthened the loop delay in comp_delay from 2.17 to 2.76 ns at tt and from 3.18 to 4.22 ns at ss_cold, and made the 200 kOhm slope 1.4 ns slower than the 20 kOhm one at ss_cold. With the intercept already outside its limit at ss_cold with low R and C, that adds about 4 ns there and would take the 20 kOhm ratio past 1.5 %.

Two things learnt from it will shape the next drawing. On the first placement, with logic nets crossing several channels, prot_in and prot_out carried about 34 fF and high_out and low_out 32 and 39 fF, and the loop delay was 6.8 ns at tt. Two logic rows facing one channel, with drains reaching it on met3 over the gate bars, brought that to 4.46 ns. And the decision stage's window is sensitive to where its capacitance sits. Capacitance on prot_out and on the stage's inner nodes pushes the window positive and capacitance on prot_in pushes it negative, so the ss_cold window first extracted to -0.011 V, outside its -0.02 V limit, and came back to -0.040 V only once the loads and mirrors moved into the logic rows and the logic channel shortened.

## Comparator layout, count-ratio drawing

The kept drawing (91.6 x 72.0 um) places eight rows from the bottom: NMOS bias, the VH preamp's tails, its pair units, the NMOS and PMOS logic rows, the VL preamp's pair units, their tails and the PMOS bias. Each pair row faces the logic rows across one channel. The track of every net in each channel and the x of every met3 column are literal tables in the script. Only the straight stubs from a device terminal to its net's track are drawn by a loop. The restoring chains are drawn like standard cells, with each stage's NMOS and PMOS on one poly strip and the nodes between stages in local interconnect. DRC is clean in KLayout and Magic, LVS matches 172 devices (168 before the VL preamp change below), and comp_kick counts no flip at tt, ss_cold and ff_hot on the extracted netlist (comparator configuration).

- **Chain nodes dominated the delay.** The first hand-wired version put the restoring chains' nodes on channel tracks, and the loop delay was 2.90 ns at tt (comp_delay, extracted). Removing the extracted capacitors one net group at a time gave 1.58 ns without the chain's middle nodes, 2.65 ns without high_out and low_out and 2.66 ns without prot_in and prot_out. Those inverters drive about 2 fF of gate, so each fF of wire there cost about 0.08 ns. The standard-cell chains carry 0.9 to 1.2 fF a node, and the loop delay is 1.97 / 3.39 / 1.18 ns at tt / ss_cold / ff_hot against 2.21 / 3.21 ns on the schematic with its estimated wire loads.
- **Window lost when prot_in moved.** Moving prot_in away from prot_out to make room gave +0.0075 V at ss_cold (comp_thresholds, extracted). Their coupling helps keep the window inverted, so prot_in runs beside prot_out again, and the window is -0.038 V.
- **Two stubs on one transmission gate.** Both sides of each selector gate are signal nets, and met3 stubs on one finger stood 0.44 um apart. The high_d and low_d sides reach the outermost track on met2.
- **Columns left behind by a resize.** Lengthening the VH preamp's loads to l = 0.5 moved their drain stripes by 0.15 um, and the high_a and high_b met3 columns, written as literal x values, then merged two via2 cuts into one longer than 0.2 um (KLayout via2.1a_b). The two columns moved with the stripes. The columns of a device whose length changes must be moved with it.
- **Spacing and latch-up slips.** A via landing sat 0.11 um from a facing gate bar, so the last track moved 0.1 um away from the row. A PMOS in the decision stage and one in the VL chain lay more than 15 um from a well tap, which a tap column and a tap over each chain PMOS fixed. A PMOS source stub started on its tap and left the device open in LVS.

## VL preamp at low supply

The 20 kOhm ratio read -1.80 % at ff, 1.71 V, 70 C with high R and C (ratio20k, all four drawn blocks extracted, commit fcdaa2f), against -1.12 % at the same corner at 1.89 V. The op-amp's wu is lower there (2.92e8 against 3.48e8 rad/s, model testbench), but most of the move came from the VL preamp. Its weight rose to 4.37 against 3.43 at 1.89 V (comp_weight), and the model's op-amp term went from -15.0 to -22.7 ns a period. At the VL trip the preamp's VO pair (PMOS, gate near VL, n-wells on its own tail) had its source only 0.15 V above its drain, which sits on the lvt diode loads at about 0.66 V. The pair was in triode and lost gm, so g rose. The drain-source voltage was 0.25 V at tt and 0.30 V at ss_cold_low_rc (a DC deck of the comparator's schematic near its VL trip). The margin falls with VL, which follows the supply, and with the PMOS threshold, which is lowest fast and hot.

Each attempt below was run on the extracted netlist of the drawn comparator with its bulk terminals edited and, where named, a SUM unit pair and two tail units added, with the other three drawn blocks extracted. Figures are ratio20k at tt / ss_cold / ff_hot / ss_cold_low_rc / ff_hot_high_rc / ff_hot_low_supply_high_rc.

1. **VO pair's wells on VDD.** The body effect lifts the pair's common source by about 0.2 V, and g of the VL preamp fell to 2.75 to 3.00 at every corner (comp_weight), 3.33 to 2.76 at tt, because the pair had been short of saturation there too. Ratio +0.54 / +0.76 / +0.38 / +1.74 / -0.41 / -0.47 %. The spread over the six corners fell from 3.2 to 2.2 %, but every corner moved positive and ss_cold_low_rc failed.
2. **Wells on the SUM pair's tail, seven SUM units a side.** A smaller body bias, about 0.35 to 0.4 V, would have let the islands merge with the SUM pair's. Ratio +0.99 % at ss_cold_low_rc, -1.42 % at ff_hot_high_rc and -2.06 % at the low-supply corner (only those three run). The pair still compresses there.
3. **Wells on VDD, seven SUM units a side (kept).** The seventh unit brings g of the VL preamp back to 3.25 at tt and 3.23 to 3.63 over the corners. Ratio -0.004 / +0.18 / -0.16 / +1.15 / -0.92 / -1.16 %, comp_kick counts no flip at any of the six corners, and the intercept reads -0.59 / +0.69 / -1.38 / +5.00 / -5.43 / -7.38 ns, smaller at each of the five old corners.

The comparator was redrawn with the VL pair row in an order of its own (the seventh C and D at the middle) and its VO islands tied to VDD, in the same 91.6 x 72.0 um. The extracted coupling from VO to VCM grew by 0.06 fF and from SUM to VCM by 0.36 fF, and the drawn block reads ratio20k +0.02 / +0.17 / -0.16 / +1.14 / -0.91 / -1.15 % and the intercept -0.54 / +0.53 / -1.38 / +5.01 / -5.40 / -7.38 ns (single runs, all four drawn blocks extracted).

- **Model intercept lost at three corners.** The model testbench's intercept through 20 and 50 kOhm less the loop's went from +0.83 / +0.28 / +0.49 / +0.59 / +0.50 ns to +1.15 / +0.08 / +1.03 / +0.24 / +1.26 ns at tt / ss_cold / ff_hot / ss_cold_low_rc / ff_hot_high_rc, and reads -0.45 ns at the low-supply corner, so the model_intercept row now misses at tt, ff_hot and ff_hot_high_rc. With its VO pair saturated the VL preamp trips faster in the loop. The reversal testbench reads the comparator's delay at the VL crossing 0.16 ns shorter at tt and 0.31 ns shorter at ff_hot_high_rc, while the model's comparator deck, whose fixed delay is a line through the 20 and 200 kOhm slopes with SUM held, reads it only 0.09 and 0.07 ns shorter. Not fixed. The row stands in the pending list.

## Comparator with gain from VO

This comparator was sized, drawn and extracted, and it is not kept in the product (see the end of this section). Each of its preamps compares VO + tl dVO/dt - g (SUM - VCM) with its window level. It has three pairs of identical lvt units at 2.5 uA, each unit on its own tail unit and with one res_high_po unit (w = 0.5, l = 40, about 27 kOhm) between the two source nodes of its pair. The VO pair has 2 units a side, the SUM pair 4 and the lead pair 2, so g is the count ratio 2 of degenerated units at one current density, and the VO pair stays linear about 0.3 V either side of its balance against about 0.23 V undegenerated. The lead pair compares VO with a copy of VO delayed through a MOS in triode into a MOS capacitor (an lvt PMOS over an NMOS capacitor at VH, an NMOS over a PMOS capacitor at VL), which trips each crossing early by the lead time tl of that RC. The loads drive the push-pull output through mirrors at half their width, into a long, narrow diode-connected inverter, for a gain from VO of 1.8 on the VH preamp and 1.2 on the VL preamp at tt. The VO-only clamp pairs, the restoring chains, the selector and the proteretic decision stage are unchanged.

### Choice of the way out

We took the lead of logic physics (the second way of the architecture's fixed-time section), for these reasons.
- The loop delay is logic family almost whole. Without a lead, the new comparator's own delay at the 20 kOhm slope is 4.7 / 6.2 / 3.7 ns (VH) and 5.2 / 7.0 / 3.9 ns (VL) at tt / ss_cold / ff_hot (a scratch copy of the comp_delay deck with shorter ramps, schematic), of which the preamp's lag is 2.1 / 2.7 / 1.8 ns (VH). The switch drivers alone take 0.35 to 0.53 ns a crossing.
- A preamp pole on the op-amp's physics moves only the preamp's lag into the op-amp family. The chain, decision stage, POL and drivers stay uncancelled, and cancelling them with d is what fails at the crossings, because the op-amp term at g near 3 reads -11.02 ns a period at ss_cold_low_rc against -15.31 ns at ff_hot_high_rc (drawn count-ratio core, whole CI run at commit 8863016).
- An early trip in the proteretic stage saves at most half of its input edge and nothing of the preamp or drivers, and it already works against the corner spread (review finding G8).
- A triode MOS over a MOS capacitor is the only term here whose time follows the transistor corner and the supply as the logic does. Its oxide capacitance cancels between R and C, so tl goes as the inverse of mobility times overdrive.

With the lead carrying the logic, g is set near 0.5 + 1/beta (d near 0), so the op-amp family is held by a ratio of capacitances.

### Logic remainder from the measured ratios

The whole loop gives the split best, because the lead in the loop is not the lead that comp_delay sees (below). Each figure is a two-point fixed time a period, 1.25 P(20k) - 0.25 P(100k), from ratio20k at tt / ss_cold_low_rc / ff_hot_high_rc (schematic comparator with wire loads, build/runs/schematic.toml).

| comparator | tt | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|
| no lead (lead pairs' gates on VO) | +22.1 ns | +32.0 ns | +12.8 ns |
| taken off by the VH lead (lvt PMOS, l = 3) | 14.1 ns | 29.9 ns | 11.0 ns |
| taken off by the VL lead (NMOS, l = 7) | 14.1 ns | 16.1 ns | 13.7 ns |

Without a lead the fixed time moves 1.45 and 0.58 times its tt value at the crossings. The VL lead moves 1.14 and 0.97 times, nearly flat, and the VH lead 2.12 and 0.78 times. Both crossings take more of the VH lead than tt does, so no mix of the two leads and no g puts tt and both crossings closer than about 6.1 ns together (least spread over a grid of both lead scales). The remainder that we budget is therefore about +-3.1 ns a period at the crossings, against the +-1.0 ns line of the architecture's residual table.

The lead networks alone, driven by a loop-like triangle at 4.8 mV/ns, give a VH lead of 6.9 / 10.5 / 5.6 ns at tt / ss_cold_low_rc / ff_hot_high_rc (scratch deck), which matches the loop at tt and at ff_hot_high_rc. In the loop at ss_cold_low_rc the VH lead takes 15 ns a crossing, not 10.5 ns, and we have not found why.

### Sizing attempts on the schematic

Each attempt ran `signoff sim -j 3 build/runs/schematic.toml ratio20k intercept --corner ...` on a copy of signoff/ohmmeter.toml without the comparator's layout entry, so the op-amp, intcap and switches are extracted and the comparator, bias and ladder are schematics. The comparator carried estimated wire loads: 16 to 21 fF on the load nodes, 5 to 6 fF on the preamp outputs, 3 fF on each lead node, 18 to 19 fF on prot_in and prot_out, 25 fF on VO and on SUM, and 3 fF from each of VO and SUM to VCM.

1. **Leads of about 5.6 ns, g = 2 (runs a2_loop_tt, a2_ratio_x, a2_delay_tt).** Intercept -4.35 ns at tt, ratio20k -1.19 / -3.06 / -2.09 % at tt / ss_cold_low_rc / ff_hot_high_rc. comp_delay at tt read a fixed part of -1.35 ns (VH) and -1.16 ns (VL), a gain from VO of 1.77 and 1.23, and 149 uA for the comparator over the 20 kOhm ramps. Both leads overshoot, and the split above comes from the two diagnostic runs beside this one (a2n_ratio, a2b_ratio).
2. **VL lead halved, NMOS l = 3.3 (run a3_loop).** Intercept +3.63 / +3.06 / -3.32 ns and ratio20k +0.49 / -0.85 / -0.60 % at tt / ss_cold_low_rc / ff_hot_high_rc. The 20 kOhm ratio is inside +-1.0 % at all three, and the intercept spread of 7.0 ns cannot be centred inside +-2.5 ns. The least-squares intercept carries the loop's curvature (linearity 1.35 % at ss_cold_low_rc, 0.18 % at tt), which lifts ss_cold_low_rc by about 7 ns over its two-point figure.

This is the design drawn. A third schematic attempt was not made, because the split above shows that the VH lead's corner shape, not its size, holds the spread, and no size of the present devices removes it.

### Design failures

- **Lead stuck below the PMOS threshold.** The first cut used a pfet_01v8 in triode for the VH lead. Its |VT| of about 1 V left high_lead stuck near 0.82 V while VO ramped up from VL, and POL rose 50 ns before the VO crossing on the 20 kOhm ramp (comp_delay, tt, schematic). The VH lead is now an lvt PMOS with a long NMOS beside it that carries VO up to the PMOS's range, and the VL lead an NMOS with an lvt PMOS that carries VO down from VH.
- **Gain read across the POL step.** The first gain print in comp_delay read high_out at the trip plus and minus 10 mV, across the step that POL couples back into high_out at the trip, and gave -0.08. The gain is now read over the 20 mV just before the trip.
- **Differential vectors in measures.** `meas ... find v(vo,xdut.high_lead)` fails in ngspice 45. Each node is measured on its own.
- **Helper and main gates on one x.** The two devices of each lead network stand in one column of the logic rows, and with equal lengths their gate stubs to EN and en_b overlapped. Their lengths differ by 0.5 um or more.

### Drawing

The comparator was redrawn in layout/comparator.py (135.5 x 122.7 um) from the same rows and channels. Each pair unit stands over its own tail, the VL pair row groups its units in 15 wells by side, and the resistor units lie across in one bank under the NMOS bias row and one over the PMOS bias row, their heads joined to the tails channel by one met3 column a source net. The lead networks and the long output loads stand at the ends of the logic rows. Grounded met2 shields run between the VH, VO, VCM, SUM and lead tracks in both pair channels, no VO-gated unit stands beside a tap-gated one, and the VCM column stands 2.8 um from the VO column. The extracted couplings are 0.62 fF from VO to VCM, 0.29 fF to VH and 0.28 fF to VL, and 2.04 fF from SUM to VCM, 0.30 fF to VH and 0.26 fF to VL (`signoff extract signoff/comparator.toml comparator`), against 11 fF from VO to VCM on the count-ratio drawing.

We drew three times and ran the loop on each extracted comparator (`signoff sim -j 3 signoff/ohmmeter.toml ratio20k ... --corner ...`, all four drawn blocks extracted).

| drawing | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc | run |
|---|---|---|---|---|---|---|
| 1, sizes of schematic attempt 2 (commit cd86569) | +0.22 % | -1.20 % | -0.35 % | -3.01 % | -0.56 % | x1_loop |
| 2, lead capacitors trimmed (commit 454bf3c) | +1.33 % | +0.79 % | | -0.25 % | | x2_ratio |
| 3, VL lead NMOS at l = 4.6 (commit 3c123b6) | +0.76 % | +0.25 % | -0.03 % | -1.08 % | -0.36 % | x3_loop |

- **Lead nodes heavier than estimated.** On the first drawing each lead node carried about 21 fF of wiring against the 3 fF estimate, so both leads grew by about a third, and the VH lead's excess at ss_cold_low_rc grew with it (-3.01 % there). The lead capacitors went from l = 2 and 2.5 to l = 1.4 and 1.45, which restores the node capacitance of the schematic. The VL lead's track also ran beside low_a (4.85 fF), which fed the preamp's own swing into its lead input, and a grounded shield now runs between them.
- **Met3 beside the low_a column.** A VL pair drain landed 0.1 um from the low_a column's end in channel 5. The row's offset is 7.8 um, and 0.5 um either way breaks it again.
- **Latch-up distance at the row ends.** The first left end had its devices more than 15 um from a tap (Magic LU.2 and LU.3). A tap column stands between the lead networks and the VH output load.

### Extracted loop on the third drawing

Each figure is from `signoff sim -j 3 signoff/ohmmeter.toml ratio20k intercept comp_delay comp_thresholds comp_kick --corner tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc --out build/runs/x3_loop` at commit 3c123b6, all four drawn blocks extracted, bias and ladder as schematics.

| figure | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| ratio20k | +0.76 % | +0.25 % | -0.03 % | -1.08 % | -0.36 % |
| intercept | +5.95 ns | +7.73 ns | +0.62 ns | +4.45 ns | -1.49 ns |
| linearity of the period | 0.34 % | 0.93 % | 0.15 % | 1.82 % | 0.09 % |
| fixed delay, VH / VL crossing | -0.45 / +3.14 ns | -4.49 / +5.05 ns | +0.03 / +1.62 ns | -4.53 / +4.93 ns | +0.03 / +1.62 ns |
| lead at 20 kOhm, VH / VL | 6.41 / 3.79 ns | 10.05 / 4.22 ns | 5.28 / 3.76 ns | 10.01 / 4.24 ns | 5.27 / 3.75 ns |
| gain from VO, VH / VL preamp | 1.77 / 1.22 | 2.03 / 1.79 | 1.61 / 0.78 | 2.21 / 1.90 | 1.48 / 0.73 |
| proteretic window | -0.261 V | -0.038 V | -0.647 V | -0.038 V | -0.652 V |
| comp_kick flips | 0 | 0 | 0 | 0 | 0 |
| odd periods at 20 kOhm | 0 | 0 | 0 | 0 | 0 |
| comparator idle current | 149 uA | 129 uA | 176 uA | 129 uA | 177 uA |

The 20 kOhm ratio holds +-1.5 % at every corner and +-1.0 % at all but ss_cold_low_rc, and the intercept row is missed at tt, ss_cold and ss_cold_low_rc. The periods are not straight in R where the intercept misses. At tt the fixed time between 20 and 50 kOhm is +2.9 ns and between 100 and 200 kOhm +8.5 ns, so the leads take off less at the slow slopes than their RC predicts, and the least-squares intercept rides on the 200 kOhm point. comp_delay shows the same at ss_cold, where the VH crossing is 3.9 ns early at 20 kOhm and 1.6 ns late at 200 kOhm. The lead pair's input at 200 kOhm is only about 3 mV, and we read this as a slope-dependent trip of the lead pair against its own offset, not yet shown. The preamp gain from VO stays under 2 on the VL preamp (0.73 to 1.9), against the aim of 2.

The chip draws 398 uA at tt with 20 kOhm (`signoff sim -j 1 signoff/ohmmeter.toml supply --corner tt`, third drawing), against 466 uA with the count-ratio comparator, and the comparator alone idles at 149 uA. The comparator configuration passes on the third drawing (`signoff run -j 1 signoff/comparator.toml`, DRC in KLayout and Magic, LVS, extraction and comparator_kick at tt, ss_cold and ff_hot, area 16,619 um2).

The project rows loop_delay_late and loop_delay_early hold each crossing's fixed delay, lead included, between -1.25 and +0.25 ns. On the third drawing loop_delay_late is missed at all five corners (+1.62 to +5.05 ns), and loop_delay_early is met at tt, ff_hot and ff_hot_high_rc (-0.45 to +0.03 ns) and missed at ss_cold and ss_cold_low_rc (-4.49 and -4.53 ns). The tt figures were confirmed on the bench with both prints (`signoff sim -j 1 signoff/ohmmeter.toml comp_delay --corner tt --out build/runs/x3_delay_tt`), and the other corners come from the fixed parts that x3_loop printed. We stopped after three recorded attempts on this comparator (schematic attempts 1 and 2, drawings 1 to 3), and the intercept stays missed with its best figures those of the third drawing above.

Against its own schematic with the estimated wire loads, the third drawing shifts the intercept by -0.69 ns at tt (+6.64 ns on the schematic, `signoff sim -j 1 build/runs/schematic_wire.toml intercept --corner tt`). The other four corners of that shift were not run. Against schematic attempt 2, whose leads differ (capacitors at l = 2 and 2.5, VL NMOS at l = 3.3), the 20 kOhm ratio moved +0.27 / -0.23 / +0.24 % at tt / ss_cold_low_rc / ff_hot_high_rc and the intercept +2.32 / +1.39 / +1.83 ns.

### Not kept

We keep the count-ratio comparator and its drawing in the product. On the extracted core the comparator with gain from VO misses the intercept row at three corners (tt, ss_cold and ss_cold_low_rc, worst +7.73 ns) where the count-ratio comparator misses it at two (worst -6.43 ns), and it meets no row of the specification that the count-ratio comparator misses.
- **Spread of g.** Over 30 seeds the VH preamp's g has a sigma of 0.10 at tt and 0.33 at ss_cold, and the VL preamp's 0.85 and 0.38, against 0.0233. At each corner 3 of the 30 seeds leave a preamp that never trips with SUM 10 mV off VCM, so the rows weight_mismatch_high and weight_mismatch_low get no value (`signoff sim -j 6 signoff/ohmmeter.toml comp_weight --corner tt,ss_cold --samples 30` at commit 75f1735, extracted comparator). The degeneration cut the VH preamp's spread about two times and left the VL preamp's where it was.
- **Model.** The model's comparator deck reads the lead as a loop delay of 0.17 ns on the VH crossing against 3.46 ns on the VL one, and model_intercept reads +2.44 ns against its 1 ns at tt (`signoff sim -j 2 signoff/ohmmeter.toml model --corner tt` on main with this comparator merged, not committed). The stretch row ratio_noise came down from 0.043 % to 0.031 % at tt on the same run, still above 0.02 %.
- **Not run.** ratio50k, ratio200k, conversion, startup and stability were not run on this comparator, nor the planted faults.

Its cell and drawing stay in the history at commit 75f1735. The comp_delay testbench keeps its new prints of each crossing's fixed delay and of the preamp's gain from VO and lag on the 20 kOhm ramp, and the rows loop_delay_late and loop_delay_early, which the count-ratio comparator misses at every corner (1.16 / 3.05 / 1.84 ns on the later crossing and 1.02 / 2.81 / 1.65 ns on the earlier one at ff_hot / ss_cold / tt, `signoff sim -j 3 signoff/ohmmeter.toml comp_delay --corner tt,ss_cold,ff_hot`, extracted comparator). On the count-ratio comparator the bench reads a gain from VO of 0.90 / 1.19 / 0.73 (VH) and 0.52 / 0.77 / 0.38 (VL) at tt / ss_cold / ff_hot, and a lag of -1.0 to -1.3 ns, because with SUM held on a bench source the riding VCM trips the preamp before VO crosses its level (loop time at the reversal, below).

## Model

- **Intercept short by about 4.6 ns.** The model meets the model_period row at 50 kOhm (-0.26 % at tt, model bench), but against the intercept testbench at tt it is -4.08 / -2.57 / -1.34 / +0.32 ns off at 20 / 50 / 100 / 200 kOhm, a fixed time of about -4.6 ns and a slope error worth about 6 fF of shunt. Probing the 20 kOhm loop at tt showed the current reversing about 2.0 ns (VH) and 2.1 ns (VL) later on the VO ramp than the static trip level, g e and td predict. The ladder taps ride outward by 0.6 to 0.8 mV during the loop (about 0.4 ns of it), the op-amp's input error is 7 % above s/wu, and SUM jumps 41 mV at a reversal where the shunt alone gives 12 mV. This is the same loop time that comp_delay does not show (Comparator layout, above). Its cause was found later (Loop time at the reversal, below). The model's conversion over the sensor range is therefore pessimistic at 20 kOhm, and at ff_hot it lists misses that the ratio20k testbench does not show.
- **Noise analysis that returned nothing.** `.noise` with a `lin 1` sweep gave no spectrum until its input source carried `ac 1`, and in that mode the spectrum sits in the current plot, not in a plot named noise1.
- **Operating-point vectors lost.** Vectors of the operating point are gone once the transient runs, so the ladder levels are kept as ngspice variables with `set`.
- **C read through the bottom plate.** Sensing intcap at its VO plate counted the bottom-plate parasitic into C. C now comes from a lone copy between its plates, as intcap_value reads it, and the SUM load from the current that C feeds into SUM in the wired loop.
- **Comparator deck too slow.** Slow ramps over the whole swing cost 144 CPU-s a corner. Two fast slopes and ramps that slow down only near each window level give the same levels and g in 49 CPU-s.
- **Convergence warnings taken as failures.** The bench first rejected ff_hot on "Dynamic gmin stepping failed", which ngspice follows with true gmin stepping that converges. Those warnings are now ignored, and a run that never converges still prints no values and fails.

## Loop time at the reversal

The model missed 4.1 to 4.7 ns a period against the transistor loop, nearly the same at all five corners. We timed one reversal's parts inside the running loop to find it.

The reversal testbench runs the 20 kOhm loop with the four drawn blocks extracted and the bias and ladder as schematic, as signoff simulates them. Beside it a second comparator with its own bias, ladder, op-amp load and switches sees bench ramps at the 20 kOhm slope, with SUM 10 mV above and then below VCM for g, and then at a quarter of that slope near each level for the static trip levels. The loop's last whole period is cut at its two crossings, from the middle of one ramp to the middle of the next, and the charge on C over each stretch is split into parts, each the time it adds to the period. The parts and the period's excess over the ideal ramps agree within 0.1 ns at every corner, against the ±0.5 ns of the reversal_residual row. One corner costs 2.1 to 2.8 CPU-minutes, because the loop needs about 1 us to settle and the bench comparator's ramps run while it does.

The figures below are from `signoff sim -j 1 signoff/ohmmeter.toml reversal --corner CORNER --out build/runs/CORNER-reversal` with the four drawn blocks extracted, one run a corner at commit 679ef65, and comp_delay from `signoff sim -j 1 signoff/ohmmeter.toml comp_delay --corner CORNER` at commit 551c08c. comp_delay's taps are bench resistors and capacitors, so it reads the same at ss_cold_low_rc as at ss_cold, and it was not run at ff_hot_high_rc. Each cell gives the VH crossing, then the VL crossing.

| ns a crossing | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| VO past its static level and g e, to POL | 3.07 / 3.22 | 4.20 / 4.30 | 2.44 / 2.69 | 4.13 / 4.22 | 2.45 / 2.70 |
| of which the level's own tap ride | 0.19 / 0.13 | 0.19 / 0.13 | 0.17 / 0.11 | 0.20 / 0.14 | 0.14 / 0.10 |
| POL to the resistor current's reversal | 0.36 / 0.31 | 0.46 / 0.38 | 0.30 / 0.27 | 0.46 / 0.38 | 0.30 / 0.27 |
| bench comparator, SUM referred to its riding VCM | 3.03 / 3.14 | 4.22 / 4.17 | 2.36 / 2.64 | 4.29 / 4.32 | 2.32 / 2.57 |
| bench comparator, SUM referred to the resting VCM | 1.84 / 2.03 | 3.11 / 3.20 | 1.11 / 1.52 | 3.08 / 3.02 | 1.19 / 1.85 |
| comp_delay, fixed part | 1.83 / 1.65 | 3.05 / 2.81 | 1.15 / 1.03 | 3.05 / 2.81 | not run |

| mV at POL's edge | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| VCM ride | +1.70 / -1.50 | +1.47 / -1.34 | +1.80 / -1.62 | +1.78 / -1.57 | +1.41 / -1.40 |
| VH ride | +0.86 / -0.69 | +0.71 / -0.60 | +0.91 / -0.73 | +0.98 / -0.78 | +0.59 / -0.55 |
| VL ride | +0.54 / -0.56 | +0.43 / -0.47 | +0.58 / -0.60 | +0.68 / -0.67 | +0.28 / -0.41 |
| VCM ride on the bench's fast ramp | +2.53 / -2.23 | +2.36 / -2.04 | +2.64 / -2.36 | +2.26 / -2.09 | +2.70 / -2.20 |

| ns of period | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| trip, VO past level, g e and the level's ride | 5.75 / 6.18 | 8.01 / 8.35 | 4.53 / 5.15 | 7.84 / 8.16 | 4.62 / 5.20 |
| the level's own tap ride | 0.38 / 0.25 | 0.38 / 0.25 | 0.34 / 0.23 | 0.41 / 0.28 | 0.28 / 0.20 |
| POL to the current's reversal | 0.73 / 0.63 | 0.92 / 0.76 | 0.60 / 0.54 | 0.92 / 0.76 | 0.60 / 0.54 |
| VCM at POL's edge | -0.76 / -0.67 | -0.78 / -0.71 | -0.68 / -0.61 | -0.74 / -0.65 | -0.68 / -0.67 |
| VCM ride over the rest of the crossing | 0.07 / 0.07 | 0.09 / 0.09 | 0.07 / 0.08 | 0.06 / 0.07 | 0.10 / 0.10 |
| charge lost while SUM recovers | 0.10 / 0.08 | 0.13 / 0.10 | 0.10 / 0.08 | 0.16 / 0.12 | 0.07 / 0.05 |
| g e, the preamp's early trip on the op-amp error | -16.64 / -18.20 | -21.05 / -23.04 | -14.35 / -15.66 | -16.56 / -18.10 | -18.25 / -19.94 |
| op-amp input error over the ramps and at POL | 8.45 / 8.35 | 10.92 / 11.21 | 7.12 / 6.57 | 8.64 / 8.86 | 9.00 / 8.32 |
| switch resistance and drive edge | 0.18 / 0.17 | 0.22 / 0.23 | 0.15 / 0.12 | 0.17 / 0.18 | 0.18 / 0.16 |
| shunt, SUM pin and the chip's SUM load | -1.52 / -1.46 | -1.16 / -1.06 | -1.66 / -1.58 | -1.24 / -1.08 | -1.66 / -1.59 |
| static level against the ladder tap | -0.86 / +7.65 | +2.83 / +28.85 | -5.58 / -21.78 | +2.16 / +22.57 | -6.97 / -27.70 |
| period | 396.66 | 472.53 | 314.82 | 373.76 | 399.40 |
| excess over the ideal ramps | -1.18 | 25.50 | -36.27 | 23.06 | -48.11 |
| residual, excess less the parts | -0.10 | -0.02 | -0.07 | +0.08 | -0.08 |

The static levels sit off the ladder's taps by the comparator's own offset, so their time grows with R and sets the slope, not the intercept. The g e and op-amp error rows together are the op-amp family of the fixed time.

### Cause

The comparator's delay in the loop is 1.05 to 1.33 ns a crossing longer than the bench comparator reads with SUM held on a bench source (0.85 ns on the VL edge at ff_hot_high_rc), and 1.1 to 1.7 ns longer than comp_delay, at every corner. The ladder's VCM tap carries 11.35 fF to VO and 11.08 fF to SUM in the extracted comparator, and more through the SUM pair's gates, over a tap resistance of 44.8 kOhm (four 22.4 kOhm units each way) and a 2 pF decoupling MIM. VCM therefore rides 2.3 to 2.7 mV ahead of a bench ramp at the 20 kOhm slope. A deck that holds SUM on a source sees that ride as an input of the SUM pair, so the preamp trips g r / s early, about 1.2 ns at g near 3. In the loop the op-amp holds SUM on VCM as it rides, so the preamp never sees it. The decks that held SUM were comp_delay and the model's comparator deck. The bench comparator reads like comp_delay once its SUM is referred to the resting VCM, within 0.06 ns on the VH edge and 0.5 ns on the VL edge at the four corners where both were run. The model took its delay from that deck, so each crossing lost about 1.2 ns, counted 1 + s_in/s_out times a period, which is most of the 4.1 to 4.7 ns. The time follows g C_c R_tap, a ratio of units times a wiring capacitance times a poly resistance, which is why it moves neither with the transistor corner nor with the MIM corner.

In the loop the ride has a second, smaller effect of its own. SUM follows VCM, so C swings r less at each trip. With the ride over the rest of each crossing the period loses 1.14 to 1.31 ns at 20 kOhm, nearly the same at the five corners (VCM rows, above).

### Model term

The model's comparator deck now refers each trip to the preamp's own input, VO - g (SUM - VCM) at the reversal, with g from the ramps with SUM off VCM read the same way. Its delay then holds the time that the ride hid, 3.61 / 3.46 ns at tt against 1.92 / 1.71 ns before, and no correction for it is needed. The ride of VCM is carried as the tap term,

    r = C_c R_tap s tanh(T / (2 R_tap C_tap)),    t_tap = -(r_high + r_low) (1/s_rise + 1/s_fall),

with C_c R_tap read from the deck's slow ramp and the tap's time constant from a triangle at the 20 kOhm slope (loop_ride_v in the model). The model_intercept row compares the model's line through 20 and 50 kOhm with the transistor loop's through the same two points (`signoff sim -j 2 signoff/ohmmeter.toml model --corner CORNER`, extracted layout, commit 25d858b).

| corner | loop intercept, ns | model intercept, ns | gap, ns |
|---|---|---|---|
| tt | +0.43 | +1.23 | +0.80 |
| ss_cold | +2.67 | +2.78 | +0.11 |
| ff_hot | -0.73 | -0.28 | +0.45 |
| ss_cold_low_rc | +6.56 | +7.12 | +0.56 |
| ff_hot_high_rc | -4.83 | -4.36 | +0.47 |

With the delay read this way the model lists no conversion miss over 20 to 200 kOhm at any of the five corners, where it listed 12 at ff_hot and 62 at ff_hot_high_rc before. Its worst points are +0.18 / +0.40 / -0.15 / +1.49 / -0.94 % at tt / ss_cold / ff_hot / ss_cold_low_rc / ff_hot_high_rc, and model_period reads +0.22 / +0.13 / +0.30 / +0.18 / +0.21 % at 50 kOhm.

The gap stays positive. The deck's delay is a line through the 20 and 200 kOhm slopes, and at the 20 kOhm slope it reads 0.3 to 0.5 ns a crossing longer than the loop's own (3.61 against 3.07 ns at tt, 2.88 against 2.44 ns at ff_hot).

### What was done about it

The time that the model missed is the comparator's own delay in the loop, which the decks hid. Quieting the tap only makes the decks read it, and removes none of it from the loop. It belongs to the logic family and is budgeted at its loop value, 2.4 to 4.3 ns a crossing, not at comp_delay's. The VCM ride's own share in the loop is absorbed in d as before. It reads -1.29 ns a period at tt, -1.26 ns at ss_cold_low_rc and -1.15 ns at ff_hot_high_rc, so it costs 0.03 and 0.14 ns at the two crossings.

### Attempts

- **10 pF on VCM, not kept.** Five 2 pF units on VCM instead of one cut the bench's VCM ride from +2.53 / -2.23 to +1.09 / -0.60 mV and the hidden time from 1.19 / 1.11 to 0.39 / -0.05 ns a crossing (reversal testbench, tt). The tap's time constant grew to about 450 ns, though, and VCM was still 12 mV low 2.4 us after enable, so the 20 kOhm periods drifted by 2 ns over the last five and the parts missed the residual row (-1.91 ns). ratio20k read +0.070 % against +0.036 % with 2 pF (tt, single runs, its sensor periods start 10 us after enable). Most of the 1.3 ns that the ride takes off the loop would also come back, with no change of g to absorb it. The coupling is better cut where it enters, in the comparator's wiring, which cuts the hidden time and the loop's share alike.
- **Correction fitted to the ride.** The model first kept the held deck's delay and added g (r_fast - r_slow) / (s_fast - s_slow) for the hidden time, with r the VCM ride at each slope. It met the row at tt and ss_cold (+0.81 and -0.05 ns, model bench at commit c143a78, not run at the other corners), and its sum at tt (3.64 / 3.45 ns) is what the deck now reads directly. It rested on a ride linear in slope and read at two slopes, so the deck now refers the trips to VCM instead.
- **Reversal testbench too slow.** The first deck ran 4.6 us at a 0.5 ns step and cost 4 CPU-minutes a corner. The weight ramps now serve as the fast ones, the slow ramps run at a quarter slope over 0.18 VDD, and the step is 1 ns, for 2.76 us and about 2.1 CPU-minutes, with each crossing's loop delay within 0.1 ns of the longer run's. A 0.2 ns step cost as much as the longer deck, and a 2 ns step saved only 15 % and moved the bench comparator's delays by up to 0.12 ns. The time above a minute a corner is the loop's settling, about 1 us, with two chips running.
- **Two edges short at ss_cold.** With 2.76 us of loop, the slow corners leave three settled OSC edges after 45 % of the run, where four were asked. The period now averages two whole periods, which are settled within 0.2 ns from the second period on.

## Counter

- **Gate with no whole period.** With a gate shorter than the timeout, a gate that closed before its first OSC edge left the counter in its finish state with EN high, no flag and zero counts, and one that closed after exactly one edge stored a period count of zero with no flag. The shipped parameters reach neither, because the 64 us timeout fires first, but an integrator may set GATE_CLOCKS and TIMEOUT_CLOCKS. A gate that closes with fewer than two OSC edges now raises the timeout flag and drops EN, as a stopped oscillator does. The counter testbench runs both cases on a third instance with a 1536-clock gate (periods of 1000.3 and 1800.3 clocks against the 2048-clock timeout), each followed by a clean conversion on the same instance. Before the change the one-edge case failed 10 checks and left the instance converting.
- **d_cosim port widths.** The Icarus shim of d_cosim passes at most 32 bits a Verilog port. A 72-bit output port never updated and a 33-bit one crashed, so the co-simulation wrapper has three output ports filled from one list in the deck.
- **Digital node names.** ngspice reads node names without case, so EN and en were one node. Every digital node of the co-simulation deck carries a `d_` prefix.
- **No d_pulse.** ngspice 45 has no d_pulse model, so reset and start come from PWL sources through an ADC bridge.

## Counter flow

- **OSC unconstrained.** The bound on the OSC wire into the synchronizer was timed, but check_setup still reported a missing input delay and an unconstrained endpoint, because OSC had no clock reference. A zero input delay on OSC now gives the bound its start point, and the flow script fails on any check_setup warning.
- **Unannotated nets that are not nets.** report_parasitic_annotation lists the clock tree's dummy loads as unannotated, and they drive no net. The script checks each listed pin's net in the database and fails only on a net with loads.
- **One extraction corner.** The platform's OpenRCX rules have a single nominal corner, so each timing session extracts the routed design again and scales R and C by 1.1 at the slow corner and 0.9 at the fast one.
- **Empty DRC report.** A clean detailed route leaves its DRC report empty, so the script accepts an empty report only when the route log's last violation count is 0.
- **Leaf buffer over its fanout limit.** After the counter gained its check for a gate with no whole period, the clock tree builder left one leaf buffer driving 17 loads against the SDC's limit of 16 (flow testbench, commit b586503), because the H-tree may split a region's sinks 60 to 40. A smaller sink cluster size and leaving out the dummy loads both left that leaf at 17. Even splits (a clustering unbalance ratio of 0.5) give every leaf 10 or 11 loads, and the flow reads 4.37 ns of setup slack (slow), 0.16 ns of hold slack (fast) and no violation. The flow testbench at commit 5521ba4 (`signoff sim signoff/ohmmeter.toml flow`) reads the same 4.37 and 0.16 ns with no violation, and the same flow with the clock tree's default settings reports clkbuf_4_10_0_clk driving 17 loads at both corners, two electrical violations.

## Planted faults and testbench slips

- **Miller-capacitor fault not kept.** A smaller Miller capacitor in the op-amp's schematic and layout was tried as the fault that moves a model figure. At 9 x 9 um and 14 x 14 um, the strap drawn for the 19 x 19 um capacitor was left unconnected, the extracted op-amp had a floating net, and opamp_ac found no crossover. That is a layout slip and not a circuit slip, so the model fault is a bias output unit wired to the comparator instead. It halves the op-amp's wu in the model and fails ratio_20k.
- **Op-amp current read with the bench divider.** The offset testbench's first supply figure was 617 uA at tt, because the 4 kOhm divider that sets INP draws 450 uA from the same source. The divider current and the 10 uA bench bias are now subtracted, which leaves 167 uA (mean of 30 seeds in the whole CI run at commit 8863016, extracted op-amp).
- **Intercept testbench past the time-out under a shared load.** In the whole CI run at commit b52ee43 the intercept testbench ran past signoff's 30 minutes at all six corners while record runs shared the machine, and signoff left the row unmeasured. The same testbench finished in about 15 minutes a corner with about ten simulations on the 8 cores (`make record-crossings`). Cause: the load; the testbench runs its four resistances, 115 us of loop in all, in one deck, so it has the least room under the time-out. Its time on an idle machine was not measured. Fix: none to the testbench; the whole CI run is to be made on an otherwise idle machine, and the intercept figures of that commit come from `signoff sim` at the six corners.
