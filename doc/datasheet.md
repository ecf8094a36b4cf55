# Tayreceiverdriver datasheet

Tayreceiverdriver is a filterless closed-loop Class-D driver for the balanced-armature receiver of a
hearing aid or earbud, on IHP SG13G2 with the 1.2 V sg13_lv devices. It drives 100 Ohm in series
with 1 mH through a full H-bridge, with no LC filter, from one supply of 1.08 to 1.32 V. Two
integrating loops make unipolar three-level PWM against one triangle carrier, so at zero input both
pins switch together and no carrier current flows in the receiver. At enable, a successive-
approximation search trims the input offset of each integrator before the bridge is released.

You place it between an audio DAC or codec with a differential output around 0.6 V and the receiver
pads. It needs a 0.6 V reference, four 1 uA bias currents, a 1 MHz clock and an enable.

## Features

- Filterless three-level PWM at about 256 kHz, closed loop with a loop gain of 13 to 30 at 2 kHz
- Differential gain of 1 (0 dB) from `inp - inn` to the receiver voltage
- THD of the load current 0.014% at 2 kHz and 70% depth at tt, at most 0.044% over the corners, on the extracted cells
- A real-number model, fed from block simulations at each corner, within 1.15 times the transistors' THD near full depth on the extracted cells
- Efficiency about 95% at 3.5 mW into the receiver
- Quiescent power 42.6 uW with the bridge switching
- Power about 38 uW with `en` low, input resistance about 2 MOhm
- Input-referred noise about 72 uV A-weighted per channel and a dynamic range of about 78 dB (estimates from `.noise`)
- Automatic offset calibration at enable, 6 bits per channel, ready 97 us after enable
- Integrator core, comparator and loop network drawn in Magic, LVS matched and clean under the sign-off's DRC; the core breaks the kit's latch-up rule LU.b in five places (README, Known issues)

## Block diagram

```
 inn --> loop_network + ota_trim --> comparator --> gate_driver --> bridge_leg --> outp --+
           ^                                                                             | receiver
           +-------------------- Rf from outp ------------------------------------------+ 100 Ohm
 inp --> loop_network + ota_trim --> comparator --> gate_driver --> bridge_leg --> outn --+ 1 mH
           ^                                                                             |
           +-------------------- Rf from outn ------------------------------------------+
                        ^ tri, 0.18 to 0.42 V
 vref --> reference_divider --> carrier (carrier_core + comparator)
 clk, en --> calibration_controller --> cal, rst, trim_p[5:0], trim_n[5:0], ready
```

The channel that drives `outp` takes `inn`, because each channel inverts.

## Ports

| port | direction | level | function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V | one supply for all blocks |
| `inp`, `inn` | input | 0.6 V common mode, up to 0.7 x vdd differential peak | audio input |
| `outp`, `outn` | output | 0 or vdd | bridge pins to the receiver |
| `vref` | input | 0.6 V through 1 kOhm | feeds the tap divider only |
| `ibias_ota_p`, `ibias_ota_n`, `ibias_cmp`, `ibias_car` | input | 1 uA each, sunk into the cell | bias currents |
| `clk` | input | 1 MHz logic | calibration clock |
| `en` | input | logic | enable; raise it only once `vdd` is within 1.08 to 1.32 V and the clock, reference and bias currents run, because the calibration does not wait for the supply. A fall at any time returns the driver to its muted state. |
| `ready` | output | logic | high once calibrated and amplifying |
| `cmp_p`, `cmp_n` | output | logic | comparator decisions, for test |

The trim codes, `cal` and `rst` run between the calibration controller and the analog top through
kit buffers (`sg13g2_buf_1`), and are not pins of the IP.

## Electrical characteristics

