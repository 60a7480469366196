hogtide datasheet
=================

hogtide is a capacitor-less low-dropout regulator on IHP SG13G2 that makes 1.2 V for the analog domain of a wearable biosensor chip. Every device is sg13_hv. The loop is gate-pole dominant, with a loop-gain booster and current-buffer compensation, and a 200 pF cap_cmim output capacitor on chip. The output is three times an outside reference of 0.4 V, set by a resistor divider of ratio 3. Its main figure is supply rejection held over the whole load range.

Every figure below names the run that made it and its view. The five drawn leaves are the error amplifier, booster, pass device, output capacitor and bias, extracted from their layouts by Magic (the pass device with its fingers merged into one device), with the divider from its schematic. The extracted core, the view of earlier runs, is the error amplifier and booster extracted with the other four leaves from their schematics. The model is the real-number SystemVerilog model of `model/hogtide.sv`.

Pins
----

The pins are those of the top level, the subcircuit hogtide in the top-level netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - vin
     - supply
     - Input supply, 1.5 to 2.0 V. It also feeds the pass device.
   * - vss
     - supply
     - Ground.
   * - vout
     - output
     - Regulated 1.2 V output, 0 to 10 mA. The 200 pF output capacitor is on chip.
   * - en
     - input
     - Enable, active high, logic at the input's level. With en low every block is off. en high must be no more than 0.4 V below vin, since en drives PMOS switches directly. At ff_wcs, 85 C, 2.0 V in, the regulator started with en at 1.6 V and not at 1.5 V (plain ngspice runs, core extracted, at 2a78c47). Switched with the input up, en must rise within 100 ns, the startup bench's edge through 1 kohm. A slower edge, such as an RC delay on en, makes vout overshoot by more than 5 % at start-up with no load, at tt and at slow transistors with the passives at their worst case, 2.0 V in and -20 C (design notes, Overshoot at start-up from a slow enable edge). Power-up with en tied to the input has rows of its own below.
   * - vref
     - input
     - Reference of 0.4 V from outside. It drives the gate of the error amplifier's input device only.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Input voltage
     - 1.5 to 2.0 V
   * - Load current
     - 0 to 10 mA
   * - Output capacitance
     - 200 pF of cap_cmim on chip, none outside
   * - Temperature
     - -20 to 85 C
   * - Reference
     - 0.4 V from outside

The corners of the specification are tt (1.8 V, 27 C), ss_cold (1.5 V, -20 C, resistors and capacitors at their worst case), ss_hot (1.5 V, 85 C, slow transistors with resistors and capacitors at their best case) and ff_hot (2.0 V, 85 C, best case).

Electrical characteristics
--------------------------

