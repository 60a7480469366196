Design notes
============

Each entry is a failure met while designing the first cut, with its cause and its fix. The figures are from the schematic view. They come from plain ngspice runs of the leaf netlists made while designing (ac loop gain by Tian's method, transients from en, and op runs of 30 mismatch seeds), at tt and 1.5 V unless an entry names another corner. The first output_error figure comes from `signoff sim` of the output_error bench.

Loop unstable, both high-impedance nodes integrating
----------------------------------------------------

The first closed loop crossed over at 4 to 10 MHz with a negative phase margin at 0, 1 and 10 mA.

- Cause: the error amplifier's output ve was a bare high-impedance node (tens of megohms against about 0.1 pF), so its pole sat far below crossover, next to the gate pole that the current buffer makes dominant. Two integrators in the loop give 180 degrees of lag.
- Fix: a 100 kohm rhigh from ve to the diode-side node d3 (now named bal) of the error amplifier's load holds its gain near 5 dB and moves the ve pole far above crossover. The resistor carries no current at balance, because d3 and ve sit at the same level, so it costs no offset. The driver pair got 15 kohm of source degeneration. The crossover fell to 0.7 MHz at tt with 65 degrees or more.

Regulator latched at 10 mA by the sensed current
------------------------------------------------

At 10 mA the output rose to 1.35 V with the gate held at 0.2 V.

- Cause: the sense copy (1:1000) carried tens of microamps, because it sits in saturation while the pass device is in triode. Its current, added to the driver tail, asked the pull-up for more than its cascode could pass with the source node 0.1 V below vin, so the pull-down won and the gate fell further.
- Fix: a sense copy of 0.3 um against 1400 um, and later the pull-up without a cascode.

Supply ripple through the wells of source followers
---------------------------------------------------

With the loop stable, the rejection at 100 kHz was only -3 dB at no load.

- Cause: the wells of the PMOS input pairs, the ve follower and its replica were tied to vin. Input ripple moved their thresholds and appeared on vs, vp and vpr, which feed the gate driver.
- Fix: each of those devices has its well tied to its own source.

Supply ripple through the current-buffer capacitor
--------------------------------------------------

After the well fix the rejection was still -6 dB at 100 kHz, and a larger Cc made it worse.

- Cause: the planned PMOS current buffer has its source node cb at a fixed drop below vin, set by a bias referred to vin. The ripple across Cc is then the whole input ripple, and Cc pushes s·Cc·vin into the gate node. With 40 pF this current is far larger than what the gate's own capacitance asks for.
- Fix: the current buffer is an NMOS common-gate stage on the pull-down side. Its source node cbn is held near 0.2 V by a bias referred to ground, and Cc (10 pF) runs from vout to cbn. The rejection at 100 kHz became -49 dB at no load and -41 dB at 10 mA. The gate can still reach about 0.25 V, where the buffer leaves saturation and acts as a resistor in series with Cc. By then the output pole is high, so the loop stays stable. This departs from the architecture, which chose a PMOS buffer for headroom, and the design review table lists it.

Booster pinned at its rail
--------------------------

With the NMOS buffer the output sat 20 to 40 mV low, and the secondary amplifier's output vs was at its upper limit.

- Cause: the pull-down mirror's output had only 0.125 V across it and delivered less than its ratio, so the driver needed vp below its replica, beyond what the subtractor's sink could give.
- Fix: 0.2 V at cbn, and a wider subtractor sink (8/2 um) so that vs balances with room on both sides.

Output spike at enable
----------------------

At enable the output jumped to 0.54 V within 100 ns and then settled onto the soft-start ramp.

- Cause: the start-up device pulled pbias to 0.2 V, so every mirror and nbias overshot and the driver's pull-down grabbed the gate. With a weaker start-up a smaller spike remained (0.27 V). The 10 pF Cc charged from 0 V through the buffer, and that charge came out of the gate.
- Fix: a start-up device of 0.5/20 um, and a second gate clamp that is released about 1 us after the bias is up (a 1 uA source into 4 pF), so that Cc charges from the clamp. The output now stays below 15 mV until the ramp takes it up.

Output error over 3 % under mismatch
------------------------------------

The first output_error run (30 samples at tt) gave a spread of -4.1 to +3.7 % at three sigma.

- Cause: the gain resistor ran from ve to d3, the error amplifier's own balance node, while the booster pinned ve to vref2, a replica of d3 in the bias block. The random difference between d3 and vref2 (7 to 8 mV sigma, 17 mV in the worst sample) drove a DC current through the resistor, which the input pair had to supply as offset. An op run of 30 seeds at tt, 1 mA gave 1.12 % sigma.
- First fix, dropped: the resistor ran from ve to vref2 instead. The sigma fell to 0.65 %, but at start-up the saturated error amplifier pulled its whole output current out of vref2, whose replica can source only 1 uA. vref2 fell to 0.04 V, the secondary amplifier lost its reference, and the output at ss, -20 C took 26 us to start.
- Fix: vref2 is now the error amplifier's balance node itself (port bal), and the gain resistor returns to it inside the amplifier. The booster pins ve at the amplifier's exact balance, so no replica mismatch drives the resistor, and the node is stiff enough for start-up. The replica in the bias block is gone. The op run of 30 seeds gave 0.72 % sigma and -0.17 % mean.

Start-up device left on at 2.0 V
--------------------------------

At ss, -20 C and 2.0 V the bias current was 27 % above its value at 1.5 V, and the rejection at 100 kHz was only -18.6 dB at every load.

- Cause: the start-up comparator's pull-up (0.5/20 um, gate at ground) runs in strong inversion, and at 2.0 V its current exceeded what the nbias copy could sink at ss, -20 C. The comparator output stayed high at 1.05 V, and the start-up device fed a current set by the input voltage into pbias.
- Fix: a pull-up of 0.3/60 um against a nbias copy twice as wide. The comparator output now stays below 10 mV at every corner and input, and the rejection at ss, -20 C, 2.0 V is -43.5 dB.

Enable clamp released too late at ss, -20 C
-------------------------------------------

The second gate clamp held the gate at vin for 12 us after enable at ss, -20 C. The error amplifier and booster wound up meanwhile, and the output overshot to 1.42 V on release (18 %).

- Cause: a 1 uA source into 4 pF, which at ss, -20 C runs at half its current, took 12 us to lift the clamp's gate to within a threshold of vin.
- Fix: 2 uA into 1 pF. The clamp now releases 0.5 to 1.5 us after the bias is up, and no corner overshoots at start-up.

Resonance of the current buffer's local loop
--------------------------------------------

The loop gain at 2.0 V and 1 mA showed a sharp peak near 9 MHz, 1.6 dB below unity at ss, -20 C after the changes above. An earlier version crossed unity there and oscillated at 7 MHz in a 1 ns transient.

- Cause: the local loop from vout through Cc, the current buffer and the gate back to vout has a complex pole pair whose quality rises with the pass device's gm over the buffer's gm. At 1 mA the pass device is near its weak-inversion gm, while the buffer still runs at its idle 16 uA, and its 32/1 um device sat in moderate inversion.
- Fix: a 96/1 um buffer device, in weak inversion at the same current. The worst peak fell to -6.8 dB, with no change in phase margin or rejection. A smaller Cc made the peak worse, since it raises the outer loop's gain.

Operating point with the regulator disabled
-------------------------------------------

With en low, ngspice's operating point failed at every corner, and every transient bench started from ngspice's transient fallback.

- Cause: the release node of the second gate clamp was discharged by a PMOS with its well at that node, which stops conducting a threshold above ground, so the node was defined only by leakage. The same discharge left the clamp only partly on at the next enable when vin was 1.5 V.
- Fix: an NMOS discharge driven by a local enable inverter in the booster. The operating point with en low now converges at tt, ss and ff at 27 and 85 C, except tt at 2.0 V. At -20 C nodes with no enable switch, among them the secondary amplifier's tail and the error amplifier's tail and output, stay defined only by leakage and the operating point still fails, so those runs start from the transient fallback, as signoff's notes say. Off-state switches on those nodes would close this. A trial pull-down on the secondary amplifier's tail moved the failure to the error amplifier at ss, -20 C.

Second cut
==========

The entries below were met while closing the corners and drawing the core. Their figures are from the schematic view unless an entry says extracted. They come from `signoff sim signoff/hogtide.toml BENCH --corner NAME` runs of the project's benches, and from plain ngspice op runs of the leaf netlists where an entry names node voltages.

Rejection lost at slow and hot, 10 mA
-------------------------------------

With ss transistors at 85 C, 1.5 V and resistors at bcs, the rejection at 100 kHz and 10 mA was -25.3 dB.

- Cause: the gate sat at 0.347 V while cbn sat at 0.29 V, so the current buffer XMCGN had 57 mV across it and Cc coupled vout back into the gate. cbn was set by the bias unit's current through 240 kohm, a drop that rises with temperature, above what the sink needed.
- Fix: the buffer's bias is now a replica of the buffer (4/1 um at its 10 mA density) over a 1/2 um device in triode, with no resistor. The sink and its diode went from 16/2 and 4/2 um to 32/1 and 8/1 um, a quarter of the density in the same area, so the sink saturates at a lower cbn. At 10 mA cbn sits at 0.11 V cold and 0.19 V hot at ss, the buffer keeps 0.16 V or more, and the rejection at that point is -36.0 dB.

Operating point with every block off
------------------------------------

The off switches asked for in the review (the error amplifier's tail and output, the secondary amplifier's tail) were not enough. The operating point with en low still failed at ss and tt, -20 C.

- Cause: cbn is held only by Cc and two devices that are off, and at -20 C their leakage is too small for ngspice to settle the node. Once Cc's node was held, the mismatch samples at ss, -20 C still failed on the diode-connected mirror inputs and on vbn, which a new 1 pF capacitor leaves with no DC path but a diode at zero current.
- Fix: minimum switches on cbn, vbn, d5 and sense to ground, and on d1 and d2 to vin, besides those on the two tails, the error amplifier's diode side and output, and vs. Every operating point with en low now converges, and the startup bench prints the disabled input current from it.

Operating point of the extracted core with en low
-------------------------------------------------

With the error amplifier and booster extracted, the operating point with en low failed in some runs, although the schematic converged everywhere.

- Cause: the benches set `optran 1 1 1 0 10u 0`, whose first field skips ngspice's plain Newton iteration and starts from gmin stepping. On the extracted netlist gmin stepping alone did not converge at those points. We did not trace which node held it back.
- Fix: `optran 0 1 1 0 10u 0` in every closed-loop bench, placed before the first analysis. ngspice tries the plain iteration first, then gmin and source stepping, and the transient fallback stays off. The two budget benches added later, amplifier_offset and divider_ratio, do not set it, and the entry Open-loop operating point of the offset bench says why amplifier_offset still needs the fallback.

Output error at slow and hot
----------------------------

The new ss_hot corner gave -3.14 % at mean minus three sigma, against 3 %.

- Cause: a systematic offset of -1.5 mV at the booster's input. The sink mirror's diode sat at 0.7 V while its copy sat at cbn, so the 4x copy fell short and the driver pair ran 10 % out of balance. The secondary amplifier's load then sat 0.15 V away from its diode side, and with the error amplifier's gain of about 5 dB that offset reached vfb almost whole.
- Fix: a 24/1 um cascode at the buffer's density, gate at vbn, puts the sink diode's drain at cbn. The secondary amplifier's loads are 4/2 um over 300 kohm, the density and drop of the subtractor's sink at balance, so vs equals vsd when the driver is balanced. The booster's input offset fell to 0.01 mV at ss_hot, and the output error to -2.30 to +1.66 %.

Current-buffer capacitor over the largest MIM device
----------------------------------------------------

Cc is one 82 by 82 um cap_cmim in the schematic, 6724 um2, which is more than the kit's MIM.g allows for one device (5625 um2).

- Fix: the layout draws Cc as two 82 by 41 um halves in parallel, one above the other, with their bottom plates on vout and no lower metal under them. LVS merges the two halves into the schematic's one device, and the schematic's comment says so.

Local loop at the pass gate
---------------------------

The margin measured by Tian's method with the probe at the pass gate was 11 to 45 degrees, while the probe at vfb gave 58 degrees or more.

- Cause: the local loop from the gate through the pass device, vout, Cc and the buffer crosses unity at about gm_p·Cc/(CL·Cg), near 10 MHz at 1 mA, and the buffer's input adds a pole at gm_cg/Cc, near 3 MHz with the buffer's idle 7 uA. Meeting 45 degrees needs gm_cg of about gm_p·Cc²/(CL·Cg), 3 mS at 1 mA with 10 pF. The same product sets the outer loop's second pole, so Cc cannot simply fall.
- Attempts, each run with the stability bench at the four corners or at tt, 1 mA, 1.5 V:
  - Cc of 5, 3.7 and 2.5 pF: the gate margin at tt, 1 mA rose to 29, 40 and 52 degrees, but the outer loop's margin at no load and 2.0 V fell to 14 to 39 degrees at every corner.
  - a sense copy of 3 and 9 um instead of 0.3 um, so the driver and buffer currents grow with load: 19 and 21 degrees at tt, 1 mA.
  - a standing current of 24 bias units through the buffer from each rail: the PMOS and NMOS copies sit at different drain voltages, their difference became offset, and the output fell to 1.164 V at ss_hot, 10 mA.
  - 2 and 3 pF from the gate to vout, a direct path beside the buffer: 48 to 56 degrees at the gate, but the gate then follows vout instead of vin, and the rejection at ss_cold, 10 mA, 85 C fell to -24.5 and -22.0 dB.
  - 2 and 4 pF from the gate to vin: 24 to 29 degrees at the gate, and the vfb margin at no load, 2.0 V fell to 45 and 36 degrees.
  - 1 pF from vbn to ground, which holds the buffer's gate still: 13 to 25 degrees at tt, 1 mA, with no change in the vfb margin or the rejection. This is kept.
- Cause, second look: the two integrators of that loop are the gate and vout. At 2.0 V and 10 mA the pass device saturates, its output conductance vanishes, and vout acts as a pure capacitance up to the loop's crossover, so the loop's gain there is gm_p over the vout capacitance times the buffer's conductance over the gate capacitance.
- Fix: the output capacitor returns to ground through about 100 ohm of rhigh (15/1 um). Above 8 MHz vout is then a resistance, the local loop keeps one integrator through its crossover, and the gate margin rose to 64 to 86 degrees at the worst points of the attempts above, with the vfb margin, the rejection at 100 kHz and the undershoot unchanged or better. Over every corner, input, temperature and load, the signoff run of the README gives 66.5 to 98.4 degrees with the core extracted.

Model against the transistors at slow and hot
---------------------------------------------

The first fit of the real-number model agreed with the regulator's rejection at 100 kHz within 0.9 dB at tt, 1.2 dB at ss_cold and 1.6 dB at ff_hot, but missed by 6.3 dB at ss_hot, 0 mA (-42.4 dB from the model against -36.4 dB from the transistors).

- Cause: the first model took the error amplifier's output as a function of vfb alone. A frequency-domain sum of the block runs' admittances gave the model's own -42.4 dB, so the fit was exact and a path was missing. At ss_hot the difference ve - vref2 moves by 2.9 mV per volt of vin at 100 kHz, mostly in quadrature, against 0.26 mV at tt. Through the booster's transconductance that feed is about as large as the gate's own admittance to vin.
- Fix: the model bench measures ve - vref2 against vin in the error amplifier's block run, and the model adds it as a gain and a lead on vin. The agreement is 0.28 to 0.69 dB at the four corners (`signoff sim signoff/hogtide.toml model`, error amplifier and booster extracted).

Start-up time on a dead output
------------------------------

With the start-up device wired to nbias the regulator stayed off (vout about 6 uV), yet the startup bench printed a start-up time of 0.007 to 2.05 us and the overshoot failed only because it divided by microvolts.

- Cause: both figures were taken against the output's own final value, which a dead output also crosses at once.
- Fix: the bench prints 999 for both unless the final value lies in the regulation window, 1.164 to 1.236 V. The measurement tests hold a dead output, one that drifts to 6 uV and one that settles at 1.1 V, and the start-up fault has a second entry that must fail startup_time.

Model runs at a long time step
------------------------------

The model's curves at 1 kHz took over ten minutes a point, and a model built for a 0.5 us step started from zero instead of from its operating point.

- Cause: iverilog looks for an included file in the working folder before its -I folders, so each variant picked up the 1 ns parameters of the run folder. Separately, the model tested its first step with now <= time_step, which rounding broke at 0.5 us.
- Fix: `make curves` compiles each time step's variant from inside its own folder, and the model takes its first step as any time below 1.5 steps.

Amplifier offset over its planned share
---------------------------------------

The row amplifier_offset, the error amplifier's and booster's offset at vout at 1 mA, gave -22.5 to +18.8 mV at three sigma (ss_hot) with the core extracted, against the plan's 10.8 mV. The figures below are from plain ngspice runs of the schematic netlists with the amplifier_offset bench's own deck and seeds 1 to 30, as signoff numbers its samples. To split the offset we left mismatch on for one group of devices at a time and set the kit's `mm_ok=0` on every other device.

- Cause, first: at tt the first cut gave 6.7 mV of sigma at vout. The booster's 4/2 um pair gave 4.3 mV of it, the booster's loads 2.2 mV, the error amplifier's load 2.5 mV and its input pair 2.0 mV. The error amplifier's gain of 1.47 passes the booster's terms to vfb almost whole, and its 20/3 um pair had only 1.3 times the gm of its load (28 against 22 uS at tt), so the load's offset reached vfb almost whole too.
- Cause, second: in a first try with a 16/2 um booster pair, the wider pair lowered its gate voltage, and with bal at 0.23 V the pair kept only 0.12 V across it (its saturation voltage is 0.13 V). The gain of vs then fell to 37, and offsets behind the booster (the driver pair, the followers, the pull-up against the pull-down) reached ve. With the gain raised as below, they gave 1.3 and 1.2 mV of sigma at vout at ss_hot.
- Fix: RC of the error amplifier's cascode bias grew from 101 to 140 um, which lifts bal to 0.32 V at tt and 0.43 V at ss_hot with 10 mA, so the booster's pair keeps 0.19 to 0.22 V across it at ss_cold and ss_hot with 1.5 V and 10 mA and at tt with 1 mA, and the terms behind the booster fell to 0.1 mV at ss_hot. The input pair is 60/4 um, the load 20/16 um, RE 51 um (gain near 3), the booster's pair 24/3 um and its loads 8/4 um at the subtractor sink's density.
- The higher gain costs phase margin. With a 40/3 um input pair, the 16/2 um booster pair and RE of 51 um, the no-load margin at ff_hot, 2.0 V, 85 C fell from 59.7 to 44.0 degrees. CS grew from 37 to 52 um a side, to lower the booster's zero, and Cc from 82 to 94 um a side (two 94 by 47 um halves). With the final sizes the margin came back to 51.5 degrees at vfb and 50.1 at the gate, the lowest over the stability bench's 48 points.
- With the resized netlists the offset at vout is -7.6 to +4.1 mV at three sigma at ss_hot and -6.4 to +4.6 mV at tt, and the worst rejection at 100 kHz moved from -34.5 to -39.3 dB (ss_cold, 10 mA, 85 C). The error amplifier's tail now keeps 0.30 V at ss_hot, 1.5 V, 10 mA against 0.22 V for saturation, which closes review case M5.

Model against the transistors after the resize
----------------------------------------------

With the resized error amplifier and booster on the schematic, the model missed the transistors' rejection at 100 kHz by 3.3 dB at ss_hot with no load (-42.8 dB from the model against -46.1 dB), above the row's 3 dB. tt, ss_cold and ff_hot stayed within 1.1 dB.

- Cause: ve and vref2 move together with vin, by 0.40 V/V at 100 kHz at ss_hot, while their difference moves by only 0.7 mV/V. The booster's gate admittance to vin was taken with ve and vref2 held by ideal sources, which drops the booster's answer to that common mode. With the error amplifier's tail now saturated, the difference feed no longer hides this path.
- Fix: the model bench measures the common mode of ve and vref2 against vin in its balance run, and drives both with it when it takes the booster's admittance to vin. The model and its ports are unchanged. On the schematic the disagreement is 0.56 dB at ss_hot, 0.67 dB at tt, 1.07 dB at ss_cold and 0.41 dB at ff_hot (`signoff sim signoff/hogtide.toml model` at each corner, with the layout keys taken out in a scratch copy).

Open-loop operating point of the offset bench
---------------------------------------------

signoff noted that operating points of the first amplifier_offset bench converged only by ngspice's transient fallback. In the run of the resized core at 34bb786 this happened in 40 of its 120 runs (9 at tt, all 30 at ss_cold, 1 at ff_hot, none at ss_hot), and it was noted in the runs before the resize too.

- Cause: that bench held vout and drove vfb, so the loop was open with its whole DC gain. At vfb = vref and at the ends of the coarse sweep the booster and the gate sat at their rails, and at ss_cold plain Newton, gmin and source stepping all failed there. With `optran 0 1 1 0 10u 0` added to a copy of the deck for ss_cold, sample 1, the first operating point failed outright. Two DC sweeps of the railed loop also made it the slowest bench of the run.
- Fix: closed. The bench now runs the whole regulator from en at 1 mA and 1.5 V in, with mismatch on every device, and reads the offset as v(vfb) - v(vref) times 3 once the loop has settled. In closed loop that difference is the loop's input-referred offset, and the divider's own mismatch does not enter it. The transient fallback is off, as in every closed-loop bench.
- The two benches agree. At tt we ran both on the same 30 samples at 1.5 V in. The first five blocks meet their devices in the same order in both decks (bias, error amplifier, booster, pass device, divider), so each sample draws the same mismatch. The figures below are in mV at vout. The old bench ran once outside CI from a clone of 80c20c4 (`signoff sim signoff/hogtide.toml amplifier_offset --corner tt --samples 30`, at the corner's 1.8 V and again with `--at vdd=1.5`), and the new one in `signoff sim` of the bench at tt, ss_cold, ff_hot and ss_hot with 30 samples, core extracted in both.

  .. list-table::
     :header-rows: 1
     :widths: 40 15 15 30

     * - Bench
       - Mean
       - Sigma
       - Mean less and plus three sigma
     * - open loop, 1.8 V in (the row as it ran before)
       - -0.452
       - 1.634
       - -5.35 to +4.45
     * - open loop, 1.5 V in
       - -0.447
       - 1.644
       - -5.38 to +4.49
     * - closed loop, 1.5 V in
       - -0.451
       - 1.644
       - -5.38 to +4.48

  Sample by sample, the closed loop reads within 0.011 mV of the open loop at 1.5 V, and 0.004 mV lower on average. Thirty samples resolve a mean to about 0.3 mV (sigma over the root of 30) and a sigma to about 13 %, so the two benches agree far inside what the samples can tell apart.

Margin unread at a crossing
---------------------------

`make crossings` on the resized core missed one row. At ff_wcs, 2.0 V, -20 C, with 1 and 10 mA, the stability bench printed -99 for the margin at vfb, where the first cut had met every crossing. The figures are from that run, core extracted.

- Cause: the loop was positive at DC. The bench took a phase past 90 degrees at 1 Hz for positive feedback and read -95 and -171 degrees. A copy of the 10 mA deck swept from 1 mHz read a flat 151.6 dB at -180 degrees, which we first took for Tian's formula losing its sign at that gain. That reading was wrong. Broken in a plain ac run with a 1e15 H inductor, the same loop has a DC gain of -3.8e7, because the dynamic-bias loop inside it has a return ratio below -1 there (next entry). The curves crossed unity once and vout regulated only because the outer loop kept its gain.
- Fix: the dynamic-bias feed was cut (next entry). The stability bench now sweeps from 1 mHz, takes the loop's sign from the real part of the loop gain at its first point, and prints the lowest phase from there to the unity crossing as phase_floor_deg, which the project row phase_floor holds above -180 degrees.

Positive loop through the dynamic bias
--------------------------------------

With the outer loop open at vfb, the dynamic-bias loop (gate, sense copy, MSN and MSN2, dtail, both driver halves, gate) had a DC return ratio of -1.14 at ff_wcs, 2.0 V, -20 C, 10 mA, and -0.64 at the locked corner ff_hot with -20 C (dynamic_bias bench, core extracted, the first at 80c20c4 and the second in the fault dynamic_bias_feed of the signoff run of `.ci/run` at 53144bb). A negative figure is positive feedback.

- Cause: MSN2 copied the sensed current 1:1 into the driver's tail, so it raised both halves. The pull-up (MUP against its diode MD3) and the pull-down (MD5 against MD4, then MD6 and MDN) stop tracking through channel-length modulation. MUP's drain sits at the gate and MD5's at d5, so the net gate current per unit of tail current follows roughly (d1 - gate) - (d2 - d5). That is negative when the gate sits high (2.0 V in, fast, cold), and the gate's high impedance turns the small imbalance into a large return ratio. A fixed feed can't be balanced against it, and mismatch moves it as much as the corners do. On 30 mismatch samples at ff_hot, 2.0 V, -20 C, 10 mA (schematic), the return ratio spread from -3.40 to +2.95 with a sigma of 1.39.
- What the feed buys: with it cut to nothing (plain ngspice runs of the schematic, every corner at 10 mA, 1.5 and 2.0 V, -20 and 85 C), the undershoot fell by 0.2 to 0.6 mV, the margins at vfb moved by -0.1 to +3.6 degrees, and psr_100k at 10 mA moved by -2.3 to +6.7 dB (positive is worse), 0.3 dB at its worst point (ss_cold with 85 C, 1.5 V, -39.3 against -39.1 dB). The feed added about 2.8 uA to a tail of 2.9 uA at ff_wcs and did no measurable good.
- Fix: MSN2 is a single 0.5/4 um device beside MSN's 4/1 um, about a twenty-fifth of the sensed current (0.12 uA at 10 mA). The worst return ratio over the four corners is now -0.018 (ff_hot, 2.0 V, -20 C, 10 mA, extracted core, signoff run of `.ci/run` at 53144bb), and on the same 30 samples as above (schematic) -0.29 to +0.22 with a sigma of 0.11, -0.36 at three sigma. The 1:4 and 1:8 mirrors that we tried first still gave -0.64 and -0.33 at ff_wcs, because MSN2 sits near triode with dtail at 0.12 V, so its share does not scale with its width. The fault dynamic_bias_feed puts the 1:1 mirror back.

Overshoot on recovery from dropout
----------------------------------

With the input dipped to 1.25 V for 20 us at 10 mA and returned in 1 us, vout peaks at 1.397 V at ss_cold, -20 C, against the 1.26 V of the project row dropout_recovery (the signoff run of `.ci/run` at 53144bb, core extracted). At 0.1 mA the row is met. At the crossings the peak reaches 1.407 V from 1.5 V (tt_wcs, -20 C) and 1.626 V from a resting input of 2.0 V (ss_cold, -20 C).

- Cause: in dropout vout sags to about 1.06 V, ve falls to 0.11 V and the secondary amplifier winds vs up on CS, from 0.78 to 0.95 V. The subtractor's sink MSF2 then takes more than MI0 supplies, the follower MSF1 turns off and vp falls to 0.21 V, away from ve. When the input returns, the error amplifier brings ve back to vref2 within about 0.5 us, but vp stays low until vs has come back down, so the gate stays at 0 V and vout runs up with the input.
- Attempt 1: a 3/2 um NMOS from nbias under MSF2's resistor limits the sink to 1.5 bias units, three quarters of MI0's 2, so the follower keeps a quarter of MI0 and ve keeps control of vp. In the schematic over ss_cold, tt, ff_hot, ss_hot and ff and ss at the opposite temperature, the peak fell to 1.212 to 1.249 V. In `signoff run`, core extracted, the row was met (1.248 V at ff_hot with -20 C), but the limit also bounds the correction that the booster makes for the driver's mismatch. Mismatch sample 27 needs vp 18 mV below its replica, more than a quarter of MI0 allows, so vs wound up in regulation and output_error read -1.66 to -2.53 % on that sample at the four corners against -0.61 % at worst before. The limiting device's drop also slowed the final settling at ss_cold, so the offset bench's drift check failed on 6 of its 30 samples. A shorter resistor under MSF2 (20 um) brought vout at 30 us back to within 0.1 mV of the circuit without the limit, but gave peaks of 1.240 to 1.272 V, above the row at five of the six cases. Taken out.
- Attempt 2: a comparator in the bias block that discharges the soft-start ramp while ve sits below vref2, so that the target follows vfb. Alone it left the peak at 1.398 V at ss_cold, because the windup is in the booster. With attempt 1 it brought the peaks to 1.196 to 1.225 V at ss_cold, tt and ff_hot. A stronger comparator then let the target track the sagging output down: at ss_hot, 85 C, the dip went from 1.00 to 0.83 V, and at ss_cold the start-up was still 76 mV short of its final value at 30 us. Taken out.
- Attempt 3: a clamp that senses the follower's current (a diode in MSF1's drain, a mirror against a quarter bias unit, and an NMOS that pulls vs down when the follower falls below it). It costs no offset, since it is off in regulation, and the peaks fell to 1.257 to 1.301 V, still above the row at five of the six cases. With the loop in dropout it also ran a limit cycle of about 2 MHz on ve. Not taken.
- Status: not fixed. All three attempts trade the follower's floor in windup against the booster's correction range under mismatch, so the fix needs another structure, for example a clamp on vs referred to its own regulating level with that range measured under mismatch. The row stands in signoff/pending with its figure. The figures of the attempts are from plain ngspice runs of the schematic netlists, one thread each, with the same sources and load as the bench, except where a signoff run is named.

Crossings run spoiled by a rebuilt layout
-----------------------------------------

The first `make crossings` on the resized core refused to write its note, because a layout changed during the run.

- Cause: `make curves` ran beside it, and its make target depends on `layout`, which rewrites the GDS that the crossings' extractions read.
- Fix: the crossings ran again with nothing else building, about 45 minutes on 2 cores. The crossings script's own guard caught the mix, so no mixed figures were written.

Offset read before the soft start let go
----------------------------------------

The first closed-loop offset bench read vfb from 30 to 32 us, as the output_error bench reads vout, and checked that it had moved by less than 20 uV since 26 to 28 us. At ss_cold 27 of its 30 samples failed that check and printed 999 (`signoff sim` of the bench with 30 samples, core extracted).

- Cause: when the soft-start ramp passes vref, its input device in the error amplifier's tail does not let go at once. It keeps a current that decays as the ramp rises on, with the ramp's own time constant, which is longest at ss_cold with resistors and capacitors at their worst case. One sample at ss_cold was still 0.58 mV from its final vfb at 31 us (1.7 mV at vout), came within 13 uV by 47 us and within 2 uV by 57 us.
- Fix: the offset bench runs 60 us and reads vfb from 58 to 60 us, with a limit of 10 uV on its movement since 50 to 52 us. The largest movement over the 120 samples is 4 uV (ss_cold). The output_error bench read the same tail, so it now reads vout from 58 to 60 us too, and its measurement tests moved with it.

Device totals in the noise summary
----------------------------------

ngspice's noise summary gave one input device of the error amplifier 0.22 V of output noise, where the whole output had 57 uVrms (tt, 1 mA, core extracted).

- Cause: for the kit's compiled models (PSP and r3_cmc, loaded through OSDI), the device totals in the summary are the input-referred figures, which the supply's tiny gain to vout makes large. On an rhigh resistor alone, with a known source resistance, the summary gave its device total as the input-referred noise, while each of its sources (body thermal, body 1/f, the two ends) gave the right output figure. The spectra per device are right.
- Fix: the breakdown adds up each device's sources and skips the device totals, and its sum must equal the output's total within 1 %, else the breakdown fails. That run also showed that rhigh makes noise in the simulation. A 10/59 um unit (8.07 kohm drawn) behind a noiseless 1 kohm gave 1.27 nV/rtHz, as 4kTR of 8.07 kohm does. The measurement test noise-rhigh now runs that deck in `make check`, and the noise bench prints 999 if the divider's lower unit gives less than 1 nV/rtHz at vout.

Output rise on a fast input step at fast and hot
------------------------------------------------

With the input stepped from 1.5 to 2.0 V in 1 us at 0.1 mA, vout rose to 1.256 V at ff_hot, 85 C, against the 1.25 V of the project row line_step_high (`signoff run` at d52964a, core extracted). At the crossing ff_wcs with 85 C it rose to 1.95 V and the regulator lost control for 10 us (`make crossings` at e47261c, core extracted).

- First reading, wrong: pbias lagged the input through the edge, so we added 1 pF of cap_cmim from pbias to vin in the bias block (01364da). That brought ff_hot to 1.239 V but did nothing at ff_wcs.
- Cause: the line-step and dropout decks held en at 1.5 V from their own source while the input moved. en is input-level logic, and the PMOS switches that en drives directly (the bias block's MPOFF, the booster's gate clamp MCL and its driver clamps MOU1 and MOU2) saw 0.5 V of gate drive at 2.0 V in. At ff_wcs, 85 C, MPOFF pulled pbias up until the beta multiplier collapsed, the start-up kicked it back every 3 us, and the gate was left undriven. A plain copy of the deck with the input held at 2.0 V and en at 1.5 V does not start at that corner, where 1.6 V does.
- Fix: both decks drive en from the input's waveform once it is high. The step then reads 1.2019 V at ff_wcs, 85 C, 0.1 mA, and 1.2017 V at ff_hot (`signoff sim` of line_step, core extracted). Without the 1 pF the same points read 1.2020 and 1.2015 V, and psr_100k at ss_cold is 0.7 to 1.4 dB better (-39.4 against -38.7 dB at 10 mA and 85 C), so the capacitor was taken out again. At ss_cold with the input ramped to 2.0 V, power-up with en tied to the input overshot by 6.5 % with the capacitor and by 0.0002 % without it (`signoff sim` of power_up on benches/crossings.toml, core extracted).
- The datasheet gives en's high level as the input less 0.4 V or more, from the run at ff_wcs above. We did not harden the enable input further.

Offset drift on one mismatch sample
-----------------------------------

After the booster's layout changed, sample 6 of the offset bench at ss_cold failed its drift check, 16.9 uV from 50 to 58 us against 10 uV, and printed 999 (`signoff run` at d52964a, core extracted).

- Cause: the extraction lists the booster's devices in a new order, so each seed draws its mismatch on other devices, and this draw settles slowly. The same deck with MSN2 put back to 4/1 um gives the same 16.9 uV, so the dynamic-bias change is not the cause.
- Fix: the bench runs 80 us and reads vfb from 78 to 80 us, with the same 10 uV limit on its movement since 70 to 72 us. Sample 6 moves by 0.4 uV there in the signoff run of `.ci/run` at 0d50b3e, whose bias and booster netlists, and so the draw, are those of d52964a. The bench's run time grows by a third. output_error still reads vout from 58 to 60 us, where this sample sits 11 uV below its value at 80 us, 0.001 % (a plain copy of that run's deck, core extracted).