Conditions: 100 Ohm and 1 mH load, input common mode 0.6 V. The corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, 0 C, worst-case passives), slow_hot (ss, 1.08 V, 70 C) and fast_hot (ff,
1.32 V, 70 C, best-case passives). Rows with samples ran eight fixed-seed mismatch samples at each
corner. Unless a row says otherwise, the figures come from the clean-clone CI run of 2026-12-25
06:20 UTC on 4989593 (`signoff run signoff/driver.toml`), with the integrator core, the comparator
and the loop network simulated from their reduced extraction and the other blocks from their
schematics.

Two of the 32 start-up runs (tt samples 1 and 7) end in a simulator fault, a NaN Newton iterate
of ngspice 45 with the kit's OSDI devices, so the start-up rows give the 30 runs that finished.
The benches page (`doc/benches.md`, Runs that stop) gives the solve that ran away in each.

The THD measurement has its own floor: an ideal three-level current reads 0.009% (205 kHz carrier)
to 0.013% (297 kHz) through it.

| parameter | min | typ | max | limit | source |
|---|---|---|---|---|---|
| THD, 2 kHz, 70% depth | | 0.0142% | 0.0437% (slow_hot) | at most 1% | `thd`, 4 ns step, 0.0021 points above a 2 ns run at tt |
| efficiency, 2 kHz, 70% depth, bias included | 94.09% (slow_hot) | 95.44% | 95.79% (fast_hot) | at least 85% | `thd` |
| gain, 2 kHz, 70% depth | -0.025 dB (slow_hot) | -0.013 dB | -0.009 dB | within 0.5 dB | `thd` |
| THD, 8 kHz, 95% depth, 1.08 V | | 1.443% | | none | `thd_full`, tt |
| quiescent power, zero input, bridge switching | | 42.6 uW | | at most 120 uW | `idle`, tt |
| ripple current at zero input, rms | | under 0.001 uA | | at most 50 uA | `idle`, tt |
| ripple current after calibration, rms | 1.1 uA | | 22.9 uA | at most 50 uA | `startup`, 30 of 32 runs |
| carrier frequency | 225.4 kHz | 251.6 kHz | 283.4 kHz | 200 to 320 kHz | `carrier` |
| loop unity-gain frequency | 28.7 kHz (slow_hot) | 39.4 kHz | 51.5 kHz (fast_hot) | at least 20 kHz | `loop` |
| OTA phase margin in the integrator | 65.0 deg | 65.5 deg | 68.0 deg | at least 60 deg | `ota_loop` on the reduced extraction; 66.2 to 69.8 deg on Magic's extraction (`signoff/ota_trim.toml`) |
| offset before calibration, each integrator | -1.30 mV | | +3.77 mV | none | `make offsets` of 07:07 on 2026-12-25, all four corners, 30 of 32 runs (tt alone: -1.22 to +3.55 mV, 8 of 8, CI run of 06:20) |
| offset after calibration, each integrator | -0.28 mV | | +0.36 mV | within 1 mV | `startup`, 30 of 32 runs |
| differential offset across the bridge after calibration | -2.97 mV | | +2.96 mV | within 8 mV | `startup`, 30 of 32 runs |
| enable to ready | | 96.5 us | | at most 500 us | `startup`, 30 of 32 runs |
| trim code step, each integrator | 0.423 mV (slow_cold) | 0.484 mV | 0.570 mV (fast_hot) | 0.5 mV | `trim_step`, `signoff sim` of 23:28 |
| trim range, each integrator | +-13.3 mV (slow_cold) | +-15.2 mV | +-17.9 mV (fast_hot) | about +-16 mV | `trim_step`, as above |
| comparator hysteresis | 21.2 mV | | 25.0 mV | 15 to 30 mV | `comparator` |
| comparator delay at the carrier slope | 70.4 ns | | 84.0 ns | at most 100 ns | `comparator` |
| model THD, 2 kHz, 70% depth | 0.0049% (fast_hot) | 0.0085% | 0.0147% (slow_hot) | at most 1% (own row) | `model`, real-number model on the extracted cells' block parameters |
| model THD, 8 kHz, 95% depth, 1.08 V | | 1.256% | | none | `model` |
| OTA tail current after a 1 us or 1 ms supply ramp | 3.90 uA | 4.02 uA | 4.19 uA | at least 2 uA | `bias_startup` |
| power with `en` low, clock running, bench bias on | 32.7 uW (slow_cold) | 38.1 uW | 50.4 uW (fast_hot) | none | `standby` |
| input resistance, each input, 1 kHz | 1.84 MOhm (fast_hot) | 2.02 MOhm | 2.24 MOhm (slow_hot) | none | `noise` |
| input-referred noise, one channel, 20 Hz to 20 kHz (estimate) | 95.5 uV | 96.5 uV | 113.0 uV (slow_hot) | none (own stretch row) | `noise` |
| the same, A-weighted (estimate) | 70.8 uV | 71.6 uV | 83.6 uV (slow_hot) | none (own stretch row) | `noise` |
| noise across the receiver, both channels, A-weighted (estimate) | 100.2 uV | 101.3 uV | 118.2 uV (slow_hot) | none (own stretch row) | `noise` |
| dynamic range, full-scale tone (vdd peak) over the A-weighted noise (estimate) | 76.2 dB (slow_hot) | 78.5 dB | 78.9 dB (fast_hot) | none (own stretch row) | `noise` |

