Tayreceiverdriver THD, efficiency and gain
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include benches/fixture.spice

* 70% modulation depth at 2 kHz, the specification's operating point, measured over
* one period after 0.25 ms
.param mod_depth=0.7 signal_hz=2k window_start=0.25m
* A 4 ns maximum step, chosen by the step study against 8 and 2 ns: the 8 ns run stopped
* on a NaN Newton iterate, and 4 ns reads THD 0.002 points above 2 ns (design notes, Benches)
.param max_step=4n
.include benches/thd_run.spice
.end
