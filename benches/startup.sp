Tayreceiverdriver start-up calibration
.param tone_amplitude=0
.include benches/startup.spice
.end
