Tayreceiverdriver power with en low
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include spice/calibration_logic.spice
.include benches/fixture.spice

* supply, bias and a muted input
xsupply vdd 0 bench_supply
xbias vdd 0 vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car bench_bias
xaudio inp inn 0 audio amplitude=0

* 1 MHz clock running, en held low
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk 100
renable 0 en 100

xlogic clk en cmp_p cmp_n cal rst tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 ready vdd 0 calibration_logic
xdut inp inn outp outn vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car cal rst
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmp_p cmp_n vdd 0 driver

* receiver model
rload outp receiver {receiver_ohm}
lrec receiver outn {receiver_henry}

.control
set num_threads=1
save vdd cal rst outp outn lrec#branch v.xsupply.vsource#branch v.xbias.vreference#branch
* Keep the default truncation tolerance, which the XSPICE logic would cut to 1
set xtrtol=7
tran 2n 40u 0 5n uic

* supply power over the last 20 us, without the bench reference's own
let supply_draw = -v(vdd) * v.xsupply.vsource#branch
meas tran supply_power avg supply_draw from=20u to=40u
meas tran reference_current avg v.xbias.vreference#branch from=20u to=40u
meas tran load_rms rms lrec#branch from=20u to=40u
meas tran cal_level avg v(cal) from=20u to=40u
let standby_uw = 1e6 * (supply_power - reference_v * reference_current)
let standby_load_ua = 1e6 * load_rms
print standby_uw standby_load_ua cal_level

* ngspice's own CPU time for the analyses of this run
rusage time
.endc
.end