CI over its CPU budget
----------------------

With the dynamic-bias row, its fault and the edge rows added, `.ci/run` on a clean clone of 53144bb took 19.3 minutes and 128 CPU-minutes on 8 cores, against an aim of 20 minutes and 100 CPU-minutes.

- Cause: the benches that read only settled values ran their transients with ngspice's default largest step, which is the print step (10 to 50 ns), so a run of 80 us took at least 4,000 steps after the regulator had settled. amplifier_offset and output_error, 30 samples at four corners each, took 44 of the run's 106 minutes of ngspice time, and the dynamic-bias fault another 11.
- Fix: those benches give the transient a largest step of 500 ns, so the step grows once the start-up is over. Between the signoff runs of 53144bb and df7ff0b no figure moved by more than 0.002 mV (load_regulation at ss_cold) or 0.001 uA (quiescent), and a sample of the offset bench ran in 2.5 to 3.5 s against 9 to 10 s. `.ci/run` on a clean clone of df7ff0b took 11.9 minutes and 69 CPU-minutes. The start-up, load-step and edge benches keep their fine steps, since they read the transient itself.

Bias mirror drawn in narrow fingers
-----------------------------------

The bias block was first drawn (7bf1d5d) with its PMOS mirror XMPA and XMPB as ABBA in fingers of 1 um, four of each. The bias_startup bench then read a settled load current of 10.55 uA at tt against 11.49 uA with the schematic bias, and 5 to 10 % less at the other corners (`signoff run signoff/hogtide_blocks.toml` at 7bf1d5d, and `signoff sim --schematic` of the same bench). LVS passed, since it sums the fingers to the schematic's width.

