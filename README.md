# hogtide

hogtide is a capacitor-less low-dropout regulator that makes 1.2 V for the analog domain of a wearable biosensor chip on IHP SG13G2. It runs from an input of 1.5 to 2.0 V, for loads of 0 to 10 mA, with 200 pF of cap_cmim on chip, from -20 to 85 C. Every device is sg13_hv. Its main figure is supply rejection held over the whole load range.

The loop is gate-pole dominant with a loop-gain booster. A secondary amplifier and a source-follower subtractor pin the error amplifier's output ve at the amplifier's own balance node (vref2), and their parallel paths give a left-half-plane zero below crossover. A push-pull gate driver, whose bias grows with the sensed load current, drives the pass gate. Current-buffer compensation (10 pF from vout into the source of an NMOS common-gate stage) makes the gate pole dominant. The output capacitor returns to ground through about 100 ohm, so the buffer's local loop through the pass device keeps one integrator where it crosses unity.

```
                 vref (0.4 V)   ramp
                     |           |
 vfb ----------> error_amp --ve--> booster --gate--> pass_device --> vout --+--> load
  ^                                 ^  ^  ^               | sense           +-- output_cap (200 pF)
  |                                 |  |  +-- vout (current-buffer Cc) -----+
  |                                 |  +----- sense <-----+                 |
  |                 vref2 (bal) from error_amp, bias                          |
  +---------------- divider (rhigh, 3:1) <----------------------------------+
 en --> bias (beta multiplier, start-up, soft-start ramp) --> nbias, pbias, ramp
```

## Blocks

| cell | function | ports |
| --- | --- | --- |
| pass_device | 1400/0.45 um pass PMOS and its 0.3 um sense copy | vin gate vout sense |
| error_amp | PMOS-input single stage with a soft-start input beside vref, load balanced at bal, gain set by 100 kohm from out to bal, off switches | vin vss inp ramp inn out bal nbias pbias en |
| booster | secondary amplifier, subtractor, push-pull gate driver, NMOS current buffer biased from a replica of its pull-down stack, enable clamps and off switches | vin vss ve vref2 gate vout sense en nbias pbias |
| bias | beta multiplier with level start-up, soft-start ramp | vin vss en nbias pbias ramp |
| divider | six rhigh units, ratio 3 | vout vss vfb |
| output_cap | 25 cap_cmim units of 8 pF returned to vss through about 100 ohm of rhigh | vout vss |

Each leaf is an xschem schematic in `xschem/` with its symbol beside it. The .sch files are the sources, drawn and edited in xschem, with vin at the top, vss at the bottom and the signal flowing from left to right. A text beside each device gives the reason for its size, and we change a size and its reason together. The top level `spice/hogtide.spice` is hand-written SPICE with the ports vin, vss, vout, en (active high, input-level logic) and vref.

## Layout

The error amplifier and the booster are drawn by `layout/error_amp.py` and `layout/booster.py`, which place the kit's PCells and draw every wire and via explicitly, with no router (`make layout` writes build/layout/). The error amplifier's input pair and load are in common centroid with dummies, and the secondary amplifier's pair, the subtractor's follower and replica, the driver pair and the mirrors are interdigitated. The current buffer's Cc is drawn in two halves with its bottom plate on vout and no lower metal under it.

| cell | size | area |
| --- | --- | --- |
| error_amp | 65.5 by 31.5 um | 2,065 um2 |
| booster | 153.8 by 90.8 um | 13,965 um2 |

The sizes are those that `make layout` prints for each GDS, and the areas those that `signoff run signoff/hogtide_core.toml` prints on its figures line.

![The drawn core, booster on the left and error amplifier on the right](doc/core_layout.png)

The picture is made by `make layout_png` from the GDS. `signoff run signoff/hogtide_core.toml` runs the kit's DRC and LVS on both cells, extracts them with Magic, and judges psr_100k_core with the extracted core in the psr deck. `make rules` measures two of the kit's rules with our own script (scripts/rules.py) and prints each as a figure.

| rule | error_amp | booster | limit |
| --- | --- | --- | --- |
| LU.b, largest distance from N+ outside an NWell to a substrate tie | 10.5 um | 8.5 um | 20 um or less |
| Metal1 wider than 0.3 um, smallest space over a run above 1 um | 0.65 um | 0.86 um | 0.22 um or more |
| Metal2 to Metal5 wider than 0.39 um, smallest space over a run above 1 um | none within 2.4 um | none within 2.4 um | 0.24 um or more |
| Metal1 to Metal5 wider than 10 um, smallest space over a run above 10 um | no such metal | 1.8 um | 0.6 um or more |
| TopMetal2 wider than 5 um, smallest space over a run above 50 um | no such metal | no such metal | 5 um or more |

These figures are from `make rules` at the commit that adds this table. A class with no pair of shapes in it prints no space, and the script says so.

## Results

All figures below come from one `signoff run signoff/hogtide.toml` at the commit that adds this table. The view column says which netlists the benches ran: the error amplifier and booster are extracted from their layouts by Magic, and bias, pass_device, divider and output_cap come from their schematics. A range gives the least and greatest figure over the row's loads, inputs and temperatures at that corner. Output error is mean minus and plus three sigma of 30 mismatch samples.

