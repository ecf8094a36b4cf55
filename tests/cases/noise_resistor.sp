Noise bands on a plain resistor
* The thermal noise of @OHMS@ at 27 C, with a current source as the input
inoise 0 a dc 0 ac 1
rnoise a 0 @OHMS@

.control
set num_threads=1
noise v(a) inoise dec @POINTS@ 20 @STOP@
set noise_plot = noise1
.endc
.include @FRAGMENT@
.end