- Cause: every mirror that pbias drives in the error amplifier and the booster has fingers of 4 um, and the narrow-width effect shifts the threshold of a 1 um finger. The diode XMPB therefore set a lower current in each of its copies.
- Fix: XMPA and XMPB are one 4 um finger each about a shared vin strip, with a dummy island on either side (d6af9e6). The bench then reads 11.49 uA at tt, the schematic's figure.

Wide-metal spacing unmeasured between two wide lines
----------------------------------------------------

On the drawn pass device `scripts/rules.py` printed its sentinel for no Metal2 to Metal5 space found, where the Metal2 stripes over the rows stand 0.25 um apart over 38 um. The kit's DRC deck passed them, and 0.25 um keeps the 0.24 um rule.

- Cause: KLayout's separation check shields a pair by any edge that lies between its two edges, and a wide line's own edge lies on the metal's edge. Every pair between two wide lines was hidden, and only a wide line beside a narrow one was measured. The booster's figures in the README were wrong in the same way (none within 2.4 um on Metal2 to Metal5, 1.8 um for the 10 um class).
- Fix: shielding is off, and pairs measured through metal are dropped as before (03565bc). New test cases put two wide lines of every class side by side at the rule and 0.01 um below it, and a Metal2 comb with a 0.25 um notch. `make rules` at 4ea3581 reads 1.2 um for both of the booster's classes and 0.25 um on the pass device.

