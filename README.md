# hogtide

hogtide is a capacitor-less low-dropout regulator that makes 1.2 V for the analog domain of a wearable biosensor chip on IHP SG13G2. It runs from an input of 1.5 to 2.0 V, for loads of 0 to 10 mA, with 200 pF of cap_cmim on chip, from -20 to 85 C. Every device is sg13_hv. Its main figure is supply rejection held over the whole load range.

The loop is gate-pole dominant with a loop-gain booster. A secondary amplifier and a source-follower subtractor pin the error amplifier's output ve at the amplifier's own balance node (vref2), and their parallel paths give a left-half-plane zero below crossover. A push-pull gate driver, whose bias grows with the sensed load current, drives the pass gate. Current-buffer compensation (10 pF from vout into the source of an NMOS common-gate stage) makes the gate pole dominant.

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
| error_amp | PMOS-input single stage with a soft-start input beside vref, load balanced at bal, gain set by 100 kohm from out to bal | vin vss inp ramp inn out bal nbias pbias |
| booster | secondary amplifier, subtractor, push-pull gate driver, NMOS current buffer, enable clamps | vin vss ve vref2 gate vout sense en nbias pbias |
| bias | beta multiplier with level start-up, soft-start ramp | vin vss en nbias pbias ramp |
| divider | six rhigh units, ratio 3 | vout vss vfb |
| output_cap | 25 cap_cmim units of 8 pF | vout vss |

Each leaf is an xschem schematic in `xschem/`. The top level `spice/hogtide.spice` is hand-written SPICE with the ports vin, vss, vout, en (active high, input-level logic) and vref.

## Results

All figures below come from one `signoff run signoff/hogtide.toml` on the schematic view (xschem netlists of every leaf, no layout extracted), at the commit that adds this table. A range gives the least and greatest figure over the row's loads, inputs and temperatures at that corner. Output error is mean minus and plus three sigma of 30 mismatch samples.

| row | limit | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- |
| regulation_tt | 1.164 to 1.236 V | 1.197 to 1.198 V | not run | not run | met |
| regulation | 1.164 to 1.236 V | 1.196 to 1.198 V | 1.197 to 1.198 V | 1.196 to 1.198 V | met |
| psr_100k | -26 dB or better, extracted core | -44.3 to -39.2 dB | -40.8 to -36.0 dB | -47.3 to -44.0 dB | met on the schematic, open until the core is extracted |
| phase_margin | 45 deg or more | 62.8 to 76.7 deg | 66.6 to 77.7 deg | 58.0 to 74.4 deg | met |
| undershoot | 200 mV or less | 54.5 mV | 60.2 mV | 48.0 mV | met |
| load_regulation | 10 mV or less | 0.17 to 0.33 mV | 0.18 to 0.34 mV | 0.16 to 0.31 mV | met |
| output_error | -3 to +3 % | -1.86 to +1.60 % | -1.73 to +1.59 % | -2.14 to +1.57 % | met |
| quiescent | 120 uA or less | 55.0 uA | not run | not run | met |
| startup_time | 20 us or less | 7.9 us | 13.4 us | 5.0 us | met |
| startup_overshoot | 5 % or less | 0.03 % | 0.01 % | 0.01 % | met |
| model_psr | 3 dB or less | | | | open, the model is not built |
| psr_100k_stretch | -32 dB or better | -39.2 dB | -36.0 dB | -44.0 dB | met |
| undershoot_stretch | 120 mV or less | 54.5 mV | 60.2 mV | 48.0 mV | met |

The corners are tt (1.8 V, 27 C), ss_cold (1.5 V, -20 C, resistors and capacitors at their worst case) and ff_hot (2.0 V, 85 C, best case). Rows that set their own input or temperature run at those values at each corner. The crossings outside the three corners, the drawn core and the model are not done yet, and `signoff/pending` lists them.

## Use

- `make sim` netlists the schematics and runs the benches at the typical corner, then prints their figures.
- `make check` is the test command. It builds the netlists from source, runs the scripts' own tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

The project needs `signoff`, the sign-off command installed on the design machines. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. Other tools are xschem, ngspice, Tcl with tcllib and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages that are missing and runs `make check`.

## Documents

- `doc/design_review.rst` holds the review of the plan, each case with its fix and the run that covers it.
- `doc/design_notes.rst` holds each design failure met, with its cause and fix.
- `signoff/pending` lists every row that is not met yet, and every part not yet built.
