OTA parameters for the real-number model

* supplies, the first instance on its own source
vsupply vdd 0 {vdd}
vota vdd vdd_ota 0
vhigh high 0 {vdd}
vmid vmid 0 0.3

* Hold each output at its level through a loop that opens above 0.1 Hz. The output
* settles at the level plus the offset, and the inverting input is grounded in AC.
.subckt held_ota inp out level_ref ibias cal t0 t1 t2 t3 t4 t5 vdd vss params: level=0.3
bhold hold vss v = 0.3 + v(out) - {level}
lhold hold inn 1e10
chold inn vss 1
xota inp inn out ibias cal t0 t1 t2 t3 t4 t5 vdd vss ota_trim
vlevel level_ref inn 0
.ends held_ota

* mid-scale instances at 0.3 V, positive and negative side, the first on its own supply
ibias_p vdd_ota bias_p 1u
xp vmid out_p ref_p bias_p 0 0 0 0 0 0 high vdd_ota 0 held_ota level=0.3
iout_p 0 out_p dc 0 ac 1
ibias_n vdd bias_n 1u
xn vmid out_n ref_n bias_n 0 0 0 0 0 0 high vdd 0 held_ota level=0.3

* transconductance into a held output, which passes the offset current too
vinject inp_g vmid dc 0 ac 1
ibias_g vdd bias_g 1u
xg inp_g vmid out_g bias_g 0 0 0 0 0 0 high vdd 0 ota_trim
vforce out_g 0 0.3

* output resistance at the other levels
ibias_150 vdd bias_150 1u
x150 vmid out_150 ref_150 bias_150 0 0 0 0 0 0 high vdd 0 held_ota level=0.15
iout_150 0 out_150 dc 0 ac 1
ibias_225 vdd bias_225 1u
x225 vmid out_225 ref_225 bias_225 0 0 0 0 0 0 high vdd 0 held_ota level=0.225
iout_225 0 out_225 dc 0 ac 1
ibias_375 vdd bias_375 1u
x375 vmid out_375 ref_375 bias_375 0 0 0 0 0 0 high vdd 0 held_ota level=0.375
iout_375 0 out_375 dc 0 ac 1
ibias_450 vdd bias_450 1u
x450 vmid out_450 ref_450 bias_450 0 0 0 0 0 0 high vdd 0 held_ota level=0.45
iout_450 0 out_450 dc 0 ac 1

* trim codes 0 and 63
ibias_c0 vdd bias_c0 1u
xc0 vmid out_c0 ref_c0 bias_c0 0 0 0 0 0 0 0 vdd 0 held_ota level=0.3
ibias_c63 vdd bias_c63 1u
xc63 vmid out_c63 ref_c63 bias_c63 0 high high high high high high vdd 0 held_ota level=0.3

* output limits, open loop with 100 mV either way
vlow_in low_in 0 0.2
vhigh_in high_in 0 0.4
ibias_min vdd bias_min 1u
xmin vmid high_in out_min bias_min 0 0 0 0 0 0 high vdd 0 ota_trim
ibias_max vdd bias_max 1u
xmax vmid low_in out_max bias_max 0 0 0 0 0 0 high vdd 0 ota_trim

* Output capacitance while cal is high, with the loop network and the comparator on out.
* The network's virtual ground is tied to vmid, as the tie holds it in calibration.
ibias_cal vdd bias_cal 1u
xcal vmid out_cal ref_cal bias_cal high 0 0 0 0 0 high vdd 0 held_ota level=0.3
vnet_in net_in 0 0.6
xnet net_in net_in vmid out_cal vmid high 0 vdd 0 loop_network
icmp vdd bias_cmp 0.3333u
xcmp out_cal vmid cmp_cal bias_cmp vdd 0 comparator
iout_cal 0 out_cal dc 0 ac 1

.nodeset v(out_p)=0.3 v(out_n)=0.3 v(out_150)=0.15 v(out_225)=0.225 v(out_375)=0.375
+ v(out_450)=0.45 v(out_c0)=0.3 v(out_c63)=0.3 v(out_cal)=0.3

.control
set num_threads=1
op
let ota_offset_p_v = v(xp.inn) - v(vmid)
let ota_offset_n_v = v(xn.inn) - v(vmid)
let trim_step_v = (v(xc63.inn) - v(xc0.inn)) / 63
let ota_out_min_v = v(out_min)
let ota_out_max_v = v(out_max)
let ota_supply_w = v(vdd) * i(vota)
print ota_offset_p_v ota_offset_n_v trim_step_v ota_out_min_v ota_out_max_v ota_supply_w

* output impedance by current injection, and transconductance, at 1 Hz
ac dec 1 1 100k
let ota_rout_150mv_ohm = real(v(out_150)[0])
let ota_rout_225mv_ohm = real(v(out_225)[0])
let ota_rout_300mv_ohm = real(v(out_p)[0])
let ota_rout_375mv_ohm = real(v(out_375)[0])
let ota_rout_450mv_ohm = real(v(out_450)[0])
let ota_gm_s = real(i(vforce)[0])
print ota_rout_150mv_ohm ota_rout_225mv_ohm ota_rout_300mv_ohm ota_rout_375mv_ohm ota_rout_450mv_ohm ota_gm_s

* output capacitance in calibration at 100 kHz
let ota_cout_f = imag(1 / v(out_cal)[5]) / (2 * pi * real(frequency[5]))
print ota_cout_f

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