Ramp capacitor over the largest MIM device
------------------------------------------

The soft-start ramp's capacitor was one 100 by 100 um cap_cmim in the schematic, 10,000 um2, where the kit's MIM.g allows 5,625 um2 for one device (SG13G2 Layout Rules, section 6.11 MIM).

- Fix: the schematic gives it as two units of 50 by 100 um and the layout draws them side by side (7bf1d5d). The booster's Cc, drawn as two halves since its first layout, now has its two units in the schematic too (b857bb3).

Start-up fault on the drawn bias
--------------------------------

The planted fault startup_dead moved XMNST's drain from pbias to nbias in the bias schematic alone. Once the bias is drawn, every bench runs its extraction, so the patched schematic would only fail LVS and leave the rows that the fault names untouched.

- Fix: the patch makes the same slip in layout/bias.py, which takes the drain's riser to the nbias track, and the fault rebuilds the layout (7932e95). It still fails psr_100k and startup_time.

Damping resistor's length caught by LVS
---------------------------------------

The plan held that LVS does not compare resistor bodies, so that only the output_cap row would catch a slip in the damping resistor's drawn length. A patched copy of the layout of b773fa1 with the resistor drawn 1.3 um long, run through `signoff run` of a configuration holding the output capacitor alone, failed LVS with "XRD is rhigh W=15 L=1 in the schematic and W=15 L=1.3 in the layout", and no bench ran.

