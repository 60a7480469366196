# hogtide

hogtide is a capacitor-less low-dropout regulator that makes 1.2 V for the analog domain of a wearable biosensor chip on IHP SG13G2. It runs from an input of 1.5 to 2.0 V, for loads of 0 to 10 mA, with 200 pF of cap_cmim on chip, from -20 to 85 C. Every device is sg13_hv. Its main figure is supply rejection held over the whole load range.

On a design machine with the tools below and the kit under `$PDK_ROOT`, a fresh clone needs two commands:

```
bash .ci/run    # installs the Debian packages that are missing, then runs the tests (make check)
make sim        # the main job: netlists, the drawn leaves, and every bench at the typical corner
```

The loop is gate-pole dominant with a loop-gain booster. A secondary amplifier and a source-follower subtractor pin the error amplifier's output ve at the amplifier's own balance node (vref2), and their parallel paths give a left-half-plane zero below crossover. A push-pull gate driver drives the pass gate. About a twenty-fifth of the sensed load current adds to the driver's bias, a share kept small because the driver's two mirrors do not track and a larger one closes a positive loop through the gate. Current-buffer compensation (13 pF from vout into the source of an NMOS common-gate stage) makes the gate pole dominant. The output capacitor returns to ground through about 100 ohm, so the buffer's local loop through the pass device keeps one integrator where it crosses unity.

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
| pass_device | 1400/0.45 um pass PMOS and its 0.3 um sense copy, with a substrate ring on vss | vin vss gate vout sense |
| error_amp | PMOS-input single stage with a soft-start input beside vref, load balanced at bal, gain set by 150 kohm from out to bal, off switches | vin vss inp ramp inn out bal nbias pbias en |
| booster | secondary amplifier, subtractor, push-pull gate driver, NMOS current buffer biased from a replica of its pull-down stack, enable clamps and off switches | vin vss ve vref2 gate vout sense en nbias pbias |
| bias | beta multiplier with level start-up, soft-start ramp | vin vss en nbias pbias ramp |
| divider | six rhigh units, ratio 3 | vout vss vfb |
| output_cap | 25 cap_cmim units of 8 pF returned to vss through about 100 ohm of rhigh | vout vss |

Each leaf is an xschem schematic in `xschem/` with its symbol beside it. The .sch files are the sources, drawn and edited in xschem, with vin at the top, vss at the bottom and the signal flowing from left to right. A text beside each device gives the reason for its size, and we change a size and its reason together. The top level `spice/hogtide.spice` is hand-written SPICE with the ports vin, vss, vout, en (active high, input-level logic, switched within 100 ns) and vref.

## Layout

Five leaves are drawn, each by a short script in `layout/` that places the kit's PCells and draws every wire and via explicitly, with no router (`make layout` writes build/layout/). The scripts for error_amp, pass_device, output_cap and bias take their boxes, vias, labels and the MOS PCell's finger positions from layout/lib/shapes.py. Only the divider is still a schematic.

- error_amp: the input pair and load in common centroid with dummies.
- booster: the secondary amplifier's pair (AABBBBAA) and loads (ABBA) in common centroid with dummies, the subtractor's follower and replica, the driver pair and the mirrors interdigitated, and the current buffer's Cc in two units with its bottom plate on vout and no lower metal under it.
- pass_device: 140 fingers of 10 um in three rows, with the sense copy in the middle of the middle row so that it shares the main device's temperature and gate. Each row's gate is fed from both of its ends, an NWell guard ring on vin surrounds the array, and a substrate ring on vss surrounds the well. The vin and vout straps are sized for twice the 10 mA at the limits of SG13G2 Process Specification, section 2.15 Maximum Current Densities.
- output_cap: 25 cap_cmim units of 73 by 73 um in a 5 by 5 array, top plates joined on TopMetal1 to vout, bottom plates on one Metal5 sheet (damp) down to the 15 by 1 um damping rhigh, and a substrate ring on vss.
- bias: the beta multiplier's PMOS mirror as A B about one vin strip and its NMOS mirror with XMNA between the halves of XMNB, each with dummies, XRB as one straight rhigh with the PCell's own length, the ramp's rhigh as five serial segments and its capacitor in two units.

