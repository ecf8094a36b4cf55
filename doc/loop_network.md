# loop_network: integrator resistors, capacitor and switches

`loop_network` holds the passive part of one integrator: the input resistor R_in from the audio
input, the feedback resistor R_f from the bridge pin, the balance resistor R_f/2 to ground, each
1 MOhm rppd unit of the schematic drawn as 1970/0.5 um, and the integrating capacitor C_int of two
cap_cmim units. Switches open all three resistors at the virtual ground while `cal` is high, tie
the virtual ground to `vmid` and park the capacitor's plate, and `rst` shorts the capacitor. CCOMP
on the output compensates the OTA. The cell is drawn in Magic (`layout/loop_network.tcl`) and
simulated from its extraction with the rppd segments of each unit merged.

## Pins

| pin | direction | level |
|---|---|---|
| `in` | input | audio input, 0.6 V common mode |
| `fb` | input | bridge pin, 0 to `vdd`, mean 0.6 V |
| `vg` | inout | virtual ground, to the OTA's `inn`, 0.3 V |
| `out` | inout | integrator output, to the OTA's `out` |
| `vmid` | input | 0.3 V tap |
| `cal`, `rst` | input | logic |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Sizes

| device | size | reason |
|---|---|---|
| R_in, R_f | two 1970/0.5 um rppd units each | 2 MOhm at tt, closed-loop gain of 1 per side |
| R_f/2 | one unit | balances the 0.6 V input and pin means at the 0.3 V virtual ground |
| C_int | two 38.72 x 77.5 um cap_cmim | about 9 pF; one 77.5 um square breaks the kit's MIM area rule |
| MR1 to MR3, MTIE | 2/0.13 and 4/0.13 um | open the resistors and tie `vg` during calibration |
| MPN, MPP, MPAR | 3/0.13 and 1/0.13 um | plate switch, at most 10 kOhm from 0.15 to 0.45 V |
| CCOMP | 30.1 x 11 um cap_cmim | output load that sets the OTA's phase margin |

![loop_network schematic](loop_network_schematic.png)

## Figures at the four corners

From the extracted cell (`signoff sim` of 13:47 and 13:41 on 2026-12-24, commit d978b14).

| figure | tt | slow_cold | slow_hot | fast_hot | limit |
|---|---|---|---|---|---|
| plate switch resistance, worst over 0.15 to 0.45 V | 0.79 kOhm | 3.37 kOhm | 2.47 kOhm | 0.42 kOhm | at most 10 kOhm |
| input resistance at 1 kHz | 2.02 MOhm | 2.21 MOhm | 2.24 MOhm | 1.84 MOhm | |

## Layout

![loop_network layout](loop_network_layout.png)

The cell measures 213.1 x 106.5 um. Each 1970 um rppd unit is drawn as 25 straight segments,
interleaved so that R_in and R_f share one centroid. `scripts/add_extblock.py` adds the resistor
marker that Magic leaves out.
