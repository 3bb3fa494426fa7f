# Recorded runs

These runs are too long for CI or belong to a review finding, so they are make targets whose results are kept here. Every figure is from the schematic and was made on 2026-12-23 with the design at the commit that added this page. Each heading names its target, and `make records` runs them all.

## SUM load (`make record-sum-load`)

The intercept testbench at tt with 1, 2 and 4 pF on the SUM pin.

| SUM pin | intercept | linearity |
|---|---|---|
| 1 pF | -1.83 ns | 0.009 % |
| 2 pF | -0.73 ns | 0.009 % |
| 4 pF | +1.49 ns | 0.013 % |

The intercept moves by about 1.1 ns for each pF on SUM, so the datasheet states the 2 pF that the testbenches assume.

## Equal channels (`make record-equal`)

The conversion testbench with a 100 kOhm sensor against the 100 kOhm reference reads a ratio of 1.00000 at tt (error 0.0000 %), 0.99999 at ss_cold (-0.0014 %) and 0.99999 at ff_hot (-0.0006 %), inside the 0.05 % that the parked pin must hold.

## Shunt-capacitance mismatch (`make record-shunt-mismatch`)

The ratio20k testbench at tt with 0.1 pF across one resistor and 0.075 or 0.125 pF across the other. With equal shunts it reads -0.163 %.

| sensor shunt | reference shunt | ratio error | shift |
|---|---|---|---|
| 0.075 pF | 0.1 pF | +0.355 % | +0.52 % |
| 0.125 pF | 0.1 pF | -0.668 % | -0.51 % |
| 0.1 pF | 0.075 pF | -0.684 % | -0.52 % |
| 0.1 pF | 0.125 pF | +0.363 % | +0.53 % |

Each 0.025 pF of difference costs 0.5 % of reading in either order, as 2 dC/C predicts with C = 10 pF. The datasheet limits the difference to 0.025 pF.

## Faulty sensor (`make record-faulty-sensor`)

The loop at tt with the sensor selected, after 2 us.

| sensor | OSC period | supply current |
|---|---|---|
| shorted (1 mOhm) | 174 ns | 540 uA |
| 5 kOhm | 147 ns | 472 uA |

The loop keeps oscillating in both cases, at periods shorter than the 355 ns of the shortest legal sensor and shorter than 8 clocks of 32 MHz (250 ns), which is the rule by which the counter is to flag a shorted or missing sensor. The counter is not built yet, so the flag itself has not been run.

## Half step (`make record-half-step`)

ratio20k at tt with reltol = 5e-5 and a 1 ns maximum step reads -0.1581 %, against -0.1629 % at reltol = 1e-4 and 2 ns. The figure moves by 0.005 %, less than the 0.05 % allowed.

## Comparator delay (`make record-comp-delay`)

comp_delay drives VO with ramps at the 20 kOhm and 200 kOhm slopes and times POL from the VO crossing of the static trip level. The comparator's IB is a 10 uA bench source here, so the figures do not include the bias block's spread over the corners.

| corner | VH edge, 20k slope | VH edge, 200k slope | VL edge, 20k slope | VL edge, 200k slope | supply current |
|---|---|---|---|---|---|
| tt | 2.28 ns | 2.31 ns | 2.19 ns | 2.10 ns | 128 uA |
| ss_cold | 3.41 ns | 3.56 ns | 3.44 ns | 3.60 ns | 103 uA |
| ff_hot | 1.70 ns | 1.92 ns | 1.61 ns | 1.56 ns | 166 uA |

The delay depends on the slope by 0.22 ns at most (VH edge at ff_hot), but it spreads by 1.8 ns between ss_cold and ff_hot, which is what keeps the intercept out of its limit (design notes).

## Comparator weight over mismatch (`make record-weight-mismatch`)

comp_weight at tt over 30 fixed seeds gives g = 3.12 nominal with a sigma of 0.089 for the VH preamp and g = 2.90 with a sigma of 0.121 for the VL preamp. Each preamp sets one crossing per period, and the intercept moves by about 10 ns per unit of the mean g at tt, so the mismatch of g alone gives an intercept sigma of about 0.75 ns, or 2.3 ns at 3 sigma. The trip levels themselves move with a sigma of 63 mV (VH side) and 113 mV (VL side); that is a static shift of the window, which cancels in the ratio.

## Supply crossings (`make record-crossings`)

The shortest testbench of each block, and ratio20k for the loop, at slow and cold with the highest supply and at fast and hot with the lowest.

| figure | ss_cold at 1.89 V | ff_hot at 1.71 V |
|---|---|---|
| ratio20k error | -0.22 % | -0.40 % |
| phase margin | 82.4 deg | 81.5 deg |
| bias settling | 0.055 us | 0.064 us |
| decision-stage window | -0.188 V | -0.719 V |
| switch on-resistance, high and low | 17.6 and 16.8 Ohm | 18.3 and 21.2 Ohm |

Every block works at both crossings, and every row that these testbenches carry is met there. The crossings of the passives against the transistors (slow devices with low R and C, fast devices with high R and C) are corners of the sign-off configuration itself, so CI runs every row there.
