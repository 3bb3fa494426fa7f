Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand, and nothing was simulated in the review. A second pass over the plan and the specification found four more cases (S1 to S4), which were then run on the design as built. The table keeps each failing case, its severity, the fix (or the reason for none) and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The comparator weight g ignored the capacitance on SUM. With 2.6 pF on SUM the turn-around overshoot is 2e/beta, and at g = 1.5 about 1/wu per period is left (3 ns at 50 MHz, 4 ns at ss_cold), which alone fails the 3 ns intercept.
     - serious
     - g = 0.5 + 1/beta plus a share that absorbs the decision delay, set from the loaded schematic. The datasheet states the SUM load that the testbenches assume.
     - intercept row at every corner; ``make record-sum-load`` reruns the intercept with 1, 2 and 4 pF on the SUM pin (results in the records)
   * - R2
     - A decision delay of 0.35 ns was out of reach (about 0.9 ns at tt and 1.4 ns at ss_cold from the kit's gate delays), and the proteretic early trip is a static shift on VO that cancels in the ratio and removes none of it.
     - serious
     - No intercept credit for proteresis. The path is kept short (static SEL decode in the first driver stage, POL straight into the drivers, OSC buffer off the loop) and the rest is absorbed by a larger g. The op-amp and comparator share one bias reference, so the delay and 1/wu track.
     - comp_delay testbench at the 20 kOhm and 200 kOhm slopes; intercept row
   * - R3
     - A conversion run as the counter sequences it (two 0.5 ms gates) is 1.02 ms of loop and about 51 CPU-minutes per corner, more than CI's time on its own.
     - serious
     - The CI conversion testbench switches SEL as the counter does but counts 4 whole periods per channel after 2 settling ones. One conversion with the counter in the loop runs outside CI, through d_cosim with a 2048-clock gate.
     - conversion rows at every corner; CI prints its wall time; ``make record-counter-loop`` (in the records)
   * - R4
     - The floating unselected drive pin (2 pF) follows the steps of SUM through its own resistor and adds +0.13 to +0.37 % on the 20 kOhm ratio.
     - serious
     - The unselected pin is parked on SUM through a small transmission gate, so its resistor carries no current.
     - ratio rows; ``make record-equal`` converts 100 kOhm against 100 kOhm, which must read 1 within 0.05 %
   * - R5
     - The model formula was wrong (the C_R kick does not scale with the window, and the op-amp term lacked beta and the delay share), worth 0.5 to 0.7 % of the 1 % model row.
     - serious
     - T = 2 (R + Rsw) C (VH' - VL')/(VDD/2) - 4 R C_R + 4 td + (2 + 4/beta - 4g)/wu.
     - model_period row at every corner (model bench, against the transistor loop at 50 kOhm)
   * - R6
     - The stability testbench had no valid operating point, because at DC the integrating capacitor is open and the op-amp rails.
     - serious
     - The loop is closed for DC by a 1 GH bench inductor across the capacitor and broken at VO for AC.
     - stability testbench (phase_margin row at every corner)
   * - R7
     - A shorted or very low sensor lets the switches pull SUM to a rail, and the loop toggles at 100 to 300 MHz, draws 1 to 4 mA and aliases into plausible counts with no flag.
     - serious
     - The counter flags a period under 8 clocks, no edge within 64 us, or an overflow, and drops EN.
     - ``make record-faulty-sensor`` shows what the analog loop does with 0 Ohm and 5 kOhm sensors; the counter testbench drives the recorded 17.5 ns period, a 5 kOhm sensor, a 7.5-clock period and a stopped OSC and checks each flag and the dropped EN (counter_failures row); ``make record-counter-loop`` runs a shorted sensor with the counter in the loop (in the records)
   * - R8
     - A railed VO pair can lose to a disturbed SUM pair during start-up and give an early spurious edge that would satisfy the first-edge rows.
     - minor
     - A first edge counts only if every later period is within 2 % of the settled one. The VO pair has the larger full-scale current.
     - startup testbench (first_edge rows); the extractor's unit tests
   * - R9
     - The supply budget misplaced current (resistor drive, switching, an unproven comparator current).
     - minor
     - Budget corrected to 365 uA; the comparator current is simulated.
     - supply row at tt; comp_delay prints the comparator's own current
   * - S1
     - Unequal capacitance across the two external resistors scales the two periods differently. By T = 2RC - 4RC_R each period shrinks by 2 C_R/C, so 0.2 pF across the thermistor against 0.1 pF across the reference is -2.0 % of reading, and every testbench had equal shunts.
     - serious
     - The case holds. The datasheet limits the shunt difference to 0.025 pF (0.5 % of reading), which the error budget carries as its own line, and the layout keeps DRVS and DRVR symmetric.
     - ``make record-shunt-mismatch`` runs ratio20k with 0.075 and 0.125 pF on either resistor, in both orders (0.5 % per 0.025 pF, in the records)
   * - S2
     - The stability testbench returned the resistors to VCM, so no resistor current flowed and the output stage kept its full current. In the running loop at ss_cold with 20 kOhm the second stage loses about 43 uA to the resistor.
     - serious
     - The stability testbench holds POL with a bench source and returns the sensor through the switches to VDD and to VSS, and to a bench VCM, at 20 and 200 kOhm, with the resistor current carried by the 1 GH inductor. It reports the lowest margin of the six cases.
     - phase_margin row at every corner (whole CI run at commit 8863016, drawn blocks extracted: 66.9 deg at ss_cold with low R and C, the worst corner)
   * - S3
     - Nothing showed that the decision stage keeps its inverted window. If its input swing stays inside the first trigger's thresholds, every row can still pass while the stage acts as a plain Schmitt trigger.
     - serious
     - The comp_thresholds testbench drives VO with slow rising and falling ramps through 1 kOhm and reads the decision stage's thresholds on its real input swing. A project row holds the window below -0.02 V at every corner.
     - proteretic_window row (whole CI run at commit 8863016, extracted comparator: -0.039 V at ss_cold, the worst corner)
   * - S4
     - The intercept relies on cancelling about 30 ns through the weight g, and mismatch of the preamp tails moves g by about 2 % at 1 sigma, about 2 ns at 3 sigma, with no mismatch run of g.
     - serious
     - The case holds and is not fixed. On the drawn comparator, comp_weight over 30 seeds gives sigmas of g of 0.21 / 0.35 (VH preamp) and 0.89 / 0.97 (VL preamp) at tt / ss_cold (whole CI run at commit 8863016, extracted). The model moves the intercept by 5.4 ns at tt and 7.0 ns at ss_cold per unit of g of one preamp, which turns those sigmas into 14.9 and 21.4 ns at 3 sigma. The intercept testbench over 30 seeds spreads by only 6.0 ns at tt and 9.2 ns at ss_cold at 3 sigma (records at commit ade816e, extracted), so the static g overstates its spread in the running loop, and both are far beyond 3 ns.
     - weight_mismatch_high and weight_mismatch_low rows at tt and ss_cold (missed, pending); the model testbench prints the intercept per unit of g at every corner; ``make record-intercept-mismatch`` (in the records)

Review of the revised comparator and budget
-------------------------------------------

After the first circuit the Loop and Error budget sections of the plan were revised (a decision stage acting on the preamp output, g as a count ratio of identical units, a loop-delay budget) and reviewed once more by one reviewer who had the specification, the plan and the first circuit's measured figures. That review too was by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - g of about 2 from identical units gives the SUM pair about twice the VO pair's full-scale current. The 60 mV SUM spike at a 20 kOhm reversal, with the units in weak inversion, steers enough SUM units to flip the new preamp back, so POL re-trips at every reversal and the counter sees extra edges.
     - serious
     - The case holds. Each preamp has a clamp pair on VO alone, a 4-unit tail that feeds the side holding the present state while VO is on the far side of VCM and dumps into a rail 0.3 V past VCM, so it carries no weight at the trip.
     - comp_kick testbench and the comparator_kick row (a 100 mV SUM step with VO 0.9 V from the level never flips a preamp) at every corner; the single_edge_20k row counts every settled period of the 20 kOhm loop that strays more than 10 % from the median
   * - D2
     - A preamp gain of 10 with time constants under 0.15 ns needs about 820 uA for two preamps. Inside 180 uA a single-pole preamp lags the ramp by about 0.83 ns, more than the whole loop-delay budget.
     - serious
     - Not met. Every version with the decision stage on the preamp output was slower than 6 ns at the 20 kOhm slope, because the VO pair carries only a quarter to a third of the preamp current when g is a count ratio of 2 to 3 (design notes). The first circuit's restoring chain stays behind the new preamps, and the proteretic stage keeps its inverted window on that chain.
     - comp_delay prints the fixed part of the loop delay at every corner; proteretic_window row at every corner
   * - D3
     - The residual table assumed one beta. The kit's MIM corners move 1/beta between 1.42 and 1.53, and with 25 Ohm switches and 0.1 to 0.2 pF of extracted SUM wiring the intercept at ss_cold with low R and C reaches 3.05 to 3.15 ns.
     - serious
     - Not met at the crossings. The bias of the op-amp and comparator now follows the transistor corner (beta multiplier with a triode NMOS), which removed the poly part of the spread, but the MIM corner still moves wu by 11 %, and with d near 1 that leaves the two crossings about 12 ns apart once the comparator is drawn, +6.01 and -6.43 ns (whole CI run at commit 4ead7c8, design notes, seven attempts).
     - intercept row at all five corners, with the op-amp, comparator, intcap and switches extracted
   * - D4
     - A count ratio is not the gm ratio. With a shared well the VH preamp's pairs see different body effect, and a weak-inversion VO pair compresses at its trip input, which raises g at 20 kOhm but not at 100 kOhm.
     - minor
     - Units at about 0.16 V of overdrive and 2.5 uA, each PMOS pair in its own well on its common source, counts set from comp_weight, and the VO and SUM units of each preamp in one common-centroid row of the layout. The mismatch of g is not held, because the current mismatch of the loads, mirrors and first restoring inverter moves the VO pair off balance at the trip. Longer loads and mirrors and a wider first inverter cut sigma of g by a factor of 1.4 to 2.6, and the rows stay missed (design notes, four attempts).
     - comp_weight at every corner; weight_mismatch_high and weight_mismatch_low rows over 30 seeds at tt and ss_cold; ratio rows
   * - D5
     - A loop delay of 0.5 ns at tt is below the kit's gate speed. With FO4 near 92 ps, a 3.3 FO4 taper into the rail PMOS and a break-before-make dead time, the path comes to 0.63 to 0.72 ns at tt and 0.8 to 0.9 ns at ss_cold.
     - serious
     - The switch drivers make before they break and come to 0.41 / 0.53 / 0.35 ns from POL to the current reversal at tt / ss_cold / ff_hot (switch_ron, extracted layout, whole signoff run at commit 54f6dca). The comparator's restoring chain keeps the whole loop delay at 1.83 / 3.05 / 1.15 ns (comp_delay, drawn comparator and switches extracted, records at commit ade816e), outside the budget.
     - comp_delay through the real switches into a resistor at every corner; switch_ron prints the POL delay to the current reversal

Neither review reached the counter, the Python package or the model beyond R3, R5 and R7, and they had no review of their own. They follow the plan's section on the counter and software, and the counter testbench, the reset testbench, the flow's timing and the model row cover them.
