Design review
=============

The plan was reviewed before any design work by reading and hand calculation. Each case below was worked through the plan at its worst corner. The table keeps the failing case, its severity, the fix taken into the design, and the test or run that covers it. Figures in the fix column are from the schematic view. They come from plain ngspice runs made while designing: the pass device alone for DR4, the closed loop at tt, ss_cold and ff_hot for DR10 and DR11, and transients from en for DR9. The benches named in the last column run in `signoff run signoff/hogtide.toml`, whose figures the README lists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - ve and vref2 at 0.5 V, or at a diode-mirror balance of 0.85 V at ss, -20 C, leave no room for a PMOS pair or follower sensing them at 1.5 V in.
     - blocks regulation at ss_cold
     - The error amplifier's load is a mirror whose diode side is held at its node bal by a cascode, so its output balances at bal (0.23 V at tt, 0.18 to 0.33 V over corners). vref2 is bal itself (see DR14). No branch stacks two gate-source drops.
     - regulation and load_reg at ss_cold, 1.5 V; the regulation bench prints ve and vref2
   * - DR2
     - The gate follows the input to only about 30 % at 100 kHz at no load, and a gate-to-vin capacitor lowers the split pole.
     - blocks psr_100k at no load
     - Current-buffer compensation with no added gate-to-vin capacitance. The buffer is NMOS (see DR13).
     - psr_100k at 0, 0.1, 1 and 10 mA; phase_margin
   * - DR3
     - At no load the divider gives 18 uA at ss_cold and 38 uA at ff_hot, and the output capacitance spans 180 to 220 pF.
     - risks phase_margin at 0 mA
     - Budgeted over that range. The corner runs of the stability bench use the kit's cap and resistor corners.
     - phase_margin at 0 mA, every corner
   * - DR4
     - A pass device sized only at ss, -20 C needs 0.43 V of drop at ss, 85 C.
     - risks regulation at 10 mA
     - At 1400/0.45 um the device carries 13.0 mA at ss, -20 C and 13.2 mA at ss, 85 C with the gate at 0.25 V and 0.3 V across it, 30 % over 10 mA. This device model loses no drive when hot at that point, unlike the plan's estimate.
     - regulation and load_regulation at -20 and 85 C, every corner
   * - DR5
     - A sensed load current fed into the pull-down alone closes a positive loop through the pass device.
     - risks stability at 10 mA
     - The sensed current adds to the driver's tail, so pull-up and pull-down rise together.
     - phase_margin and load_step at 10 mA
   * - DR6
     - The 10 mA crossover moves from about 1 MHz at ss_cold, 1.5 V to far higher at ff_hot, 2.0 V.
     - risks phase_margin at 2.0 V
     - Internal poles are placed against the highest crossover.
     - phase_margin at 2.0 V, 10 mA, ff_hot
   * - DR7
     - Start-up against a fixed vref overshoots by 0.3 to 0.8 V at no load, ff_hot.
     - blocks startup_overshoot
     - A soft-start ramp beside vref at the error amplifier's input. The amplifier follows the lower of the two.
     - startup at 0 mA, every corner
   * - DR8
     - Bias and any I/C ramp scale with the bias current over corners.
     - risks startup_time at ss_cold
     - The ramp is an rhigh and cap_cmim time constant (1.45 Mohm and 15 pF).
     - startup at 10 mA, ss_cold
   * - DR9
     - A beta multiplier can rest at zero current, and a failed operating point silently becomes a transient, so a dead regulator could pass an ac bench.
     - false pass in psr_100k and phase_margin
     - The start-up acts on levels whenever en is high. The ac benches first run a transient from en, then require the operating point to agree with it (vout within 5 mV, the bias resistor's voltage within 10 %) and to lie in the regulation window. Otherwise they print a failing figure. With the start-up disabled, op alone still finds a live regulator and gives -44 dB at tt, which the guard turns into a failure.
     - the psr and stability benches' guard; the planted start-up fault, which must fail psr_100k
   * - DR10
     - A 90 ns freeze allowance is no lag budget. The droop on a 9.9 mA/us ramp needs an equivalent crossover of 2.7 MHz.
     - blocks undershoot
     - A push-pull gate driver from the output error, and the current buffer's direct path from vout to the gate. The driver is class A with a 4x mirror: about 12 uA each way at rest at tt, and at most 24 uA at tt and 15 uA at ss_cold with no load, so the 30 uA sink that the plan asked for is not met. The undershoot is carried by the current buffer, and a class-AB driver is still open.
     - undershoot at every corner, and the step back in load_step
   * - DR11
     - The offset budget left out the load's mismatch and the systematic offset of pinning ve away from balance.
     - risks output_error
     - Input pair 60 um2 and load 120 um2 a device. The load balances at bal by construction, and the booster pins ve at bal itself (DR14). The error amplifier's own gain is only about 5 dB, held low by its gain resistor for stability, and the booster adds 26 to 35 dB at DC, where the plan asked for 40 dB in the amplifier. The output error is met in the mismatch runs.
     - output_error, 30 samples at every corner
   * - DR12
     - About 170 ngspice runs, 90 of them mismatch transients, threaten the 30-minute CI aim.
     - risks CI time
     - Short transients from en, and the fault aimed at a short row.
     - the CI log's wall time
   * - DR13
     - Found in simulation of the first cut. The planned PMOS current buffer holds its source node at a fixed drop below vin, so Cc sees the whole input ripple and injects it into the gate. The rejection at 100 kHz was -6 dB at no load, and a larger Cc made it worse.
     - blocks psr_100k
     - An NMOS common-gate buffer on the pull-down side, with its source node held near 0.2 V from a ground-referred bias. The plan chose PMOS because the gate falls to 0.25 V at 10 mA. There the NMOS buffer leaves saturation and acts as a resistor in series with Cc, while the output pole is high. This change of the architecture has not had an independent review.
     - psr_100k at every corner; phase_margin and regulation at 10 mA, ss_cold
   * - DR14
     - Found in simulation of the first cut. A replica of the balance node in the bias block differs from the error amplifier's own by 7 to 8 mV sigma, which the gain resistor turns into offset (1.12 % sigma at vout). Tying the resistor to the replica instead let a saturated amplifier pull the replica down at start-up.
     - blocks output_error, risks startup_time
     - vref2 is the error amplifier's balance node bal, a new port of error_amp, and the bias block no longer makes vref2. This change of the architecture has not had an independent review.
     - output_error at every corner; startup at ss_cold
   * - C1
     - Found in a second reading of the plan. The specification binds the rejection on the extracted core, but the psr bench runs the schematic leaves, so the row would pass before layout and keep passing after it.
     - false pass in psr_100k
     - The row stayed on the pending list until the error amplifier and booster were drawn. Both now have layout keys, so every bench of signoff/hogtide.toml runs their extracted netlists, and signoff/hogtide_core.toml judges psr_100k_core on the extracted core with DRC and LVS.
     - psr_100k in signoff/hogtide.toml and psr_100k_core in signoff/hogtide_core.toml

Review of the first circuit
---------------------------

The first circuit was reviewed against its netlist, benches and waveforms, with the psr and stability decks run at the crossings of slow transistors, hot and at 1.5 V, with the passives both ways. The locked limits then gained the corner ss_hot (ss, 1.5 V, 85 C, resistors and capacitors at bcs) and run the rejection and phase margin rows at -20 and 85 C at every corner. The figures in the failing-case column are from the schematic view. Those of R1 are the review's own, R2's gate margins come from the stability bench at the four corners, and R6's from the output_error bench at ss_hot, both run through `signoff sim` on the schematic view. The figures in the fix column come from `signoff run signoff/hogtide.toml` at the commit that adds the drawn core's results to the README, with the error amplifier and booster extracted from their layouts and the other leaves from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - At ss_hot, 10 mA the gate sat at 0.347 V and cbn at 0.29 V, so the current buffer had 57 mV across it, and the rejection at 100 kHz was -25.3 dB. cbn came from the bias unit's current through a resistor, whose drop rises with temperature.
     - blocks psr_100k
     - cbn is set by a replica of the buffer over a device in triode, and the sink runs at a quarter of its former density. At 10 mA the buffer keeps 0.16 V or more at every corner. The rejection is -36.4 dB or better at ss_hot and -34.8 dB at worst, at ss_cold's passives, 10 mA and 85 C. The design notes give the steps.
     - psr_100k and psr_100k_core at every corner and temperature; the psr bench prints op_cbn_v and op_buffer_vds_v
   * - R2
     - Cc's bottom plate sat on cbn, whose pole its plate parasitic lowers under a local loop that already peaked near 9 MHz, and only the vfb probe looked at that loop.
     - risks phase_margin after extraction
     - Cc is turned, with its bottom plate on vout, and the layout keeps lower metal from under it. The stability bench runs Tian's probe at vfb and at the pass gate in one deck. The gate margin first came out at 20.6 to 56.5 degrees, because at 10 mA and 2.0 V the gate and vout made two integrators in the buffer's local loop. The output capacitor now returns to ground through about 100 ohm, and the gate margin was 66.5 to 98.4 degrees. After the error amplifier's gain was raised for its offset (M2) it is 49.4 to 93.9 degrees in `signoff run signoff/hogtide.toml` at 34bb786, core extracted. The design notes give the six attempts before that fix.
     - phase_margin_gate, a row of signoff/hogtide.toml at every corner, input, temperature and load
   * - R3
     - With en low the secondary amplifier's tail and the error amplifier's tail and output floated, and every transient bench started from ngspice's transient fallback.
     - risks every transient row
     - Off switches on those nodes and on cbn, vbn, d5, sense, d1 and d2, with local enable inverters. No transient bench notes the fallback. The amplifier_offset bench, added later, does for its open-loop operating point, which the design notes explain. The startup bench prints the disabled input current from its operating point with en low.
     - no fallback note for a transient bench in signoff run; disabled_current_na in the startup bench
   * - R4
     - The leaves' source is one netlist inside xschem/place.tcl, which writes label grids.
     - style
     - The error amplifier, booster and bias are drawn in xschem as the sources, with vin at the top, vss at the bottom, wires between devices and labels only for bias lines, enables and ports. A text beside each device gives the reason for its size. The pass device, divider and output capacitor are redrawn the same way. The generator and its make target are gone, and the start-up fault now patches the bias schematic.
     - `make netlists` before and after the redrawing gives the same device lines in every cell. `signoff sim signoff/hogtide.toml BENCH --corner tt -j 2` for regulation, psr, stability, load_step, load_reg, output_error, quiescent and startup prints the same figures before and after. `signoff run signoff/hogtide_core.toml` ends SIGNOFF PASS with LVS clean.
   * - R5
     - The class-A driver sinks less than the 30 uA that DR10 asked for.
     - none while undershoot holds
     - Kept class A. The undershoot stays at 31.8 to 35.3 mV at every corner, ss_hot included, against 200 mV.
     - undershoot and undershoot_stretch at every corner
   * - R6
     - Found in the ss_hot mismatch run. The output error reached -3.14 % at mean minus three sigma, from a -1.5 mV systematic offset at the booster's input.
     - blocks output_error
     - A cascode at the buffer's density under the sink diode, so the 4x copy is exact, and degenerated secondary-amplifier loads that balance with vs at vsd. The offset fell to 0.01 mV and the output error to -1.89 to +1.60 % at ss_hot.
     - output_error, 30 samples at every corner

Review of the whole circuit with its model
------------------------------------------

With the model, the error budget and the drawn schematics in place, the whole circuit, its benches and the model were read again as a designer would, for operation, limits and mode changes, and budgets. M1 to M4 came from this cut's own runs. M5 to M10 came from a second reading with its own runs (plain ngspice decks on the extracted core at one thread, schematic what-ifs and Icarus runs of the model), whose figures are given as that reading found them and were not run again here, except where the case says so. M11 came from `make curves` and M12 from `make crossings` after the error amplifier and booster were resized for M2. Figures are from the extracted core unless the case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - With the start-up device wired to nbias the regulator stays dead (vout about 6 uV), yet the startup bench printed a start-up time of 0.007 to 2.05 us. vout crossed 95 % of its own tiny final value at once.
     - false pass of startup_time
     - The bench prints 999 unless the final value lies in the regulation window, 1.164 to 1.236 V. Two new measurement tests hold a dead output that drifts to 6 uV and one that settles at 1.1 V.
     - the fault startup_dead_time, which fails startup_time; tests/test_measures.tcl
   * - M2
     - The error amplifier and booster give -22.5 to +18.8 mV at vout at three sigma (ss_hot), against the plan's 10.8 mV for them. The booster's 4/2 um pair sits behind an error amplifier of only 1.47 V/V, so its offset reaches vfb almost whole.
     - none while output_error holds
     - Fixed. The error amplifier's input pair is 60/4 um, its load 20/16 um, RE 51 um (gain near 3) and RC 140 um, which lifts bal so that the booster's pair stays saturated. The booster's pair is 24/3 um and its loads 8/4 um, and CS and Cc grew to keep the phase margin. In `signoff run signoff/hogtide.toml` at 34bb786, with the core extracted, the row amplifier_offset gives -6.7 to +4.5 mV at worst (ss_hot and ss_cold) and left the pending list, and output_error is -0.61 to +0.46 %. The design notes give the steps.
     - output_error and amplifier_offset, 30 samples at every corner
   * - M3
     - At ss_hot the first model missed the transistors' rejection by 6.3 dB at no load. The error amplifier's output moves with vin (2.9 mV/V at 100 kHz at ss_hot), which the model left out. The same feed sets the flat -54 dB rejection below 10 kHz at ss_hot.
     - blocked model_psr
     - The model bench measures that feed and the model adds it. The agreement is 0.28 to 0.69 dB at every corner. The design notes give the steps.
     - model_psr at every corner
   * - M4
     - Above 300 kHz at 0 and 1 mA the model reads up to 10 dB better than the transistors (-42 against -31.5 dB at 1 MHz, no load, tt). Its gate admittances are fitted as a conductance and a capacitance exact at 100 kHz.
     - risks records taken from the model above 300 kHz
     - Not fixed. The datasheet says that rejection above 300 kHz at light load comes from the transistors, and the row is at 100 kHz.
     - `make curves`, doc/plots/model_psr.png
   * - M5
     - At ss_hot, 1.5 V, 10 mA the error amplifier's tail XMT has 0.192 V across it against a saturation voltage of 0.216 V (gm/gds 7.5, about 560 at ss_cold), because the 20/3 um pair runs in strong inversion. This is the supply feed of M3 and the flat -54 dB below 10 kHz at ss_hot.
     - risks psr_100k at hot
     - Fixed with M2. The drawn error amplifier has a 60/4 um pair, and in a schematic op run at ss_hot, 1.5 V, 10 mA the tail keeps 0.30 V against 0.22 V for saturation. In the same signoff run, with the core extracted, psr_100k at ss_hot is -43.2 dB at worst, against -36.4 dB before.
     - psr_100k at ss_hot
   * - M6
     - The row amplifier_offset had been made a stretch row when its planned share was missed, which gates nothing.
     - false pass of a gate
     - Fixed. The row gates again and stands on the pending list with its figure.
     - amplifier_offset; signoff/pending
   * - M7
     - The model's drain law 1 + (gds/I)(Vsd - 0.3) still conducts at zero or negative drop, and after a gate clamp vout is not solved again. At 10 mA the model gives 1.199 V at vin 1.2 to 1.3 V where the transistors give 1.033 to 1.166 V, and a vin ramp with en high runs vout away to 46 V.
     - false pass of any chip-level check that uses the model in dropout or at power-up
     - Not fixed in this cut. The model is valid at 1.5 V in and above with en high after vin is up, which README and the datasheet must state. The fix is a drain law through zero at Vsd = 0, fitted at two or three drops, and testbench cases for a vin ramp, vin below vout and a 20 mA release.
     - listed here
   * - M8
     - The model runs without a warning outside its fit (1.5 V in, 0 to 10 mA), and an unknown en reads as off. At 2.0 V, 10 mA it reads -44.4 dB against -54.1 dB from the transistors, and at 20 mA -35.2 dB against -7.1 dB.
     - risk to chip-level users, no row covers it
     - Not fixed in this cut. The fix is a fit at 1.5 and 2.0 V blended by vin, a warning outside the fitted range and an unknown vout for an unknown en.
     - listed here
   * - M9
     - Recovering from dropout (vin 1.2 V at 10 mA, then 1.5 V in 1 us), the booster has wound up with the gate at 0 V, and vout peaks at 1.378 V (+15 %) at ss_cold, above 1.236 V for 1.1 us.
     - risk, no row of the specification covers it
     - Not fixed in this cut. The input below 1.5 V is outside the specification's range. A limit on how far the gate falls below its regulating level, or a soft-start re-armed when vout is low, would bound it.
     - listed here
   * - M10
     - With the start-up fault, startup_overshoot failed only by dividing by a final value of a few microvolts (5.33 % at ff_hot, 0 mA).
     - near false pass of startup_overshoot
     - Fixed. The bench prints 999 for the overshoot too unless the final value is regulated, and the measurement tests hold a dead output.
     - tests/test_measures.tcl; startup_dead and startup_dead_time
   * - M11
     - After the resize, the model's rejection at tt levels off near -67 dB below 20 kHz, while the transistors reach -87 to -95 dB at 1 kHz (`make curves`, extracted core). The error amplifier's supply feed is fitted as a conductance and a capacitance at 100 kHz, and its conductance, -0.45 mV/V of ve - vref2 at tt, acts down to DC as an input offset that follows vin, which the loop cannot divide. Divided by the amplifier's gain of 3 and times the divider's 3 it gives about -67 dB.
     - risks records taken from the model below 20 kHz, where it reads worse than the transistors
     - Not fixed. The datasheet says that rejection below 20 kHz comes from the transistors, and the row is at 100 kHz. The fix is a feed that falls to its DC value below the error amplifier's own corner, fitted at two frequencies.
     - `make curves`, doc/plots/model_psr.png
   * - M12
     - At the crossing ff_wcs, 2.0 V, -20 C, 1 and 10 mA, the stability bench prints -99 for the margin at vfb. The resized amplifier raised the loop's gain at 1 Hz to 152 to 165 dB there, and the bench's test for positive feedback, a phase past 90 degrees at 1 Hz, trips on phases of -95 and -171 degrees.
     - false miss at a crossing, or a hidden DC sign error
     - Fixed under T1. We first read a sweep from 1 mHz (-180 degrees at 151.6 dB, flat) as Tian's formula losing its sign at that gain. That was wrong: the loop was positive at DC, as T1 shows. The stability bench now sweeps from 1 mHz and takes the sign from the real part of the loop gain at its first point.
     - phase_floor at every corner; doc/crossings.rst

Review of the signed-off circuit
--------------------------------

With the whole specification signed off on the extracted core, the review ran `.ci/run` on a clean clone of 80c20c4 with an empty HOME, read the built and extracted netlists and the loop-gain, supply-rejection and load-step curves, ran the listed case M12 again without Tian's formula, and ran the README's main job on a fresh clone as a new user would. The figures in the failing-case column are the review's own. Those in the fix column come from `signoff run signoff/hogtide.toml` at 053cb02 for T2 to T4 and from the run of `.ci/run` on a clean clone of 53144bb for T1 and T5, core extracted, and from the CI runs that the fix names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - At ff with the passives at their worst case, 2.0 V, -20 C, the dynamic-bias loop (gate, sense copy, MSN and MSN2, dtail, both driver halves, gate) has a DC return ratio of -1.14 at 10 mA and -1.01 at 1 mA with the outer loop open. The open loop then has a right-half-plane pole, and its DC loop gain at vfb is -3.8e7. An ordinary break, with a 1e15 H inductor and a 1e15 F capacitor in plain ac runs from 1 mHz, gives the same as Tian's method, so the -99 of M12 is a true miss and our reading of it as a lost sign was wrong. The regulator holds only while the outer loop keeps its gain. The return ratio is -0.30 at ff_hot, 85 C and -0.24 at tt, 1 mA.
     - blocks stability at a crossing; risks a latch in dropout, slewing and start-up
     - Fixed. The dynamic-bias mirror MSN2 is cut from 4/1 to 0.5/4 um, about a twenty-fifth of the sensed current, which no row needed (doc/design_notes.rst, Positive loop through the dynamic bias). The bench dynamic_bias breaks that loop at the top-level net sense with the outer loop open and prints its DC return ratio, -0.018 at worst over the four corners and -0.044 at worst over the crossings (ff_wcs, 2.0 V, -20 C, 10 mA). The stability bench sweeps from 1 mHz, takes the loop's sign from the real part at its first point and prints the lowest phase below crossover, -172.6 degrees at worst (ss_cold), and the same at the crossings. The fault dynamic_bias_feed restores the 1:1 mirror and fails dynamic_bias_loop with -0.64 at ff_hot, 2.0 V, -20 C, 10 mA.
     - rows dynamic_bias_loop and phase_floor at every corner and temperature; fault dynamic_bias_feed; doc/crossings.rst
   * - T2
     - The amplifier_offset bench took about 55 s a sample for two DC sweeps of an open loop that rails, about 6,600 of the spec group's 10,000 run-seconds, and converged by ngspice's transient fallback in 40 of its 120 runs. `.ci/run` took 27.4 min and 149 CPU-minutes on 8 cores.
     - risks the CI budget and its stop at 120 minutes on 2 cores
     - Fixed. The bench runs the whole regulator in closed loop from en at 1 mA and 1.5 V in, and reads v(vfb) - v(vref) times 3 once the soft start has let go. On the same 30 samples at tt it agrees with the open-loop bench within 0.011 mV sample by sample, and gives the same band (-5.38 to +4.48 mV against -5.38 to +4.49 mV at 1.5 V). Its 120 runs took 847 run-seconds in the signoff run, and none needed the fallback. `.ci/run` on a clean clone of c2b4a6b with an empty HOME took 14.0 minutes and 86 CPU-minutes (user plus system) on 8 cores, against 23.7 minutes and 149 CPU-minutes measured the same way at 80c20c4 on an earlier 8-core machine of the same kind. The largest benches are now amplifier_offset (1,086 run-seconds) and output_error (922), each 120 transients of the whole regulator, of about 3,900 in the spec group.
     - amplifier_offset at every corner; the CI log's time
   * - T3
     - `make sim`, the README's main job, failed on a fresh clone with "there is no file build/layout/error_amp.gds". It built the netlists but not the layouts that signoff/hogtide.toml lists.
     - a new user's first command fails
     - Fixed. `make sim` builds the netlists and the layout, and runs every bench deck at tt in one `signoff sim`. The README opens with `bash .ci/run` and `make sim`.
     - a fresh-clone run of both commands with an empty HOME
   * - T4
     - scripts/check.tcl parsed signoff's last line again, and tested that parsing with a stand-in signoff and five signoff_*.txt cases.
     - the project writes no parser or test of what signoff reports
     - Fixed. check.tcl takes the exit status of `signoff run` on each configuration, prints signoff/pending and fails if any run failed. The stand-in and its cases are gone.
     - CI
   * - T5
     - No row takes the regulator through dropout, an input step, or an input ramp with en high. The recovery from dropout overshoots by 15 % at ss_cold with the booster wound up (M9).
     - risks the analog domain's supply in normal use
     - Rows built, dropout not fixed. The benches dropout_recovery, line_step and power_up run at every corner, -20 and 85 C, through the regulator with a 0.5 ohm, 1 nH source and 1 us edges. en follows the input once it is high, since en is input-level logic. line_step and power_up are met, and the line step keeps vout within 1.1946 to 1.2040 V. dropout_recovery peaks at 1.26 to 1.40 V against 1.26 V at 10 mA, 1.397 V at worst (ss_cold, -20 C). Three attempts at anti-windup are recorded in doc/design_notes.rst (Overshoot on recovery from dropout) and the row stands in signoff/pending.
     - rows dropout_recovery, line_step_high, line_step_low, power_up_time and power_up_overshoot; signoff/pending

Review of the macro revision
----------------------------

The plan for the whole regulator as one macro was read against the specification and the as-built netlists by hand calculation, with no simulation. A1 is taken up with the dynamic-bias loop and the edges of operation, and A2 to A4 with the drawn pass device, output capacitor and bias. A5 belongs to the trimmed output, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - In dropout (1.25 V in, 10 mA, ss_cold) ve rails and the secondary amplifier winds vs up on CS, so the gate is at 0 V when the input returns and vout heads for 1.37 to 1.41 V. The gate must leave its rail within about 0.2 us. The dynamic-bias rule says nothing about that state.
     - blocks dropout_recovery at 10 mA; risks power_up at 10 mA
     - Not fixed. The cause is confirmed: vs winds up, the subtractor's sink outruns its source and the follower lets go of vp. Three attempts (a limit on the sink, a soft start that follows vfb, a clamp on the follower's current) are recorded in doc/design_notes.rst with their figures. The one that met the row clipped the booster's correction range under mismatch, so none was kept. power_up is met at 0 and 10 mA at every corner, since the regulator starts only once the input has ramped. Ramped to 2.0 V instead, at -20 C and no load with the passives at their worst case, it overshoots by up to 17.5 % with the five leaves drawn (`make crossings` at 0d409bd), a listed miss on the pending list.
     - dropout_recovery (pending); power_up_time, power_up_overshoot; crossings:power_up_2v0 (pending)
   * - A2
     - CI time with the drawn pass device's 140 extracted fingers, the edge rows, the dynamic-bias row and their faults, about 120 to 130 CPU-minutes.
     - risks the CI aim
     - In part. The edge rows, the dynamic-bias row and its fault are in CI. Every bench that reads only settled values (regulation, load_reg, quiescent, output_error, amplifier_offset and the settle transients of psr, stability, noise and dynamic_bias) lets its step grow to 500 ns once the start-up is over, which changed no figure by more than 0.002 mV. `.ci/run` on a clean clone of df7ff0b with an empty HOME took 11.9 minutes and 69 CPU-minutes on 8 cores, against 19.3 minutes and 128 CPU-minutes at 53144bb before the settle transients' longer steps. With the pass device, output capacitor and bias drawn, `make extract` merges the pass device's 140 extracted fingers into one device that keeps their junction areas and every wiring capacitance, and the benches take it through signoff's `extracted` key. `.ci/run` on a clean clone of 4ea3581 took 12.5 minutes and 68 CPU-minutes on 8 cores.
     - the CI log's time
   * - A3
     - A window of 30 % on the damping resistor at every corner fails from the kit's spread alone.
     - a row that could never pass
     - The output capacitor's rows run at tt only, 190 pF or more and the series resistance within 15 % of 102 ohm. They read 200.5 pF and 101.8 ohm on the drawn capacitor. A slip in the resistor's drawn length turned out to fail LVS first, which compares it.
     - output_capacitance, output_series_resistance; fault damping_length
   * - A4
     - The bias start-up on the bare block drives about 0.06 pF on pbias against about 0.5 pF in the regulator, and reads several times fast.
     - a false pass
     - The bias row's deck loads pbias with 64 by 2 um of PMOS gate (about 0.6 pF), nbias with the booster's NMOS gates and ramp with the error amplifier's soft-start fingers. The drawn bias starts in 0.78 to 2.08 us against 3 us.
     - bias_startup
   * - A5
     - The kit's standard cells are sg13_lv and neither of the IP's supplies serves them.
     - blocks the trimmed output's logic as first planned
     - Not built yet. The trimmed output's logic runs on the chip's 1.2 V digital supply behind sg13_hv level shifters.
     - the trimmed output's rows
   * - A6
     - Found in simulation. A slow en edge lets the booster wind up against the partly released gate clamp (A1), and vout overshoots past 5 %.
     - risks startup_overshoot
     - Not fixed. The datasheet requires en within 100 ns.
     - startup (fast edge)
