Carrier parameters for the real-number model

* supplies
vcore vdd_car 0 {vdd}
vpwm vdd_pwm 0 {vdd}
vsupply vdd 0 {vdd}

* reference and taps
vref vref_src 0 0.6
rref vref_src vref 1k
xdivider vref vhi vmid vlo 0 reference_divider

* bias currents, the comparator current shared by all three comparators
icar vdd_car ibias_car 1u
rcar vdd_car ibias_car 200meg
icmp vdd_pwm ibias_cmp 1u
rcmp vdd_pwm ibias_cmp 200meg

* release cal at 3 us
vcal cal_src 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rcal cal_src cal 100

* carrier core and its comparator
xcore tri vth dir cal ibias_car vhi vmid vlo vdd_car 0 carrier_core
xcomparator tri vth dir ibias_cmp vdd_car 0 comparator

* both PWM comparators as load, integrators at mid-scale
vint int_src 0 0.3
rint int_src integrator 100k
cint integrator 0 0.3p
xpwm_p integrator tri cmp_p ibias_cmp vdd_pwm 0 comparator
xpwm_n integrator tri cmp_n ibias_cmp vdd_pwm 0 comparator
cload_p cmp_p 0 15f
cload_n cmp_n 0 15f

.control
set num_threads=1
save v(tri) v(dir) v(vdd) v(vmid) i(vcore) i(vpwm) i(vref)
tran 1n 34u 0 5n
let half = v(vdd)[0] / 2

* measure over four periods after the first two
meas tran t_first when v(dir)=$&half rise=2
meas tran t_last when v(dir)=$&half rise=6
meas tran top max v(tri) from=t_first to=t_last
meas tran bottom min v(tri) from=t_first to=t_last
meas tran middle avg v(vmid) from=t_first to=t_last
let carrier_frequency_hz = 4 / (t_last - t_first)
let carrier_top_v = top
let carrier_bottom_v = bottom
let vmid_v = middle
let vdd_v = v(vdd)[0]

* supply of the carrier and the three comparators, and the reference
let carrier_draw = -v(vdd) * (i(vcore) + i(vpwm))
meas tran carrier_draw_mean avg carrier_draw from=t_first to=t_last
meas tran reference_current avg i(vref) from=t_first to=t_last
let carrier_supply_w = carrier_draw_mean
let reference_w = -0.6 * reference_current
print carrier_frequency_hz carrier_top_v carrier_bottom_v vmid_v vdd_v carrier_supply_w reference_w

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
