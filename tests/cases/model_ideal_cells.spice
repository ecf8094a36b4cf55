* Ideal cells with known parameters for the model decks

* comparator without hysteresis or delay
.subckt comparator inp inn out ibias vdd vss
rbias ibias vss 1k
bout out vss v = {vdd} / 2 * (1 + tanh((v(inp) - v(inn)) / 1m))
.ends comparator

* gate driver: first gate after 15 ns, second after 20 ns, so 5 ns dead time
.subckt gate_driver in cal gp gn vdd vss
tfirst in vss first vss z0=1k td=15n
rfirst first vss 1k
tsecond in vss second vss z0=1k td=20n
rsecond second vss 1k
bgn gn vss v = {vdd} - max(v(first), v(second))
bgp gp vss v = {vdd} - min(v(first), v(second))
.ends gate_driver

* bridge leg: 2 Ohm high side, 1.5 Ohm low side, 2 pF on the pin
.subckt bridge_leg gp gn out vdd vss
shigh vdd out vdd gp high_switch
slow out vss gn vss low_switch
cpin out vss 2p
.model high_switch sw vt={vdd/2} vh=0 ron=2 roff=1e9
.model low_switch sw vt={vdd/2} vh=0 ron=1.5 roff=1e9
.ends bridge_leg

* loop network: 1.5 MOhm in, 2.5 MOhm back, 0.8 MOhm to ground, 7 pF
* Switches are conductances of 1 S or 1 pS set by cal and rst, since sw elements
* stayed open in the AC analysis.
.subckt loop_network in fb vg out vmid cal rst vdd vss
rin in ri 1.5meg
rf fb rf 2.5meg
rhalf rh vss 0.8meg
bin vg ri i = v(vg, ri) * (1 - u(v(cal) - {vdd/2}) + 1e-12)
bf vg rf i = v(vg, rf) * (1 - u(v(cal) - {vdd/2}) + 1e-12)
bh vg rh i = v(vg, rh) * (1 - u(v(cal) - {vdd/2}) + 1e-12)
btie vg vmid i = v(vg, vmid) * (u(v(cal) - {vdd/2}) + 1e-12)
cint vg plate 7p
bplate plate out i = v(plate, out) * (1 - u(v(cal) - {vdd/2}) + 1e-12)
bpark plate vmid i = v(plate, vmid) * (u(v(cal) - {vdd/2}) + 1e-12)
breset out vg i = v(out, vg) * (u(v(rst) - {vdd/2}) + 1e-12)
.ends loop_network

* OTA: 50 uS, 0.2 pF, 0.2 mV offset at mid-scale, 0.5 mV a code step,
* output conductance 10 nS + 30 nS/V x (out - 0.3), clamped at 0.05 and 0.9 V
.subckt ota_trim inp inn out ibias cal t0 t1 t2 t3 t4 t5 vdd vss
rbias ibias vss 1k
bcode code vss v = u(v(t0) - {vdd/2}) + 2 * u(v(t1) - {vdd/2}) + 4 * u(v(t2) - {vdd/2})
+ + 8 * u(v(t3) - {vdd/2}) + 16 * u(v(t4) - {vdd/2}) + 32 * u(v(t5) - {vdd/2})
bgm vss out i = 1u * tanh(50 * (v(inp) - v(inn) + 0.2m + 0.5m * (v(code) - 32)))
bload out vss i = 10n * (v(out) - 0.3) + 15n * (v(out) - 0.3) * (v(out) - 0.3)
bclamp out vss i = 1m * (max(v(out) - 0.9, 0) - max(0.05 - v(out), 0))
cout out vss 0.2p
.ends ota_trim
