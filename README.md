# Tayreceiverdriver

Tayreceiverdriver is a filterless closed-loop Class-D driver for the receiver of a hearing aid or
earbud, designed at transistor level on IHP SG13G2 with the sg13_lv devices. It runs from 1.08 to
1.32 V and drives a receiver of 100 Ohm in series with 1 mH through a full H-bridge, with no LC
filter. Two integrating loops make unipolar three-level PWM against one triangle carrier, so at
zero input both bridge pins switch together and no carrier current flows in the receiver. At
enable, a successive-approximation search in SystemVerilog trims the offset of each integrator.
The integrator core (`ota_trim`, the OTA with its 6-bit trim DAC), the comparator and the loop
network are drawn in Magic, and every driver bench simulates them from their extraction. The
datasheet is `doc/datasheet.md`.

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
The figures below come from the clean-clone CI run started on 2026-12-25 at 06:20 UTC on commit
4989593 (the CI run of 06:20), which ran `signoff run signoff/driver.toml` on 8 cores, unless a row
says otherwise. Every driver bench simulates the three drawn cells from their reduced extraction
(`doc/benches.md`, Extracted netlists) and the other blocks from their schematics (xschem
netlists with estimated wiring). Model figures are marked as such.

Every `thd` run finishes at the four corners. Two of the 32 start-up runs (tt samples 1 and 7)
stop on a NaN Newton iterate, from which ngspice 45 cannot recover with the kit's OSDI devices
(`doc/benches.md`, Runs that stop), so the five start-up rows are listed in `signoff/pending` with
reasons that begin 'tool:', and the table gives the 30 runs that finished.

THD is read by the `thd` bench's own measurement, whose floor is 0.009% (ideal three-level current
at a 205 kHz carrier) to 0.013% (297 kHz), from the test cases `ideal_three_level_205k` and
`ideal_three_level_297k`. At the bench's 4 ns maximum step THD reads 0.0021 points above a 2 ns
run at tt (0.0142 against 0.0121%, design notes, Benches).

| figure | specification | typical (tt) | over the four corners | bench |
|---|---|---|---|---|
| THD of the load current, 2 kHz, 70% depth (floor 0.009 to 0.013%) | at most 1% | 0.0142% | 0.0142 to 0.0437% (slow_hot) | `thd` |
| efficiency, bias included | at least 85% | 95.44% | 94.09 (slow_hot) to 95.79% | `thd` |
| gain | within 0.5 dB | -0.013 dB | -0.025 to -0.009 dB | `thd` |
| THD at 8 kHz, 95% depth, 1.08 V | none (own stretch row) | 1.443% | | `thd_full` |
| quiescent power, bridge switching | at most 120 uW | 42.6 uW | | `idle` |
| ripple current at zero input (rms) | at most 50 uA | under 0.001 uA | | `idle` |
| offset after calibration, each integrator | within 1 mV | -0.28 to +0.29 mV (6 of 8 samples) | -0.28 to +0.36 mV in the 30 of 32 runs that finished | `startup` |
| bridge offset after calibration | within 8 mV | -2.97 to +2.96 mV | -2.97 to +2.96 mV in the same 30 runs | `startup` |
| enable to ready | at most 500 us | 96.5 us | 96.5 us in every run that finished | `startup` |
| ripple current after calibration (rms), each sample | at most 50 uA | 2.2 to 21.5 uA | 1.1 to 22.9 uA in the same 30 runs | `startup` |
| offset after calibration under a full-scale tone | within 1 mV | -0.074 and -0.060 mV | | `startup_tone` |
| carrier frequency | 200 to 320 kHz | 251.6 kHz | 225.4 to 283.4 kHz | `carrier` |
| OTA phase margin in its integrator | at least 60 degrees | 65.5 deg | 65.0 to 68.0 deg | `ota_loop` |
| OTA phase margin, Magic's extraction of the three cells | at least 60 degrees | 66.9 deg | 66.2 to 69.8 deg | `ota_loop` in `ota_trim.toml` |
| OTA tail current after a supply ramp of 1 us or 1 ms | at least 2 uA | 4.02 uA | 3.90 to 4.19 uA | `bias_startup` |
| overshoot of the regulated cascode loop | at most 20% | | 0.028 to 0.053% | `regulation_loop` |
| loop unity-gain frequency | at least 20 kHz | 39.4 kHz | 28.7 to 51.5 kHz | `loop` |
| loop unity gain times pi over the carrier | at most 1 | 0.49 | 0.40 to 0.57 | `loop` |
| plate switch resistance, 0.15 to 0.45 V | at most 10 kOhm | | 0.42 to 3.37 kOhm | `plate_switch` |
| comparator hysteresis | 15 to 30 mV | 23.9 mV | 21.2 to 25.0 mV | `comparator` |
| comparator delay at the carrier slope | at most 100 ns | 74.0 ns | 70.4 to 84.0 ns | `comparator` |
| largest extracted coupling from the comparator's bias line to a switching node | at most 1 fF (own row) | 0.10 fF | | `bias_coupling` |
| largest extracted coupling between two comparator nets that move together | at most 0.05 fF (own row) | 0.026 fF | | `inphase_coupling` |
| model THD, 2 kHz, 70% depth | at most 1% (own row) | 0.0085% | 0.0049 to 0.0147% | `model` on the extracted cells' block parameters |
| model agreement with `thd` at tt: THD, efficiency, gain | 0.15 points; 1 point and 0.05 dB (own goals) | 0.0057 points; 0.002 points and 0.0009 dB | | `model`, `thd` |
| model THD over `thd_full` at 8 kHz, 95% depth, 1.08 V | within a factor of 1.5 (own goal) | 1.256% against 1.443% (1.15) | | `model`, `thd_full` |
| calibration logic: bench failures around the model, unknown outputs after reset | 0 | 0 and 0 | | `logic_bench`, `logic_reset` |
| routed logic: violations, worst setup and hold slack | 0, at least 0 ns | 0, 8.76 and 0.41 ns (slow), 9.51 and 0.14 ns (fast) | | `flow` |
| input-referred noise, one channel, A-weighted (estimate) | none (own stretch row) | 71.6 uV | 70.8 to 83.6 uV | `noise` |
| dynamic range at full scale, A-weighted (estimate) | none (own stretch row) | 78.5 dB | 76.2 to 78.9 dB | `noise` |
| power with `en` low, bench bias on | none (own stretch row) | 38.1 uW | 32.7 to 50.4 uW | `standby` |
| input resistance, each input | none (own stretch row) | 2.02 MOhm | 1.84 to 2.24 MOhm | `noise` |
| deepest depth with THD under 0.1% / 1%, 1.08, 1.2 and 1.32 V | none | 85% / 98% at 1.2 V | 75% / 88% at 1.08 V, 75% / 92% at 1.32 V | model sweeps of 13:34 on 2026-12-24 (datasheet, Clean depth against supply) |

