Tayreceiverdriver THD near full modulation depth
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include benches/fixture.spice

* 95% modulation depth, where the PWM runs near its limits and THD stands far above
* the measurement's floor, for holding the model to the transistors
.param mod_depth=0.95
.include benches/thd_run.spice
.end