All figures in this table come from the `signoff run signoff/hogtide.toml` of `.ci/run` on a clean clone of 4ea3581, with the five drawn leaves extracted. Min and max are taken over the four corners and over each row's loads, inputs and temperatures (-20 and 85 C where the row sets them, else the corner's own). Typ is the tt corner over the same points. Output error and its terms are mean minus and plus three sigma of 30 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 30 24 10 14 10 12

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Limit
   * - Output voltage
     - 0 and 10 mA, 1.5 and 2.0 V
     - 1.198 V
     - 1.199 V
     - 1.199 V
     - 1.164 to 1.236 V
   * - Supply rejection at 100 kHz, no load
     - 1.5 V, -20 and 85 C
     - -49.3 dB
     - -47.2 dB
     - -42.8 dB
     - -26 dB
   * - Supply rejection at 100 kHz, 0.1 mA
     - 1.5 V, -20 and 85 C
     - -49.3 dB
     - -47.3 to -47.2 dB
     - -43.1 dB
     - -26 dB
   * - Supply rejection at 100 kHz, 1 mA
     - 1.5 V, -20 and 85 C
     - -49.5 dB
     - -47.6 to -47.5 dB
     - -43.7 dB
     - -26 dB
   * - Supply rejection at 100 kHz, 10 mA
     - 1.5 V, -20 and 85 C
     - -52.5 dB
     - -51.7 to -48.5 dB
     - -44.9 dB
     - -26 dB
   * - Phase margin at vfb, no load
     - 1.5 and 2.0 V, -20 and 85 C
     - 54.2 deg
     - 58.7 to 63.4 deg
     - 67.4 deg
     - 45 deg min
   * - Phase margin at vfb, 1 mA
     - 1.5 and 2.0 V, -20 and 85 C
     - 69.7 deg
     - 73.7 to 75.2 deg
     - 78.1 deg
     - 45 deg min
   * - Phase margin at vfb, 10 mA
     - 1.5 and 2.0 V, -20 and 85 C
     - 70.9 deg
     - 74.2 to 75.2 deg
     - 78.1 deg
     - 45 deg min
   * - Phase margin at the pass gate
     - 0, 1 and 10 mA, 1.5 and 2.0 V, -20 and 85 C
     - 53.2 deg
     - 53.6 to 90.3 deg
     - 91.4 deg
     - 45 deg min
   * - Lowest loop phase at vfb below crossover
     - 0, 1 and 10 mA, 1.5 and 2.0 V, -20 and 85 C, from 1 mHz
     - -172.6 deg
     - -172.5 to -166.5 deg
     - -162.2 deg
     - -180 deg min (project row)
   * - Return ratio of the dynamic-bias loop
     - 0.1, 1 and 10 mA, 1.5 and 2.0 V, -20 and 85 C, DC
     - -0.018
     - -0.018 to +0.029
     - +0.046
     - -0.5 min (project row)
   * - Undershoot, 0.1 to 10 mA in 1 us
     - 1.5 V
     - 18.5 mV
     - 19.1 mV
     - 19.9 mV
     - 200 mV
   * - Load regulation, 0.1 to 10 mA
     - 1.5 V, -20 and 85 C
     - 0.000 mV
     - 0.000 to 0.006 mV
     - 0.015 mV
     - 10 mV
   * - Output error before trim
     - 1 mA, corner's input and temperature
     - -0.69 %
     - -0.62 to +0.56 %
     - +0.57 %
     - -3 to +3 %
   * - Quiescent current
     - no load, enabled, tt only
     -
     - 56.0 uA
     -
     - 120 uA
   * - Start-up time, en to 95 % of vout
     - 0 and 10 mA, en rising in 100 ns through 1 kohm
     - 4.5 us
     - 7.7 to 8.3 us
     - 14.3 us
     - 20 us
   * - Start-up overshoot
     - as above
     - 0.000 %
     - 0.000 %
     - 0.002 %
     - 5 %
   * - Peak after recovery from dropout
     - 1.5 to 1.25 V for 20 us and back, 1 us edges, 0.1 and 10 mA, -20 and 85 C
     - 1.200 V
     - 1.200 to 1.368 V
     - 1.397 V
     - 1.26 V (project row, not met at 10 mA)
   * - Output on an input step
     - 1.5 to 2.0 V and back, 1 us edges, 0.1 and 10 mA, -20 and 85 C
     - 1.195 V
     - 1.195 to 1.204 V
     - 1.205 V
     - 1.15 to 1.25 V (project rows)
   * - Power-up time, vin at 1.5 V to 95 % of vout
     - vin from 0 in 10 us, en tied to vin, 0 and 10 mA, -20 and 85 C
     - 2.3 us
     - 5.0 to 6.9 us
     - 10.6 us
     - 20 us (project row)
   * - Power-up overshoot
     - as above
     - 0.000 %
     - 0.000 %
     - 0.000 %
     - 5 % (project row)
   * - Output noise, 10 Hz to 100 kHz
     - 0, 1 and 10 mA, corner's input, -20 and 85 C
     - 43.8 uVrms
     - 53.3 to 60.2 uVrms
     - 71.5 uVrms
     - 80 uVrms (project row)
   * - Output noise density at 100 kHz
     - 0, 1 and 10 mA, corner's input, -20 and 85 C
     - 146 nV/rtHz
     - 184 to 206 nV/rtHz
     - 249 nV/rtHz
     - none
   * - Input current with en low
     - no load, op with en low
     - 0.0002 nA
     - 0.07 nA
     - 14.1 nA
     - none
   * - Model against transistors, rejection at 100 kHz
     - 0, 0.1, 1 and 10 mA, 1.5 V, corner's temperature
     - 0.50 dB
     - 1.16 dB
     - 1.62 dB
     - 3 dB

