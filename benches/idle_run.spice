* quiescent power and idle ripple run, shared by the idle decks
* The including deck sets max_step, the transient's maximum step.
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include benches/fixture.spice

* supply, bias and muted input
xsupply vdd 0 bench_supply
xbias vdd 0 vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car bench_bias
xaudio inp inn 0 audio amplitude=0
xlogic vdd 0 cal rst tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 pinned_logic release=10u

xdut inp inn outp outn vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car cal rst
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmp_p cmp_n vdd 0 driver
ccmp_p cmp_p 0 5f
ccmp_n cmp_n 0 5f

* receiver model
rload outp receiver {receiver_ohm}
lrec receiver outn {receiver_henry}

* the maximum step, for the control section
.csparam max_step={max_step}

.control
set num_threads=1
save lrec#branch v.xsupply.vsource#branch v.xbias.vreference#branch vdd xdut.tri outp outn
tran 2n 190u 0 $&max_step uic

* twenty whole carrier periods after 100 us
meas tran start when v(xdut.tri)=0.3 rise=1 from=100u
meas tran stop when v(xdut.tri)=0.3 rise=21 from=100u
let carrier_khz = 20 / (stop - start) / 1e3

* both pins must switch at the carrier
meas tran first_p when v(outp)=0.6 rise=1 from=$&start
meas tran last_p when v(outp)=0.6 rise=11 from=$&start
meas tran first_n when v(outn)=0.6 rise=1 from=$&start
meas tran last_n when v(outn)=0.6 rise=11 from=$&start
let pin_p_khz = 10 / (last_p - first_p) / 1e3
let pin_n_khz = 10 / (last_n - first_n) / 1e3
let supply_draw = -v(vdd) * v.xsupply.vsource#branch
let load_square = lrec#branch * lrec#branch
meas tran supply_power avg supply_draw from=$&start to=$&stop
meas tran reference_current avg v.xbias.vreference#branch from=$&start to=$&stop
meas tran load_mean avg lrec#branch from=$&start to=$&stop
meas tran load_square_mean avg load_square from=$&start to=$&stop
let power_uw = 1e6 * (supply_power - reference_v * reference_current)
let ripple_ua = 1e6 * sqrt(load_square_mean - load_mean * load_mean)
let load_mean_ua = 1e6 * load_mean
print power_uw ripple_ua load_mean_ua carrier_khz pin_p_khz pin_n_khz

* ngspice's own CPU time for the analyses of this run
rusage time
.endc
