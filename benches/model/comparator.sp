Comparator parameters for the real-number model

* supplies
vsupply vdd 0 {vdd}

* reference, taps and a running carrier
vref vref_src 0 0.6
rref vref_src vref 1k
xdivider vref vhi vmid vlo 0 reference_divider
icar vdd ibias_car 1u
rcar vdd ibias_car 200meg
icmp vdd ibias_cmp 1u
rcmp vdd ibias_cmp 200meg
vcal cal_src 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rcal cal_src cal 100
xcore tri vth dir cal ibias_car vhi vmid vlo vdd 0 carrier_core
xcomparator tri vth dir ibias_cmp vdd 0 comparator

* PWM comparators on the carrier, integrators at mid-scale
vint int_src 0 0.3
rint int_src integrator 100k
cint integrator 0 0.3p
xpwm integrator tri cmp ibias_cmp vdd 0 comparator
xpwm_load integrator tri cmp_load ibias_cmp vdd 0 comparator
cload cmp 0 15f
cload_load cmp_load 0 15f

* slow ramp on a separate comparator for its trip points
islow vdd ibias_slow 0.3333u
rslow vdd ibias_slow 1g
vramp ramp_src 0 pwl(0 0.24 2u 0.24 12u 0.36 22u 0.24 24u 0.24)
rramp ramp_src ramp 1k
vhold hold_src 0 0.3
rhold hold_src hold 100k
chold hold 0 2p
xslow ramp hold slow_out ibias_slow vdd 0 comparator
cslow slow_out 0 15f

.control
set num_threads=1
save v(tri) v(integrator) v(cmp) v(ramp) v(hold) v(slow_out) v(vdd)
tran 1n 24u 0 5n
let half = v(vdd)[0] / 2

* trip points on the slow ramp, as input difference
let slow_difference = v(ramp) - v(hold)
meas tran t_up_slow when v(slow_out)=$&half rise=1 to=12.5u
meas tran t_down_slow when v(slow_out)=$&half fall=1 from=12.5u to=22.5u
meas tran trip_up find slow_difference at=t_up_slow
meas tran trip_down find slow_difference at=t_down_slow
let comparator_hysteresis_v = trip_up - trip_down

* delay from each trip point at the carrier slope, two edges each way after 10 us
* Each output edge is taken after its own input crossing, because an edge caused by a
* crossing just before 10 us would otherwise pair with the next crossing.
let difference = v(integrator) - v(tri)
meas tran in_up_1 when difference=$&trip_up rise=1 from=10u
meas tran out_up_1 when v(cmp)=$&half rise=1 from=$&in_up_1
meas tran in_up_2 when difference=$&trip_up rise=2 from=10u
meas tran out_up_2 when v(cmp)=$&half rise=1 from=$&in_up_2
meas tran in_down_1 when difference=$&trip_down fall=1 from=10u
meas tran out_down_1 when v(cmp)=$&half fall=1 from=$&in_down_1
meas tran in_down_2 when difference=$&trip_down fall=2 from=10u
meas tran out_down_2 when v(cmp)=$&half fall=1 from=$&in_down_2
let delay_up = (out_up_1 - in_up_1 + out_up_2 - in_up_2) / 2
let delay_down = (out_down_1 - in_down_1 + out_down_2 - in_down_2) / 2
let comparator_delay_s = (delay_up + delay_down) / 2
print comparator_hysteresis_v comparator_delay_s delay_up delay_down
.endc

.end
