Plate switch on resistance
* supplies and levels
vsupply vdd 0 {vdd}
vmid vmid 0 0.3
vin in 0 0.6
vfb fb 0 0.6

* Drive vg and read the plate voltage over the current into out. At 1 MHz CINT passes the
* probe, so this is the small-signal on resistance at each DC level of out.
vprobe vg 0 dc 0.3 ac 1

* one network for each output level, cal and rst low
vout0 out0 0 0.15
xnet0 in fb vg out0 vmid 0 0 vdd 0 loop_network
vout1 out1 0 0.2
xnet1 in fb vg out1 vmid 0 0 vdd 0 loop_network
vout2 out2 0 0.25
xnet2 in fb vg out2 vmid 0 0 vdd 0 loop_network
vout3 out3 0 0.3
xnet3 in fb vg out3 vmid 0 0 vdd 0 loop_network
vout4 out4 0 0.35
xnet4 in fb vg out4 vmid 0 0 vdd 0 loop_network
vout5 out5 0 0.4
xnet5 in fb vg out5 vmid 0 0 vdd 0 loop_network
vout6 out6 0 0.45
xnet6 in fb vg out6 vmid 0 0 vdd 0 loop_network

.control
set num_threads=1
ac lin 1 1meg 1meg
let ron0 = real(v(xnet0.plate) / i(vout0))
let ron1 = real(v(xnet1.plate) / i(vout1))
let ron2 = real(v(xnet2.plate) / i(vout2))
let ron3 = real(v(xnet3.plate) / i(vout3))
let ron4 = real(v(xnet4.plate) / i(vout4))
let ron5 = real(v(xnet5.plate) / i(vout5))
let ron6 = real(v(xnet6.plate) / i(vout6))
let ron = vector(7)
let ron[0] = ron0
let ron[1] = ron1
let ron[2] = ron2
let ron[3] = ron3
let ron[4] = ron4
let ron[5] = ron5
let ron[6] = ron6
let ron_max_kohm = vecmax(ron) / 1e3
let ron_low_kohm = ron0 / 1e3
let ron_high_kohm = ron6 / 1e3
print ron_max_kohm ron_low_kohm ron_high_kohm

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
