Tayreceiverdriver untrimmed integrator offsets
.param max_step=5n
.include benches/offset_run.spice
.end
