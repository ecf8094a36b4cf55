Tayreceiverdriver start-up calibration under a full-scale tone
.param tone_amplitude=0.46
.param max_step=5n
.include benches/startup.spice
.end