`signoff/pending` lists what is not met, each with its reason, and CI prints it. The two
start-up runs that stop are listed in `doc/benches.md` with the solves that ran away.
`signoff run signoff/ota_trim.toml` passes: DRC and LVS of the three drawn cells, and the phase
margin on Magic's extraction at the four corners.

## Known issues

Rules of the kit that this build breaks, though `signoff` does not report them:

- `ota_trim:drc:ota_trim/LU.b`, the kit's latch-up rule LU.b (at most 20 um from any part of an
  N+Activ outside the n-wells to a substrate tie), applied to each part of the diffusion: five parts
  of the core row's NMOS, in the cascodes M5/M6, in MBC and in MBPC, at (85.91, 53.88), (25.8,
  54.03), (31.12, 54.03) and two more, lie up to 22.1 um from a tie. The kit's deck, as `signoff`
  runs it, passes a merged diffusion that comes within reach of a tie anywhere. Cause: the row
  placer ties the substrate only along the vss rails, and the core row is 44 um tall, so a band from
  20 to 24 um above its rail has no tie within reach. The figures come from the drawn layout,
  measured by a KLayout script run by hand at 14:29 on 2026-12-26 on `build/layout/ota_trim.gds` of
  commit fe26032 (this build's layout) and of c01586e, which grows the ties until they reach every
  part; the script is not in the repository. A fix is drawn in commit c01586e, whose changes this
  build does not carry: a contacted tie column, strapped to the rail on Metal1, at each end of an
  NMOS group that stands more than 19 um above its rail. On it the farthest part lies 14.4 um from a
  tie, and DRC and LVS pass, but six runs of `signoff run signoff/driver.toml` stopped on a NaN
  Newton iterate where this build has two, among them `thd` at tt, `startup_tone` and `thd_full`, so
  rows and goals that this build meets gave no figure (benches page, Runs that stop). Its extraction
  differs from this build's only in capacitances, none by more than 0.6 fF.

## Quick start

Run the THD bench, which prints THD, efficiency and gain. It runs at tt unless `CORNER` says
otherwise, and took 18.8 CPU minutes at tt with the machine otherwise nearly idle (step study of
04:45 on 2026-12-25):

    bash scripts/setup.sh && make thd

Run the tests:

    bash scripts/setup.sh && make test

`scripts/setup.sh` installs the Debian packages that the build needs (make, tcl, patch) and checks
that ngspice, xschem, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` are
present. `make` netlists the leaf cells from xschem, compiles the calibration logic for ngspice's
d_cosim, draws the three drawn cells with Magic (`layout/`) and extracts them.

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

- Clean-clone run started on 2026-12-25 at 06:20 UTC on commit 4989593 (empty HOME, `CI=true`,
  nothing else running): exit 0 after 2165 s (36 minutes), past the 30-minute aim. `make test`
  passed every script (23, 35, 4107, 12, 120 and 31 cases; listed misses: two model cases of the
  early measured period in `tests/model_tests.tcl`). Sign-off: `signoff/ota_trim.toml` SIGNOFF
  PASS; `signoff/driver.toml` SIGNOFF OPEN (spec 2022 s, 27 of 32 rows met, the five start-up
  rows pending; goals 4 of 4; all three planted faults caught).
- CPU: the decks of that run printed 247.0 minutes of ngspice's own CPU time for the driver
  (`tclsh scripts/cpu_minutes.tcl build/signoff/driver`: `startup` 115.0, `thd` 73.9, `offset`
  19.9, `loop` 18.1, the rest 20.1) and 0.3 minutes for `ota_trim`. On 8 cores that is 31 minutes
  of the spec check's 34. On a machine of 2 cores the same simulations would take about 124
  minutes, and with `make test` and the logic, model and flow commands CI would run past its 120
  minutes there.
- The 30-minute aim is missed for the same reason: the 32 start-up runs alone take 115 CPU
  minutes, and the four `thd` runs 18 to 19 minutes each.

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
