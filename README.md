# Tayreceiverdriver

Tayreceiverdriver is a filterless closed-loop Class-D driver for the receiver of a hearing aid or
earbud, designed at transistor level on IHP SG13G2 with the sg13_lv devices. It runs from 1.08 to
1.32 V and drives a receiver of 100 Ohm in series with 1 mH through a full H-bridge, with no LC
filter. Two integrating loops make unipolar three-level PWM against one triangle carrier, so at
zero input both bridge pins switch together and no carrier current flows in the receiver. At
enable, a successive-approximation search in SystemVerilog trims the offset of each integrator.
The integrator core (`ota_trim`, the OTA with its 6-bit trim DAC), the comparator and the loop
network are drawn in Magic and signed off on their extraction. The driver benches still simulate
the schematics (see Open items). The datasheet is `doc/datasheet.md`.

## Block diagram

```
              vref 0.6 V
                  |
          reference_divider ------- vhi 0.4 V, vmid 0.3 V, vlo 0.2 V
                  |
 ibias_car --> carrier (carrier_core + comparator) ------ tri, 0.18 to 0.42 V
                  |                                 (parked at vmid during calibration)
                  v
 inn --> loop_network + ota_trim --> comparator --> gate_driver --> bridge_leg --> outp --+
           ^       (integrator)      (vs tri)       (cal: low side on)                  |  100 Ohm
           +------------------------ Rf from outp ---------------------------------------+  1 mH
 inp --> loop_network + ota_trim --> comparator --> gate_driver --> bridge_leg --> outn --+
           ^                                                                             |
           +------------------------ Rf from outn ---------------------------------------+

 clk, en --> calibration_controller --> cal, rst, trim_p[5:0], trim_n[5:0], ready
                  ^-- cmp_p, cmp_n
```

The channel that drives `outp` takes `inn`, because each channel inverts, so the receiver voltage
follows `inp - inn` with a gain of 1.

## Results

The figures below come from `signoff run signoff/driver.toml --release`, started on 2026-12-23 at
15:49 UTC on 8 cores (the sign-off run of 15:49), unless a row says otherwise. It judged every row
of the whole driver and ended SIGNOFF FAIL, because under `--release` nothing may be open and the
rows listed in `signoff/pending` were still open: 21 of 29 spec items, all 4 goals and all 3 faults
passed, and the 8 spec items that failed are the pending 'tool:' rows (one `thd` run and four
start-up runs that stop, see below). The driver benches simulate the schematic of every block:
xschem netlists with estimated wiring on the carrier core and gate driver, and the drawn cells'
schematics without wire loads (see Drawn core). The phase margin on the extracted cells comes from
`signoff run signoff/ota_trim.toml` (12:37 UTC). Model figures are marked as such.

THD is read by the `thd` bench's own measurement, whose floor is 0.009% (ideal three-level current
at a 205 kHz carrier) to 0.013% (297 kHz), from the test cases `ideal_three_level_205k` and
`ideal_three_level_297k`.

