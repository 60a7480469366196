Crossings of the specification's ranges
=======================================

This note is written by scripts/crossings.tcl (`make crossings`), so edit the script and not the note.

We ran the shortest bench of each block once, outside CI, at the crossings that the specification's ranges allow. Each bench ran at six cases of transistor and passive corners, and in each case at an input of 1.5 and 2.0 V and at -20 and 85 C, through `signoff sim` of the configuration benches/crossings.toml. The named corners leave these cases out, so we run them once to find any case where a block stops working or misses a row. The calls took about 45 minutes on 2 cores.

The run used commit 3539008, with no uncommitted change in xschem/, spice/, layout/, signoff/ or the bench decks.

The netlists were no older than their schematics, and the netlists, layouts, top level, decks and configurations were the same at the end of the run as at its start.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
   * - regulation
     - pass device and divider
   * - psr
     - error amplifier and booster
   * - stability
     - the loop
   * - startup
     - bias and its start-up
   * - load_step
     - the load step

The figures are from the extracted layouts of booster, error_amp (netlists that signoff extracted, in each run's netlists folder) with the schematics of bias, divider, output_cap, pass_device.

signoff printed this view for the calls:

- Schematic of bias, pass_device, divider, output_cap

At the time of the run signoff/hogtide.toml gave a layout key to error_amp (build/layout/error_amp.gds), booster (build/layout/booster.gds). The line above is the view as signoff printed it.

Cases
-----

The corners ss_cold, ss_hot and ff_hot are the specification's, and ff_wcs, tt_wcs and tt_bcs are added in benches/crossings.toml, which includes signoff/hogtide.toml. Each corner's own input and temperature are replaced by the sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
     - Bipolars
     - Defined in
   * - ss_cold
     - ss
     - wcs
     - wcs
     - signoff/hogtide.limits.toml
   * - ss_hot
     - ss
     - bcs
     - wcs
     - signoff/hogtide.limits.toml
   * - ff_hot
     - ff
     - bcs
     - bcs
     - signoff/hogtide.limits.toml
   * - ff_wcs
     - ff
     - wcs
     - bcs
     - benches/crossings.toml
   * - tt_wcs
     - tt
     - wcs
     - typical
     - benches/crossings.toml
   * - tt_bcs
     - tt
     - bcs
     - typical
     - benches/crossings.toml

How the sweep meets the rows
----------------------------

- `--at vdd=1.5,2.0 --at temp=-20,85` replaces the corner's input and temperature and also a row's own. The rows that fix the input at 1.5 V in their `at` (psr_100k, undershoot and their stretch rows) therefore ran and were judged at 2.0 V as well, outside the condition that the specification states for them.
- `--corner` replaces each row's corners, so regulation_tt, which the specification holds at tt alone, ran at every case.
- The loads are the rows' own. Rows with `iload` in their `at` ran at each of those loads, and load_step runs its own 0.1 to 10 mA program.
- A stretch row gates nothing and is printed for reference.

Results
-------

Each table gives a row's worst figure over the four crossings of input and temperature (and over the row's loads) at each corner, where it fell, the row's limit and signoff's verdict. Run CORNER of bench BENCH is in build/signoff/crossings/CORNER.BENCH, with its output in build/signoff/crossings/CORNER.BENCH.log.

regulation
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Worst
     - vdd (V)
     - temp (C)
     - Load
     - Limit
     - Verdict
   * - ss_cold
     - regulation_tt
     - 1.1991 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - ss_cold
     - regulation
     - 1.1991 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - ss_hot
     - regulation_tt
     - 1.1984 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - ss_hot
     - regulation
     - 1.1984 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - ff_hot
     - regulation_tt
     - 1.1987 V
     - 2.0
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - ff_hot
     - regulation
     - 1.1987 V
     - 2.0
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - ff_wcs
     - regulation_tt
     - 1.1993 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - ff_wcs
     - regulation
     - 1.1993 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - tt_wcs
     - regulation_tt
     - 1.1992 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - tt_wcs
     - regulation
     - 1.1992 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - tt_bcs
     - regulation_tt
     - 1.1986 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic
   * - tt_bcs
     - regulation
     - 1.1986 V
     - 1.5
     - 85.0
     - 10 mA
     - at least 1.164, at most 1.236
     - met on the schematic

