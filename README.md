# Tayreceiverdriver

Tayreceiverdriver is a filterless closed-loop Class-D driver for the receiver of a hearing aid or
earbud, designed at transistor level on IHP SG13G2 with the sg13_lv devices. It runs from 1.08 to
1.32 V and drives a receiver of 100 Ohm in series with 1 mH through a full H-bridge, with no LC
filter. Two integrating loops make unipolar three-level PWM against one triangle carrier, so at
zero input both bridge pins switch together and no carrier current flows in the receiver. At
enable, a successive-approximation search in SystemVerilog trims the offset of each integrator.
The integrator core (`ota_trim`, the OTA with its 6-bit trim DAC), the comparator and the loop
network are drawn in Magic, and every driver bench simulates them from their extraction. On that
netlist most long whole-driver runs end in a simulator fault (`doc/benches.md`, Runs that stop).
The datasheet is `doc/datasheet.md`.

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
The figures below come from the clean-clone CI run started on 2026-12-24 at 19:52 UTC on commit
0651a27 (the CI run of 19:52), which ran `signoff run signoff/driver.toml` on 8 cores, unless a row
says otherwise. Every driver bench simulates the three drawn cells from their reduced extraction
(`doc/benches.md`, Extracted netlists) and the other blocks from their schematics (xschem
netlists with estimated wiring). Model figures are marked as such.

Most long whole-driver runs on the extracted cells end in a NaN Newton iterate, from which ngspice
45 cannot recover with the kit's OSDI devices (`doc/benches.md`, Runs that stop). A row that holds
such runs is listed in `signoff/pending` with a reason that begins 'tool:', and the table gives
the runs that finished. The `thd` deck now runs at a 4 ns maximum step; in the run of 19:52 it
still ran as the `thd_4ns` stand-in beside a 5 ns `thd` deck, which stopped at every corner.

THD is read by the `thd` bench's own measurement, whose floor is 0.009% (ideal three-level current
at a 205 kHz carrier) to 0.013% (297 kHz), from the test cases `ideal_three_level_205k` and
`ideal_three_level_297k`.

| figure | specification | typical (tt) | over the four corners | bench |
|---|---|---|---|---|
| THD of the load current, 2 kHz, 70% depth (floor 0.009 to 0.013%) | at most 1% | stops at 119.7 us | 0.0297% at slow_cold; slow_hot and fast_hot stop at 215.0 and 103.8 us | `thd` (4 ns step; `thd_4ns` in the run of 19:52) |
| efficiency, bias included | at least 85% | as THD | 94.45% at slow_cold | `thd` |
| gain | within 0.5 dB | as THD | -0.022 dB at slow_cold | `thd` |
| THD at 8 kHz, 95% depth, 1.08 V | none (own stretch row) | stops at 69.8 us | | `thd_full` |
| quiescent power, bridge switching | at most 120 uW | 42.6 uW | | `idle` |
| ripple current at zero input (rms) | at most 50 uA | under 0.001 uA | | `idle` |
| offset after calibration, each integrator | within 1 mV | -0.28 to +0.27 mV (6 of 8 samples) | -0.28 to +0.36 mV in the 21 of 32 runs that finished | `startup` |
| bridge offset after calibration | within 8 mV | -1.94 to +0.88 mV | -1.94 to +1.86 mV in the same 21 runs | `startup` |
| enable to ready | at most 500 us | 96.5 us | 96.5 us in every run that finished | `startup` |
| ripple current after calibration (rms), each sample | at most 50 uA | 1.2 to 6.0 uA | 1.2 to 9.0 uA in the same 21 runs | `startup` |
| offset after calibration under a full-scale tone | within 1 mV | -0.074 and -0.059 mV | | `startup_tone` |
| carrier frequency | 200 to 320 kHz | 251.8 kHz | 225.4 to 283.6 kHz | `carrier` |
| OTA phase margin in its integrator | at least 60 degrees | 65.5 deg | 64.9 to 68.0 deg | `ota_loop` |
| OTA phase margin, Magic's extraction of the three cells | at least 60 degrees | | 66.2 to 69.8 deg | `ota_loop` in `ota_trim.toml` |
| OTA tail current after a supply ramp of 1 us or 1 ms | at least 2 uA | 4.02 uA | 3.90 to 4.19 uA | `bias_startup` |
| overshoot of the regulated cascode loop | at most 20% | | 0.028 to 0.053% | `regulation_loop` |
| loop unity-gain frequency | at least 20 kHz | 38.6 kHz | 29.2 to 56.6 kHz | `loop` |
| loop unity gain times pi over the carrier | at most 1 | 0.48 | 0.40 to 0.62 | `loop` |
| plate switch resistance, 0.15 to 0.45 V | at most 10 kOhm | | 0.42 to 3.37 kOhm | `plate_switch` |
| comparator hysteresis | 15 to 30 mV | | 21.2 to 25.0 mV | `comparator` |
| comparator delay at the carrier slope | at most 100 ns | | 70.3 to 83.5 ns | `comparator` |
| largest extracted coupling from the comparator's bias line to a switching node | at most 1 fF (own row) | 0.094 fF | | `bias_coupling` |
| model THD, 2 kHz, 70% depth | at most 1% (own row) | 0.0089% | 0.0044 to 0.0149% | `model` on the extracted cells' block parameters |
| calibration logic: bench failures around the model, unknown outputs after reset | 0 | 0 and 0 | | `logic_bench`, `logic_reset` |
| routed logic: violations, worst setup and hold slack | 0, at least 0 ns | 0, 8.76 and 0.41 ns (slow), 9.51 and 0.14 ns (fast) | | `flow` |
| input-referred noise, one channel, A-weighted (estimate) | none (own stretch row) | 71.6 uV | 70.8 to 83.6 uV | `noise`, `signoff sim` of 13:41 on 2026-12-24 |
| dynamic range at full scale, A-weighted (estimate) | none (own stretch row) | 78.5 dB | 76.2 to 78.9 dB | `noise`, as above |
| power with `en` low, bench bias on | none (own stretch row) | 38.1 uW | 32.7 to 50.4 uW | `standby`, `signoff sim` of 13:42 |
| input resistance, each input | none (own stretch row) | 2.02 MOhm | 1.84 to 2.24 MOhm | `noise`, as above |
| deepest depth with THD under 0.1% / 1%, 1.08, 1.2 and 1.32 V | none | 85% / 98% at 1.2 V | 75% / 88% at 1.08 V, 75% / 92% at 1.32 V | model sweeps of 13:34 (datasheet, Clean depth against supply) |

