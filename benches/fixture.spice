* bench fixture: supply, bias, reference, audio and pinned logic

* Receiver and reference
* The receiver is 100 Ohm in series with 1 mH. The input common mode vcm is a corner
* parameter of the sign-off configuration.
.param receiver_ohm=100 receiver_henry=1m reference_v=0.6
.csparam receiver_ohm={receiver_ohm}
.csparam receiver_henry={receiver_henry}
.csparam reference_v={reference_v}

* Supply, ramped from zero in 1 us
* The benches start from this power-up with uic, because the operating point of the
* whole driver does not converge. A series resistance here stopped the driver runs
* with 'timestep too small' at vdd, so the supply is a plain source.
.subckt bench_supply vdd vss
vsource vdd vss pwl(0 0 1u {vdd})
.ends bench_supply

* Bias currents from vdd and the reference
.subckt bench_bias vdd vss vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car
iota_p vdd ibias_ota_p 1u
iota_n vdd ibias_ota_n 1u
icmp vdd ibias_cmp 1u
icar vdd ibias_car 1u
rota_p vdd ibias_ota_p 200meg
rota_n vdd ibias_ota_n 200meg
rcmp vdd ibias_cmp 200meg
rcar vdd ibias_car 200meg
cota_p ibias_ota_p vss 0.2p
cota_n ibias_ota_n vss 0.2p
ccmp ibias_cmp vss 0.2p
ccar ibias_car vss 0.2p
vreference vref_source vss {reference_v}
rreference vref_source vref 1k
.ends bench_bias

* Differential tone around vcm, amplitude per side
.subckt audio inp inn vss params: amplitude=0 frequency=2k
vplus inp_source vss sin({vcm} {amplitude} {frequency})
vminus inn_source vss sin({vcm} {-amplitude} {frequency})
rplus inp_source inp 100
rminus inn_source inn 100
.ends audio

* Codes pinned at mid-scale, reset and calibration released together at release
.subckt pinned_logic vdd vss cal rst trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 params: release=5u
vcal cal_source vss pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vhigh high vss {vdd}
rcal cal_source cal 100
vrst rst_source vss pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rrst rst_source rst 100
rp0 trim_p0 vss 100
rp1 trim_p1 vss 100
rp2 trim_p2 vss 100
rp3 trim_p3 vss 100
rp4 trim_p4 vss 100
rp5 trim_p5 high 100
rn0 trim_n0 vss 100
rn1 trim_n1 vss 100
rn2 trim_n2 vss 100
rn3 trim_n3 vss 100
rn4 trim_n4 vss 100
rn5 trim_n5 high 100
.ends pinned_logic

* Differential tone that stops at a zero crossing
.subckt audio_burst inp inn vss params: amplitude=0 frequency=2k stop=110u
bplus inp_source vss v={vcm} + {amplitude} * sin(2 * pi * {frequency} * (time - {stop})) * (time < {stop})
bminus inn_source vss v={vcm} - {amplitude} * sin(2 * pi * {frequency} * (time - {stop})) * (time < {stop})
rplus inp_source inp 100
rminus inn_source inn 100
.ends audio_burst