The noise figures are an estimate from `.noise` on one channel's integrator with its loop open,
since ngspice has no periodic noise analysis for the clocked loop. They hold the OTA, R_in, R_f
and R_f/2 at the corner's temperature, and leave out `vmid`, whose noise reaches both pins alike.
OTA flicker noise dominates (design notes). The power with `en` low includes the bench bias
currents, which the driver cannot turn off, and not the logic's own draw, which d_cosim does not
model. Each input sees R_in into the virtual ground while the loop runs; while `cal` is high the
resistors are open at the virtual ground.

The trim step and range follow 1/gm, because the DAC's unit current is a fixed fraction of the
bias current while gm falls with temperature. Five sigma of the untrimmed offset at tt spans -6.8
to +8.0 mV (16 values, an estimate), inside the narrowest range.

## Offset before and after trim


Before trim is the `offset` bench (codes at mid-scale, closed loop, zero input) and after trim is
the `startup` bench, both with the same eight mismatch samples at each corner. The locked rows read
`offset` at tt only; `make offsets` runs all eight samples at every corner. Where a run stopped on
the NaN iterate of the benches page (Runs that stop), the cell gives the samples that finished.

| corner | before trim, positive side | before trim, negative side | after trim, both sides | bridge after trim |
|---|---|---|---|---|
| tt | -1.22 to +3.55 mV | -1.16 to +2.76 mV | -0.28 to +0.29 mV (6 of 8) | -2.97 to +2.96 mV (6 of 8) |
| slow_cold | -1.30 to +3.49 mV (7 of 8) | -1.20 to +2.74 mV (7 of 8) | -0.24 to +0.18 mV | -1.53 to +2.03 mV |
| slow_hot | -1.01 to +3.77 mV (7 of 8) | -1.04 to +2.60 mV (7 of 8) | -0.22 to +0.27 mV | -1.83 to +0.61 mV |
| fast_hot | -1.02 to +3.77 mV | -1.01 to +2.95 mV | -0.25 to +0.36 mV | -1.40 to +1.61 mV |

The before-trim columns come from `make offsets` started at 07:07 on 2026-12-25, on the
netlists of the CI run (the redrawn comparator, extracted cells); slow_cold sample 8 and slow_hot
sample 6 stopped, at 66.8 and 17.6 us. The tt column matches the CI run of 06:20. The after-trim
columns come from that CI run, in which start-up tt samples 1 and 7 stopped.

## Trim DAC


The trim DAC's unit current is a fixed fraction of `ibias`, while the OTA's gm follows temperature
and process, so the input-referred code step and range follow 1/gm across the corners. The
specification asks for a 0.5 mV step and a range of about +-16 mV. The figures below come from the
`trim_step` bench (OTA with its trim DAC swept through the codes, on the merged extraction of
`ota_trim`, `signoff sim` of 23:28).