| figure | specification | typical (tt) | over the four corners | netlist | bench |
|---|---|---|---|---|---|
| THD of the load current, 2 kHz, 70% depth (floor 0.009 to 0.013%) | at most 1% | 0.011% | 0.011 to 0.025% in 3 of 4 runs; slow_hot stops | schematic | `thd` |
| efficiency, bias included | at least 85% | 95.5% | 94.5 to 95.8% in 3 of 4 runs | schematic | `thd` |
| gain | within 0.5 dB | -0.013 dB | -0.021 to -0.009 dB in 3 of 4 runs | schematic | `thd` |
| THD at 8 kHz, 95% depth, 1.08 V (floor as above) | none (own stretch row) | 1.41% | | schematic | `thd_full`, signoff sim of 17:14 |
| quiescent power, bridge switching | at most 120 uW | 41.1 uW | | schematic | `idle` |
| ripple current at zero input (rms) | at most 50 uA | under 0.001 uA | | schematic | `idle` |
| ripple current after calibration (rms), each sample | at most 50 uA | 1.6 to 12.1 uA | 1.6 to 12.9 uA in 28 of 32 runs | schematic | `startup` |
| carrier frequency | 200 to 320 kHz | 255.6 kHz | 229.9 to 288.9 kHz | schematic | `carrier` |
| OTA phase margin in its integrator | at least 60 degrees | | 64.8 to 67.7 degrees | schematic | `ota_loop` |
| OTA phase margin, extracted cells | at least 60 degrees | | 66.2 to 69.8 degrees | extracted | `ota_loop` in `ota_trim.toml` |
| OTA tail current after a supply ramp of 1 us or 1 ms | at least 2 uA | 4.02 uA | 3.90 to 4.19 uA | schematic | `bias_startup` |
| overshoot of the regulated cascode loop | at most 20% | | 0.026 to 0.033% | schematic | `regulation_loop` |
| loop unity-gain frequency | at least 20 kHz | | 29.2 to 52.4 kHz | schematic | `loop` |
| loop unity gain times pi over the carrier | at most 1 | | 0.40 to 0.57 | schematic | `loop` |
| enable to ready | at most 500 us | 96.5 us | 96.5 us in every run that finished | schematic | `startup` |
| offset after calibration, each integrator | within 1 mV | -0.18 to +0.23 mV | -0.30 to +0.32 mV in 28 of 32 runs | schematic | `startup` |
| bridge offset after calibration | within 8 mV | -1.11 to +0.83 mV | -1.59 to +1.31 mV in 28 of 32 runs | schematic | `startup` |
| offset after calibration under a full-scale tone | within 1 mV | -0.12 and -0.10 mV | | schematic | `startup_tone` |
| plate switch resistance, 0.15 to 0.45 V | at most 10 kOhm | | 0.42 to 3.37 kOhm | schematic | `plate_switch` |
| comparator hysteresis | 15 to 30 mV | | 19.0 to 22.7 mV | schematic | `comparator` |
| comparator delay at the carrier slope | at most 100 ns | | 64 to 73 ns | schematic | `comparator` |
| model THD, 2 kHz, 70% depth | at most 1% (own row) | 0.0090% | 0.0042 to 0.0145% | model on the schematic's parameters | `model` |
| model against `thd` at tt: THD, efficiency, gain | 0.15 points, 1 point, 0.05 dB | 0.0019 points, 0.0024 points, 0.0010 dB | | model and schematic | goals |
| model over `thd_full`: THD ratio | at most 1.5 | 1.04 (1.46% against 1.41%) | | model and schematic | goal, signoff sim of 17:14 and 17:20 |
| calibration logic: bench failures around the model, unknown outputs after reset | 0 | 0 and 0 | | RTL and model | `logic_bench`, `logic_reset` |
| routed logic: violations, worst setup and hold slack | 0, at least 0 ns | 0, 8.76 and 0.41 ns (slow), 9.51 and 0.14 ns (fast) | | routed | `flow` |

The sign-off run of 15:49 ran the full-depth check at 2 kHz over one period from 0.25 ms: 3.87%
on the transistors against 3.94% from the model (ratio 1.02), efficiency 95.37% against 95.38%.
That run took 25 minutes and started last, so the check now runs at 8 kHz over one period from
50 us (5 minutes), with the rows above from `signoff sim` at 17:14 (transistors) and 17:20
(model).

The rows still open stop in ngspice. In the sign-off run of 15:49, as in the clean-clone CI run of
13:05, the `thd` run at slow_hot stopped at 177.4 us, and 4 of the 32 start-up runs (fast_hot
sample 4, slow_hot samples 2, 4 and 7) stopped before they were measured. The runs that stop end
in a NaN solution on a switching edge. ngspice names the first node after the supply
(`ibias_ota_p`) or a node left from an earlier iteration, not the place where it starts. The kit's
PSP and r3_cmc devices, loaded through OSDI, have no voltage limiting, and after a failed step
ngspice 45 retries from the last Newton iterate, which those devices read as it stands, so every
shorter step fails too (design notes, Driver level). These rows are open with reasons that begin
'tool:'. Run alone, the `thd` bench at tt on the merged extraction of `ota_trim` finished
(standalone run of 10:01 UTC, 23.4 minutes): THD 0.0154%, efficiency 95.5%, gain -0.013 dB.

The last clean-clone CI run (17:51 UTC, commit 0aaaf33) confirmed these figures and exited 0, but
took 62.0 minutes, past its 60-minute bound (see Continuous integration).

## Offset before and after trim