| row | limit | view | tt | ss_cold | ss_hot | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| regulation_tt | 1.164 to 1.236 V | extracted core | 1.199 V | not run | not run | not run | met |
| regulation | 1.164 to 1.236 V | extracted core | 1.198 to 1.199 V | 1.198 to 1.199 V | 1.197 to 1.199 V | 1.198 to 1.199 V | met |
| psr_100k | -26 dB or better, extracted core | extracted core | -47.6 to -39.3 dB | -46.5 to -34.8 dB | -45.4 to -36.4 dB | -48.8 to -44.1 dB | met |
| phase_margin | 45 deg or more | extracted core | 61.8 to 78.1 deg | 64.2 to 79.4 deg | 59.4 to 75.9 deg | 59.2 to 76.3 deg | met |
| phase_margin_gate (project row) | 45 deg or more | extracted core | 66.5 to 97.1 deg | 66.6 to 97.5 deg | 67.1 to 98.4 deg | 67.0 to 96.7 deg | met |
| undershoot | 200 mV or less | extracted core | 33.2 mV | 35.3 mV | 32.8 mV | 31.8 mV | met |
| load_regulation | 10 mV or less | extracted core | 0.03 to 0.09 mV | 0.04 to 0.09 mV | 0.04 to 0.10 mV | 0.03 to 0.10 mV | met |
| output_error | -3 to +3 % | extracted core | -1.54 to +1.43 % | -1.44 to +1.38 % | -1.89 to +1.60 % | -1.77 to +1.52 % | met |
| quiescent | 120 uA or less | extracted core | 55.5 uA | not run | not run | not run | met |
| startup_time | 20 us or less | extracted core | 7.9 us | 13.4 us | 7.4 us | 5.0 us | met |
| startup_overshoot | 5 % or less | extracted core | 0.04 % | 0.02 % | 0.00 % | 0.02 % | met |
| model_psr | 3 dB or less | model | | | | | open, the model is not built |
| psr_100k_stretch | -32 dB or better | extracted core | -39.3 dB | -34.8 dB | -36.4 dB | -44.1 dB | met |
| undershoot_stretch | 120 mV or less | extracted core | 33.2 mV | 35.3 mV | 32.8 mV | 31.8 mV | met |

The corners are tt (1.8 V, 27 C), ss_cold (1.5 V, -20 C, resistors and capacitors at their worst case), ss_hot (1.5 V, 85 C, slow transistors with resistors and capacitors at their best case) and ff_hot (2.0 V, 85 C, best case). Rows that set their own input or temperature run at those values at each corner, and psr_100k and both margins run at -20 and 85 C at every corner. signoff marks these rows "met on the schematic" and its values.csv names the netlist "schematic", although each run's cells.spice holds Magic's extraction of error_amp and booster, which we read in the psr, stability and startup runs.

`signoff run signoff/hogtide_core.toml` at the same commit gives psr_100k_core of -34.8 dB at worst (ss_cold, 10 mA, 85 C), met on the extracted core, with DRC and LVS clean and SIGNOFF PASS. Its layout fault, which merges the input pair's NWell with the mirror's, is caught by LVS. With en low the startup bench prints the disabled input current, 0.07 nA at tt and 14.4 nA at ff_hot, a figure with no limit. The crossings outside the four corners are in doc/crossings.rst, where no row missed in any of its 30 runs. The model, its fault, the datasheet's electrical characteristics and schematics drawn as sources (review case R4) are not built yet, and `signoff/pending` lists them. The draft datasheet holds the error budget and the plots.

## Use

- `make sim` netlists the schematics and runs the benches at the typical corner, then prints their figures.
- `make layout` builds the drawn core's GDS in build/layout/, and `make layout_png` draws doc/core_layout.png from it.
- `make rules` prints our own measure of LU.b and the wide-metal spacing rules on the drawn core.
- `make plots` runs the psr, stability, load_step and startup benches through `signoff sim` with the extracted core, and draws the datasheet's plots into doc/plots/ from the curves that the benches write into their run folders. It needs gnuplot, from the Debian package gnuplot-nox, which `.ci/run` does not install because CI does not make the plots.
- `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges and writes doc/crossings.rst. It took 43 minutes at the commit that adds doc/crossings.rst and is not part of CI.
- `make check` is the test command. It builds the netlists and the layout from source, runs the scripts' own tests and rule measures, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

The project needs `signoff`, the sign-off command installed on the design machines. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. Other tools are xschem, ngspice, KLayout with its Python module (`$PYTHON_EXE`), Tcl with tcllib and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages that are missing and runs `make check`.

## Documents

- `doc/datasheet.rst` is the draft datasheet, with the error budget and the plots.
- `doc/design_review.rst` holds the reviews of the plan and of the first circuit, each case with its fix and the run that covers it.
- `doc/design_notes.rst` holds each design failure met, with its cause and fix.
- `doc/crossings.rst` holds the runs at the crossings of the specification's ranges, misses included.
- `signoff/pending` lists every row that is not met yet, and every part not yet built.
