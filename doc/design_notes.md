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
- **Break-before-make on the falling POL edge.** The low-side gate rose while the high-side gate was still near 0.65 V. We weakened the NMOS of the low-side first inverter to 0.42 um. A 1.5 um PMOS in the second inverter instead pushed the POL delay to 0.90 ns at tt, so it is 4 um.
- **False shoot-through reading.** The overlap measure first read 92 uA. Turning off the 288 um PMOS kicks the pin about 90 mV above VDD, and the device then carries reverse current, not shoot-through. The switch_ron testbench counts each switch only while the pin is on the far side from its own rail.
- **Bias current low.** The first bias cut gave 7.0 uA at tt. The source resistor was shortened to l = 75 um (about 17.5 kOhm) for 10.2 uA.
- **Measures that found nothing.** A `.meas` with `cross=last` on a level that is never crossed voids the run, and string tests in ngspice control blocks do not work. The bias settle time is taken from the last sample outside the 5 % band with vector expressions only.