| cell | size | area |
| --- | --- | --- |
| error_amp | 101.5 by 46.2 um | 4,689 um2 |
| booster | 181.2 by 111.0 um | 20,113 um2 |
| pass_device | 51.9 by 57.5 um | 2,987 um2 |
| output_cap | 380.3 by 385.1 um | 146,423 um2 |
| bias | 104.1 by 129.1 um | 13,439 um2 |
| five leaves | | 187,651 um2 |

The sizes are those that `make layout` prints for each GDS, and the areas those that `signoff run` prints on its figures line (signoff/hogtide_core.toml for error_amp and booster, signoff/hogtide_blocks.toml for the other three). The cells are not yet placed as one macro, so the last line is their sum.

The regulator holds 156,117 um2 of MIM: 133,225 in the output capacitor, 12,892 in the booster and 10,000 in the ramp capacitor, measured on the MIM layer of the GDS that `make layout` writes at 0e3dec2. That is 89 % of the kit's recommended total per chip (MIM.gR, 174,800 um2, a recommendation in SG13G2 Layout Rules, section 6.11 MIM), which leaves the rest of a chip about 18,700 um2. The output capacitor's Metal5 and TopMetal1 cover 96 and 92 % of its area (read from its GDS with KLayout), above the kit's global density limits of 60 and 70 %, so a chip must balance them with its other area. signoff runs no density rules on these cells.

![The five drawn leaves, from the left bias, booster, error_amp, output_cap and pass_device](doc/layout.png)

The picture is made by `make layout_png` from the GDS. `signoff run signoff/hogtide_core.toml` runs the kit's DRC and LVS on the error amplifier and booster and judges psr_100k_core with them extracted, and `signoff run signoff/hogtide_blocks.toml` does the same for the other three with one row on each (Drawn blocks, below). Magic writes each finger of the pass device as its own device, so `make extract` merges its 140 fingers into one device with their junction areas summed (scripts/merge_fingers.py), and every bench takes that netlist through signoff's `extracted` key. It keeps every wiring capacitance that Magic finds.

`make rules` measures two of the kit's rules with our own script (scripts/rules.py) and prints each as a figure.

| rule | error_amp | booster | pass_device | output_cap | bias | limit |
| --- | --- | --- | --- | --- | --- | --- |
| LU.b, largest distance from N+ outside an NWell to a substrate tie | 11.2 um | 8.5 um | no such N+ | no such N+ | 2.5 um | 20 um or less |
| Metal1 wider than 0.3 um, smallest space over a run above 1 um | 0.75 um | 0.86 um | 0.30 um | 1.30 um | 0.75 um | 0.22 um or more |
| Metal2 to Metal5 wider than 0.39 um, smallest space over a run above 1 um | none within 2.4 um | 1.20 um | 0.25 um | none within 2.4 um | 1.00 um | 0.24 um or more |
| Metal1 to Metal5 wider than 10 um, smallest space over a run above 10 um | no such metal | 1.20 um | no such metal | none within 6 um | none within 6 um | 0.6 um or more |
| TopMetal2 wider than 5 um, smallest space over a run above 50 um | no such metal | no such metal | no such metal | no such metal | no such metal | 5 um or more |

These figures are from `make rules` at 4ea3581. A class with no pair of shapes in it prints no space, and the script says so. Before 03565bc the script missed every space between two wide lines (doc/design_notes.rst, Wide-metal spacing unmeasured between two wide lines), and the booster's figures were given as none within 2.4 um and 1.8 um.

## Model

`model/hogtide.sv` is a real-number SystemVerilog model of the regulator for the chip's top-level simulations. Its ports are those of the transistor top, with vin, vss, vref and vout as real and en as logic, plus the load current iload as a real input. It steps at a fixed time step (1 ns by default) by backward Euler. Each step solves the gate and vout nodes as a 2 by 2 system, with every other state a first-order section. The equations are these:

