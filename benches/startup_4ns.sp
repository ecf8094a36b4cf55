Tayreceiverdriver start-up calibration at a 4 ns maximum step
* The startup deck again with a maximum step of 4 ns in place of 5 ns. A run that ends
* in ngspice's NaN Newton iterate follows the step sequence, so this run gives a second
* figure for a sample whose 5 ns run stops.
.param tone_amplitude=0 max_step=4n
.include benches/startup.spice
.end
