Tayreceiverdriver THD near full modulation depth
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include benches/fixture.spice

* 95% modulation depth, where the PWM runs near its limits and THD stands far above
* the measurement's floor, for holding the model to the transistors. At 8 kHz and from
* 50 us, where the loop has settled, one measured period ends at 0.175 ms, so the run is
* short enough for CI.
.param mod_depth=0.95 signal_hz=8k window_start=50u
.param max_step=5n
.include benches/thd_run.spice
.end