The worst rejection is at ss_hot with no load at 85 C, and at 10 mA it is worst at ss_cold's passives at 85 C. The output noise leaves out the reference's own noise, which the Output noise section below explains, and is largest at ss_cold and 85 C. The lowest phase margins are at ff_hot, 2.0 V, 85 C with no load, where the loop crosses over highest, and the margin at the pass gate with no load is 53 to 60 degrees at every corner. The widest margin at the pass gate is at 10 mA, where the gate's local loop is damped hardest. The input current with en low is largest at ff_hot (14.1 nA), from the leakage of the 1400 um pass device at 85 C, and has no limit in the specification.

The lowest loop phase below crossover sits 7 degrees or more above -180 degrees, so the loop at vfb is not conditionally stable at any corner, and the dynamic-bias loop's return ratio stays within -0.02 to +0.05. Broken at the pass gate instead, the loop has a lightly damped pair near 800 Hz, which at ss_cold and ss_hot with 2.0 V, no load and -20 C lies just in the right half-plane (design notes, Gate margin read as 415 degrees). The margin at the gate is the angle from -1 at crossover there too. The edge rows run with a 0.5 ohm, 1 nH source at 1.5 V, and en follows the input once it is high. Recovery from dropout is met at 0.1 mA. At 10 mA it is met only at ss_hot and 85 C (1.255 V) and missed at the other seven points, up to 1.397 V, because the booster winds up while the input is low (design notes, Overshoot on recovery from dropout). The input step keeps vout within 1.1947 to 1.2048 V, both ends at ss_cold, -20 C, 0.1 mA, and power-up with en tied to vin takes longest at ss_cold.

The start-up rows ran without mismatch in signoff. With mismatch, the startup bench's own en edge does not hold the 5 % everywhere. At ss_cold's transistors and passives with 2.0 V in, -20 C and no load, 4 of 14 samples overshot by 5.9 to 10.2 %, against 0.23 % without mismatch (`signoff sim signoff/hogtide.toml startup --corner ss_cold --at vdd=2.0 --at temp=-20 --at iload=0 --samples 14` at a8c017b, five leaves drawn). That is no miss of the startup_overshoot row, which names no mismatch.

The model's figure is the largest disagreement over the four loads at each corner: 1.16 dB at tt, 1.62 dB at ss_cold, 0.51 dB at ff_hot and 0.50 dB at ss_hot. Its transistor side runs the whole regulator at 1.5 V and the corner's own temperature in the model bench's own decks.

Error budget
------------

The output error before trim is the output_error row, the mean and three sigma of vout under mismatch at 1 mA at every corner, with a limit of 3 % (36 mV). We split it into three terms, each from its own bench, and set their sum against the whole regulator.

- Amplifier offset. The amplifier_offset bench runs the whole regulator from en at 1 mA and 1.5 V in, with mismatch on every device, and reads v(vfb) - v(vref) from 78 to 80 us, once the soft start has let go and the slowest sample has settled. In closed loop that difference is the loop's input-referred offset, and times the divider's ratio of 3 it is the term at vout. The divider's own mismatch does not enter it. It holds the error amplifier's input pair and load and the booster, so the plan's three lines for them are one figure here. It replaced an open-loop bench that held vout and swept vfb, and agrees with it within 0.011 mV sample by sample at tt (design notes, Open-loop operating point of the offset bench).
- Divider ratio. The divider_ratio bench holds vout at 1.2 V, loads vfb with the error amplifier and its bias, and prints vref times the ratio less 3.
- Load regulation. The load_reg bench prints the change of vout from no load to 1 mA, beside its 0.1 to 10 mA figure. It runs at 1.5 V and at -20 and 85 C at each corner, with no mismatch.

