Tayreceiverdriver untrimmed integrator offsets at a 4 ns maximum step
* The offset deck again with a maximum step of 4 ns in place of 5 ns, to stand in where
* the 5 ns run ends in ngspice's NaN Newton iterate
.param max_step=4n
.include benches/offset_run.spice
.end
