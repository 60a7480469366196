# hogtide

hogtide is a capacitor-less low-dropout regulator that makes 1.2 V for the analog domain of a wearable biosensor chip on IHP SG13G2. It runs from an input of 1.5 to 2.0 V, for loads of 0 to 10 mA, with 200 pF of cap_cmim on chip, from -20 to 85 C. Every device is sg13_hv. Its main figure is supply rejection held over the whole load range.

On a design machine with the tools below and the kit under `$PDK_ROOT`, a fresh clone needs two commands:

```
bash .ci/run    # installs the Debian packages that are missing, then runs the tests (make check)
make sim        # the main job: netlists, the drawn core, and every bench at the typical corner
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
| pass_device | 1400/0.45 um pass PMOS and its 0.3 um sense copy | vin gate vout sense |
| error_amp | PMOS-input single stage with a soft-start input beside vref, load balanced at bal, gain set by 150 kohm from out to bal, off switches | vin vss inp ramp inn out bal nbias pbias en |
| booster | secondary amplifier, subtractor, push-pull gate driver, NMOS current buffer biased from a replica of its pull-down stack, enable clamps and off switches | vin vss ve vref2 gate vout sense en nbias pbias |
| bias | beta multiplier with level start-up, soft-start ramp | vin vss en nbias pbias ramp |
| divider | six rhigh units, ratio 3 | vout vss vfb |
| output_cap | 25 cap_cmim units of 8 pF returned to vss through about 100 ohm of rhigh | vout vss |

Each leaf is an xschem schematic in `xschem/` with its symbol beside it. The .sch files are the sources, drawn and edited in xschem, with vin at the top, vss at the bottom and the signal flowing from left to right. A text beside each device gives the reason for its size, and we change a size and its reason together. The top level `spice/hogtide.spice` is hand-written SPICE with the ports vin, vss, vout, en (active high, input-level logic) and vref.

## Layout

The error amplifier and the booster are drawn by `layout/error_amp.py` and `layout/booster.py`, which place the kit's PCells and draw every wire and via explicitly, with no router (`make layout` writes build/layout/). The error amplifier's input pair and load, and the secondary amplifier's pair (AABBBBAA) and loads (ABBA), are in common centroid with dummies. The subtractor's follower and replica, the driver pair and the mirrors are interdigitated. The current buffer's Cc is drawn in two halves with its bottom plate on vout and no lower metal under it.

| cell | size | area |
| --- | --- | --- |
| error_amp | 101.5 by 46.2 um | 4,689 um2 |
| booster | 181.2 by 111.0 um | 20,113 um2 |

The sizes are those that `make layout` prints for each GDS, and the areas those that `signoff run signoff/hogtide_core.toml` prints on its figures line.

![The drawn core, booster on the left and error amplifier on the right](doc/core_layout.png)

The picture is made by `make layout_png` from the GDS. `signoff run signoff/hogtide_core.toml` runs the kit's DRC and LVS on both cells, extracts them with Magic, and judges psr_100k_core with the extracted core in the psr deck. `make rules` measures two of the kit's rules with our own script (scripts/rules.py) and prints each as a figure.

| rule | error_amp | booster | limit |
| --- | --- | --- | --- |
| LU.b, largest distance from N+ outside an NWell to a substrate tie | 11.2 um | 8.5 um | 20 um or less |
| Metal1 wider than 0.3 um, smallest space over a run above 1 um | 0.75 um | 0.86 um | 0.22 um or more |
| Metal2 to Metal5 wider than 0.39 um, smallest space over a run above 1 um | none within 2.4 um | none within 2.4 um | 0.24 um or more |
| Metal1 to Metal5 wider than 10 um, smallest space over a run above 10 um | no such metal | 1.8 um | 0.6 um or more |
| TopMetal2 wider than 5 um, smallest space over a run above 50 um | no such metal | no such metal | 5 um or more |

These figures are from `make rules` at the commit that merges the redrawn core (34bb786). A class with no pair of shapes in it prints no space, and the script says so.

## Model

`model/hogtide.sv` is a real-number SystemVerilog model of the regulator for the chip's top-level simulations. Its ports are those of the transistor top, with vin, vss, vref and vout as real and en as logic, plus the load current iload as a real input. It steps at a fixed time step (1 ns by default) by backward Euler. Each step solves the gate and vout nodes as a 2 by 2 system, with every other state a first-order section. The equations are these:

- DC output from vref, the input offset and the divider's ratio, with the output resistance that the gate's own conductance against the booster's DC transconductance leaves.
- The error amplifier as a gain from vfb to ve - vref2, with a gain and a lead from vin.
- The booster as a transconductance into the gate, its DC level falling through its pole to the level above it (its left-half-plane zero), behind the driver's pole.
- The current buffer as Cc's current into the gate behind the buffer's pole, and the gate's capacitance and conductance to ground and to vin, which is the supply path that the loop divides.
- The pass device as a drain current that is a smooth curve through the four load points, with its gm, gds, Cgd and Cdb there, and the output capacitor through its damping resistor.
- The enable clamp, the soft-start ramp and the load's compliance below 0.1 V, as in the benches.

Parameters at a load between the four characterised points (0, 0.1, 1 and 10 mA) are blended by the logarithm of the pass current. The defaults are the tt fit. With en high at time zero the model starts at its operating point, and with en low it starts off. It is valid only where it was fitted: vin at 1.5 V or a little above, 0 to 10 mA, en high after vin is up. In dropout, during a vin ramp with en high and above 10 mA it is wrong, and an unknown en reads as off (review cases M7 and M8).

The model bench (`scripts/model.tcl`, the bench model of `signoff/hogtide.toml`) fits every parameter at its corner from the blocks alone, each loaded with its next stage, at 1.5 V in with vout held at 1.2 V. The pass device runs at each load. The booster, with the pass device as its load, is balanced by bisection on ve, and its Norton admittances at the gate come from ac runs with each input in turn. Its admittance to vin is taken with ve and vref2 moving together as the error amplifier's outputs do with vin. The error amplifier, with the booster as its load, gives the gain, the offset and the supply feed. The divider, the output capacitor and the soft start run alone. The bench then runs the model with a 1 mV, 100 kHz ripple on vin at 0, 0.1, 1 and 10 mA in Icarus, runs the whole regulator's supply rejection at the same points in its own decks, and prints the largest disagreement as psr_error_db, judged by the row model_psr.

`make model` runs the model's self-checking testbench (`model/testbench.sv`): start-up from en, a 0.1 to 10 mA load step with 1 us edges, a ripple at 10 mA and shut-down, with a failure printed for any unknown or out-of-range output. `make curves` draws the model's supply rejection from 1 kHz to 10 MHz and its load step beside the transistors' own at tt.

![Supply rejection of the model and the transistors at tt](doc/plots/model_psr.png)

## Results

All figures below come from the `signoff run signoff/hogtide.toml` of `.ci/run` on a clean clone of 53144bb, the commit that runs the crossings again on the circuit without the 1 pF from pbias to vin. The next commit, 6e9c40f, lets the benches that read only settled values take steps of up to 500 ns. We ran those benches again at ss_cold (quiescent at tt) and three runs of the dynamic-bias fault, and the largest change was 0.002 mV in load_regulation. The view column says which netlists the benches ran: the error amplifier and booster are extracted from their layouts by Magic, and bias, pass_device, divider and output_cap come from their schematics. A range gives the least and greatest figure over the row's loads, inputs and temperatures at that corner. Output error, amplifier offset and divider ratio are mean minus and plus three sigma of 30 mismatch samples.

| row | limit | view | tt | ss_cold | ss_hot | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| regulation_tt | 1.164 to 1.236 V | extracted core | 1.199 V | not run | not run | not run | met |
| regulation | 1.164 to 1.236 V | extracted core | 1.199 V | 1.199 V | 1.198 to 1.199 V | 1.199 V | met |
| psr_100k | -26 dB or better, extracted core | extracted core | -50.9 to -43.4 dB | -50.8 to -39.4 dB | -48.8 to -43.2 dB | -51.3 to -47.3 dB | met |
| phase_margin | 45 deg or more | extracted core | 55.0 to 75.0 deg | 59.3 to 77.9 deg | 52.0 to 72.1 deg | 50.4 to 71.4 deg | met |
| phase_margin_gate (project row) | 45 deg or more | extracted core | 49.9 to 92.6 deg | 51.3 to 93.4 deg | 50.2 to 93.8 deg | 48.8 to 91.8 deg | met |
| phase_floor (project row) | -180 deg or more | extracted core | -172.5 to -166.6 deg | -172.6 to -165.0 deg | -172.6 to -162.4 deg | -172.4 to -167.4 deg | met |
| dynamic_bias_loop (project row) | -0.5 or more | extracted core | -0.018 to +0.029 | -0.018 to +0.046 | -0.008 to +0.022 | -0.018 to +0.014 | met |
| undershoot | 200 mV or less | extracted core | 24.9 mV | 25.4 mV | 24.3 mV | 24.3 mV | met |
| load_regulation | 10 mV or less | extracted core | 0.000 to 0.006 mV | 0.003 to 0.006 mV | 0.001 to 0.015 mV | 0.001 to 0.008 mV | met |
| output_error | -3 to +3 % | extracted core | -0.47 to +0.44 % | -0.46 to +0.45 % | -0.56 to +0.38 % | -0.52 to +0.41 % | met |
| quiescent | 120 uA or less | extracted core | 56.0 uA | not run | not run | not run | met |
| startup_time | 20 us or less | extracted core | 7.5 to 7.8 us | 13.3 to 13.7 us | 6.3 us | 4.5 us | met |
| startup_overshoot | 5 % or less | extracted core | 0.00 % | 0.00 % | 0.00 % | 0.00 % | met |
| model_psr | 3 dB or less | model against extracted core | 0.77 dB | 1.44 dB | 0.40 dB | 0.36 dB | met |
| divider_ratio (project row) | -6 to +6 mV at vout | schematic (divider) | -3.7 to +4.7 mV | -3.7 to +4.7 mV | -3.7 to +4.7 mV | -3.7 to +4.7 mV | met |
| amplifier_offset (project row) | -10.8 to +10.8 mV at vout | extracted core | -5.1 to +4.1 mV | -4.8 to +4.2 mV | -6.3 to +3.6 mV | -5.8 to +3.9 mV | met |
| output_noise (project row) | 80 uVrms or less, 10 Hz to 100 kHz | extracted core | 53.3 to 60.2 uVrms | 63.7 to 71.6 uVrms | 46.8 to 54.1 uVrms | 43.8 to 50.4 uVrms | met |
| dropout_recovery (project row) | 1.26 V or less | extracted core | 1.201 to 1.379 V | 1.201 to 1.397 V | 1.201 to 1.341 V | 1.200 to 1.323 V | missed at 10 mA, pending |
| line_step_high (project row) | 1.25 V or less | extracted core | 1.202 to 1.203 V | 1.202 to 1.204 V | 1.202 to 1.203 V | 1.202 V | met |
| line_step_low (project row) | 1.15 V or more | extracted core | 1.196 to 1.197 V | 1.195 to 1.197 V | 1.195 to 1.197 V | 1.196 to 1.197 V | met |
| power_up_time (project row) | 20 us or less | extracted core | 4.8 to 6.4 us | 8.0 to 10.3 us | 3.0 to 4.1 us | 2.2 to 3.1 us | met |
| power_up_overshoot (project row) | 5 % or less | extracted core | 0.00 % | 0.00 % | 0.00 % | 0.00 % | met |
| psr_100k_stretch | -32 dB or better | extracted core | -43.4 dB | -39.4 dB | -43.2 dB | -47.3 dB | met |
| undershoot_stretch | 120 mV or less | extracted core | 24.9 mV | 25.4 mV | 24.3 mV | 24.3 mV | met |
| output_noise_stretch | 30 uVrms or less | extracted core | 60.2 uVrms | 71.6 uVrms | 54.1 uVrms | 50.4 uVrms | missed, gates nothing |

The corners are tt (1.8 V, 27 C), ss_cold (1.5 V, -20 C, resistors and capacitors at their worst case), ss_hot (1.5 V, 85 C, slow transistors with resistors and capacitors at their best case) and ff_hot (2.0 V, 85 C, best case). Rows that set their own input or temperature run at those values at each corner. psr_100k, the margins, phase_floor, dynamic_bias_loop, output_noise and the edge rows (dropout_recovery, line_step_high and line_step_low, power_up_time and power_up_overshoot) run at -20 and 85 C at every corner. amplifier_offset runs at 1.5 V in at every corner. signoff marks these rows "met on the schematic" and its values.csv names the netlist "schematic", although each run's cells.spice holds Magic's extraction of error_amp and booster, which we read in the psr, stability and startup runs.

In that run every gating row but one was met. dropout_recovery is missed at 10 mA at every corner, with 1.397 V at worst (ss_cold, -20 C) against 1.26 V, because the booster winds up while the input is low (review case A1). It stands in signoff/pending, and the design notes record three attempts at anti-windup (Overshoot on recovery from dropout). With that row pending the run ends SIGNOFF OPEN. The stretch row output_noise_stretch is missed at every point, with 43.8 to 71.6 uVrms against 30, and the datasheet's Output noise section gives the contributors. Its four planted faults are caught: the start-up device wired to nbias fails psr_100k and startup_time, the current buffer's Cc taken from vfb at the top level fails model_psr, and the 1:1 dynamic-bias feed put back fails dynamic_bias_loop. No bench converges by ngspice's transient fallback. `signoff run signoff/hogtide_core.toml` at the same commit gives psr_100k_core of -39.4 dB at worst (ss_cold, 10 mA, 85 C), met on the extracted core, with DRC and LVS clean and SIGNOFF PASS. Its layout fault, which merges the input pair's NWell with the mirror's, is caught by LVS. With en low the startup bench prints the disabled input current, 0.07 nA at tt and 14.4 nA at ff_hot, a figure with no limit. The crossings outside the four corners are in doc/crossings.rst.

The amplifier_offset row holds the error budget's planned share for the error amplifier and booster, which the resized amplifier meets (doc/datasheet.rst, Error budget). Its bench runs the whole regulator in closed loop and reads v(vfb) - v(vref) times 3, which agrees with the open-loop bench that it replaced within 0.011 mV sample by sample at tt (doc/design_notes.rst, Open-loop operating point of the offset bench).

## Use

- `make sim` netlists the schematics, builds the drawn core's GDS that the benches extract, and runs every bench deck at the typical corner in one `signoff sim`, which prints each bench's figures and each row against its limit. It exits with an error while a row misses at tt, which today is dropout_recovery at 10 mA, the row on the pending list.
- `make layout` builds the drawn core's GDS in build/layout/, and `make layout_png` draws doc/core_layout.png from it.
- `make rules` prints our own measure of LU.b and the wide-metal spacing rules on the drawn core.
- `make plots` runs the psr, stability, load_step, startup, noise and error-budget benches through `signoff sim` with the extracted core, and draws the datasheet's plots into doc/plots/ from the curves and figures that the benches write into their run folders. It also prints each error term's mean and sigma at each corner, and the output noise at tt and 1 mA by block, and by device from a run of the schematic. It took 5.9 minutes and 15 CPU-minutes on 8 cores at 6e9c40f. It needs gnuplot, from the Debian package gnuplot-nox, which `.ci/run` does not install because CI does not make the plots.
- `make model` runs the model's self-checking testbench in Icarus.
- `make curves` fits the model at tt through the model bench, then draws its supply rejection and load step beside the transistors' into doc/plots/. It took 3.2 minutes at 6e9c40f, and it needs gnuplot-nox as `make plots` does.
- `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges and writes doc/crossings.rst. Each call runs on CROSSINGS_CORES cores, 2 unless set. It took about 21 minutes with 7 at 2a78c47, and it is not part of CI.
- `make check` is the test command. It builds the netlists and the layout from source, runs the scripts' own tests, the rule measures and the model's testbench, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails when any `signoff run` exits non-zero. `bash .ci/run` on a clean clone of df7ff0b with an empty HOME took 11.9 minutes and 69 CPU-minutes on 8 cores, and `make sim` on another took 1.8 minutes and 12 CPU-minutes.

The project needs `signoff`, the sign-off command installed on the design machines. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. Other tools are xschem, ngspice, Icarus Verilog (iverilog and vvp), KLayout with its Python module (`$PYTHON_EXE`), Tcl with tcllib and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages that are missing and runs `make check`.

## Documents

- `doc/datasheet.rst` is the datasheet, with the electrical characteristics over the corners, the error budget and the plots.
- `doc/design_review.rst` holds the reviews of the plan and of the first circuit, each case with its fix and the run that covers it.
- `doc/design_notes.rst` holds each design failure met, with its cause and fix.
- `doc/crossings.rst` holds the runs at the crossings of the specification's ranges, misses included.
- `signoff/pending` lists every row that is not met yet, and every part not yet built.
