Loop network parameters for the real-number model

* supplies and levels, cal and rst low
vsupply vdd 0 {vdd}
vmid vmid 0 0.3

* input and feedback branches with 0.3 V across each
vin_r in_r 0 0.6
vfb_r fb_r 0 0.6
vvg_r vg_r 0 0.3
vout_r out_r 0 0.3
xresistors in_r fb_r vg_r out_r vmid 0 0 vdd 0 loop_network

* Rf/2 alone, with the other branches at the virtual ground
vside_h side_h 0 0.3
vvg_h vg_h 0 0.3
vout_h out_h 0 0.3
xhalf side_h side_h vg_h out_h vmid 0 0 vdd 0 loop_network

* integrating capacitor, driven from the virtual ground with the output held
vside_c side_c 0 0.3
vvg_c vg_c 0 dc 0.3 ac 1
vout_c out_c 0 0.3
xcapacitor side_c side_c vg_c out_c vmid 0 0 vdd 0 loop_network

.control
set num_threads=1
op
let r_in_ohm = 0.3 / -i(vin_r)
let r_f_ohm = 0.3 / -i(vfb_r)
let r_half_ohm = 0.3 / -i(vvg_h)
print r_in_ohm r_f_ohm r_half_ohm

ac lin 1 10k 10k
let c_int_f = imag(i(vout_c)) / (2 * pi * real(frequency))
print c_int_f

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