- DC output from vref, the input offset and the divider's ratio, with the output resistance that the gate's own conductance against the booster's DC transconductance leaves.
- The error amplifier as a gain from vfb to ve - vref2, with a gain and a lead from vin.
- The booster as a transconductance into the gate, its DC level falling through its pole to the level above it (its left-half-plane zero), behind the driver's pole.
- The current buffer as Cc's current into the gate behind the buffer's pole, and the gate's capacitance and conductance to ground and to vin, which is the supply path that the loop divides.
- The pass device as a drain current that is a smooth curve through the four load points, with its gm, gds, Cgd and Cdb there, and the output capacitor through its damping resistor.
- The enable clamp, the soft-start ramp and the load's compliance below 0.1 V, as in the benches.

Parameters at a load between the four characterised points (0, 0.1, 1 and 10 mA) are blended by the logarithm of the pass current. With en high at time zero the model starts at its operating point, and with en low it starts off. It is valid only where it was fitted: vin at 1.5 V or a little above, 0 to 10 mA, en high after vin is up. In dropout, during a vin ramp with en high and above 10 mA it is wrong, and an unknown en reads as off (review cases M7 and M8).

The model bench (`scripts/model.tcl`, the bench model of `signoff/hogtide.toml`) fits every parameter at its corner from the blocks alone, each loaded with its next stage, at 1.5 V in with vout held at 1.2 V. The pass device runs at each load. The booster, with the pass device as its load, is balanced by bisection on ve, and its Norton admittances at the gate come from ac runs with each input in turn. Its admittance to vin is taken with ve and vref2 moving together as the error amplifier's outputs do with vin. The error amplifier, with the booster as its load, gives the gain, the offset and the supply feed. The divider, the output capacitor and the soft start run alone. The bench then runs the model with a 1 mV, 100 kHz ripple on vin at 0, 0.1, 1 and 10 mA in Icarus, runs the whole regulator's supply rejection at the same points in its own decks, and prints the largest disagreement as psr_error_db, judged by the row model_psr.

The defaults are the tt fit and hold at tt alone, as the datasheet's Model section shows. A chip simulation at another corner takes that corner's fit, which the model bench writes as a list of parameter assignments:

```
make netlists layout extract
signoff sim signoff/hogtide.toml model --corner ss_hot -j 1 --out DIR    # writes DIR/spec/model/ss_hot/parameters.svh
```

The instance takes the file as its parameters, ``hogtide #(`include "parameters.svh") ...``, with that folder on the include path, as `model/ripple.sv` does.

`make model` runs the model's self-checking testbench (`model/testbench.sv`): start-up from en, a 0.1 to 10 mA load step, a ripple at 10 mA and shut-down, with a failure printed for any unknown or out-of-range output. Its load moves in a staircase of 100 steps, 10 ns apart, so its undershoot is not the model's response to a 1 us edge (datasheet, Model). `make curves` draws the model's supply rejection from 1 kHz to 10 MHz and its load step beside the transistors' own at tt.

![Supply rejection of the model and the transistors at tt](doc/plots/model_psr.png)

## Results

All figures below come from the `signoff run signoff/hogtide.toml` of `.ci/run` on a clean clone of 4ea3581. Every bench of that run took the error amplifier, booster, pass device, output capacitor and bias extracted from their layouts (the pass device with its fingers merged, as Layout says) and the divider from its schematic, which the view column calls five drawn leaves. A range gives the least and greatest figure over the row's loads, inputs and temperatures at that corner. Output error, amplifier offset and divider ratio are mean minus and plus three sigma of 30 mismatch samples.

