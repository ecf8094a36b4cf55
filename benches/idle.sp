Tayreceiverdriver quiescent power and idle ripple
.param max_step=5n
.include benches/idle_run.spice
.end
