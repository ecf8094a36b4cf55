carrier frequency and swing

.include spice/carrier.spice

* supplies
vcore vdd_car 0 {vdd}
vpwm vdd 0 {vdd}

* reference and taps
vref vref_src 0 0.6
rref vref_src vref 1k
xdivider vref vhi vmid vlo 0 reference_divider

* bias currents
icar vdd_car ibias_car 1u
rcar vdd_car ibias_car 1g
icmp vdd ibias_cmp 1u
rcmp vdd ibias_cmp 1g

* release cal at 3 us
vcal cal_src 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rcal cal_src cal 100

xcarrier tri ibias_car ibias_cmp cal vhi vmid vlo vdd_car 0 carrier

* load tri with both PWM comparators, integrators at mid-scale
vint int_src 0 0.3
rint int_src integrator 100k
cint integrator 0 0.3p
xpwm_p integrator tri cmp_p ibias_cmp vdd 0 comparator
xpwm_n integrator tri cmp_n ibias_cmp vdd 0 comparator
cload_p cmp_p 0 15f
cload_n cmp_n 0 15f

.control
set num_threads=1
save v(tri) v(xcarrier.dir) v(vdd) i(vcore)
tran 1n 51u 0 5n
let half = v(vdd)[0] / 2

* measure over six periods after the first two
meas tran t_first when v(xcarrier.dir)=$&half rise=3
meas tran t_last when v(xcarrier.dir)=$&half rise=9
let frequency_khz = 6 / (t_last - t_first) / 1e3
meas tran tri_max_v max v(tri) from=t_first to=t_last
meas tran tri_min_v min v(tri) from=t_first to=t_last
meas tran icarrier avg i(vcore) from=t_first to=t_last
let supply_ua = -icarrier * 1e6
print frequency_khz tri_max_v tri_min_v supply_ua

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