psr
~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Worst
     - vdd (V)
     - temp (C)
     - Load
     - Limit
     - Verdict
   * - ss_cold
     - psr_100k
     - -39.676 dB
     - 1.5
     - 85.0
     - 10 mA
     - at most -26
     - met on the schematic
   * - ss_cold
     - psr_100k_stretch
     - -39.676 dB
     - 1.5
     - 85.0
     - 10 mA
     - at most -32
     - met on the schematic (stretch)
   * - ss_hot
     - psr_100k
     - -43.156 dB
     - 1.5
     - 85.0
     - 0 mA
     - at most -26
     - met on the schematic
   * - ss_hot
     - psr_100k_stretch
     - -43.156 dB
     - 1.5
     - 85.0
     - 0 mA
     - at most -32
     - met on the schematic (stretch)
   * - ff_hot
     - psr_100k
     - -48.038 dB
     - 1.5
     - 85.0
     - 10 mA
     - at most -26
     - met on the schematic
   * - ff_hot
     - psr_100k_stretch
     - -48.038 dB
     - 1.5
     - 85.0
     - 10 mA
     - at most -32
     - met on the schematic (stretch)
   * - ff_wcs
     - psr_100k
     - -42.246 dB
     - 1.5
     - 85.0
     - 10 mA
     - at most -26
     - met on the schematic
   * - ff_wcs
     - psr_100k_stretch
     - -42.246 dB
     - 1.5
     - 85.0
     - 10 mA
     - at most -32
     - met on the schematic (stretch)
   * - tt_wcs
     - psr_100k
     - -41.234 dB
     - 1.5
     - 85.0
     - 10 mA
     - at most -26
     - met on the schematic
   * - tt_wcs
     - psr_100k_stretch
     - -41.234 dB
     - 1.5
     - 85.0
     - 10 mA
     - at most -32
     - met on the schematic (stretch)
   * - tt_bcs
     - psr_100k
     - -46.607 dB
     - 1.5
     - 85.0
     - 0 mA
     - at most -26
     - met on the schematic
   * - tt_bcs
     - psr_100k_stretch
     - -46.607 dB
     - 1.5
     - 85.0
     - 0 mA
     - at most -32
     - met on the schematic (stretch)

stability
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Worst
     - vdd (V)
     - temp (C)
     - Load
     - Limit
     - Verdict
   * - ss_cold
     - phase_margin
     - 59.212 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - ss_cold
     - phase_margin_gate
     - 51.504 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - ss_hot
     - phase_margin
     - 51.97 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - ss_hot
     - phase_margin_gate
     - 50.395 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - ff_hot
     - phase_margin
     - 50.28 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - ff_hot
     - phase_margin_gate
     - 49.353 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - ff_wcs
     - phase_margin
     - -99 deg
     - 2.0
     - -20.0
     - 1 mA
     - at least 45
     - missed on the schematic
   * - ff_wcs
     - phase_margin_gate
     - 50.523 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - tt_wcs
     - phase_margin
     - 58.29 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - tt_wcs
     - phase_margin_gate
     - 50.912 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - tt_bcs
     - phase_margin
     - 51.022 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic
   * - tt_bcs
     - phase_margin_gate
     - 49.643 deg
     - 2.0
     - 85.0
     - 0 mA
     - at least 45
     - met on the schematic

startup
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Worst
     - vdd (V)
     - temp (C)
     - Load
     - Limit
     - Verdict
   * - ss_cold
     - startup_time
     - 13.758 us
     - 1.5
     - -20.0
     - 0 mA
     - at most 20
     - met on the schematic
   * - ss_cold
     - startup_overshoot
     - 8.3396e-05 %
     - 1.5
     - 85.0
     - 0 mA
     - at most 5
     - met on the schematic
   * - ss_hot
     - startup_time
     - 6.9358 us
     - 1.5
     - -20.0
     - 0 mA
     - at most 20
     - met on the schematic
   * - ss_hot
     - startup_overshoot
     - 0 %
     - 1.5
     - -20.0
     - 0 mA
     - at most 5
     - met on the schematic
   * - ff_hot
     - startup_time
     - 6.6935 us
     - 1.5
     - -20.0
     - 0 mA
     - at most 20
     - met on the schematic
   * - ff_hot
     - startup_overshoot
     - 0.0022523 %
     - 2.0
     - 85.0
     - 0 mA
     - at most 5
     - met on the schematic
   * - ff_wcs
     - startup_time
     - 13.621 us
     - 1.5
     - -20.0
     - 0 mA
     - at most 20
     - met on the schematic
   * - ff_wcs
     - startup_overshoot
     - 0 %
     - 1.5
     - -20.0
     - 0 mA
     - at most 5
     - met on the schematic
   * - tt_wcs
     - startup_time
     - 13.738 us
     - 1.5
     - -20.0
     - 0 mA
     - at most 20
     - met on the schematic
   * - tt_wcs
     - startup_overshoot
     - 8.3369e-05 %
     - 1.5
     - -20.0
     - 10 mA
     - at most 5
     - met on the schematic
   * - tt_bcs
     - startup_time
     - 6.7535 us
     - 1.5
     - -20.0
     - 0 mA
     - at most 20
     - met on the schematic
   * - tt_bcs
     - startup_overshoot
     - 0 %
     - 1.5
     - -20.0
     - 0 mA
     - at most 5
     - met on the schematic