The random terms add in quadrature and their means add directly. The load-regulation term is systematic and adds directly, with the sign that widens the band.

The tables are from the signoff run of the electrical characteristics, and `make plots` at 0d409bd ran the same benches again with the same samples and printed the same bands within 0.01 mV. The run at 01364da, with 1 pF more in the bias block, read amplifier_offset down to -8.2 mV at ss_hot, a sigma of about 2.3 mV against 1.65 mV here. Its samples drew their mismatch on other devices, since one device fewer in the netlist moves every seed's draw, so sample n of one run is not sample n of the other. With 30 samples a sigma is known to about 13 %, so the two sigmas differ by nearly three times that. We have not traced which samples make the difference.

The figures in the table are in mV at vout. For the two mismatch terms and the sum, each is the mean minus and plus three sigma of 30 samples. The view is the five drawn leaves, extracted, with the divider from its schematic. signoff marks these rows "on the schematic", as the Results section of the README explains.

.. list-table::
   :header-rows: 1
   :widths: 18 26 10 10 10 10 16

   * - Term
     - Run
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - Planned budget
   * - Amplifier offset
     - amplifier_offset, 30 samples at each corner, 1.5 V in
     - -4.9 to +4.2
     - -4.7 to +4.4
     - -5.4 to +3.7
     - -5.8 to +3.4
     - 10.8 (input pair 7, load 8 and booster 2 in quadrature)
   * - Divider ratio
     - divider_ratio, 30 samples at each corner
     - -3.7 to +4.7
     - -3.7 to +4.7
     - -3.7 to +4.7
     - -3.7 to +4.7
     - 6
   * - Load regulation, 0 to 1 mA
     - load_reg, 1.5 V, -20 and 85 C
     - 0.000 to 0.004
     - 0.002 to 0.004
     - 0.001 to 0.006
     - 0.002 to 0.006
     - 4
   * - Sum of the terms
     - quadrature of the random terms, load term added
     - -6.0 to +6.3
     - -5.8 to +6.5
     - -6.5 to +5.9
     - -6.9 to +5.5
     - 17
   * - Whole regulator, output_error
     - output_error, 30 samples at each corner
     - -7.4 to +6.7
     - -7.3 to +6.8
     - -7.9 to +6.2
     - -8.3 to +5.8
     - 36, the limit

.. list-table:: Mean and sigma of the mismatch terms, mV at vout
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Term
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - Amplifier offset, mean
     - -0.33
     - -0.18
     - -0.82
     - -1.20
   * - Amplifier offset, sigma
     - 1.51
     - 1.51
     - 1.52
     - 1.52
   * - Divider ratio, mean
     - 0.50
     - 0.50
     - 0.50
     - 0.50
   * - Divider ratio, sigma
     - 1.39
     - 1.39
     - 1.39
     - 1.39
   * - Whole regulator, mean
     - -0.38
     - -0.23
     - -0.87
     - -1.24
   * - Whole regulator, sigma
     - 2.35
     - 2.35
     - 2.35
     - 2.34

All figures in these two tables come from the signoff run of the electrical characteristics. The whole regulator's row is the output_error row, in percent there and times 12 mV here. The sum's band is the mean of the two mismatch terms plus and minus three times the root sum of their sigmas, widened by the largest load-regulation figure of the corner.

.. image:: plots/error_budget.png

The same three terms drawn by `make plots` at 0d409bd, five drawn leaves: each sample as a dot and the mean with its three-sigma band as a bar, in mV at vout. Its runs draw the same samples as the signoff run, and the bands agree with the tables within 0.01 mV. The dashed lines are the amplifier_offset row's limit of 10.8 mV. The output_error row's limit of 36 mV lies off the scale.

We read the tables as follows.

