* start-up calibration run, shared by the startup benches
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include spice/calibration_logic.spice
.include benches/fixture.spice

* supply, bias, and a tone that ends on a zero crossing at 110 us
xsupply vdd 0 bench_supply
xbias vdd 0 vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car bench_bias
xaudio inp inn 0 audio_burst amplitude={tone_amplitude} stop=110u

* 1 MHz clock and enable at 10 us
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk 100
venable enable_source 0 pwl(0 0 10u 0 10.0001u {vdd})
renable enable_source en 100

xlogic clk en cmp_p cmp_n cal rst tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 ready vdd 0 calibration_logic
xdut inp inn outp outn vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car cal rst
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmp_p cmp_n vdd 0 driver

* receiver model
rload outp receiver {receiver_ohm}
lrec receiver outn {receiver_henry}

* The offsets take ten carrier periods from 112 us, which end by 167 us at the
* slowest carrier that the frequency row allows (200 kHz)
.csparam max_step={max_step}

.control
set num_threads=1
save xdut.tri xdut.vmid xdut.xchan_p.vg xdut.xchan_n.vg outp outn lrec#branch en ready cal vdd
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
* Keep the default truncation tolerance. Any XSPICE device makes ngspice cut trtol to 1
* for the whole circuit, which stops runs on the PWM comparators' regeneration.
set xtrtol=7
tran 2n 170u 0 $&max_step uic

* enable to ready
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran enable_time when v(en)=$&half rise=1
meas tran ready_time when v(ready)=$&half rise=1
let ready_us = 1e6 * (ready_time - enable_time)
print ready_us

* codes held after the search
meas tran release_time when v(cal)=$&half fall=1
let code_p = 0
let code_n = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level_p find v(tp$bit) at=159u
  meas tran level_n find v(tn$bit) at=159u
  let code_p = code_p + weight * (level_p gt half)
  let code_n = code_n + weight * (level_n gt half)
  let weight = 2 * weight
end
print code_p code_n

* duty of each pin in the first carrier period after release
meas tran period_start when v(xdut.tri)=0.3 rise=1 from=$&release_time
meas tran period_stop when v(xdut.tri)=0.3 rise=2 from=$&release_time
let high_p = v(outp) gt half
let high_n = v(outn) gt half
let period_end = release_time + period_stop - period_start
meas tran duty_p avg high_p from=$&release_time to=$&period_end
meas tran duty_n avg high_n from=$&release_time to=$&period_end
let release_duty_difference_pct = 100 * (duty_p - duty_n)
print release_duty_difference_pct

* offsets once ready and the tone has ended
let settled_us = 1e6 * ready_time
if settled_us < 112
  let settled_us = 112
end
.endc
.include benches/calibrated_offsets.ngspice

* write the calibration sequence for the datasheet plots
.control
setplot new
let time = 50n * vector(3201)
setscale time
let threshold = 0.5 * tran1.v(vdd)[length(tran1.v(vdd)) - 1]
let en_v = interpolate(tran1.v(en))
let cal_v = interpolate(tran1.v(cal))
let ready_v = interpolate(tran1.v(ready))
let load_ma = 1e3 * interpolate(tran1.lrec#branch)
let code_p_t = 0 * time
let code_n_t = 0 * time
let weight = 1
foreach bit 0 1 2 3 4 5
  let code_p_t = code_p_t + weight * (interpolate(tran1.v(tp$bit)) gt threshold)
  let code_n_t = code_n_t + weight * (interpolate(tran1.v(tn$bit)) gt threshold)
  let weight = 2 * weight
end
wrdata startup_sequence.txt en_v cal_v ready_v code_p_t code_n_t load_ma

* ngspice's own CPU time for the analyses of this run
rusage time
.endc