Before trim is the `offset` bench (codes at mid-scale, closed loop, zero input) and after trim is
the `startup` bench, both with the same eight mismatch samples at each corner. The before-trim
columns come from the sign-off run of 15:49 at tt and from the results run of 06:38 UTC (before
the comparator and loop network were drawn) at the other corners, where the `offset` runs at slow_hot and fast_hot
were cut short to free the machine, so those corners hold only the samples named; the locked row
reads `offset` at tt only. The after-trim columns come from the sign-off run of 15:49, with the
runs that stopped left out.

| corner | before trim, positive side | before trim, negative side | after trim, both sides | bridge after trim |
|---|---|---|---|---|
| tt | -3.25 to +1.51 mV (8 samples, run of 15:49) | -2.69 to +2.81 mV (8, run of 15:49) | -0.18 to +0.23 mV (8 of 8) | -1.11 to +0.83 mV |
| slow_cold | -0.71 to +1.43 mV (7 of 8) | -0.77 to +2.61 mV (7 of 8) | -0.26 to +0.22 mV (8 of 8) | -1.40 to +0.72 mV |
| slow_hot | +1.39 mV (sample 1 only) | -0.67 mV (sample 1 only) | -0.27 to +0.26 mV (5 of 8) | -1.38 to +0.45 mV |
| fast_hot | +0.45 to +1.38 mV (samples 1 and 2) | -0.59 to +0.32 mV (samples 1 and 2) | -0.30 to +0.32 mV (7 of 8) | -1.59 to +1.31 mV |

At slow_cold the trim range is +13.3 and -13.3 mV (`trim_step`, code step 0.42 mV). The 14
untrimmed offsets there have a mean of +0.76 mV and a standard deviation of 1.16 mV, so five sigma
about the mean reaches 6.6 mV, within the range. The sample count is small, so this is an estimate.

## Open items

`signoff/pending` lists what is not met, each with its reason, and CI prints it:

- THD, efficiency and gain, whose `thd` run at slow_hot stops on a NaN solution (tool)
- the start-up rows and the calibrated ripple, where 4 of 32 runs stop the same way (tool)
- the driver benches on the extracted core, which is drawn and signed off on its own, because CI
  has no room for the 11% more CPU time under its 60-minute bound

`signoff run signoff/ota_trim.toml` passes (SIGNOFF PASS at 12:37 UTC): DRC and LVS of the three
drawn cells, and the phase margin on their extraction at the four corners. `signoff run
signoff/driver.toml --release` was tried once (15:49 UTC) and ended SIGNOFF FAIL on the open rows
above; every goal and fault passed in it.

## Continuous integration

`.ci/run` runs `scripts/setup.sh`, `make test`, prints `signoff/pending` and runs `signoff run` on
both configurations. The last clean-clone run (2026-12-23 17:51 UTC, commit 0aaaf33, empty HOME,
`CI=true`) exited 0 after 3717 s (62.0 minutes), past the 60-minute bound that CI must keep:

- `make test`: 53, 35 and 31 cases passed, none failed; two model cases of the early measured
  period are listed misses (`tests/model_tests.tcl`)
- `signoff run signoff/driver.toml`: SIGNOFF OPEN. 21 of 29 spec items passed in 3405 s; the 8 that
  did not are the 'tool:' rows of `signoff/pending` (the `thd` run at slow_hot and 4 of 32 start-up
  runs stop on the NaN iterate, the same runs as at 13:05 and 15:49). Goals 4 of 4 passed
  (`model_agreement_pp` 0.0019, `model_efficiency_agreement_pt` 0.0024,
  `model_gain_agreement_db` 0.0010, `model_full_depth_ratio` 1.039) and faults 3 of 3 were caught.
- `signoff run signoff/ota_trim.toml`: SIGNOFF PASS

The same runs took longer than in the sign-off run of 15:49 on the same machine (`thd` at tt 32.5
against 27 minutes, start-up tt sample 1 6.8 against 6.5), and the run now also holds `thd_full`
(5 to 6 minutes), one more model run and the logic bench around the model (2.6 minutes). The run
of 13:05 (commit c243344) took 53.7 minutes. CI was not run again on the commits after 0aaaf33. They change
the README, the design notes and the reason text of one pending row, and move the test scripts'
shared report into `tests/report.tcl` (after which `make test` passed with the same counts and the
datasheet plots came out byte-identical).

## Real-number model

