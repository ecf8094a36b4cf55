Regulated cascode loop step response
* supplies and bias, as in the fixture
vsupply vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 200meg
cbias ibias 0 0.2p
icmp vdd ibias_cmp 0.3333u

* vmid tap, muted input and bridge pin held at its mean
vmid vmid_source 0 0.3
rmid vmid_source vmid 1k
vin in_source 0 0.6
rin in_source in 1k
vfb fb_source 0 0.6
rfb fb_source fb 10

* integrator in operation, codes at mid-scale
vhigh high 0 {vdd}
xnet in fb vg out vmid 0 0 vdd 0 loop_network
xota vmid vg out ibias 0 0 0 0 0 0 high vdd 0 ota_trim
xcmp out carrier comparator_out ibias_cmp vdd 0 comparator
vcarrier carrier 0 0.25
ccmp comparator_out 0 10f

* Hold out at vg for the operating point only. At 1e6 H the path is open from 1 Hz up, and a
* larger inductor adds tens of uV of numerical noise to the fold nodes in the transient.
lhold out vg 1e6

* Start Newton at the virtual ground. Without it the operating point failed at slow_cold, and the
* transient op that ngspice falls back to left out running at 15 mV/us.
.nodeset v(out)=0.3 v(vg)=0.3

* Step 2 nA into g6, the output of MA1 to MA4. Seen at foldb against folda, the response follows
* the closed regulation loop, because M6 follows g6 at its source and out barely moves.
iprobe 0 xota.g6 pulse(0 2n 2u 10n 10n 1 2)
eresponse response 0 xota.foldb xota.folda 1

.control
set num_threads=1
save v(response) v(out)
tran 1n 12u 0 2n
let step_time = 2u
let step_sign = 1

* stop before measuring if out moves ahead of the step
meas tran out_early avg v(out) from=0 to=1u
meas tran out_late avg v(out) from=1u to=2u
if abs(out_late - out_early) gt 1m
  echo "OTA output moves before the step, so the operating point was not found"
  quit 1
end

* ngspice's own CPU time for the analyses of this run
rusage time
.endc
.include benches/step_overshoot.ngspice

.end
