# Model parameters

The real-number model (`model/driver_model.sv`) reads its parameters from a file of `name = value` lines in SI units. The `model` bench takes them at each corner from five short ngspice decks in `benches/model/`, one for each block, which simulate the leaf cells through the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It then runs `model/run_model.sh` on the file and prints `thd_pct`, `gain_db` and `efficiency_pct`.

## The model

`model/driver_model.sv` models the driver in SystemVerilog reals, one module a block (carrier,
integrator with its OTA, PWM comparator, gate driver and bridge leg, receiver, supply), on a 1 ns
step with interpolated crossings. `model/run_model.sh PARAMS [depth=] [frequency_hz=] [start_s=]`
builds it with Verilator and prints THD, gain and efficiency, taken as the `thd` bench takes them:
harmonics 1 to 10 over one signal period from 0.25 ms unless `start_s` moves it. One audio run
takes about 1 s, against 40 minutes or more for the `thd` bench on the extracted cells. The `model`
bench (`benches/model.sh`) takes the 31 parameters from short block decks at each corner
(below) and then runs the model. In the CI run of 01:35, on the block
parameters of the extracted cells:

| corner | model THD | `thd` bench |
|---|---|---|
| tt | 0.0089% (gain -0.013 dB, efficiency 95.44%) | stops at 31.5 us, and at 24.8 us at 4 ns |
| slow_cold | 0.0142% | stops at 100.1 us |
| slow_hot | 0.0149% | stops at 135.2 us |
| fast_hot | 0.0044% | stops at 295.4 us, and at 431.3 us at 4 ns |

Goals of the project's own hold the model to the transistors: at tt, efficiency within 1 point
and gain within 0.05 dB of the `thd` bench and of its 4 ns stand-in, and within a factor of 1.5
of one transistor run near full depth (`thd_full`, 95% depth at 8 kHz and 1.08 V over one period
from 50 us). On the schematics these read 0.0024 points, 0.0010 dB and a ratio of 1.04 (sign-off
run of 2026-12-23 15:49); on the extracted cells the transistor runs stop and the goals are open.
The model row of the project's own asks at most 1% at every corner. The planted fault
`tests/faults/vmid_tap_high.patch` draws the divider resistor between `vmid` and `vlo` at twice
its length, which lifts `vmid` to 0.342 V and the pins' mean to about 0.77 V, so they clip at 1.08
V; the model then read about 10% at slow_cold and slow_hot in a `signoff sim` of 23:24 on a patched copy, and sign-off counts the fault caught.

