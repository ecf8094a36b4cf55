Tayreceiverdriver PWM loop unity gain
.include spice/carrier.spice
.include spice/channel.spice
.include benches/fixture.spice

* supply, bias and muted input
xsupply vdd 0 bench_supply
xbias vdd 0 vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car bench_bias
xaudio inp inn 0 audio amplitude=0
xlogic vdd 0 cal rst tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 pinned_logic release=10u

* driver core with the positive channel fed back through the injection
xtaps vref vhi vmid vlo 0 reference_divider
xcarrier tri ibias_car ibias_cmp cal vhi vmid vlo vdd 0 carrier
xchan_p inn loop_out loop_fb tri vmid cal rst tp0 tp1 tp2 tp3 tp4 tp5 cmp_p ibias_ota_p ibias_cmp vdd 0 channel
xchan_n inp outn outn tri vmid cal rst tn0 tn1 tn2 tn3 tn4 tn5 cmp_n ibias_ota_n ibias_cmp vdd 0 channel
xbuf_p probe_p cmp_p vdd 0 sg13g2_buf_1
xbuf_n probe_n cmp_n vdd 0 sg13g2_buf_1

* five tones of 20 mV in series with Rf
vtone1 loop_fb tone1 sin(0 20m 10k)
vtone2 tone1 tone2 sin(0 20m 25k)
vtone3 tone2 tone3 sin(0 20m 40k)
vtone4 tone3 tone4 sin(0 20m 60k)
vtone5 tone4 loop_out sin(0 20m 90k)

* receiver model
rload loop_out receiver {receiver_ohm}
lrec receiver outn {receiver_henry}

.control
set num_threads=1
save loop_out loop_fb tri
tran 10n 250u 50u 5n uic

* carrier over the window
meas tran start when v(tri)=0.3 rise=1
meas tran stop when v(tri)=0.3 rise=41
let carrier_khz = 40 / (stop - start) / 1e3
print carrier_khz

* ngspice's own CPU time for the analyses of this run
rusage time
.endc
.include benches/loop_gain.ngspice
.end
