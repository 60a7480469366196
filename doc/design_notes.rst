Design notes
============

Each entry is a failure met while designing the first cut at the typical corner, with its cause and its fix. The figures come from plain ngspice runs of the schematic-level leaves at tt, 1.5 V, unless an entry says otherwise.

Loop unstable, both high-impedance nodes integrating
----------------------------------------------------

The first closed loop crossed over at 4 to 10 MHz with a negative phase margin at 0, 1 and 10 mA.

- Cause: the error amplifier's output ve was a bare high-impedance node (tens of megohms against about 0.1 pF), so its pole sat far below crossover, next to the gate pole that the current buffer makes dominant. Two integrators in the loop give 180 degrees of lag.
- Fix: a 100 kohm rhigh from ve to the diode-side node d3 of the error amplifier's load sets its gain near 15 and moves the ve pole above 5 MHz. The resistor carries no current at balance, because d3 and ve sit at the same level, so it costs no offset. The driver pair got 15 kohm of source degeneration. The crossover fell to 0.7 MHz at tt with 65 degrees or more.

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