| row | limit | view | tt | ss_cold | ss_hot | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| regulation_tt | 1.164 to 1.236 V | five drawn leaves | 1.199 V | not run | not run | not run | met |
| regulation | 1.164 to 1.236 V | five drawn leaves | 1.199 V | 1.199 V | 1.198 to 1.199 V | 1.199 V | met |
| psr_100k | -26 dB or better, extracted core | five drawn leaves | -51.7 to -47.2 dB | -49.7 to -44.9 dB | -50.7 to -42.8 dB | -52.5 to -47.9 dB | met |
| phase_margin | 45 deg or more | five drawn leaves | 58.7 to 75.2 deg | 62.7 to 78.1 deg | 55.5 to 72.5 deg | 54.2 to 71.7 deg | met |
| phase_margin_gate (project row) | 45 deg or more | five drawn leaves | 53.6 to 90.3 deg | 54.4 to 91.2 deg | 54.2 to 91.4 deg | 53.2 to 89.4 deg | met |
| phase_floor (project row) | -180 deg or more | five drawn leaves | -172.5 to -166.5 deg | -172.6 to -164.8 deg | -172.6 to -162.2 deg | -172.4 to -167.3 deg | met |
| dynamic_bias_loop (project row) | -0.5 or more | five drawn leaves | -0.018 to +0.029 | -0.018 to +0.046 | -0.008 to +0.022 | -0.018 to +0.014 | met |
| undershoot | 200 mV or less | five drawn leaves | 19.1 mV | 19.9 mV | 18.7 mV | 18.5 mV | met |
| load_regulation | 10 mV or less | five drawn leaves | 0.000 to 0.006 mV | 0.004 to 0.005 mV | 0.001 to 0.015 mV | 0.001 to 0.008 mV | met |
| output_error | -3 to +3 % | five drawn leaves | -0.62 to +0.56 % | -0.61 to +0.57 % | -0.69 to +0.48 % | -0.66 to +0.52 % | met |
| quiescent | 120 uA or less | five drawn leaves | 56.0 uA | not run | not run | not run | met |
| startup_time | 20 us or less | five drawn leaves | 7.7 to 8.3 us | 13.5 to 14.3 us | 6.4 us | 4.5 us | met |
| startup_overshoot | 5 % or less | five drawn leaves | 0.00 % | 0.00 % | 0.00 % | 0.00 % | met |
| model_psr | 3 dB or less | model against five drawn leaves | 1.16 dB | 1.62 dB | 0.50 dB | 0.51 dB | met |
| divider_ratio (project row) | -6 to +6 mV at vout | schematic (divider) | -3.7 to +4.7 mV | -3.7 to +4.7 mV | -3.7 to +4.7 mV | -3.7 to +4.7 mV | met |
| amplifier_offset (project row) | -10.8 to +10.8 mV at vout | five drawn leaves | -4.9 to +4.2 mV | -4.7 to +4.4 mV | -5.8 to +3.4 mV | -5.4 to +3.7 mV | met |
| output_noise (project row) | 80 uVrms or less, 10 Hz to 100 kHz | five drawn leaves | 53.3 to 60.2 uVrms | 63.7 to 71.5 uVrms | 46.8 to 54.1 uVrms | 43.8 to 50.4 uVrms | met |
| dropout_recovery (project row) | 1.26 V or less | five drawn leaves | 1.200 to 1.368 V | 1.200 to 1.397 V | 1.200 to 1.334 V | 1.200 to 1.317 V | missed at 10 mA, pending |
| line_step_high (project row) | 1.25 V or less | five drawn leaves | 1.202 to 1.204 V | 1.203 to 1.205 V | 1.202 to 1.203 V | 1.201 to 1.203 V | met |
| line_step_low (project row) | 1.15 V or more | five drawn leaves | 1.195 to 1.196 V | 1.195 to 1.196 V | 1.195 to 1.196 V | 1.196 V | met |
| power_up_time (project row) | 20 us or less | five drawn leaves | 5.0 to 6.9 us | 8.2 to 10.6 us | 3.2 to 4.3 us | 2.3 to 3.5 us | met |
| power_up_overshoot (project row) | 5 % or less | five drawn leaves | 0.00 % | 0.00 % | 0.00 % | 0.00 % | met |
| psr_100k_stretch | -32 dB or better | five drawn leaves | -47.2 dB | -44.9 dB | -42.8 dB | -47.9 dB | met |
| undershoot_stretch | 120 mV or less | five drawn leaves | 19.1 mV | 19.9 mV | 18.7 mV | 18.5 mV | met |
| output_noise_stretch | 30 uVrms or less | five drawn leaves | 60.2 uVrms | 71.5 uVrms | 54.1 uVrms | 50.4 uVrms | missed, gates nothing |

