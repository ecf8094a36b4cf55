Tayreceiverdriver THD, efficiency and gain
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include benches/fixture.spice

* 70% modulation depth, the specification's operating point
.param mod_depth=0.7
.include benches/thd_run.spice
.end
