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

RESULTS_TABLE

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

BENCH_TABLE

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
