# Benches and runs

Each bench is a plain ngspice deck in `benches/`, run by `signoff` with the corner's models. The
CPU times are ngspice's own (`rusage`, printed by every deck) for the run at tt in the CI run of
06:20 on 2026-12-25 on 4989593, with the drawn cells extracted; for `startup` and `offset` they
span the eight samples.

| bench | what it runs | rows | CPU at tt |
|---|---|---|---|
| `thd` | whole driver, codes at mid-scale, 2 kHz at 70% depth for 0.75 ms at a 4 ns maximum step, `fourier` on the receiver current over the last period (`benches/thd_run.spice`, shared with `thd_full`) | THD, efficiency, gain | 18.2 min |
| `thd_full` | as `thd`, 8 kHz at 95% depth, one period from 50 us, at 1.08 V | full-depth THD for the model goal | 3.5 min |
| `idle` | whole driver at zero input, 20 carrier periods after 100 us (`benches/idle_run.spice`), 5 ns step | quiescent power, ripple | 3.4 min |
| `startup` | whole driver with the calibration logic in d_cosim, enable at 10 us, offsets and load ripple over ten carrier periods after `ready`, 170 us | offsets, bridge offset, enable to ready, calibrated ripple | 2.5 to 3.8 min (1.4 min to the stop of sample 1) |
| `startup_tone` | as `startup`, with a full-scale tone through calibration | offsets under a tone | 3.1 min |
| `offset` | whole driver, codes at mid-scale, zero input, 115 us | untrimmed offsets (reported) | 2.3 to 2.7 min |
| `loop` | driver core with five tones in series with Rf | loop unity gain and its ratio | 4.5 min |
| `carrier` | reference divider, carrier and both PWM comparators as load | carrier frequency | 8 s |
| `comparator` | one comparator on a slow ramp | hysteresis, delay | under 1 s |
| `ota_loop` | OTA in its integrator, AC loop break | phase margin | under 1 s |
| `plate_switch` | loop network, plate switch from 0.15 to 0.45 V | plate switch resistance | under 1 s |
| `trim_step` | OTA with its trim DAC swept through the codes (no row, `signoff sim` only) | code step and range (reported) | not run in CI |
| `bias_startup` | OTA in its integrator, supply ramps of 1 us and 1 ms from zero | settled tail current | 11 s |
| `regulation_loop` | OTA in its integrator, 2 nA step into the gate of the regulated cascode | overshoot of foldb against folda | 5 s |
| `noise` | one channel's integrator, `.noise` | idle noise estimates, input resistance | under 1 s |
| `standby` | whole driver with `en` low | power with `en` low | 40 s |
| `bias_coupling` | the comparator's extracted capacitors (`scripts/bias_coupling.tcl`) | largest coupling from `ibias` to a switching node | no simulation |
| `inphase_coupling` | the comparator's extracted capacitors (`scripts/inphase_coupling.tcl`) | largest coupling between two nets that move together | no simulation |
| `logic_bench` | self-checking Icarus bench of the calibration logic around the driver model in calibration mode | failures | no ngspice |
| `model` | short block decks for the 31 model parameters, then the model in Verilator | model THD, gain, efficiency | 5.0 min over its decks at every corner, the planted fault's runs included |
| `logic_reset` | reset test of the calibration logic in Icarus | unknown outputs | no ngspice |
| `flow` | OpenROAD flow of the calibration logic on ihp-sg13g2, kit DRC, slack at slow and fast | violations, slack | no ngspice |

The start-up decks keep ngspice's default truncation tolerance with `set xtrtol=7`, because the
XSPICE devices of the logic would otherwise cut it to 1 for the whole circuit. The kit's global
density rules are left out of the flow's violations, because a 150 um logic block without fill
cannot meet them and density is judged on the whole die.

## Corners


| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| slow_cold | slow | 1.08 V | 0 C | worst case |
| slow_hot | slow | 1.08 V | 70 C | worst case |
| fast_hot | fast | 1.32 V | 70 C | best case |

## Extracted netlists

Every driver bench simulates the three drawn cells from their extraction, reduced by `make
extracted` (part of the default build) so that the long whole-driver runs fit the sign-off:

| cell | Magic's extraction | simulated netlist | reduction |
|---|---|---|---|
| `ota_trim` | 257 devices (236 fingers, 20 tied dummies, CB), 484 capacitors | 64 devices, 484 capacitors | parallel fingers merged (`scripts/merge_fingers.tcl`) |
| `comparator` | 30 fingers and CB, 56 capacitors | 18 devices, 56 capacitors | parallel fingers merged |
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