`model/driver_model.sv` models the driver in SystemVerilog reals, one module a block (carrier,
integrator with its OTA, PWM comparator, gate driver and bridge leg, receiver, supply), on a 1 ns
step with interpolated crossings. `model/run_model.sh PARAMS [depth=] [frequency_hz=] [start_s=]`
builds it with Verilator and prints THD, gain and efficiency, taken as the `thd` bench takes them:
harmonics 1 to 10 over one signal period from 0.25 ms unless `start_s` moves it. One audio run
takes about 1 s, against 27 minutes for the `thd` bench on transistors. The `model` bench
(`benches/model.sh`) takes the 31 parameters from short block decks at each corner
(`doc/model_parameters.md`) and then runs the model. In the sign-off run of 15:49, on the
schematics:

| corner | model THD | model gain | model efficiency | `thd` bench THD |
|---|---|---|---|---|
| tt | 0.0090% | -0.012 dB | 95.48% | 0.0110%, -0.013 dB, 95.47% |
| slow_cold | 0.0145% | -0.021 dB | 94.5% | 0.0249% |
| slow_hot | 0.0135% | -0.023 dB | 94.1% | stops at 177.4 us |
| fast_hot | 0.0042% | -0.008 dB | 95.8% | 0.0172% |

Goals of the project's own hold the model to the transistors: at tt, efficiency within 1 point
and gain within 0.05 dB of the `thd` bench (0.0024 points and 0.0010 dB), and one transistor run
near full depth, where THD stands two decades above the measurement's floor: `thd_full`, 95% depth
at 8 kHz and 1.08 V over one period from 50 us, read 1.41% on the transistors and 1.46% from the
model (ratio 1.04, limit 1.5; signoff sim of 17:14 and 17:20). The model row of the project's own
asks at most 1% at every corner. The planted fault `tests/faults/rhalf_double_length.patch` draws
R_f/2 at twice its length, which moves both pins' mean from 0.6 to 0.32 V, so they clip; the model
reads 8.6 to 9.4% at the four corners with it, and sign-off counts it caught.

`make model-sweeps` writes `doc/model_sweep_depth.csv` (1.2 V), `doc/model_sweep_depth_1v08.csv`,
`doc/model_sweep_frequency.csv` and `doc/model_sweep_supply.csv`, and `make model-calibration` a
full calibration record on the model (`doc/model_calibration.csv`), from the drawn cells'
schematics at 15:40 and 15:49 UTC. At 1.2 V, THD stays at 0.009 to 0.010% from 40 to 85% depth and
rises to 0.4 to 1.4% from 88%, where the pin that carries the signal nears 100% duty; at 1.08 V
the rise comes above 75%, because each pin's mean sits at 0.6 V rather than at half the supply.
The datasheet plots these sweeps with the transistor points; `make datasheet-plots` redraws them
from a sign-off run's folders (or from `signoff sim` folders named by `THD_RUN`, `THD_FULL_RUN`,
`MODEL_FULL_RUN` and `STARTUP_RUN`) and installs gnuplot-nox when it is missing. The calibration controller's
self-checking bench runs around the model in calibration mode (`tests/logic/calibration_model_tb.sv`,
the bench that the locked logic row reads), and a controller that samples a clock too early fails
it (`tests/faults/early_sample.patch`, run by `make test`).

## Quick start

Run the THD bench at the typical corner, which prints THD, efficiency and gain:

    bash scripts/setup.sh && make thd

Run the tests:

    bash scripts/setup.sh && make test