- The sum of the terms lies within 1.4 mV of the whole regulator's band at every corner, and its sigma is 2.05 to 2.06 mV against 2.34 to 2.35 mV for the whole. With 30 samples a sigma is known to about 13 %, so the whole reads about one such error above the sum. In the run with only the error amplifier and booster drawn (53144bb) it read about one below (1.8 to 1.9 mV against 2.1 to 2.2 mV). Drawing the bias changed the number of devices, and with it every seed's draw, so the two runs do not share samples. We read the three runs as accounting for the output error, and have not run more samples.
- The amplifier offset is 3.4 to 5.8 mV at three sigma, inside the planned 10.8 mV at every corner. Its mean moves from -0.2 mV at ss_cold to -1.2 mV at ss_hot. By a hand estimate from the operating point, that systematic part comes mostly from the input pair's two drains, which sit far apart (x at a gate-source voltage, out at bal), so the two devices carry different currents through their output conductance.
- The first cut missed the plan by 1.5 to 1.9 times (-22.5 to +18.8 mV at ss_hot). Its error amplifier had a gain of 1.47, which passed the booster's 4/2 um pair almost whole to vfb. The resized amplifier has a gain near 3, a 60/4 um input pair, a 20/16 um load and a 24/3 um booster pair, and bal sits higher so the booster's pair stays saturated. The design notes give the steps.
- The divider's ratio takes 4.2 mV at three sigma, inside its 6 mV. Its ratio depends on matching alone, so its spread is the same at every corner.
- The load-regulation term is below 0.01 mV, far inside its 4 mV.
- The whole regulator's output error of -8.3 to +5.8 mV at worst (ss_hot) is less than a quarter of the 36 mV limit.
- The plan states its total as 17 mV. Its terms as listed give 16.4 mV, the root sum of 7, 8, 2 and 6 mV plus 4 mV.

Output noise
------------

The noise bench (benches/noise.sp) settles the whole regulator from en, checks that its operating point is the one the transient reached, and runs ngspice's noise analysis from vout. The output_noise row integrates it from 10 Hz to 100 kHz, at 0, 1 and 10 mA, at every corner and at -20 and 85 C, with the limit of 80 uVrms that an analog domain of this kind asks for.

The figures hold the noise of the regulator's own devices only. The bench's source resistors are noiseless, the reference is an ideal source and the load is a behavioural source. The chip's reference reaches vout times the divider's ratio of 3 within the loop's bandwidth, so its noise adds in quadrature to these figures at three times its own density.

.. image:: plots/noise_tt.png

Output noise density from 10 Hz to 10 MHz at 0, 1 and 10 mA at tt (1.8 V, 27 C), from `make plots` at 0d409bd, five drawn leaves. The integrated noise is 56.9 uVrms at each of the three loads. The density falls as 1/f from 2.3 uV/rtHz at 10 Hz to a floor of 155 nV/rtHz near 10 kHz, and rises to 214 nV/rtHz near 250 kHz as the loop gain falls (220 nV/rtHz near 1 MHz with no load). Above 2 MHz the output capacitor shunts it. Integrated from the curve at 1 mA, 14.7 uVrms lies below 1 kHz and 54.9 uVrms from 1 to 100 kHz, so the broadband floor, not the 1/f part, sets the figure.

Over the signoff run of the electrical characteristics the noise is 43.8 uVrms at best (ff_hot, -20 C) and 71.5 uVrms at worst (ss_cold, 85 C, 10 mA). The load moves it by less than 1 %, and 85 C adds about 12 % to the figure at -20 C. ss_cold is the largest, with the passives at their worst case.

The contributors at tt, 1.8 V, 27 C and 1 mA come from ngspice's noise summary in the same `make plots`. Its device totals are not used, since those of the kit's compiled models are not the output's (design notes, Device totals in the noise summary). We add up each device's sources, and `make plots` fails unless they sum to the integrated total within 1 %. By block, with the five leaves drawn (56.9 uVrms):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - uVrms at vout
     - Share of the power
   * - error_amp
     - 41.1
     - 52.2 %
   * - booster
     - 31.9
     - 31.6 %
   * - bias
     - 18.4
     - 10.5 %
   * - divider
     - 13.6
     - 5.8 %
   * - pass_device and output_cap
     - 0.0
     - 0.0 %

