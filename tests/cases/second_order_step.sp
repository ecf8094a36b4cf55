known second-order step
* Series RLC with wn = 1e6 rad/s; R of 1 kOhm gives a damping of 0.5 (16.3% overshoot, then
* 2.66% back past the final level), 600 Ohm gives 0.3 (37.2% and 13.9%).
vstep drive 0 pwl(0 @START@ 0.5u @START@ 0.51u @LOW@ 5u @LOW@ 5.01u @HIGH@)
rseries drive middle @R@
lseries middle @NODE@ 1m
cshunt @NODE@ 0 1n
.control
set num_threads=1
tran 10n @STOP@ 0 10n
let step_time = 5u
let step_sign = @SIGN@
.endc
.include @FRAGMENT@
.end
