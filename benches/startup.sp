Tayreceiverdriver start-up calibration
.param tone_amplitude=0
.param max_step=5n
.include benches/startup.spice
.end
