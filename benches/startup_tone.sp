Tayreceiverdriver start-up calibration under a full-scale tone
.param tone_amplitude=0.46
.include benches/startup.spice
.end
