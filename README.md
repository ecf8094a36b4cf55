# Tayreceiverdriver

Tayreceiverdriver is a filterless closed-loop Class-D driver for the receiver of a hearing aid or
earbud, designed at transistor level on IHP SG13G2 with the sg13_lv devices. It runs from 1.08 to
1.32 V and drives a receiver of 100 Ohm in series with 1 mH through a full H-bridge, with no LC
filter. Two integrating loops make unipolar three-level PWM against one triangle carrier, so at
zero input both bridge pins switch together and no carrier current flows in the receiver. At
enable, a successive-approximation search in SystemVerilog trims the offset of each integrator.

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

Every figure below comes from the schematic (xschem netlists of the leaf cells with estimated
wiring capacitance) in ngspice 45 with the IHP SG13G2 models, taken from the `signoff run
signoff/driver.toml` of a clean-clone `.ci/run` on 2026-12-23, which took 38 minutes of wall time
on 8 cores. No figure comes from an extracted layout or from a model yet.

| figure | specification | typical (tt) | over the four corners | bench |
|---|---|---|---|---|
| THD of the load current, 2 kHz, 70% depth | at most 1% | 0.010% | 0.010 to 0.026% | `thd` |
| efficiency, bias included | at least 85% | 95.5% | 94.1 to 95.8% | `thd` |
| gain | within 0.5 dB | -0.013 dB | -0.024 to -0.009 dB | `thd` |
| quiescent power, bridge switching | at most 120 uW | 41.1 uW | | `idle` |
| ripple current at zero input (rms) | at most 50 uA | under 0.001 uA | | `idle` |
| carrier frequency | 200 to 320 kHz | 256.2 kHz | 229.9 to 288.7 kHz | `carrier` |
| OTA phase margin in its integrator | at least 60 degrees | 68.5 degrees | 67.5 to 70.2 degrees | `ota_loop` |
| loop unity-gain frequency | at least 20 kHz | 40.3 kHz | 30.2 to 52.4 kHz | `loop` |
| loop unity gain times pi over the carrier | at most 1 | 0.49 | 0.41 to 0.57 | `loop` |
| enable to ready | at most 500 us | 96.5 us | 96.5 us in 28 of 32 runs | `startup` |
| offset after calibration, each integrator | within 1 mV | | -0.21 to +0.25 mV in 28 of 32 runs | `startup` |
| bridge offset after calibration | within 8 mV | | -1.84 to +1.06 mV in 28 of 32 runs | `startup` |
| offset after calibration under a full-scale tone | within 1 mV | -0.12 and -0.10 mV | | `startup_tone` |
| plate switch resistance, 0.15 to 0.45 V | at most 10 kOhm | 0.79 kOhm | 0.42 to 3.37 kOhm | `plate_switch` |
| comparator hysteresis | 15 to 30 mV | 21.9 mV | 19.1 to 22.9 mV | `comparator` |
| comparator delay at the carrier slope | at most 100 ns | 69 ns | 67 to 78 ns | `comparator` |
| calibration logic: bench failures, unknown outputs after reset | 0 | 0 and 0 | | `logic_bench`, `logic_reset` |
| routed logic: violations, worst setup and hold slack | 0, at least 0 ns | 0, 8.76 and 0.41 ns (slow), 9.51 and 0.14 ns (fast) | | `flow` |

The start-up rows run at the four corners with eight fixed-seed mismatch samples each. Four of
those 32 runs stop in ngspice with 'timestep too small' on an edge of the carrier comparator
before they are measured, so these rows are open in `signoff/pending`; the design notes record
what was tried. The specification asks for THD, the calibrated offsets and the OTA phase margin on
the extracted core, which is not drawn yet, so those rows are met on the schematic only.

## Quick start

Run the THD bench at the typical corner, which prints THD, efficiency and gain:

    bash scripts/setup.sh && make thd

Run the tests:

    bash scripts/setup.sh && make test

`scripts/setup.sh` installs the Debian packages that the build needs (make, tcl, patch) and checks
that ngspice, xschem, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` are
present. `make` netlists the leaf cells from xschem and compiles the calibration logic for
ngspice's d_cosim.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the
corners and mismatch samples. Only a run whose last line reads `SIGNOFF PASS` is signed off. Rows
that are not met yet are listed with their reasons in `signoff/pending`, which CI prints.

    signoff run signoff/driver.toml                          whole sign-off, as CI runs it
    signoff sim signoff/driver.toml BENCH --corner tt        one bench at one corner

## Corners

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| slow_cold | slow | 1.08 V | 0 C | worst case |
| slow_hot | slow | 1.08 V | 70 C | worst case |
| fast_hot | fast | 1.32 V | 70 C | best case |

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` with the corner's models.
CPU times are user times of one run at tt on this machine, measured with `time signoff sim`.

| bench | what it runs | rows | CPU time at tt |
|---|---|---|---|
| `thd` | whole driver, codes at mid-scale, 2 kHz at 70% depth for 0.75 ms, `fourier` on the receiver current over the last period | THD, efficiency, gain | 16 min |
| `idle` | whole driver at zero input, 20 carrier periods after 100 us | quiescent power, ripple | 2.2 min (10 ns step) |
| `startup` | whole driver with the calibration logic in d_cosim, enable at 10 us | offsets, bridge offset, enable to ready | 3.5 min (10 ns step) |
| `startup_tone` | as `startup`, with a full-scale tone through calibration | offsets under a tone | about 3.5 min |
| `offset` | whole driver, codes at mid-scale, zero input | untrimmed offsets (reported) | about 2 min |
| `loop` | driver core with five tones in series with Rf | loop unity gain and its ratio | 3.4 min (10 ns step) |
| `carrier` | reference divider, carrier and both PWM comparators as load | carrier frequency | 14 s |
| `comparator` | one comparator on a slow ramp | hysteresis, delay | 2 s |
| `ota_loop` | OTA in its integrator, AC loop break | phase margin | 1.5 s |
| `plate_switch` | loop network, plate switch from 0.15 to 0.45 V | plate switch resistance | 1 s |
| `trim_step` | OTA with its trim DAC swept through the codes | code step and range (reported) | 21 s |
| `logic_bench` | self-checking Icarus bench of the calibration logic | failures | 1 s |
| `logic_reset` | reset test of the calibration logic in Icarus | unknown outputs | 1 s |
| `flow` | OpenROAD flow of the calibration logic on ihp-sg13g2, kit DRC, slack at slow and fast | violations, slack | 2.5 min |

The driver benches run with a 5 ns maximum step. Times marked with a 10 ns step were measured
before that change and are about 30% short of what the benches take now. The kit's global density rules are left out of the flow's violations, because a
150 um logic block without fill cannot meet them and density is judged on the whole die.

## Repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics |
| `spice/` | SPICE levels `carrier`, `channel`, `driver` and the d_cosim wrapper of the logic |
| `benches/` | ngspice decks, their shared fixture and measurement fragments |
| `rtl/` | calibration controller in SystemVerilog |
| `scripts/` | set-up and the THD measurement |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | test runner, test decks (`cases/`), logic tests and planted faults |
| `doc/` | design review, design notes |
