known integrating loop
* The forward path is an integrator with unity gain at @UNITY@, and a square wave
* at the carrier frequency rides on the pin side as the PWM ripple would.
.param unity=@UNITY@ carrier=256k
vtone1 loop_fb tone1 sin(0 20m 10k)
vtone2 tone1 tone2 sin(0 20m 25k)
vtone3 tone2 tone3 sin(0 20m 40k)
vtone4 tone3 tone4 sin(0 20m 60k)
vtone5 tone4 loop_out sin(0 20m 90k)
gforward integ 0 loop_fb 0 1
cforward integ 0 {1/(2*3.14159265*unity)}
rforward integ 0 1e9
bout loop_out 0 v = v(integ) + 0.3 * sgn(sin(2 * pi * carrier * time))
.control
set num_threads=1
tran 10n 250u 50u 10n
let carrier_khz = 256
.endc
.include @FRAGMENT@
.end