The extraction splits each device into its fingers, so the devices are named from a run of the schematic (57.1 uVrms):

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Device
     - Role
     - uVrms
     - Share
   * - XMI1, XMI2 in error_amp
     - input pair, each
     - 21.4
     - 14.1 %, 14.0 %
   * - XRE in error_amp
     - resistor from out to bal, which sets the gain
     - 16.4
     - 8.3 %
   * - XMN3, XMN4 in error_amp
     - mirror load, each
     - 15.9
     - 7.7 %
   * - XMS1, XMS2 in booster
     - secondary amplifier's pair, each
     - 13.3
     - 5.4 %
   * - XMPB in bias
     - beta multiplier's PMOS
     - 12.1
     - 4.5 %
   * - XMD6 in booster
     - the gate driver's pull-down mirror
     - 10.9
     - 3.6 %
   * - XRB in bias
     - beta multiplier's resistor
     - 8.7
     - 2.3 %

No device gives more than 14 % of the power. The stretch row of 30 uVrms asks for 3.6 times less power, which would need the floor near 10 kHz below about 85 nV/rtHz. That means the error amplifier and booster designed for noise together, not one device resized.

A poly resistor that makes no noise in simulation would hide a term, so we checked the kit's rhigh. In the measurement test noise-rhigh (tests/test_measures.tcl, run by `make check`), a 10/59 um unit (8.07 kohm drawn) behind a noiseless 1 kohm gives 1.273 nV/rtHz across the 1 kohm at tt and 27 C, which is the 4kTR noise of 8.07 kohm divided down by the pair. The bench prints 999 for the row if the divider's lower unit gives less than 1 nV/rtHz at vout at 1 kHz. In the signoff run it gives 31 to 36 nV/rtHz.

Plots
-----

The plots are written by `make plots` (scripts/plots.tcl), which runs the benches through `signoff sim signoff/hogtide.toml` with the five drawn leaves and draws the curves that they write into their run folders. Each run is at its corner's temperature. The plots and the figures quoted with them are from `make plots` at 0d409bd, the circuit of the table above.

.. image:: plots/psr_tt.png

.. image:: plots/psr_ss_cold.png

.. image:: plots/psr_ff_hot.png

.. image:: plots/psr_ss_hot.png

Supply rejection from 1 kHz to 10 MHz at 0, 1 and 10 mA and 1.5 V in, from the psr bench at each corner. In these runs it is -42.8 dB at worst at 100 kHz (ss_hot, no load). At 1 kHz it reaches -79 to -90 dB at tt, ss_cold and ff_hot, and -64 to -66 dB at ss_hot, where the rejection stays nearly flat up to about 10 kHz. The 10 mA curve rises to -10.1 to -11.7 dB at 10 MHz. The psr_100k row also runs at -20 and 85 C at every corner, which these plots leave out.

.. image:: plots/loop_gain_tt.png

Loop gain with the probe at vfb, by Tian's method, at 0, 1 and 10 mA at tt (1.8 V, 27 C), from the stability bench. The gain at 1 Hz is 128 to 143 dB, and it crosses unity near 1.06 MHz with 61 to 75 degrees of margin. Below crossover the phase dips to about -172 degrees near 7 kHz, where the gain is still far above unity, and recovers before crossover.

.. image:: plots/load_step.png

The load step from 0.1 to 10 mA and back with 1 us edges at 1.5 V in, from the load_step bench at each corner. The undershoot is 18.5 to 19.9 mV, and the overshoot on release 21 to 34 mV, the largest at ss_cold.

.. image:: plots/startup_tt.png

Start-up from en at 0 and 10 mA at tt (1.8 V, 27 C), from the startup bench. The output reaches 95 % of its final value 7.7 to 8.3 us after en, and overshoots by less than 0.001 %.

Model
-----

