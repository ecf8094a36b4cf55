Tayreceiverdriver THD, efficiency and gain at a 4 ns maximum step
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include benches/fixture.spice

* The thd deck again with a maximum step of 4 ns in place of 5 ns. A run that ends in
* ngspice's NaN Newton iterate follows the step sequence, so this run gives a second
* figure where the 5 ns run stops.
.param mod_depth=0.7 signal_hz=2k window_start=0.25m max_step=4n
.include benches/thd_run.spice
.end