| corner | code step | MSB step | range | specification |
|---|---|---|---|---|
| tt | 0.484 mV | 0.468 mV | -15.24 to +15.26 mV | 0.5 mV, about +-16 mV |
| slow_cold | 0.423 mV | 0.407 mV | -13.33 to +13.35 mV | 0.5 mV, about +-16 mV |
| slow_hot | 0.548 mV | 0.528 mV | -17.26 to +17.29 mV | 0.5 mV, about +-16 mV |
| fast_hot | 0.570 mV | 0.553 mV | -17.94 to +17.97 mV | 0.5 mV, about +-16 mV |

At slow_cold the step is 15% finer and the range 17% narrower than the specification's figures,
and at fast_hot the step is 14% coarser. The residual after calibration is held by the offset rows
(within 1 mV at every corner and sample), which the half-step centring keeps within half a step.
Five sigma of the untrimmed spread is a separate figure: the 16 untrimmed offsets at tt (both
sides, 8 samples, CI run of 06:20) have a mean of +0.57 mV and a standard deviation of 1.48 mV, so
five sigma about the mean spans -6.8 to +8.0 mV, inside the narrowest range (+-13.3 mV at
slow_cold). Sixteen values give only an estimate.

## Load current

![Load current over one 2 kHz period from 0.25 ms, and its harmonics](plot_load_current.png)

The plot shows the load current over the last audio period of the `thd` bench at tt, 1.2 V, 70%
depth, on the extracted cells (CI run of 06:20), and its harmonics 2 to 10 from the bench's own
fourier table. The harmonics sit 79 dB (the third) or more below the fundamental, near the
measurement's floor. `make datasheet-plots` runs
`scripts/datasheet_plots.tcl`, which made every plot on this page but the layout from the runs'
own output files (`load_current.txt`, the logs and `startup_sequence.txt`, which the `thd`,
`thd_full` and `startup` benches write) and from the model sweeps in `doc/`.

## THD and efficiency against the operating point

![THD against modulation depth](plot_thd_depth.png)

![THD against signal frequency](plot_thd_frequency.png)

![Efficiency against output power](plot_efficiency.png)

