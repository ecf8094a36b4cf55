Comparator delay at the carrier slope for the real-number model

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

* trip points from the trip deck, as sources that the control section reads
.include comparator_trips.inc

.control
set num_threads=1
save v(tri) v(integrator) v(cmp) v(vdd) v(trip_up_in) v(trip_down_in)
tran 1n 24u 0 5n
let half = v(vdd)[0] / 2

let trip_up = v(trip_up_in)[0]
let trip_down = v(trip_down_in)[0]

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
print comparator_delay_s delay_up delay_down

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
