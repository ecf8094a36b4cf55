ideal three-level load current
* Unipolar PWM of both pins against one triangle at the carrier frequency fcar
.param vdd=1.2 depth=0.7 fcar=@FCAR@
bp p 0 v = {vdd} * u(0.5 + depth/2*sin(2*pi*2k*time) - abs(2*(time*fcar - floor(time*fcar)) - 1))
bn n 0 v = {vdd} * u(0.5 - depth/2*sin(2*pi*2k*time) - abs(2*(time*fcar - floor(time*fcar)) - 1))
rload p mid 100
lrec mid n 1m
.control
set num_threads=1
tran 1n 0.75m 0 1n
set fourgridsize=20000
set nfreqs=11
fourier 2k lrec#branch
echo "thd_input_v = 0.84"
echo "thd_load_ohm = 100.785"
.endc
.end