The model agreement goals cannot be judged, because the `thd` run at tt and the `thd_full` run
stop; the model alone reads 0.0089% THD, 95.44% efficiency and -0.013 dB at tt and
1.26% THD at 8 kHz, 95% depth and 1.08 V.

`signoff/pending` lists what is not met, each with its reason, and CI prints it. The runs that stop
and their stand-ins are listed in `doc/benches.md`. `signoff run signoff/ota_trim.toml` passes:
DRC and LVS of the three drawn cells, and the phase margin on Magic's extraction at the four
corners.

## Quick start

Run the THD bench, which prints THD, efficiency and gain. It runs at tt unless `CORNER` says
otherwise; on the extracted cells the tt run stops on the NaN iterate at 119.7 us, while
`make thd CORNER=slow_cold` ran through in 52.8 minutes in the CI run of 19:52:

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

## Continuous integration

`.ci/run` runs `scripts/setup.sh`, `make test`, prints `signoff/pending` and runs `signoff run` on
both configurations. CI has 120 minutes.

- Clean-clone run started on 2026-12-24 at 22:04 UTC on commit f333a06 (empty HOME, `CI=true`,
  nothing else running): exit 0 after 4841 s (81 minutes). `make test` passed every
  script (23, 35, 4107, 12, 102 and 31 cases; listed misses: two model cases of the early
  measured period in `tests/model_tests.tcl`). Sign-off: `signoff/ota_trim.toml` SIGNOFF PASS; `signoff/driver.toml` SIGNOFF OPEN (spec 75 minutes, 23 of 31 rows met, every other one pending; goals pending; all three planted faults caught). The `thd` run at slow_cold gave no figure: beside seven other runs it passed the bench's then time-out of 60 minutes, which is now 90 minutes; that change has not yet run in CI.
- Clean-clone run started on 2026-12-24 at 19:52 UTC on commit 0651a27 (nothing else running):
  exit 0 after 7807 s, past the 120-minute bound. The 4 ns `thd_4ns` stand-in at slow_cold, the
  only `thd` run that ends, started 71 minutes in and took 52.8 minutes; every other run had
  ended at 93 minutes. The `thd` deck has since run at 4 ns itself and the 4 ns stand-ins are
  gone, so that run starts first (design notes, Benches). Its figures are
  the ones in the table above.

## Documents

| document | contents |
|---|---|
| `doc/datasheet.md` | ports, electrical characteristics, offsets before and after trim, trim DAC, clean depth, plots, application notes |
| `doc/ota_trim.md`, `doc/comparator.md`, `doc/loop_network.md` | the three drawn cells: pins, sizes, figures at the four corners, schematic and layout |
| `doc/benches.md` | benches and their run times, corners, extracted netlists, runs that stop, crossings |
| `doc/model_parameters.md` | the real-number model, its parameters, sweeps and the logic bench's parameter sets |
| `doc/crossings.md` | the shortest bench of each block at the crossings of the ranges |
| `doc/design_review.rst` | review findings with their fixes and the tests that cover them |
| `doc/design_notes.md` | design failures with their causes and fixes |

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