load_step
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Worst
     - vdd (V)
     - temp (C)
     - Load
     - Limit
     - Verdict
   * - ss_cold
     - undershoot
     - 27.515 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 200
     - met on the schematic
   * - ss_cold
     - undershoot_stretch
     - 27.515 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 120
     - met on the schematic (stretch)
   * - ss_hot
     - undershoot
     - 24.546 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 200
     - met on the schematic
   * - ss_hot
     - undershoot_stretch
     - 24.546 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 120
     - met on the schematic (stretch)
   * - ff_hot
     - undershoot
     - 24.632 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 200
     - met on the schematic
   * - ff_hot
     - undershoot_stretch
     - 24.632 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 120
     - met on the schematic (stretch)
   * - ff_wcs
     - undershoot
     - 28.059 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 200
     - met on the schematic
   * - ff_wcs
     - undershoot_stretch
     - 28.059 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 120
     - met on the schematic (stretch)
   * - tt_wcs
     - undershoot
     - 27.753 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 200
     - met on the schematic
   * - tt_wcs
     - undershoot_stretch
     - 27.753 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 120
     - met on the schematic (stretch)
   * - tt_bcs
     - undershoot
     - 24.463 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 200
     - met on the schematic
   * - tt_bcs
     - undershoot_stretch
     - 24.463 mV
     - 1.5
     - 85.0
     - the bench's own
     - at most 120
     - met on the schematic (stretch)

Misses
------

Each miss gives the row's worst figure at its corner.

- ff_wcs, stability, phase_margin: -99 deg at 2.0 V, -20.0 C, load 1 mA, against at least 45 (missed on the schematic, 12 values from -99 to 76.231, 2 outside)

Bench messages
--------------

- stability, ff_wcs_iload_0.001_temp_-20.0_vdd_2.0: loop gain at vfb: positive feedback, the phase is -94.9208 degrees at 1 Hz
- stability, ff_wcs_iload_0.001_temp_-20.0_vdd_2.0: stability: no valid margin at vfb, phase_margin_deg printed as -99
- stability, ff_wcs_iload_0.01_temp_-20.0_vdd_2.0: loop gain at vfb: positive feedback, the phase is -170.85 degrees at 1 Hz
- stability, ff_wcs_iload_0.01_temp_-20.0_vdd_2.0: stability: no valid margin at vfb, phase_margin_deg printed as -99

Commands
--------

The note was made by `make netlists` and then `make crossings`, which ran these calls:

::

   signoff sim benches/crossings.toml regulation --corner ss_cold --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_cold.regulation
   signoff sim benches/crossings.toml regulation --corner ss_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_hot.regulation
   signoff sim benches/crossings.toml regulation --corner ff_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_hot.regulation
   signoff sim benches/crossings.toml regulation --corner ff_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_wcs.regulation
   signoff sim benches/crossings.toml regulation --corner tt_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_wcs.regulation
   signoff sim benches/crossings.toml regulation --corner tt_bcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_bcs.regulation
   signoff sim benches/crossings.toml psr --corner ss_cold --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_cold.psr
   signoff sim benches/crossings.toml psr --corner ss_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_hot.psr
   signoff sim benches/crossings.toml psr --corner ff_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_hot.psr
   signoff sim benches/crossings.toml psr --corner ff_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_wcs.psr
   signoff sim benches/crossings.toml psr --corner tt_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_wcs.psr
   signoff sim benches/crossings.toml psr --corner tt_bcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_bcs.psr
   signoff sim benches/crossings.toml stability --corner ss_cold --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_cold.stability
   signoff sim benches/crossings.toml stability --corner ss_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_hot.stability
   signoff sim benches/crossings.toml stability --corner ff_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_hot.stability
   signoff sim benches/crossings.toml stability --corner ff_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_wcs.stability
   signoff sim benches/crossings.toml stability --corner tt_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_wcs.stability
   signoff sim benches/crossings.toml stability --corner tt_bcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_bcs.stability
   signoff sim benches/crossings.toml startup --corner ss_cold --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_cold.startup
   signoff sim benches/crossings.toml startup --corner ss_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_hot.startup
   signoff sim benches/crossings.toml startup --corner ff_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_hot.startup
   signoff sim benches/crossings.toml startup --corner ff_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_wcs.startup
   signoff sim benches/crossings.toml startup --corner tt_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_wcs.startup
   signoff sim benches/crossings.toml startup --corner tt_bcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_bcs.startup
   signoff sim benches/crossings.toml load_step --corner ss_cold --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_cold.load_step
   signoff sim benches/crossings.toml load_step --corner ss_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ss_hot.load_step
   signoff sim benches/crossings.toml load_step --corner ff_hot --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_hot.load_step
   signoff sim benches/crossings.toml load_step --corner ff_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/ff_wcs.load_step
   signoff sim benches/crossings.toml load_step --corner tt_wcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_wcs.load_step
   signoff sim benches/crossings.toml load_step --corner tt_bcs --at vdd=1.5,2.0 --at temp=-20,85 -j 2 --out build/signoff/crossings/tt_bcs.load_step
