# ota_trim: integrator OTA with trim DAC

`ota_trim` is the error amplifier of each integrator. It is a folded-cascode OTA with a PMOS input
pair, a wide-swing cascode bias, a regulated output cascode (MA1 to MA4 hold `foldb` at `folda`)
and a 6-bit binary-weighted trim current DAC that steers units of `ibias`/64 from one fold to the
other. With `cal` high a half-step unit is on, which centres the residual of the sign search.
The cell is drawn in Magic (`layout/ota_trim.tcl`), and every driver bench simulates it from its
extraction with the parallel fingers merged.

## Pins

| pin | direction | level |
|---|---|---|
| `inp` | input | `vmid`, 0.3 V |
| `inn` | input | virtual ground, 0.3 V |
| `out` | output | integrator output, rests near 0.3 V, swings within the carrier's 0.18 to 0.42 V |
| `ibias` | input | 1 uA sunk into the cell from `vdd` |
| `cal` | input | logic, high during calibration |
| `t0` to `t5` | input | trim code, logic, `t5` the MSB |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Sizes

| device | size | reason |
|---|---|---|
| M1/M2 input pair | 90/0.6 um, 8 fingers drawn | gm/Id 29, gm 60 uS, 0.42 mV offset sigma |
| M3/M4 folding sinks | 27/1.8 um | gm/Id 10, 0.25 mV sigma |
| M5/M6 cascodes | 33/2.5 um | weak inversion, gm ro near 200; M6's gate is regulated |
| M7 to M10 mirror | 1/2 and 5/0.5 um | keep 0.25 V across M7 and M8 |
| DAC units | 0.5/10 um | unit `ibias`/64, 72 units in a common-centroid array |
| CB | 1.9 pF cap_cmim | keeps switching kicks off the mirror gates |

The schematic gives the reason beside every device.

![ota_trim schematic](ota_trim_schematic.png)

The picture (`make schematic-png`) is an overview of a wide drawing; open `cells/ota_trim.sch` in
xschem to read its texts.

## Figures at the four corners

From the extracted cell with merged fingers (`signoff sim` of 13:47 on 2026-12-24, commit
d978b14), except the phase margin on Magic's netlist (`signoff run signoff/ota_trim.toml`, which
keeps every finger) and the noise (`noise` bench, `signoff sim` of 13:41).

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| phase margin in its integrator | 65.5 deg | 64.9 deg | 68.0 deg | 66.7 deg |
| phase margin, Magic's netlist | 66.9 deg | 66.2 deg | 69.8 deg | 68.4 deg |
| DC gain | 79.9 dB | 80.4 dB | 75.9 dB | 82.5 dB |
| unity gain of the OTA loop | 5.47 MHz | 5.76 MHz | 4.41 MHz | 4.97 MHz |
| supply current | 8.52 uA | 8.41 uA | 8.48 uA | 8.72 uA |
| tail current after a supply ramp | 4.02 uA | 3.90 uA | 3.96 uA | 4.19 uA |
| regulated cascode overshoot | 0.053% | 0.028% | 0.035% | 0.043% |
| trim code step | 0.484 mV | 0.423 mV | 0.548 mV | 0.570 mV |
| trim range | +-15.2 mV | +-13.3 mV | +-17.3 mV | +-17.9 mV |
| input-referred noise, A-weighted (one channel, estimate) | 71.6 uV | 70.8 uV | 83.6 uV | 74.8 uV |

The code step and range follow 1/gm, because the DAC unit is a fixed fraction of `ibias`. The
specification asks for 0.5 mV and about +-16 mV.

## Layout

![ota_trim layout](ota_trim_layout.png)

The cell measures 152.6 x 112.1 um (17,109 um2). It holds 257 devices as drawn (236 fingers, 20
tied dummies and CB) for the schematic's 65.

| group | arrangement |
|---|---|
| input pair M1/M2 | 8 fingers of 11.25 um each in two rows, AABBBBAA over BBAAAABB, with dummies on `tail`, in an n-well at `tail` ringed by its own taps |
| folding sinks M3/M4 | ABBA in shared-drain pairs with MB and MBP in the middle, and end dummies |
| tail MT | MPB in the middle of MT's chain, with end dummies |
| cascodes M5/M6 | two fingers each, ABBA |
| mirror M7 to M10 | side by side, symmetric about their shared source |
| regulation amplifier MA1/MA2 | in its own n-well at `ta`, ringed by its own taps |
| trim DAC | 72 units in six rows of six two-unit slots, with dummies at every row end. Bit 5 takes the outer ring, bits 4 and 3 are point-symmetric about the centre, the reference units (MDR) are spread across the centre, and bit 0 and the half step sit at the centre |
| bias decoupling CB | a cap_cmim at the free end of the core row |
| substrate ties | along the vss rails only; five parts of the core row's NMOS (M5/M6, MBC, MBPC) lie up to 22.1 um from a tie, against the kit's 20 um (LU.b, README, Known issues) |

The script places every finger with Magic's IHP generators through the shared row placer
(`layout/rows.tcl`) and joins the nets with straight straps on a fixed track grid. The ports are
labelled along the bottom edge in the schematic's order. `make layout-png` draws the picture.
