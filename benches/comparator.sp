comparator hysteresis and delay

* supplies
vdut vdd_dut 0 {vdd}
vload vdd 0 {vdd}

* bias with one third of the shared 1 uA
ibias vdd_dut ibias 0.3333u
rbias vdd_dut ibias 1g

* drive inp slowly for the trip points, then at the carrier slope
vtri tri_src 0 pwl(0 0.24 2u 0.24 12u 0.36 22u 0.24 23u 0.24 24u 0.36 25u 0.24 26u 0.24)
rtri tri_src inp 1k

* hold inn like a carrier tap behind its switch
vref ref_src 0 0.3
rref ref_src inn 100k
cref inn 0 2p

xdut inp inn out ibias vdd_dut 0 comparator

* load with sg13g2_buf_1 and the gate_driver input (estimate)
xbuf buf_out out vdd 0 sg13g2_buf_1
cgate out 0 10f
cbuf buf_out 0 5f

.control
set num_threads=1
save v(inp) v(out) v(vdd) i(vdut)
tran 1n 26u 0 5n

let half = v(vdd)[0] / 2

* measure static trip points on the slow ramp
meas tran t_up_slow when v(out)=$&half rise=1 to=12.5u
meas tran t_dn_slow when v(out)=$&half fall=1 from=12.5u to=22.5u
meas tran trip_up find v(inp) at=t_up_slow
meas tran trip_dn find v(inp) at=t_dn_slow
let hysteresis_mv = (trip_up - trip_dn) * 1e3

* measure delay from each trip point at the carrier slope
meas tran t_in_up when v(inp)=$&trip_up rise=1 from=23u to=24.2u
meas tran t_out_up when v(out)=$&half rise=1 from=23u to=24.5u
meas tran t_in_dn when v(inp)=$&trip_dn fall=1 from=24u to=25.2u
meas tran t_out_dn when v(out)=$&half fall=1 from=24u to=25.5u
let delay_rise = t_out_up - t_in_up
let delay_fall = t_out_dn - t_in_dn
let delay_ns = 1e9 * (delay_rise > delay_fall ? delay_rise : delay_fall)

* average supply over one slow triangle period
meas tran idd avg i(vdut) from=2u to=22u
let supply_ua = -idd * 1e6

print hysteresis_mv delay_ns supply_ua
let trip_up_mv = trip_up * 1e3
let trip_down_mv = trip_dn * 1e3
print trip_up_mv trip_down_mv

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
