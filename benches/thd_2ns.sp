Tayreceiverdriver THD, efficiency and gain at a 2 ns maximum step
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include benches/fixture.spice

* The thd bench's operating point at a 2 ns maximum step, for the step study that
* chose the thd bench's step (design notes, Benches)
.param mod_depth=0.7 signal_hz=2k window_start=0.25m max_step=2n
.include benches/thd_run.spice
.end