The real-number model agrees with the transistors within 1.62 dB on the rejection at 100 kHz at every corner and load, as the table above gives, each corner with the parameters that the model bench fits there. The defaults in model/hogtide.sv are the tt fit and hold at tt alone. Kept at ss_hot, they miss the transistors' rejection at 100 kHz by 5.8 dB with no load, against the specification's 3 dB, and by 2.9 dB at ss_cold, just inside it (Icarus runs of model/ripple.sv with the defaults against the transistor figures of the model bench at each corner, `signoff sim` at a8c017b, five leaves drawn). A chip simulation at another corner takes that corner's fit, which ``signoff sim signoff/hogtide.toml model --corner ss_hot -j 1 --out DIR`` writes to DIR/spec/model/ss_hot/parameters.svh after ``make netlists layout extract``. The instance takes the file as its parameters, ``hogtide #(`include "parameters.svh") ...``, with that folder on the include path, as model/ripple.sv does.

`make curves` fits it at tt through the model bench and draws it beside the transistors at 1.5 V and 27 C, with the same netlists as that fit. The curves and the figures below are from `make curves` at 0d409bd, five leaves drawn.

.. image:: plots/model_psr.png

From 20 kHz to 200 kHz the model follows the transistors within 2.7 dB at 0, 1 and 10 mA. Below 20 kHz it levels off near -63 dB, while the transistors reach -87 to -90 dB at 1 kHz, so the model reads up to 27 dB worse there (review case M11). Above 200 kHz at 0 and 1 mA it reads up to 15 dB better than the transistors (-33.6 against -26.3 dB at 1 MHz with no load, -30.2 against -15.3 dB at 5 MHz and 1 mA) and misses their hump near crossover (review case M4). Its gate admittances and the error amplifier's supply feed are fitted as a conductance and a capacitance that are exact at 100 kHz, while their real parts change with frequency. Rejection below 20 kHz and above 200 kHz should be taken from the transistors. The model holds only at 1.5 V in or a little above and from 0 to 10 mA, with en high after vin is up. In dropout, during a vin ramp with en high and above 10 mA it is wrong (review cases M7 and M8).

.. image:: plots/model_load_step.png

The model's load step follows the transistors' within 0.2 mV outside the two edges. Within 2 us of each edge it misses the sharpest part, by 9.1 mV at most. Its dip reaches 1.187 V against 1.180 V, and its peak on release 1.220 V against 1.226 V. The model's load on this curve moves in steps of 10 ns, and its vout is printed at each step before the model has answered it, so near the edges the curve follows the tops of the steps.

The model's own testbench (`make model`) ramps the load as a staircase of 100 steps, 10 ns apart. Each step is instantaneous and drops vout at once through the output capacitor's damping resistor, and those drops set the testbench's undershoot. That figure is therefore not the model's undershoot for a 1 us edge, and we do not compare it with the transistors' (design notes, Model testbench's undershoot set by its staircase).

Crossings
---------

`make crossings` ran the shortest bench of each block with the five drawn leaves at the crossings that the specification's ranges allow: slow and cold, fast and hot at the lowest input, and the passives at the corner opposite the transistors. Each ran at 1.5 and 2.0 V and at -20 and 85 C, except line_step, whose deck steps the input from 1.5 to 2.0 V. The benches were regulation, psr, stability, startup, load_step, dynamic_bias, dropout_recovery, line_step and power_up. doc/crossings.rst lists the 54 calls with their figures. They ran at 0d409bd, with the same circuit as this datasheet, and took about 26 minutes on 7 cores.

