OTA bias start-up from a supply ramp

* One integrator on its own supply, in the power-up state that the controller holds while en
* is low: cal and rst high with the supply, codes at mid-scale.
.subckt ramp_rig vdd params: ramp=1u
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* Bench bias currents with 200 MOhm and 0.2 pF, as in the fixture. Each source loses its current
* as its headroom under vdd falls to zero, because an ideal source would lift ibias above a supply
* still at zero and start the bias loop for it.
bbias vdd ibias i = 1u * (1 - exp(-max(v(vdd, ibias), 0) / 26m))
rbias vdd ibias 200meg
cbias ibias 0 0.2p
bcmp vdd ibias_cmp i = 0.3333u * (1 - exp(-max(v(vdd, ibias_cmp), 0) / 26m))
rcmp vdd ibias_cmp 600meg
ccmp_bias ibias_cmp 0 0.2p

* levels from the bench reference, present from time zero
vmid vmid_source 0 0.3
rmid vmid_source vmid 1k
vin in_source 0 0.6
rin in_source in 1k
vfb fb_source 0 0.6
rfb fb_source fb 10

* logic held by the supply
rcal vdd cal 100
rrst vdd rst 100
rt5 vdd t5 100

* integrator with the PWM comparator as its load
xnet in fb vg out vmid cal rst vdd 0 loop_network
xota vmid vg out ibias cal 0 0 0 0 0 t5 vdd 0 ota_trim
xcmp out carrier comparator_out ibias_cmp vdd 0 comparator
vcarrier carrier 0 0.25
ccmp comparator_out 0 10f

* Sense the tail current with a one-finger copy of MT, 1/32 of its width, at MT's gate and
* drain voltages. The tail net cannot be opened from the bench, and an extracted core renames
* MT's fingers, so its own channel current cannot be read in every netlist.
xsense sense_drain xota.vbp vdd vdd sg13_lv_pmos w=0.5u l=2.4u ng=1
esense tail_copy 0 xota.tail 0 1
vsense sense_drain tail_copy 0
.ends ramp_rig

xfast vdd_fast ramp_rig ramp=1u
xslow vdd_slow ramp_rig ramp=1m

.control
set num_threads=1

save v(vdd_fast) v(vdd_slow) i(v.xfast.vsense) i(v.xslow.vsense)
tran 10n 1.2m 0 200n uic

* tail currents once settled, with their drift over the last 100 us
let fast = 32 * i(v.xfast.vsense)
let slow = 32 * i(v.xslow.vsense)
meas tran fast_before avg fast from=1.1m to=1.15m
meas tran fast_after avg fast from=1.15m to=1.2m
meas tran slow_before avg slow from=1.1m to=1.15m
meas tran slow_after avg slow from=1.15m to=1.2m
let tail_fast_ua = 1e6 * fast_after
let tail_slow_ua = 1e6 * slow_after
let drift_fast_ua = 1e6 * (fast_after - fast_before)
let drift_slow_ua = 1e6 * (slow_after - slow_before)
print tail_fast_ua tail_slow_ua drift_fast_ua drift_slow_ua

* the smaller current, printed only once both hold within 1% of the nominal 4 uA
if abs(drift_fast_ua) lt 0.04 and abs(drift_slow_ua) lt 0.04
  let tail_ua = tail_fast_ua
  if tail_slow_ua lt tail_fast_ua
    let tail_ua = tail_slow_ua
  end
  print tail_ua
else
  echo "tail current still moving at the end of the run"
end

* ngspice's own CPU time for the analyses of this run
rusage time
.endc

.end