The corners are tt (1.8 V, 27 C), ss_cold (1.5 V, -20 C, resistors and capacitors at their worst case), ss_hot (1.5 V, 85 C, slow transistors with resistors and capacitors at their best case) and ff_hot (2.0 V, 85 C, best case). Rows that set their own input or temperature run at those values at each corner. psr_100k, the margins, phase_floor, dynamic_bias_loop, output_noise and the edge rows (dropout_recovery, line_step_high and line_step_low, power_up_time and power_up_overshoot) run at -20 and 85 C at every corner. amplifier_offset runs at 1.5 V in at every corner. signoff marks these rows "met on the schematic" and its values.csv names the netlist "schematic", because the divider is still a schematic, although each run's cells.spice holds the extraction of the five drawn leaves.

In that run every gating row but one was met. dropout_recovery is missed at 10 mA at every corner, with 1.397 V at worst (ss_cold, -20 C) against 1.26 V, because the booster winds up while the input is low (review case A1). It stands in signoff/pending, and the design notes record three attempts at anti-windup (Overshoot on recovery from dropout). With that row pending the run ends SIGNOFF OPEN. The stretch row output_noise_stretch is missed at every point, with 43.8 to 71.5 uVrms against 30, and the datasheet's Output noise section gives the contributors. Its four planted faults are caught: the start-up device wired to nbias in the bias schematic and layout fails psr_100k and startup_time, the current buffer's Cc taken from vfb at the top level fails model_psr, and the 1:1 dynamic-bias feed put back fails dynamic_bias_loop. No bench converges by ngspice's transient fallback. With en low the startup bench prints the disabled input current, 0.07 nA at tt and 14.1 nA at ff_hot, a figure with no limit. The crossings outside the four corners are in doc/crossings.rst. At 2.0 V, -20 C and no load with the passives at their worst case, power-up with en tied to the input overshoots by up to 17.5 % (ss_cold), from the same windup as dropout_recovery. It stands on the pending list as a listed miss of the crossings, and the design notes give the case (Overshoot on power-up to 2.0 V).

Against the run before, whose benches had only the error amplifier and booster extracted (the CI run of 53144bb), the worst psr_100k moved from -39.4 dB (ss_cold, 10 mA, 85 C) to -42.8 dB (ss_hot, 0 mA, 85 C). In `signoff sim` of psr at tt on the circuit of 7932e95, with and without the three new layout keys (extracted against schematic), the drawn leaves raise the rejection at 10 mA by 5.7 to 7.3 dB and lower it at 0 to 1 mA by 1.8 to 3.7 dB. Most of the loss at light load comes from the bias block's wiring on pbias, about 18 fF to nets other than vin. With the bias alone drawn, its extraction gives -48.4 dB at tt, 0 mA, -20 C, and a plain ngspice copy of that run's deck with the wiring capacitors on pbias taken out gives -51.0 dB, against -50.9 dB with the schematic bias (same circuit). The undershoot fell from 25.4 to 19.9 mV, the worst phase margin rose from 50.4 to 54.2 degrees and that at the gate from 48.8 to 53.2 degrees (both at ff_hot, 0 mA, 2.0 V, 85 C). The other rows moved little: amplifier_offset by up to 0.5 mV, output_error by up to 0.13 %, model_psr by up to 0.2 dB, startup_time and power_up_time by up to 0.6 us, and the rest by no more than their last printed digit.

`signoff run signoff/hogtide_core.toml` in the same CI run gives psr_100k_core of -38.9 dB at worst (ss_cold, 10 mA, 85 C), met with the error amplifier and booster extracted and the other leaves from their schematics, with DRC and LVS clean and SIGNOFF PASS. Its figure was -39.4 dB before the bias schematic lost its estimated wire loads and took its ramp capacitor as two units (7bf1d5d). Its layout fault, which merges the input pair's NWell with the mirror's, is caught by LVS.

### Drawn blocks

`signoff run signoff/hogtide_blocks.toml` judges the pass device, output capacitor and bias, each drawn and extracted, on one row of its own in a plain deck that loads it with its next stage. In the same CI run DRC and LVS are clean on all three and it ends SIGNOFF PASS.

