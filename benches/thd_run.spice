* THD, efficiency and gain run of the driver, shared by the thd decks
* The including deck sets mod_depth, the differential peak input over vdd, signal_hz,
* the tone's frequency, window_start, where the one measured period begins, and
* max_step, the transient's maximum step.

* supply, bias and the audio tone at depth mod_depth and signal_hz
xsupply vdd 0 bench_supply
xbias vdd 0 vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car bench_bias
xaudio inp inn 0 audio amplitude={0.5*mod_depth*vdd} frequency={signal_hz}
xlogic vdd 0 cal rst tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 pinned_logic release=10u
bdepth depth 0 v={mod_depth*vdd}

xdut inp inn outp outn vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car cal rst
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmp_p cmp_n vdd 0 driver
ccmp_p cmp_p 0 5f
ccmp_n cmp_n 0 5f

* receiver model
rload outp receiver {receiver_ohm}
lrec receiver outn {receiver_henry}

* the run's timing, for the control section
.csparam signal_hz={signal_hz}
.csparam window_start={window_start}
.csparam max_step={max_step}

.control
set num_threads=1
save lrec#branch v.xsupply.vsource#branch v.xbias.vreference#branch vdd depth
let window_stop = window_start + 1 / signal_hz
tran 2n $&window_stop 0 $&max_step uic

* power over the measured period
let load_square = lrec#branch * lrec#branch
let supply_draw = -v(vdd) * v.xsupply.vsource#branch
meas tran load_square_mean avg load_square from=$&window_start to=$&window_stop
meas tran supply_power avg supply_draw from=$&window_start to=$&window_stop
meas tran reference_current avg v.xbias.vreference#branch from=$&window_start to=$&window_stop
meas tran input_v find v(depth) at=$&window_start
let load_power = receiver_ohm * load_square_mean
let input_power = supply_power - reference_v * reference_current
let load_power_mw = 1e3 * load_power
let input_power_mw = 1e3 * input_power
let efficiency_pct = 100 * load_power / input_power
print load_power_mw input_power_mw efficiency_pct

* fourier over the last period, fine grid to keep carrier ripple out of the harmonics
set fourgridsize=20000
set nfreqs=11
fourier $&signal_hz lrec#branch
let load_reactance = 2 * pi * signal_hz * receiver_henry
let load_ohm = sqrt(receiver_ohm * receiver_ohm + load_reactance * load_reactance)
echo "thd_input_v = $&input_v"
echo "thd_load_ohm = $&load_ohm"

* write the measured period of the load current for the datasheet plots
setplot new
let time = window_start + (1 / signal_hz / 10000) * vector(10001)
setscale time
let load_ma = 1e3 * interpolate(tran1.lrec#branch)
wrdata load_current.txt load_ma

* ngspice's own CPU time for the analyses of this run
rusage time
.endc
