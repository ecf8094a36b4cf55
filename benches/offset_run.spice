* untrimmed integrator offset run, shared by the offset decks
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
save xdut.tri xdut.vmid xdut.xchan_p.vg xdut.xchan_n.vg
* Ten carrier periods from 55 us end by 110 us at the slowest carrier that the
* frequency row allows (200 kHz)
tran 2n 115u 0 $&max_step uic

* virtual ground against vmid over ten whole carrier periods
meas tran start when v(xdut.tri)=0.3 rise=1 from=55u
meas tran stop when v(xdut.tri)=0.3 rise=11 from=55u
let error_p = v(xdut.xchan_p.vg) - v(xdut.vmid)
let error_n = v(xdut.xchan_n.vg) - v(xdut.vmid)
meas tran mean_p avg error_p from=$&start to=$&stop
meas tran mean_n avg error_n from=$&start to=$&stop
let untrimmed_p_mv = 1e3 * mean_p
let untrimmed_n_mv = 1e3 * mean_n
print untrimmed_p_mv untrimmed_n_mv

* ngspice's own CPU time for the analyses of this run
rusage time
.endc