The lines are the real-number model from the CSV files in `doc/` (`make model-sweeps` started at
13:34 on 2026-12-24, block decks at tt on the extracted cells as first drawn, before the
comparator's redraw). The black marks are the `thd` bench at 2 kHz, 70% depth and 1.2 V; the red
marks are the model and the `thd_full` bench at 8 kHz, 95% depth and 1.08 V, all three from the
CI run of 06:20 on the extracted cells. At 1.2 V THD stays near the measurement's floor up to 85%
depth; at 1.08 V it rises above 75%, because each bridge pin's mean sits at 0.6 V and the pin that
carries the signal reaches full duty sooner on the low supply. Above 0.5 kHz THD rises with
frequency as the loop gain falls: 0.03% at 5 kHz and 0.11% at 10 kHz in the model. Efficiency
stays above 90% from 0.5 mW into the receiver; below that the 42.6 uW of quiescent power dominates.

## Clean depth against supply

The deepest modulation at which THD stays under 0.1% and under 1%, walking up in depth from the
point of lowest THD, from the model's depth sweeps at 2 kHz with the parameters taken at tt and
each supply (`make model-sweeps` started at 13:34 on 2026-12-24, block decks on the extracted
cells; `scripts/clean_depth.tcl` reads the CSV files):

| supply | THD under 0.1% up to | THD under 1% up to | sweep |
|---|---|---|---|
| 1.08 V | 75% | 88% | `doc/model_sweep_depth_1v08.csv` |
| 1.2 V | 85% | 98% | `doc/model_sweep_depth.csv` |
| 1.32 V | 75% | 92% | `doc/model_sweep_depth_1v32.csv` |

The sweep points lie 5 points apart up to 75% and 2 to 5 points apart above it, so each figure is
the last point under the limit. The transistor run at 80% depth and 1.08 V on the extracted cells
(`make clean-depth`, 13:30) stopped at 515.4 us at a 5 ns step and at 196.4 us at 4 ns, before
its measured period ended, so it gives no figure.

## Calibration sequence

![Trim codes and load current through the calibration](plot_startup.png)

| phase | clocks at 1 MHz | state |
|---|---|---|
| `en` low | | `cal` high, codes at mid-scale, low sides of the bridge on, carrier parked, loop resistors open |
| settle | 16 | bias, taps and parked carrier settle |
| search | 6 bits x 8 | both channels in parallel; the first clock of each bit holds `rst`, then the OTA runs open loop and the comparator keeps or clears the bit |
| reset | 1 | both OTA outputs at `vmid` |
| release | | `cal` falls, loop closes, both pins start at the same duty |
| settle loop | 32 | `ready` rises |

The plot is tt sample 2 of the `startup` bench in the CI run of 06:20 (sample 1 stops in that
run): `en` rises at 10 us, `cal` falls at about 74 us and `ready` rises 96.5 us after `en`. The
load current's step at release, about 20 uA peak, dies out within about 40 us and leaves the
calibrated ripple, 9.1 uA rms in this sample.

## Layout

| cell | size | area | extraction |
|---|---|---|---|
| `ota_trim` (OTA and 6-bit trim DAC) | 152.6 x 112.1 um | 17,109 um2 | 65 schematic devices drawn as 257 (236 fingers, 20 tied dummies and CB), 1.14 pF of wiring |
| `comparator` | 46.0 x 31.4 um | 1,444 um2 | 19 devices in 30 fingers and a 0.5 pF MIM, 89 fF |
| `loop_network` | 213.1 x 106.5 um | 22,704 um2 | 21 devices, 1.47 pF |

![ota_trim](ota_trim_layout.png)

The input pair sits common-centroid in its own n-well at `tail`, and the 72 trim DAC units form one
array with dummies. The resistors of the loop network are interleaved so that R_in and R_f share
one centroid. Each drawn cell has a page of its own: `doc/ota_trim.md`, `doc/comparator.md` and
`doc/loop_network.md`. The bridge legs, gate drivers, carrier core and divider are not drawn yet.

## Application notes

- Connect the receiver straight across `outp` and `outn`. No filter is needed, because at zero
  input both pins switch in phase and the receiver sees only the differential pulses.
- Keep the input common mode at 0.6 V. The loop holds each bridge pin's mean at 0.6 V by the
  Rf/2 balance, so a common-mode error moves both pins and reduces the headroom at 1.08 V.
- Raise `en` only after the supply. A calibration started while the supply is still ramping
  decides its first bits at a low `vdd` and can leave a residual offset beyond the 1 mV that the
  specification allows after calibration.
- Hold the input quiet or at a low level during the 97 us after `en` rises. The loop resistors are
  open during calibration, so a tone does not disturb the trim (tested under a full-scale 2 kHz
  tone, residuals -0.074 and -0.060 mV), but the output stays muted until `ready`.
- Route `outp` and `outn` as a pair with low resistance. Each pin carries up to about 10 mA peak,
  and 1 Ohm of wiring costs about 1% of efficiency.
- Supply the four bias currents from a clean reference. The OTA bias line is decoupled inside
  `ota_trim` by 1.9 pF and the comparators' inside each comparator by 0.5 pF.

## Open rows

- Start-up tt samples 1 and 7 stop in ngspice with a NaN solution on a switching edge, a limit of
  the simulator with the kit's OSDI devices, so the five start-up rows give the 30 runs that
  finished (benches page, Runs that stop).
- The bridge legs, gate drivers, carrier core and divider are not drawn yet.
- Five parts of the core's NMOS diffusions lie up to 22.1 um from a substrate tie, against the
  kit's 20 um (LU.b); the README's Known issues give the places, the cause and the fix that is
  drawn but not in this build.
