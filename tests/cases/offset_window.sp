known offsets over whole carrier periods
* Each virtual ground carries carrier ripple that cancels over whole periods, on top of
* a DC offset of +0.5 mV (positive side) and -0.25 mV (negative side); the bridge holds +3 mV.
* The receiver carries 1 mA with 100 uA peak at three times the carrier, 70.71 uA rms about its mean.
.param carrier=256.7k
btri xdut.tri 0 v = 0.3 + 0.12 * sin(2 * 3.14159265 * carrier * time)
vmid xdut.vmid 0 0.3
bvgp @VGP@ 0 v = 0.3005 + 0.02 * cos(2 * 3.14159265 * carrier * time)
bvgn xdut.xchan_n.vg 0 v = 0.29975 - 0.02 * cos(2 * 3.14159265 * carrier * time)
boutp outp 0 v = 0.6015 + 0.6 * sin(2 * 3.14159265 * carrier * time)
boutn outn 0 v = 0.5985 + 0.6 * sin(2 * 3.14159265 * carrier * time)
breceiver 0 receiver i = 1m + 100u * sin(2 * 3.14159265 * 3 * carrier * time)
@LREC@ receiver 0 1m
.control
set num_threads=1
tran 5n 80u 0 5n
let settled_us = 20
.endc
.include @FRAGMENT@
.end