`make model-sweeps` writes the depth sweeps at 1.08, 1.2 and 1.32 V, the frequency sweep and the
supply sweep (see Sweeps below, run of 13:34 on 2026-12-24 on the extracted cells' parameters),
and `make model-calibration` a full calibration record on the model (`doc/model_calibration.csv`,
run of 15:49 on 2026-12-23 on the drawn cells' schematics). At 1.2 V, THD stays at 0.009 to 0.010%
from 40 to 85% depth and rises to 0.4 to 1.4% from 88%, where the pin that carries the signal
nears 100% duty; at 1.08 V the rise comes above 75%, because each pin's mean sits at 0.6 V rather
than at half the supply. The datasheet plots the sweeps of 2026-12-23 with the transistor
points; `make datasheet-plots` redraws them from a sign-off run's folders (or from `signoff sim` folders named by `THD_RUN`, `THD_FULL_RUN`,
`MODEL_FULL_RUN` and `STARTUP_RUN`) and installs gnuplot-nox when it is missing. The calibration controller's
self-checking bench runs around the model in calibration mode (`tests/logic/calibration_model_tb.sv`,
the bench that the locked logic row reads), and a controller that samples a clock too early fails
it (`tests/faults/early_sample.patch`, run by `make test`).

## Running the bench

The bench is a command bench. Add it to a configuration that lists the leaf cells:

    [[bench]]
    name = "model"
    command = "bash benches/model.sh"
    cell = ["carrier_core", "comparator", "reference_divider", "ota_trim", "loop_network", "gate_driver", "bridge_leg"]

Then run it at one corner:

    signoff sim signoff/driver.toml model --corner tt

Each deck is written into the run folder as `model_DECK.sp` with the header and netlist included after its title, and its log is `model_DECK.log`. `scripts/model_parameters.tcl` reads the logs and writes `model.params`. The bench fails when ngspice stops or reports an error, when a figure is missing, repeated, not a plain number or outside its sanity range, and when the model fails or prints no figure. `bash benches/model.sh --parameters-only` stops after the parameter file.

## Parameters

| parameter | deck | how it is measured |
|---|---|---|
| `vdd_v` | `carrier` | supply of the corner |
| `vmid_v` | `carrier` | middle tap of `reference_divider`, fed with 0.6 V through 1 kOhm, mean over four carrier periods |
| `carrier_frequency_hz` | `carrier` | `carrier_core` with its comparator and both PWM comparators as load, four periods after the first two |
| `carrier_top_v`, `carrier_bottom_v` | `carrier` | highest and lowest carrier voltage over the same periods |
| `comparator_hysteresis_v` | `comparator` | difference of the trip points on a 12 mV/us ramp |
| `comparator_delay_s` | `comparator` | from the trip point to the output at half supply, for a PWM comparator with its input at 0.3 V and the running carrier on the other input, mean of two rising and two falling edges |
| `ota_gm_s` | `ota` | short-circuit transconductance at 1 Hz, output held at 0.3 V |
| `ota_rout_150mv_ohm` to `ota_rout_450mv_ohm` | `ota` | real part of the output impedance at 1 Hz, with the output held at 0.15, 0.225, 0.3, 0.375 and 0.45 V by a feedback loop that opens above 0.1 Hz |
| `ota_cout_f` | `ota` | output capacitance at 100 kHz while `cal` is high, with the loop network and the PWM comparator on the output |
| `ota_out_min_v`, `ota_out_max_v` | `ota` | unloaded output with 100 mV at the inputs either way |
| `ota_offset_p_v`, `ota_offset_n_v` | `ota` | inverting input minus `vmid` with the output held at 0.3 V, mid-scale code, one OTA instance for each side |
| `trim_step_v` | `ota` | offset at code 63 minus offset at code 0, over 63 |
| `r_in_ohm`, `r_f_ohm` | `loop_network` | 0.3 V across each branch over its current, switch included |
| `r_half_ohm` | `loop_network` | the Rf/2 branch alone |
| `c_int_f` | `loop_network` | from the virtual ground to the held output at 10 kHz, plate switch included |
| `bridge_ron_p_ohm`, `bridge_ron_n_ohm` | `bridge` | `bridge_leg` with its gates at the rails and 5 mA through the pin |
| `gate_delay_s` | `bridge` | comparator output at half supply to the unloaded pin at half supply, mean of both edges |
| `dead_time_s` | `bridge` | off-going gate to on-going gate, both at half supply, mean of both edges |
| `switching_energy_j` | `bridge` | supply energy of `gate_driver` and `bridge_leg` in the 420 ns around an edge, above the static draw before it, mean of both edges, pin unloaded |
| `quiescent_power_w` | all | carrier with its three comparators and both bias currents, the reference power, two OTAs with their bias, and the static draw of two legs |
| `load_r_ohm`, `load_l_h` | fixed | 100 Ohm and 1 mH, the receiver model of the driver benches |

The two offsets are equal at a corner without mismatch. With mismatch samples, each side is its own OTA instance and draws its own offset. `ota_cout_f` is the output node in calibration. In operation the 0.9 pF bottom plate of C_int also hangs on the output, which the model does not add.

## Values at the corners

These values come from `signoff sim` of the bench at each corner on the schematic netlists. One run takes 50 to 60 s of CPU time, most of it in the `ota` deck.

| parameter | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| `vdd_v` | 1.2 | 1.08 | 1.08 | 1.32 |
| `vmid_v` (V) | 0.2995 | 0.2995 | 0.2995 | 0.2994 |
| `carrier_frequency_hz` (kHz) | 256.3 | 232.6 | 229.7 | 288.6 |
| `carrier_top_v` (V) | 0.4188 | 0.4179 | 0.4195 | 0.4179 |
| `carrier_bottom_v` (V) | 0.1809 | 0.1820 | 0.1804 | 0.1817 |
| `comparator_hysteresis_v` (mV) | 21.4 | 19.8 | 22.4 | 18.8 |
| `comparator_delay_s` (ns) | 69.8 | 75.1 | 79.5 | 65.6 |
| `ota_gm_s` (uS) | 59.6 | 64.2 | 51.6 | 53.7 |
| `ota_cout_f` (fF) | 166 | 169 | 184 | 173 |
| `ota_out_min_v` (mV) | 7.4 | 5.8 | 9.3 | 10.4 |
| `ota_out_max_v` (V) | 1.200 | 1.080 | 1.080 | 1.320 |
| `ota_rout_150mv_ohm` (MOhm) | 16.7 | 29.7 | 8.0 | 6.8 |
| `ota_rout_225mv_ohm` (MOhm) | 171 | 206 | 86 | 86 |
| `ota_rout_300mv_ohm` (MOhm) | 215 | 214 | 155 | 183 |
| `ota_rout_375mv_ohm` (MOhm) | 226 | 221 | 164 | 194 |
| `ota_rout_450mv_ohm` (MOhm) | 241 | 228 | 173 | 209 |
| `ota_offset_p_v`, `ota_offset_n_v` (mV) | 0.365 | 0.308 | 0.462 | 0.504 |
| `trim_step_v` (mV) | 0.484 | 0.423 | 0.548 | 0.570 |
| `r_in_ohm`, `r_f_ohm` (MOhm) | 2.002 | 2.193 | 2.220 | 1.816 |
| `r_half_ohm` (MOhm) | 1.001 | 1.097 | 1.111 | 0.909 |
| `c_int_f` (pF) | 9.02 | 9.92 | 9.92 | 8.12 |
| `gate_delay_s` (ns) | 0.80 | 1.25 | 1.24 | 0.55 |
| `dead_time_s` (ns) | 0.34 | 0.53 | 0.53 | 0.25 |
| `bridge_ron_p_ohm` | 2.05 | 2.71 | 2.89 | 1.55 |
| `bridge_ron_n_ohm` | 1.50 | 1.77 | 2.00 | 1.51 |
| `switching_energy_j` (pJ) | 4.35 | 3.41 | 3.43 | 5.44 |
| `quiescent_power_w` (uW) | 36.2 | 31.2 | 31.7 | 47.2 |

## Tests

`tclsh tests/parameter_tests.tcl` (part of `make test`) runs the parameter script on fixture logs in `tests/cases/model_logs/` and checks the known file, and checks that a missing, repeated, garbled, complex or out-of-range figure fails. It runs the `bridge`, `loop_network` and `ota` decks on the ideal cells of `tests/cases/model_ideal_cells.spice`, whose on-resistances, delays, dead time, edge energy, resistors, capacitors, transconductance, output conductance, offsets and trim step are known, and checks that `benches/model.sh` fails when a cell is missing.

## Sweeps

`make model-sweeps` takes the parameters at tt for 1.08, 1.2 and 1.32 V and runs the model against depth (5 to 100% at 2 kHz), signal frequency (100 Hz to 10 kHz at 70% depth) and supply (at 2 kHz and 70% depth). It writes `doc/model_sweep_depth.csv`, `doc/model_sweep_depth_1v08.csv`, `doc/model_sweep_depth_1v32.csv`, `doc/model_sweep_frequency.csv` and `doc/model_sweep_supply.csv`, each headed by comment lines with the time of the run and the parameter sets, and a failed point is a row with status `failed` and its reason. Up to three model runs go at once (`JOBS`, at most 3). `make model-calibration` runs the model once in calibration at full-scale depth and writes `doc/model_calibration.csv`.

The recorded sweeps are the run of `make model-sweeps` started at 13:34 UTC on 2026-12-24, with the parameters taken from the block decks on the extracted cells at tt and each supply. At 2 kHz and 1.2 V the model's THD stays between 0.009 and 0.08% from 5 to 85% depth, and rises to 0.43% at 88%, 0.63% at 90% and 1.36% at 100%. A depth sweep at 1.32 V (`doc/model_sweep_depth_1v32.csv`) joins the ones at 1.08 and 1.2 V, and `scripts/clean_depth.tcl` reads the clean depth from each.

| condition | model THD | model gain | model efficiency |
|---|---|---|---|
| 70% depth, 2 kHz, 1.2 V | 0.0089% | -0.013 dB | 95.4% |
| 70% depth, 2 kHz, 1.08 V | 0.0119% | -0.016 dB | 94.8% |
| 70% depth, 2 kHz, 1.32 V | 0.0070% | -0.010 dB | 95.9% |
| 70% depth, 100 Hz to 10 kHz, 1.2 V | 0.0006 to 0.107% | -0.001 to -0.27 dB | 95.3 to 95.7% |

## Logic bench parameter sets

The calibration controller's self-checking bench runs the model in calibration mode on three parameter sets. `tests/cases/model_typical.params` holds estimates from the schematics. `tests/cases/model_slow.params` and `tests/cases/model_fast.params` are written by `scripts/logic_parameter_sets.sh`, which takes the `model` bench's parameters at slow_hot and fast_hot on the extracted cells; the files name their run (12:41 UTC on 2026-12-24, commit 4326647). Their OTA output capacitance is 0.765 and 0.651 pF, with CCOMP on the output.