`scripts/setup.sh` installs the Debian packages that the build needs (make, tcl, patch) and checks
that ngspice, xschem, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` are
present. `make` netlists the leaf cells from xschem, compiles the calibration logic for ngspice's
d_cosim, draws the core with Magic (`layout/ota_trim.tcl`) and extracts it.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the
corners and mismatch samples. Only a run whose last line reads `SIGNOFF PASS` is signed off. Rows
that are not met yet are listed with their reasons in `signoff/pending`, which CI prints.

    signoff run signoff/driver.toml                          the whole driver, as CI runs it
    signoff run signoff/ota_trim.toml                        the drawn core: DRC, LVS, phase margin
    signoff sim signoff/driver.toml BENCH --corner tt        one bench at one corner

## Corners

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| slow_cold | slow | 1.08 V | 0 C | worst case |
| slow_hot | slow | 1.08 V | 70 C | worst case |
| fast_hot | fast | 1.32 V | 70 C | best case |

## Drawn core

`layout/ota_trim.tcl` draws `ota_trim` when Magic runs it in batch with the kit's rc file (`make
layout`). The script reads the devices, sizes and nets from the netlisted schematic, places every
finger with Magic's own IHP generators, and joins the nets with straight straps on a fixed track
grid: Metal1 rails (vdd at the top and vss at the bottom of each row), Metal2 tracks along the rows
and Metal3 columns across them. The ports are labelled on metal along the bottom edge, in the
schematic's order. The cell measures 152.9 x 111.9 um (17,109 um2).

| group | arrangement |
|---|---|
| input pair M1/M2 | 8 fingers of 11.25 um each in two rows, AABBBBAA over BBAAAABB, with dummies on `tail`, in an n-well at `tail` ringed by its own taps |
| folding sinks M3/M4 | ABBA in shared-drain pairs with MB and MBP in the middle, and end dummies |
| tail MT | MPB in the middle of MT's chain, with end dummies |
| cascodes M5/M6 | two fingers each, ABBA |
| mirror M7 to M10 | side by side, symmetric about their shared source |
| regulation amplifier MA1/MA2 | in its own n-well at `ta`, ringed by its own taps |
| trim DAC | 72 units of 0.5/10 um in six rows of six two-unit slots, with dummies at every row end. Bit 5 takes the outer ring, bits 4 and 3 are point-symmetric about the centre, the reference units (MDR) are spread across the centre, and bit 0 and the half step sit at the centre |
| bias decoupling CB | a 36 x 36 um cap_cmim at the free end of the core row |

![ota_trim layout](doc/ota_trim_layout.png)

`layout/comparator.tcl` and `layout/loop_network.tcl` draw the other two cells of the `ota_loop`
bench with the same row placer (`layout/rows.tcl`). The comparator (48.0 x 22.6 um) has its input
pair and diode loads common-centroid and its cross-coupled loads interdigitated. Its bias pair sits
at the left edge under the `ibias` port, so the bias line meets no switching net (0.094 fF at the
most, to `na`), and a 0.5 pF cap_cmim over the PMOS row decouples `ibias` with its vss plate
between the bias plate and the wiring. The loop network (213.1 x 106.5 um) draws each 1970 um rppd
unit as 25 straight segments, interleaved so that R_in and R_f share one centroid, and C_int as two
MIM units, because one 77.5 um square breaks the kit's MIM area rule. `scripts/add_extblock.py`
adds the resistor marker that Magic leaves out.

`signoff run signoff/ota_trim.toml` runs the kit's DRC, LVS against the schematic, and the
`ota_loop` bench on Magic's extraction of all three cells at the four corners (phase margin 66.2
to 69.8 degrees). The planted layout fault
(`tests/faults/tail_ring_on_vdd.patch`) straps the tail well's tap ring to the vdd rail, which LVS
must catch.

Every driver bench simulates the three drawn cells from their extraction, reduced by `make
extracted` (part of the default build) so that the long whole-driver runs fit the sign-off:

| cell | Magic's extraction | simulated netlist | reduction |
|---|---|---|---|
| `ota_trim` | 257 devices (236 fingers, 20 tied dummies, CB), 484 capacitors | 64 devices, 484 capacitors | parallel fingers merged (`scripts/merge_fingers.tcl`) |
| `comparator` | 30 fingers and CB, 57 capacitors | 18 devices, 57 capacitors | parallel fingers merged |
| `loop_network` | 127 rppd segments, 13 MOS, 3 MIM, 1345 capacitors | 5 rppd, 13 MOS, 3 MIM, 812 capacitors | rppd segments merged into one resistor a unit (`scripts/merge_series.tcl`) |

Parallel fingers that share all four nets and their size become one device with `ng` set to their
count and their junctions summed, and dummies that sit wholly on one net are dropped. A chain of
rppd segments joined through nodes that nothing else touches becomes one resistor, and the
capacitors on its inner nodes move onto its two ends in proportion to their position along it, so
every capacitance between two nets is kept (99.6% of the loop network's, the rest lying between a
unit's own ends). signoff checks that each netlist matches the schematic and holds at least half
of Magic's capacitance. Against Magic's netlists at tt and slow_cold the reduced ones read the
same plate-switch resistance, hysteresis within 0.6%, comparator delay within 2.3%, and the OTA's
unity gain 12% and its phase margin 2.4 degrees low, because a whole unit's wiring capacitance
then sits at its two ends. The design notes give the cost of each choice.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` with the corner's models. The
short benches were timed alone at tt with `time signoff sim` (user time). The driver benches are
timed as the wall time of each run at tt in the sign-off run of 15:49 on 8 cores, and `thd_full`
by its `signoff sim` of 17:14.