- Every row but dropout_recovery and power_up_overshoot was met at every case. The worst figures over the six cases were 54.2 degrees of margin at vfb (ff_hot, 2.0 V, 85 C, no load), 53.2 degrees at the gate (ff_wcs), a phase floor of -172.6 degrees (ss_cold), a dynamic-bias return ratio of -0.044 (ff_wcs, 2.0 V, -20 C, 10 mA), -42.8 dB of rejection at 100 kHz (ss_hot, no load, 85 C), 21.2 mV of undershoot (ff_wcs), a line step within 1.1947 to 1.2048 V, and a power-up within 10.6 us.
- dropout_recovery missed at 10 mA, a listed miss, except at ss_hot and 85 C (1.252 and 1.255 V). From 1.5 V the peak after the dip reached 1.401 V at worst (tt_wcs, -20 C). From a resting input of 2.0 V, which dips to 1.25 V and returns in 1 us, it reached 1.536 V (ss_cold, -20 C). At 0.1 mA the row was met everywhere, at 1.203 V or less. The cause is the booster's windup in dropout (design review, case A1).
- power_up_overshoot missed with the input ramped to 2.0 V at -20 C and no load at the three corners with the passives at their worst case: 17.5 % at ss_cold, 14.2 % at tt_wcs and 8.9 % at ff_wcs. The row's own ramp to 1.5 V has no overshoot anywhere. When the gate clamp lets go near the top of the ramp, the wound-up booster pulls the gate down to about 0.9 V below the input before the error amplifier takes control. With the pass device from its schematic the same release peaked at 1.107 V at ss_cold, below the 1.26 V that 5 % allows, so the drawn pass device did not make the dive but took away its margin (design notes, Overshoot on power-up to 2.0 V). This is the windup of case A1, and it stands on the pending list as a listed miss of the crossings.
- The run at 2a78c47, with only the error amplifier and booster drawn, had no power-up miss and dropout peaks up to 1.626 V from 2.0 V. The earlier run at e47261c found the line step at ff_wcs, 85 C, 0.1 mA running to 1.95 V, which was the deck holding en at 1.5 V while the input stepped (design notes, Output rise on a fast input step at fast and hot).

Layout
------

Five leaves are drawn, with areas of 4,689 um2 (error_amp), 20,113 um2 (booster), 2,987 um2 (pass_device), 146,423 um2 (output_cap) and 13,439 um2 (bias), 187,651 um2 in all, from the figures lines of the signoff runs in the CI run of 4ea3581. They are not yet placed as one macro. The regulator holds 156,117 um2 of MIM, 89 % of the kit's recommended total per chip (MIM.gR, 174,800 um2), so a chip that uses it has about 18,700 um2 of MIM left. The output capacitor's Metal5 and TopMetal1 cover about 96 and 92 % of its area, above the kit's global density limits of 60 and 70 %, which the rest of a chip must balance.

What was not run
----------------

- The error amplifier's input pair, its load and the booster were not run as separate terms in signoff, so the plan's three lines for them have one figure between them. The design notes give a split from plain ngspice runs of the schematic.
- The error-budget benches ran at each corner's own temperature, amplifier_offset at 1.5 V in and the others at the corner's own input, and at no other input or temperature.
- The load-regulation term ran with no mismatch, at 1.5 V only.
- The plots are at each corner's own temperature only. The loop gain and start-up are at tt only, and the loop gain with the probe at the pass gate is not plotted.
- The model was compared with the transistors on rejection at 100 kHz at every corner and, in `make curves`, over frequency and on the load step at tt only. Its start-up, line steps and loads above 10 mA were not compared.
- No mismatch was run in the drawn core's own configuration or in that of the other three drawn blocks, and signoff runs neither antenna nor density rules.
- The divider is not drawn, so its parasitics are those of its schematic. The five drawn leaves are not yet placed as one macro, so the wires between them are not extracted and there is no LEF.
- The drawn leaves are extracted with capacitance only, so the resistance of their wiring, the output capacitor's plates and the pass device's straps included, is in no run.
- The pass device's on-current, the output capacitor's impedance and the bias start-up ran on each block alone without mismatch, the first at ss only and the second at tt only.
- The noise figures leave out the reference, the supply and the load. The contributors were taken at tt, 27 C and 1 mA only, and no noise run had mismatch. The noise above 100 kHz is drawn but not integrated.
- The open-loop offset bench that the closed-loop one replaced ran once more, at tt only, for the comparison in the design notes.
- The dynamic-bias loop ran under mismatch only once, outside CI, with 30 samples at ff_hot, 2.0 V, -20 C and 10 mA on the schematic. Its row runs without mismatch.
- The edge rows ran at 1.5 V only in signoff. `make crossings` also ran dropout_recovery and power_up from a resting input of 2.0 V. No edge row ran with mismatch. The line step goes to 2.0 V and back, and no other step size or edge time was run.
- en's high level was run below vin only at ff_wcs, 85 C, 2.0 V, at 1.5 and 1.6 V.
