Tayreceiverdriver THD at 80% depth
.include spice/carrier.spice
.include spice/channel.spice
.include spice/driver.spice
.include benches/fixture.spice

* 80% modulation depth at 2 kHz, run at the lowest supply for the clean depth against
* supply, beside the model's depth sweeps
.param mod_depth=0.8 signal_hz=2k window_start=0.25m max_step=5n
.include benches/thd_run.spice
.end
