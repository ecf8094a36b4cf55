# comparator: hysteretic PWM comparator

`comparator` compares an integrator output with the triangle carrier, and a third copy switches
the carrier's threshold between the 0.2 and 0.4 V taps. It is a P-input comparator whose diode
loads carry cross-coupled feedback (M4/M5 at 1.4 times the diodes M3/M6), which sets the
hysteresis, followed by a push-pull stage and a buffer. All three copies share one 1 uA bias line,
`ibias_cmp`, so the cell decouples `ibias` with its own 0.5 pF cap_cmim (CB). The cell is drawn
in Magic (`layout/comparator.tcl`) and simulated from its extraction with the fingers merged.

## Pins

| pin | direction | level |
|---|---|---|
| `inp` | input | integrator output, 0.18 to 0.42 V |
| `inn` | input | triangle carrier, 0.18 to 0.42 V |
| `out` | output | CMOS, high when `inp` is above `inn` |
| `ibias` | input | a third of the shared 1 uA, sunk into the cell |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Sizes

| device | size | reason |
|---|---|---|
| M1/M2 input pair | 10/1 um, 2 fingers | weak inversion, 10 um2 for offset |
| MT tail | 5/2 um, 5 fingers of MB2 | 1.67 uA; four fingers gave 91 ns of delay at slow_hot once drawn |
| M3/M6 diode loads | 2/2 um, 2 fingers | 2 um2 fingers for matching |
| M4/M5 cross-coupled loads | 2.8/2 um, 3 fingers | 1.4 times the diode, sets the hysteresis |
| M11 to M14 buffer | 0.6/0.13 to 1/0.13 um | light load on `o1`, drive about 15 fF |
| CB | 0.5 pF cap_cmim | 20 times the rest of the bias node, so a decision's kick stays off the other two comparators |

![comparator schematic](comparator_schematic.png)

## Figures at the four corners

From the extracted cell with merged fingers (`signoff sim` of 04:44 on 2026-12-25, on the
drawing of commit 9d3e0c8, where M7 has a row of its own). The delay is taken at the carrier's
slope.

| figure | tt | slow_cold | slow_hot | fast_hot | limit |
|---|---|---|---|---|---|
| hysteresis | 23.9 mV | 22.2 mV | 25.0 mV | 21.2 mV | 15 to 30 mV |
| delay | 74.0 ns | 80.5 ns | 84.0 ns | 70.4 ns | at most 100 ns |
| upper trip point | 312.0 mV | 311.2 mV | 312.5 mV | 310.6 mV | |
| lower trip point | 288.1 mV | 288.9 mV | 287.5 mV | 289.4 mV | |
| supply current | 3.30 uA | 2.95 uA | 3.03 uA | 3.65 uA | |

The largest extracted coupling from `ibias` to a switching node (`na`, `nb`, `o1`, `o2`, `out`)
is 0.10 fF, to `na` (`bias_coupling` bench), against at most 1 fF.

`na`, `pm` and `o2` move together on an edge, and so do `nb`, `o1` and `out`: `na` and `nb`
move against each other, M7 pulls `pm` down as `nb` rises, and each inverter flips the phase.
A capacitance between two nets of one set is positive feedback across the buffer's gain of 25
to 60. The largest of the six, from the `inphase_coupling` bench on the same extraction:

| pair | as first drawn | now |
|---|---|---|
| `o1` to `out` | 0.509 fF | 0.026 fF |
| `na` to `pm` | 0.078 fF | 0.009 fF |
| `nb` to `o1` | 0.018 fF | 0.002 fF |
| `na` to `o2` | 0.015 fF | 0.012 fF |
| `o2` to `pm` | 0.013 fF | 0.012 fF |
| `nb` to `out` | 0 | 0 |

The row `comparator_inphase_coupling` holds the largest at 0.05 fF.

## Layout

![comparator layout](comparator_layout.png)

The cell measures 46.0 x 31.4 um (1444 um2). The input pair and the diode loads are
common-centroid and the cross-coupled loads interdigitated. The bias pair sits at the left edge
under the `ibias` port, so the bias line meets no switching net, and CB lies over the PMOS row
with its vss plate between the bias plate and the wiring.

M7 has a row of its own over the output mirror. In the first drawing it sat beside M10 in the
NMOS row, so either `pm` rose from M7 across the gate channel where `na` runs to M10, or `o1`
rose from M10 across `nb`'s track to M7; a Metal3 column over a Metal2 track couples about
45 aF. From the top row `pm` reaches M8 without crossing that channel. The placer parts facing
columns of one in-phase set with a vss column (between `o1` and `out`), keeps tracks of one set
from sharing x in a channel or meeting end to end within 8 um, and refuses a column of one set
that crosses a track of its set.