- We keep the slip as the planted fault damping_length of signoff/hogtide_blocks.toml, judged by lvs. The output_cap row still guards the series resistance that LVS does not see, such as the wiring to the resistor's heads.

Gate margin read as 415 degrees
-------------------------------

With the five leaves drawn, the stability bench printed a phase margin at the pass gate of 415 degrees at ss_cold and ss_hot, 2.0 V, 0 mA, -20 C (a `signoff run signoff/hogtide.toml` of the circuit of 7932e95). The row passed, but on a meaningless figure.

- Cause: broken at the gate, the loop has a lightly damped pair near 800 Hz, where its gain is near 150 dB. With the schematic bias and pass device the pair lies just in the left half-plane and turns the phase down by half a turn. With the extracted ones it lies just in the right half-plane and turns the phase up by half a turn, and the bench took the margin from the unwrapped phase (+235 degrees at crossover). The loop gain passes +180 degrees near 800 Hz with about 150 dB of gain, so its Nyquist plot circles -1 once for each right-half-plane pole, which a stable closed loop needs. The vfb loop reads 66.5 degrees of margin and a floor of -172 degrees at the same point.
- Fix: the bench reads the phase at crossover within the turn from -360 to 0 degrees, which gives 55.2 degrees at that point, the angle from -1 (ec64c39). A new test puts a right-half-plane pair behind the known loop of tests/cases/tian_known_loop.sp and reads its margin within 1 degree.