| bench | what it runs | rows | time at tt |
|---|---|---|---|
| `thd` | whole driver, codes at mid-scale, 2 kHz at 70% depth for 0.75 ms, `fourier` on the receiver current over the last period (`benches/thd_run.spice`, shared with `thd_full`) | THD, efficiency, gain | 27 min |
| `thd_full` | as `thd`, 8 kHz at 95% depth, one period from 50 us, at 1.08 V | full-depth THD for the model goal | 5 min |
| `idle` | whole driver at zero input, 20 carrier periods after 100 us | quiescent power, ripple | 6 min |
| `startup` | whole driver with the calibration logic in d_cosim, enable at 10 us, offsets and load ripple over ten carrier periods after `ready` | offsets, bridge offset, enable to ready, calibrated ripple | 6.5 min |
| `startup_tone` | as `startup`, with a full-scale tone through calibration | offsets under a tone | 6 min |
| `offset` | whole driver, codes at mid-scale, zero input, 110 us | untrimmed offsets (reported) | 4.7 min |
| `loop` | driver core with five tones in series with Rf | loop unity gain and its ratio | 9 min |
| `carrier` | reference divider, carrier and both PWM comparators as load | carrier frequency | 30 s |
| `comparator` | one comparator on a slow ramp | hysteresis, delay | 5 s |
| `ota_loop` | OTA in its integrator, AC loop break | phase margin | 7 s |
| `plate_switch` | loop network, plate switch from 0.15 to 0.45 V | plate switch resistance | 2.5 s |
| `trim_step` | OTA with its trim DAC swept through the codes | code step and range (reported) | 57 s |
| `bias_startup` | OTA in its integrator, supply ramps of 1 us and 1 ms from zero | settled tail current | 43 s |
| `regulation_loop` | OTA in its integrator, 2 nA step into the gate of the regulated cascode | overshoot of foldb against folda | 22 s |
| `logic_bench` | self-checking Icarus bench of the calibration logic around the driver model in calibration mode | failures | 2.6 min |
| `model` | short block decks for the 31 model parameters, then the model in Verilator | model THD, gain, efficiency | 1.3 min |
| `logic_reset` | reset test of the calibration logic in Icarus | unknown outputs | 1 s |
| `flow` | OpenROAD flow of the calibration logic on ihp-sg13g2, kit DRC, slack at slow and fast | violations, slack | 9 min |

The driver benches run with a 5 ns maximum step. The start-up decks keep ngspice's default
truncation tolerance with `set xtrtol=7`, because the XSPICE devices of the logic would otherwise
cut it to 1 for the whole circuit. The kit's global density rules are left out of the flow's
violations, because a 150 um logic block without fill cannot meet them and density is judged on
the whole die.

## Crossings

`make crossings` runs the shortest bench of each block once at the crossings of the ranges (slow
and cold at 1.08 V, fast and hot at 1.08 V, fast and cold at 1.32 V, slow and hot at 1.32 V, and
slow devices with best-case passives and fast devices with worst-case passives) and writes
`doc/crossings.md` from the runs. These runs are not part of CI.

## Repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics |
| `layout/` | Magic Tcl scripts of the drawn cells |
| `spice/` | SPICE levels `carrier`, `channel`, `driver` and the d_cosim wrapper of the logic |
| `benches/` | ngspice decks, their shared fixture and measurement fragments |
| `rtl/` | calibration controller in SystemVerilog |
| `model/` | real-number model of the driver and its runner |
| `scripts/` | set-up, the THD measurement, the finger merge of the extraction, the layout picture and the crossings page |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | test runner, test decks (`cases/`), logic tests and planted faults |
| `doc/` | datasheet and its plots, design review, design notes, crossings, layout pictures |