| row | block | case | limit | figure |
| --- | --- | --- | --- | --- |
| on_current | pass_device | vin 1.5 V, drain held at 1.2 V, gate at 0.25 V, sense into the booster's sense diode, ss at -20 and 85 C | 10 mA or more | 12.99 mA at -20 C, 13.21 mA at 85 C |
| output_capacitance | output_cap | impedance at 1 MHz with vout at 1.2 V, tt | 190 pF or more | 200.5 pF |
| output_series_resistance | output_cap | the same run, tt | 86.7 to 117.3 ohm, 15 % about the design value of 102 ohm | 101.8 ohm |
| bias_startup | bias | en to half of the settled bias current, pbias, nbias and ramp loaded by the gates that they drive in the regulator, every corner | 3 us or less | 0.93 us at tt, 1.62 us at ss_cold, 2.08 us at ss_hot, 0.78 us at ff_hot |

The two output_cap rows run at tt only, since the kit's rhigh spread (1,020 to 1,700 ohm/sq, TC1 -2,300 ppm/K) would fail a 15 % window at the other corners from the kit alone (review case A3). The settled bias current in the bias bench is 11.5 uA at tt. The planted fault damping_length draws the damping resistor 1.3 um long instead of 1 um and is caught by LVS, which compares the resistor's drawn length (doc/design_notes.rst, Damping resistor's length caught by LVS).

The amplifier_offset row holds the error budget's planned share for the error amplifier and booster, which the resized amplifier meets (doc/datasheet.rst, Error budget). Its bench runs the whole regulator in closed loop and reads v(vfb) - v(vref) times 3, which agrees with the open-loop bench that it replaced within 0.011 mV sample by sample at tt (doc/design_notes.rst, Open-loop operating point of the offset bench).

## Use

- `make sim` netlists the schematics, builds the five drawn leaves' GDS that the benches extract, merges the pass device's extracted fingers, and runs every bench deck at the typical corner in one `signoff sim`, which prints each bench's figures and each row against its limit. It exits with an error while a row misses at tt, which today is dropout_recovery at 10 mA, the row on the pending list.
- `make layout` builds the five drawn leaves' GDS in build/layout/, and `make layout_png` draws doc/layout.png from them.
- `make extract` extracts the pass device through `signoff extract` and merges its fingers into build/merged/pass_device.spice, which every bench of the whole regulator takes.
- `make rules` prints our own measure of LU.b and the wide-metal spacing rules on the five drawn leaves.
- `make plots` runs the psr, stability, load_step, startup, noise and error-budget benches through `signoff sim` with the five drawn leaves, and draws the datasheet's plots into doc/plots/ from the curves and figures that the benches write into their run folders. It also prints each error term's mean and sigma at each corner, and the output noise at tt and 1 mA by block, and by device from a run of the schematic. It took 7.1 minutes and 17 CPU-minutes on 8 cores at 0d409bd. It needs gnuplot, from the Debian package gnuplot-nox, which `.ci/run` does not install because CI does not make the plots.
- `make model` runs the model's self-checking testbench in Icarus.
- `make curves` fits the model at tt through the model bench, then draws its supply rejection and load step beside the transistors' into doc/plots/. It took 4.2 minutes at 0d409bd, and it needs gnuplot-nox as `make plots` does.
- `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges and writes doc/crossings.rst. Each call runs on CROSSINGS_CORES cores, 2 unless set. It took about 26 minutes with 7 at 0d409bd, and it is not part of CI.
- `make check` is the test command. It builds the netlists and the layout from source, runs the scripts' own tests, the rule measures and the model's testbench, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails when any `signoff run` exits non-zero. `bash .ci/run` on a clean clone of 4ea3581 with an empty HOME took 12.5 minutes and 68 CPU-minutes on 8 cores.

The project needs `signoff`, the sign-off command installed on the design machines. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. Other tools are xschem, ngspice, Icarus Verilog (iverilog and vvp), KLayout with its Python module (`$PYTHON_EXE`), Tcl with tcllib and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages that are missing and runs `make check`.

## Documents

- `doc/datasheet.rst` is the datasheet, with the electrical characteristics over the corners, the error budget and the plots.
- `doc/design_review.rst` holds the reviews of the plan and of the first circuit, each case with its fix and the run that covers it.
- `doc/design_notes.rst` holds each design failure met, with its cause and fix.
- `doc/crossings.rst` holds the runs at the crossings of the specification's ranges, misses included.
- `signoff/pending` lists every row that is not met yet, and every part not yet built.
