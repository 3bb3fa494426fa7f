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
     - intercept row at every corner, with the op-amp, comparator, intcap and switches extracted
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

Review of the drawn core
------------------------

The drawn core was reviewed by reading its netlists, the design notes, the datasheet's error budget and the records, by a whole CI run in a fresh clone at commit e1470ac, and by a probe of the 20 kOhm loop around its reversals at tt and at both crossings of passives against transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The model missed 4.1 to 4.7 ns a period, about 2 ns at each crossing and almost the same at all five corners. It read an intercept of -4.61 ns at tt where the loop read -0.56 ns, and listed range misses at ff_hot that the transistor loop does not show.
     - serious
     - The reversal testbench times one reversal's parts inside the 20 kOhm loop at every corner. The missing time is the comparator's own delay in the loop. The decks that held SUM on a bench source (comp_delay and the model's comparator deck) saw the VCM tap ride with VO and SUM through about 11 fF of comparator wiring and read the delay 1.1 to 1.7 ns a crossing short. The model's deck now refers each trip to the riding VCM, and the tap's ride is a model term of its own (design notes, loop time at the reversal).
     - model_intercept row (the model's intercept through 20 and 50 kOhm within 1 ns of the loop's) and reversal_residual row (the parts add up to the period within 0.5 ns), both at every corner
   * - F2
     - Over 30 seeds the intercept's sigma was 2.00 ns at tt and 3.08 ns at ss_cold, and the worst seed read -8.2 ns, which puts that die's 20 kOhm ratio beyond 1.5 % at a corner of the specification.
     - serious
     - Not fixed. A comparator with degenerated pairs, gain from VO and a lead on VO was drawn and extracted. Over 30 seeds its VH preamp's g spread two times less (sigma 0.10 at tt), its VL preamp's no less (0.85), 3 of 30 seeds left a preamp untripped at tt and at ss_cold, and it missed the intercept at three corners, so it is not kept (design notes, comparator with gain from VO).
     - weight_mismatch_high and weight_mismatch_low rows over 30 seeds at tt and ss_cold (missed, pending); ``make record-intercept-mismatch`` (in the records)
   * - F3
     - The decision stage's early trip worked against the corner spread. Its inverted window was -0.039 V at ss_cold, where the loop delay is longest, and -0.80 V at ff_hot, where it is shortest.
     - serious
     - Not fixed. The lead of logic physics that was tried shrank the spread of the fixed delay only on the VL crossing. The count-ratio comparator keeps its decision stage and its early trip, credited with nothing.
     - loop_delay_late and loop_delay_early rows on comp_delay at every corner (missed, pending); proteretic_window row; intercept row at every corner
   * - F4
     - The switches' rail-gate poly fingers were contacted at one end. Extracted with resistance, outside sign-off, they added about 0.19 ns at each edge at tt, about 0.8 ns of intercept a period, which no row saw.
     - serious
     - The rail gates' fingers are contacted at both ends, the far bar strapped on met2 to the driver's drop. With the rail gates extracted with resistance the POL delay at tt grows by 41 / 24 ps on the rising / falling edge, against 68 / 41 ps with one end contacted. The 0.19 ns of the review came from a whole-block resistance extraction, most of it in nets other than the rail gates.
     - ``make record-switch-gate-resistance`` at tt, ss_cold and ff_hot, before and after (in the records); switch_ron row at every corner
   * - F5
     - The comparator was the largest block at about 230 uA idle, and the chip drew 466 uA of its 500 uA at tt.
     - minor
     - The count-ratio comparator stays, so the chip's current is as before. The comparator with gain from VO idled at 149 uA and the chip drew 398 uA at tt with it.
     - supply row at tt; the datasheet's current by block
   * - F6
     - With a gate shorter than the timeout that closes after exactly one OSC edge, the counter stored a period count of zero with no flag. GATE_CLOCKS and TIMEOUT_CLOCKS are parameters an integrator may set.
     - minor
     - The counter flags a gate that closes with no whole period inside it.
     - counter testbench cases with GATE_CLOCKS below TIMEOUT_CLOCKS (counter_failures row)
   * - F7
     - comp_delay carried no row, so CI did not run it and the loop delay that the intercept rides on was held by no gate.
     - minor
     - comp_delay prints each crossing's fixed delay, and the project rows loop_delay_late and loop_delay_early hold each between -1.25 and +0.25 ns, net of any lead, which is the logic remainder of the revised plan. The count-ratio comparator misses both at every corner.
     - loop_delay_late and loop_delay_early rows at every corner (missed, pending)
   * - F8
     - The preamps' gain from VO was 0.5 to 0.9, so their noise referred to VO was 2.7 to 4.1 mV rms and the stretch row ratio_noise read 0.038 to 0.062 % against 0.02 %.
     - minor
     - Not fixed on the kept comparator. The comparator with gain from VO brought ratio_noise to 0.031 % at tt (model testbench), still above 0.02 %.
     - ratio_noise stretch row of the model testbench at every corner (missed, pending)

Review of the revised fixed-time plan
-------------------------------------

The revised section on fixed time by family was then read against the specification, the comparator, blocks and layout sections of the plan and the findings above, with the quoted figures checked against the design notes, datasheet and records. Nothing was simulated in this review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The logic family cannot be cut to 0.5 ns a crossing. The switch drivers alone take 0.41 / 0.53 / 0.35 ns from POL to the current reversal at tt / ss_cold / ff_hot, and at the crossings the logic delay moves 1.73 and 0.59 times its tt value while 1/wu moves 0.94 and 1.19 times, so a remainder of 0.5 ns a crossing still leaves about 1.4 ns a period.
     - serious
     - Cutting the logic alone was dropped. A lead of logic physics on VO was tried. Its VH lead took 2.12 times its tt share at ss_cold_low_rc, so no sizes put tt and both crossings closer than about 6 ns, and that comparator is not kept.
     - loop_delay_late and loop_delay_early rows at every corner; switch_ron's POL delay to the reversal; intercept row at every corner
   * - G2
     - Gain from VO, a short delay and the comparator's current cannot all hold at once. A stage lags a ramp by A C/gm, and at A = 2 with 30 to 36 uS into 25 to 35 fF that is 1.4 to 2.3 ns a crossing.
     - serious
     - The comparator with gain from VO reached 1.5 to 2.2 on its VH preamp and 0.7 to 1.9 on its VL preamp within 149 uA, and it is not kept. A preamp pole on the op-amp's physics was not tried.
     - comp_delay prints each preamp's gain from VO and its lag on the 20 kOhm ramp at every corner; supply row
   * - G3
     - The 4.05 to 4.66 ns a period that the model missed was absorbed only by g near 3. With d sized for the logic alone the intercept would read about +4.4 ns at tt and +5.1 ns at ss_cold. Carrying the term in the model removes nothing from the loop.
     - serious
     - The term was found (F1). Quieting the VCM tap with 10 pF removes nothing from the loop and slows the tap's settling to about 450 ns, so it was not kept. The time is the comparator's real delay in the loop and is budgeted at its loop value, 2.4 to 4.3 ns a crossing. The VCM ride's own share, -1.15 to -1.29 ns a period, is absorbed in d at a cost of 0.03 and 0.14 ns at the two crossings.
     - reversal testbench at every corner; model_intercept row; intercept row at every corner
   * - G4
     - The ratio budget gave the intercept about 1.55 ns while the residual table allowed 2.95 ns with 3 ns of 3 sigma on top, 1.80 % at low C with the rest of the budget. Mismatch also shifts the intercept's mean, and the 30 seeds ran only at tt and ss_cold.
     - serious
     - Budget corrected in the plan. On the present comparator the 20 kOhm ratio of signoff's fixed seeds reads beyond 1.5 % on seed 24 at ss_cold (-1.61 %), out of 16 at tt, 30 at ss_cold and 8 at each crossing, and the VL preamp's g has a long tail over mismatch that those seeds do not bound, and the intercept over mismatch was recorded only on the comparator before the VL preamp change. Not fixed: the spread is that of g, whose rows are missed; it is open in the pending list.
     - ``make record-ratio-mismatch``, 8 seeds at its four corners with 16 at tt and 30 at ss_cold, on commit b52ee43; comp_weight in the whole CI run (records)
   * - G5
     - Drawing the comparator moved the intercept by +1.35 to +3.39 ns over the five corners, unseen by comp_delay. The 11 fF from VO to the VCM wiring alone took about 1.8 ns off.
     - serious
     - The comparator with gain from VO was drawn with grounded met2 shields between the tap, VO, SUM and lead tracks, for 0.62 fF from VO to VCM and 2.04 fF from SUM to VCM (extracted), and its drawing shifted the intercept by -0.69 ns at tt against its schematic with wire loads. It is not kept, and the count-ratio drawing keeps its 11 fF.
     - design notes (comparator with gain from VO); the reversal testbench prints the VCM ride at every corner
   * - G6
     - The blocks table summed to 393 uA rather than 425 uA, and with 236 uA measured for the rest a 450 uA chip leaves the comparator about 210 uA.
     - minor
     - Table corrected in the plan. The comparator's current is left as drawn, 238.6 uA idle at tt (comp_thresholds, whole CI run at commit b52ee43), and the analog core draws 477 uA; the 450 uA target is open in the pending list.
     - supply row at tt; the datasheet's current by block
   * - G7
     - Without a clamp, at g near 2.2 a 100 mV SUM step steers about 48 % of a SUM pair at 0.2 V overdrive, more than a railed VO pair's full-scale current, so the new preamp would flip.
     - minor
     - The VO-only clamp pairs stay in the count-ratio comparator, and they stayed in the comparator with gain from VO, which flipped at no corner.
     - reversal_kick row at every corner; single_edge_20k row
   * - G8
     - The proteretic stage cannot trip before its input edge starts, so its early trip saves at most half of that edge's transition a crossing and nothing of the preamp, chain or drivers.
     - minor
     - The early trip is credited with nothing. Its window is measured at every corner.
     - proteretic_window row at every corner; comp_delay at every corner

Found in the loop after the reviews
-----------------------------------

These cases were found by running the loop, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - SEL late in a sensor half period tied the deselected pin's rail to SUM at ss_cold, and the counter flagged a short period.
     - serious
     - Interlocked parking with slow gate ramps.
     - sel_step_interval and select_break rows at every corner
   * - L2
     - Fast, hot, 1.71 V, high R and C: the VL preamp's VO pair left saturation and the 20 kOhm ratio read -1.8 %.
     - serious
     - VO wells on VDD, seven SUM units.
     - ratio rows at ff_hot_low_supply_high_rc
