Tayreceiverdriver THD, efficiency and gain
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include benches/fixture.spice

* 70% modulation depth at 2 kHz, the specification's operating point, measured over
* one period after 0.25 ms
.param mod_depth=0.7 signal_hz=2k window_start=0.25m
* A 4 ns maximum step: on the extracted cells a run can end in ngspice's NaN Newton
* iterate, which follows the step sequence; at 4 ns the slow_cold run ends where the
* 5 ns one stopped (design notes, Benches)
.param max_step=4n
.include benches/thd_run.spice
.end
