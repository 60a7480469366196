# hogtide

hogtide is a capacitor-less low-dropout regulator that makes 1.2 V for the analog domain of a wearable biosensor chip on IHP SG13G2. It runs from an input of 1.5 to 2.0 V, for loads of 0 to 10 mA, with 200 pF of cap_cmim on chip, from -20 to 85 C. Every device is sg13_hv. Its main figure is supply rejection held over the whole load range.

The loop is gate-pole dominant with a loop-gain booster. A secondary amplifier and a source-follower subtractor pin the error amplifier's output ve at its balance level vref2, and their parallel paths give a left-half-plane zero below crossover. A class-AB gate driver, whose bias grows with the sensed load current, drives the pass gate. Current-buffer compensation (10 pF from vout into the source of an NMOS common-gate stage) makes the gate pole dominant.

```
                 vref (0.4 V)   ramp
                     |           |
 vfb ----------> error_amp --ve--> booster --gate--> pass_device --> vout --+--> load
  ^                                 ^  ^  ^               | sense           +-- output_cap (200 pF)
  |                                 |  |  +-- vout (current-buffer Cc) -----+
  |                                 |  +----- sense <-----+                 |
  |                          vref2, bias                                    |
  +---------------- divider (rhigh, 3:1) <----------------------------------+
 en --> bias (beta multiplier, start-up, soft-start ramp) --> nbias, pbias, vref2, ramp
```

## Blocks

| cell | function | ports |
| --- | --- | --- |
| pass_device | 1400/0.45 um pass PMOS and its 0.3 um sense copy | vin gate vout sense |
| error_amp | PMOS-input single stage with a soft-start input beside vref, load balanced at d3 | vin vss inp ramp inn out nbias pbias |
| booster | secondary amplifier, subtractor, class-AB driver, NMOS current buffer, enable clamps | vin vss ve vref2 gate vout sense en nbias pbias |
| bias | beta multiplier with level start-up, vref2 replica, soft-start ramp | vin vss en nbias pbias vref2 ramp |
| divider | six rhigh units, ratio 3 | vout vss vfb |
| output_cap | 25 cap_cmim units of 8 pF | vout vss |

Each leaf is an xschem schematic in `xschem/`. The top level `spice/hogtide.spice` is hand-written SPICE with the ports vin, vss, vout, en (active high, input-level logic) and vref.

## Results

RESULTS_TABLE

## Use

- `make sim` netlists the schematics and runs the benches at the typical corner, then prints their figures.
- `make check` is the test command. It builds the netlists from source, runs the scripts' own tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

The project needs `signoff`, the sign-off command installed on the design machines. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. Other tools are xschem, ngspice, Tcl with tcllib and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages that are missing and runs `make check`.

## Documents

- `doc/design_review.rst` holds the review of the plan, each case with its fix and the run that covers it.
- `doc/design_notes.rst` holds each design failure met, with its cause and fix.
- `signoff/pending` lists every row that is not met yet, and every part not yet built.