## Runs that stop

A whole-driver run can stop on a NaN Newton iterate. A solve across a switching edge fails to
converge, its iterate runs away, the kit's PSP103 (compiled Verilog-A, with no voltage limiting)
returns NaN, and ngspice 45 retries every shorter step from that NaN iterate and from the
receiver inductor's NaN flux, so the run cannot recover. The stop rate follows the number of
solves that fail at their first attempt. The comparator's in-phase coupling made nearly all of
them, and the redrawn comparator cut them from 52 to 81 to 2 or 3 in the first 100 us of `thd`
(design notes, Drawn cells in the driver). With the redrawn comparator every `thd`, `idle`,
`loop`, `thd_full` and `startup_tone` run of the sign-off finishes, and so do its eight `offset`
runs at tt and 30 of its 32 start-up runs:

| run | stop | runaway, from the diagnostic trace build |
|---|---|---|
| `startup` tt sample 1 | 123.40 us | a 5 ns step in which both channels switched together at zero input; the solve cycled through the comparators, logic buffers and gate drivers and ran the loop network's switch gates past 1e4 V |
| `startup` tt sample 7 | 84.17 us | the first iterate of a 5 ns step put the negative gate driver's `a` at 4.7 kV |

The five start-up rows stay pending with these runs as 'tool:' reasons. No run stands in for
them. Outside CI, `make offsets` (07:07 on 2026-12-25, every sample at every corner) stopped in two
of its 32 runs:

| run | stop | runaway, from the diagnostic trace build |
|---|---|---|
| `offset` slow_cold sample 8 | 66.85 us | after three failed solves, a step in which both channels' comparators, logic buffers and gate drivers switched; the solve swung through the gate drivers' chains and diverged |
| `offset` slow_hot sample 6 | 17.62 us | no failed solve before; on a carrier turn the carrier comparator's `dir` and the core's `mr_mid` and `rise` moved, then `riseb` went to 2.2 kV |

Which runs stop depends on the extracted capacitances as well as on the circuit. With substrate
ties drawn beside the core row's NMOS (commit c01586e, README, Known issues), an extraction that
differs from this build's only in capacitances under 0.6 fF, `signoff run signoff/driver.toml`
(13:24 on 2026-12-26, working tree at c01586e, 8 cores) stopped in six runs against two:

| run | stop | runaway, from the diagnostic trace build |
|---|---|---|
| `thd` tt | 202.93 us | two failed solves in the gate drivers at 28 and 40 us, both recovered; then the first iterate of a step at a carrier turn put the carrier core's `fall` at -1.3 kV |
| `startup` tt sample 5 | 125.25 us | no failed solve before; the first iterate put `cmp_p` at -4.8 kV |
| `startup` slow_hot sample 4 | 127.98 us | no failed solve before; the positive gate driver's `n3` went to -2.3 kV |
| `startup_tone` tt | 90.18 us | not traced |
| `thd_full` tt, 1.08 V | 86.50 us | not traced |
| `offset` tt sample 2 | 56.19 us | not traced |

The same `thd` deck at tt on the extracted cells, rerun by hand from the sign-off's folders with
one capacitor changed (from `x` to vss), ran through on this build's extraction with that
capacitor raised by 0.001, 0.01 and 0.1 fF, and read THD 0.0123, 0.0139 and 0.0134% against
0.0142% unchanged: at the 4 ns step the THD figure scatters by about 0.002 points with the step
sequence, as the step study found. On the tie extraction the same deck at tt, with that capacitor
set back to this build's 3.153 fF or raised by 0.0015 fF, ran through (THD 0.0125 and 0.0132%), so
its stop at 202.93 us hangs on a step sequence that a change of a thousandth of a femtofarad
moves. These five runs were made by hand at 14:28 (three side by side) and 14:50 (two) on
2026-12-26 with the installed ngspice, a core each, and are no part of the sign-off.

## Crossings

`make crossings` runs the shortest bench of each block once at the crossings of the ranges (slow
and cold at 1.08 V, fast and hot at 1.08 V, fast and cold at 1.32 V, slow and hot at 1.32 V, and
slow devices with best-case passives and fast devices with worst-case passives) and writes
`crossings.md` from the runs. These runs are not part of CI.
