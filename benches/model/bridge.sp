Gate driver and bridge parameters for the real-number model

* supplies: comparator, driver with its leg, and the on-resistance legs
vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vlegs vdd_legs 0 {vdd}

* comparator driven across its trip points at the carrier slope
icmp vdd ibias 0.3333u
rcmp vdd ibias 1g
vramp ramp 0 pwl(0 0.25 1u 0.25 1.83u 0.35 3u 0.35 3.83u 0.25 5u 0.25)
vhold hold 0 0.3
xcmp ramp hold cmp ibias vdd 0 comparator
cbuffer cmp 0 5f

* gate driver and bridge leg, pin unloaded, cal low
xdrive cmp 0 gp gn vdd_drive 0 gate_driver
xleg gp gn pin vdd_drive 0 bridge_leg

* legs held on, 5 mA out of the high side and into the low side
vgate_low gate_low 0 0
vgate_high gate_high 0 {vdd}
xon_p gate_low gate_low pin_p vdd_legs 0 bridge_leg
ion_p pin_p 0 5m
xon_n gate_high gate_high pin_n vdd_legs 0 bridge_leg
ion_n vdd_legs pin_n 5m

.control
set num_threads=1
save v(cmp) v(gp) v(gn) v(pin) v(pin_p) v(pin_n) v(vdd_drive) v(vdd_legs) i(vdrive)
tran 0.1n 5u 0 0.5n
let half = v(vdd_drive)[0] / 2

* on-resistance at 5 mA
meas tran drop_p find v(pin_p) at=0.5u
meas tran drop_n find v(pin_n) at=0.5u
let bridge_ron_p_ohm = (v(vdd_legs)[0] - drop_p) / 5m
let bridge_ron_n_ohm = drop_n / 5m

* comparator output edge to pin edge
meas tran cmp_rise when v(cmp)=$&half rise=1
meas tran cmp_fall when v(cmp)=$&half fall=1
meas tran pin_rise when v(pin)=$&half rise=1
meas tran pin_fall when v(pin)=$&half fall=1
let gate_delay_s = (pin_rise - cmp_rise + pin_fall - cmp_fall) / 2

* break before make: off-going gate to on-going gate, at half supply
meas tran gn_off when v(gn)=$&half fall=1
meas tran gp_on when v(gp)=$&half fall=1
meas tran gp_off when v(gp)=$&half rise=1
meas tran gn_on when v(gn)=$&half rise=1
let dead_rise = gp_on - gn_off
let dead_fall = gn_on - gp_off
let dead_time_s = (dead_rise + dead_fall) / 2

* supply energy of each edge above the static draw just before it
let draw = -v(vdd_drive) * i(vdrive)
let quiet_rise = cmp_rise - 420n
let edge_rise = cmp_rise - 20n
let settled_rise = cmp_rise + 400n
let quiet_fall = cmp_fall - 420n
let edge_fall = cmp_fall - 20n
let settled_fall = cmp_fall + 400n
meas tran static_low avg draw from=$&quiet_rise to=$&edge_rise
meas tran static_high avg draw from=$&quiet_fall to=$&edge_fall
meas tran energy_rise integ draw from=$&edge_rise to=$&settled_rise
meas tran energy_fall integ draw from=$&edge_fall to=$&settled_fall
let edge_energy_rise = energy_rise - static_low * 420n
let edge_energy_fall = energy_fall - static_high * 420n
let switching_energy_j = (edge_energy_rise + edge_energy_fall) / 2
let bridge_static_w = (static_low + static_high) / 2

print bridge_ron_p_ohm bridge_ron_n_ohm gate_delay_s dead_time_s switching_energy_j bridge_static_w
print dead_rise dead_fall edge_energy_rise edge_energy_fall

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
