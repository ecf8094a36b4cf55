Comparator trip points for the real-number model

* supplies
vsupply vdd 0 {vdd}

* slow ramp on one comparator for its trip points, 0.5 V/ms against a held input
* Run apart from the carrier deck so that each transient is short and holds one job.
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
save v(ramp) v(hold) v(slow_out) v(vdd)
tran 1n 24u 0 5n
let half = v(vdd)[0] / 2

* trip points on the slow ramp, as input difference
let slow_difference = v(ramp) - v(hold)
meas tran t_up_slow when v(slow_out)=$&half rise=1 to=12.5u
meas tran t_down_slow when v(slow_out)=$&half fall=1 from=12.5u to=22.5u
meas tran trip_up_v find slow_difference at=t_up_slow
meas tran trip_down_v find slow_difference at=t_down_slow
let comparator_hysteresis_v = trip_up_v - trip_down_v
print comparator_hysteresis_v trip_up_v trip_down_v

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
