Integrator OTA loop gain
* supplies and bias
vsupply vdd 0 {vdd}
vota vdd vdd_ota 0
ibias vdd ibias 1u
icmp vdd ibias_cmp 0.3333u

* levels: vmid tap, muted input, bridge pin held at its mean
vmid vmid_source 0 0.3
rmid vmid_source vmid 1k
vin in_source 0 0.6
rin in_source in 1k
vfb fb_source 0 0.6
rfb fb_source fb 10

* integrator in operation: cal and rst low, trim at mid-scale
xnet in fb vg out vmid 0 0 vdd 0 loop_network
xota vmid vg ota ibias 0 0 0 0 0 0 vdd vdd_ota 0 ota_trim
xcmp out carrier comparator_out ibias_cmp vdd 0 comparator
vcarrier carrier 0 0.25
ccmp comparator_out 0 10f

* loop break at the OTA output, series and shunt probes
vprobe out ota dc 0 ac 1
iprobe 0 out dc 0 ac 0

* Hold out at vg for the operating point only. At 1e10 H the path is open from 0.1 Hz up.
lhold out vg 1e10

* Start Newton at the virtual ground, where the 80 dB output rests
.nodeset v(out)=0.3 v(vg)=0.3

.control
set num_threads=1
op
let supply_ua = (i(vota) + 1u) * 1e6
print supply_ua

* voltage injection
ac dec 20 0.1 1g
let voltage_gain = -v(ota) / v(out)
let ota_gain_db = db(v(ota) / v(vg))
meas ac dc_gain_db find ota_gain_db at=1
print dc_gain_db

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 1g
let current_gain = i(vprobe) / (1 - i(vprobe))

* Combine both injections (Middlebrook). This is exact for any loading at the break.
let tv = ac1.voltage_gain
let loop_gain = (tv * current_gain - 1) / (tv + current_gain + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac unity_gain when loop_db=0 fall=last
meas ac phase_at_unity find loop_phase at=unity_gain
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_gain / 1e6
print phase_margin_deg unity_gain_mhz

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
