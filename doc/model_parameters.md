# Model parameters

The real-number model (`model/driver_model.sv`) reads its parameters from a file of `name = value` lines in SI units. The `model` bench takes them at each corner from five short ngspice decks in `benches/model/`, one for each block, which simulate the leaf cells through the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It then runs `model/run_model.sh` on the file and prints `thd_pct`, `gain_db` and `efficiency_pct`.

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

`make model-sweeps` takes the parameters at tt for 1.08, 1.2 and 1.32 V and runs the model against depth (5 to 100% at 2 kHz), signal frequency (100 Hz to 10 kHz at 70% depth) and supply (at 2 kHz and 70% depth). It writes `doc/model_sweep_depth.csv`, `doc/model_sweep_frequency.csv` and `doc/model_sweep_supply.csv`, each headed by comment lines with the time of the run and the parameter sets, and a failed point is a row with status `failed` and its reason. Up to three model runs go at once (`JOBS`, at most 3). `make model-calibration` runs the model once in calibration at full-scale depth and writes `doc/model_calibration.csv`.

The recorded sweeps were run on an export of the `model` branch at da91705 with this branch's bench, since the model is not on this branch yet. At 2 kHz and 1.2 V the model's THD stays between 0.008 and 0.08% from 5 to 80% depth, and rises to 0.50% at 90% and 1.37% at 100%.

| condition | model THD | model gain | model efficiency |
|---|---|---|---|
| 70% depth, 2 kHz, 1.2 V | 0.0083% | -0.012 dB | 95.5% |
| 70% depth, 2 kHz, 1.08 V | 0.0109% | -0.015 dB | 94.8% |
| 70% depth, 2 kHz, 1.32 V | 0.0070% | -0.010 dB | 95.9% |
| 70% depth, 100 Hz to 10 kHz, 1.2 V | 0.0006 to 0.082% | -0.001 to -0.26 dB | 95.0 to 95.5% |