Fault builds racing in the kit's PCell library
----------------------------------------------

`.ci/run` on a clean clone of ec64c39 failed two of the four faults of signoff/hogtide.toml before their rows ran. The build of dynamic_bias_feed stopped with "No such file or directory: '/tmp/pnpMPA_code_pre.py'" and that of startup_dead with "PCell rhigh not found in library SG13_dev".

- Cause: signoff builds the faults in parallel, and two of them now rebuild the layout. The kit's PCell library writes each preprocessed module under one fixed name in the temporary folder and deletes it after loading, so two KLayout runs at once delete each other's files.
- Fix: scripts/layout.tcl gives each run its own temporary folder under build/layout and removes it afterwards. Three pairs of `make layout` started together then built every cell.

Overshoot on power-up to 2.0 V
------------------------------

With the five leaves drawn, `make crossings` at 0d409bd found power-up with en tied to an input ramped to 2.0 V overshooting at -20 C and no load: 17.5 % at ss_cold, 14.2 % at tt_wcs and 8.9 % at ff_wcs, against the 5 % of the power_up_overshoot row. The row itself ramps the input to 1.5 V, where there is no overshoot, and the run at 2a78c47 with only the error amplifier and booster drawn had none at 2.0 V either.

- Cause: while the gate clamp holds the pass device off during the ramp, the booster winds up. When the clamp lets go near 10.3 us the booster pulls the gate to about 0.9 V below the input before the error amplifier, still on its soft start, takes control, and vout rises at tens of mA into 200 pF. With the schematic pass device the same dive peaked vout at 1.107 V at ss_cold, 2.0 V, -20 C, below the final 1.2 V. With only the pass device drawn it peaked at 1.342 V (11.8 %), and with all five drawn at 1.409 V (`signoff sim` of power_up at 0d409bd with each new layout key alone, and plain ngspice copies of the crossing's deck reading the gate, all extracted but for the leaves left as schematics). The drawn device's wiring and junctions did not cause the dive, they took away the margin that hid it.
- Not fixed. It is the windup of review case A1, whose three recorded attempts at anti-windup (Overshoot on recovery from dropout) failed. The case stands on the pending list as a miss of the crossings, and the datasheet states it.

Overshoot at start-up from a slow enable edge
---------------------------------------------

With en ramped in 20 us instead of the startup bench's 100 ns, start-up with no load overshot by 14.0 % at tt (1.8 V, 27 C) and by 33.9 % at ss_cold's transistors and passives with 2.0 V in and -20 C, against 5 %. These were plain ngspice copies of the startup bench's deck from `signoff sim` at a8c017b, five leaves drawn and extracted, with only the en source changed. With the bench's own edge the four corners overshoot by 0.002 % at most (the signoff run of `.ci/run` at 4ea3581, five leaves drawn).

- Cause: en drives PMOS switches directly (the booster's gate clamp MCL, its driver clamps MOU1 and MOU2 and the bias block's MPOFF) and local inverters for enb, which switch near half the input. On a slow edge the bias and the soft-start ramp start while MCL is still partly on, and the error amplifier and booster wind up against the clamped gate, the windup of review case A1. When the clamp lets go the booster pulls the gate down, and vout leaps above its final value before the soft start takes it back.
- With the bench's own edge at that ss_cold case, some mismatch samples overshoot by more than 5 % too (datasheet, after the electrical characteristics). The startup rows run without mismatch, so no row sees it.
- Not fixed. The datasheet requires en to rise within 100 ns once the input is up, and the fix belongs with that of case A1.

Model defaults used at other corners
------------------------------------

The README and the datasheet gave the model's defaults as the tt fit and the model_psr figure as the worst over the corners, but did not say that each corner's figure comes from that corner's own fit. A chip simulation that kept the defaults got the tt model at every corner.

- Effect: kept at ss_hot, the defaults miss the transistors' rejection at 100 kHz with no load by more than the specification's 3 dB (datasheet, Model, which names the runs).
- Fix: the README and the datasheet say that the defaults hold at tt alone, and give the command that writes another corner's parameters and how the instance takes them.

Model testbench's undershoot set by its staircase
-------------------------------------------------

The datasheet set the model testbench's 19.8 mV of undershoot (`make model` at 0d409bd, model defaults) beside the 19.1 mV of the transistors' load_step bench at tt (the signoff run of `.ci/run` at 4ea3581, five leaves drawn), and the README called the testbench's ramp a load step with 1 us edges.

- Cause: the testbench ramps the load in 100 instantaneous steps of 99 uA, 10 ns apart. Each step drops vout at once through the output capacitor's damping resistor, by up to 10 mV (99 uA through the 101.8 ohm of the output_series_resistance row), and those drops set the dip. A copy of the testbench with the same ramp in 1,000 steps of 1 ns gives 16.2 mV (Icarus at a8c017b, model defaults), so the closeness to 19.1 mV came from the staircase.
- Fix: the comparison is withdrawn, and the README, the datasheet and the testbench's comment say what the ramp is. `make curves` drives the model through the same 10 ns steps, and the datasheet says how that curve is sampled.
