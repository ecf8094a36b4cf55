Trim DAC step and range
* supplies and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 1u

* non-inverting input on the vmid tap
vmid vmid_source 0 0.3
rmid vmid_source vmid 1k

* trim code from a swept code level, one bit per logic source
vcode code 0 0
vcal cal_source 0 0
rcal cal_source cal 100
bt0 t0_source 0 v = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01))
rt0 t0_source t0 100
bt1 t1_source 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
rt1 t1_source t1 100
bt2 t2_source 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
rt2 t2_source t2 100
bt3 t3_source 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
rt3 t3_source t3 100
bt4 t4_source 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
rt4 t4_source t4 100
bt5 t5_source 0 v = {vdd} * (floor(v(code) / 32 + 0.01) - 2 * floor(v(code) / 64 + 0.01))
rt5 t5_source t5 100

* unity-gain follower, so out moves by the input-referred trim
xota vmid out out ibias cal t0 t1 t2 t3 t4 t5 vdd 0 ota_trim
cload out 0 30f

.control
set num_threads=1

* every code with cal low, then mid-scale with cal high
dc vcode 0 63 1
alter vcal dc = {vdd}
dc vcode 32 33 1
let level = dc1.v(out)
let half = v(out)[0] - level[32]

* figures, input-referred in mV
let centre = (level[31] + level[32]) / 2
let step_mv = 1e3 * (level[63] - level[0]) / 63
let msb_step_mv = 1e3 * (level[32] - level[31])
let range_pos_mv = 1e3 * (level[63] - centre)
let range_neg_mv = 1e3 * (level[0] - centre)
let half_step_mv = 1e3 * half
let untrimmed_offset_mv = 1e3 * (centre - 0.3)
let steps = level[1,63] - level[0,62]
let dnl_max_lsb = vecmax(abs(steps / (step_mv / 1e3) - 1))
print step_mv msb_step_mv range_pos_mv range_neg_mv half_step_mv untrimmed_offset_mv dnl_max_lsb

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
