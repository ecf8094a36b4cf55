Tayreceiverdriver idle noise estimate and input resistance
.include benches/fixture.spice

* supply, bias and the tap
* vmid is ideal here, because its noise reaches both pins alike and the receiver sees
* their difference
vsupply vdd 0 {vdd}
ibias vdd ibias 1u
vmid vmid 0 0.3

* one channel's integrator at idle, input and bridge pin at the common mode
* The pin is a source, as the bridge's 2 Ohm is to these megohm resistors. ngspice has no
* periodic noise analysis, so the clocked loop is left open and its input-referred noise,
* which feedback does not change, is the estimate.
vin in 0 dc {vcm} ac 1
vpin fb 0 {vcm}
xnet in fb vg out vmid 0 0 vdd 0 loop_network
xota vmid vg out ibias 0 0 0 0 0 0 vdd vdd 0 ota_trim

* Hold out at vg for the operating point only. At 1e10 H the path is open from 0.1 Hz up.
lhold out vg 1e10

* kelvin temperature for the thermal noise check
btemp kelvin 0 v=temper+273.15

* R_in's two rppd segments alone, as drawn in the loop network
icheck 0 check dc 10n ac 1
xcheck1 check check_mid 0 rppd w=0.5u l=1970u m=1 b=0
xcheck2 check_mid 0 0 rppd w=0.5u l=1970u m=1 b=0

.nodeset v(out)=0.3 v(vg)=0.3

.control
set num_threads=1
op
let temperature_k = v(kelvin)
let check_ohm = v(check) / 10n
print temperature_k check_ohm

* input resistance at 1 kHz, the input source's 1 V over its current
ac lin 1 1k 1k
let input_resistance_mohm = 1e-6 / abs(i(vin))
print input_resistance_mohm

* one channel, referred to its input
noise v(out) vin dec 50 20 20k
set noise_plot = noise1
.endc
.include benches/noise_bands.ngspice
.control

* receiver noise from both channels, uncorrelated, each at the in-band gain Rf/Rin of 1
let receiver_uv = sqrt(2) * input_uv
let receiver_a_uv = sqrt(2) * input_a_uv

* dynamic range against a full-scale tone, vdd peak across the receiver
let full_scale_rms = op1.v(vdd) / sqrt(2)
let dynamic_range_db = 20 * log10(full_scale_rms / (1e-6 * receiver_a_uv))
print receiver_uv receiver_a_uv dynamic_range_db

* thermal noise of R_in alone against 4kTR at 20 kHz, above its flicker corner
noise v(check) icheck dec 50 20 20k
setplot noise3
let thermal = sqrt(4 * 1.380649e-23 * op1.temperature_k * op1.check_ohm)
let check_density = onoise_spectrum[length(onoise_spectrum) - 1]
let check_low = onoise_spectrum[0]
let rin_thermal_ratio = check_density / thermal
let rin_20hz_ratio = check_low / thermal
print rin_thermal_ratio rin_20hz_ratio

* ngspice's own CPU time for the analyses of this run
rusage time
.endc
.end
