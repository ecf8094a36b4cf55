* channel: integrator, PWM comparator, gate driver and bridge leg

.subckt channel in out fb tri vmid cal rst t0 t1 t2 t3 t4 t5 cmp ibias_ota ibias_cmp vdd vss

* integrator, fed back from the bridge pin through fb
xnetwork in fb vg integ vmid cal rst vdd vss loop_network
xota vmid vg integ ibias_ota cal t0 t1 t2 t3 t4 t5 vdd vss ota_trim

* pin high while the integrator is above the carrier
xcmp integ tri cmp ibias_cmp vdd vss comparator
xdrive cmp cal gp gn vdd vss gate_driver
xleg gp gn out vdd vss bridge_leg

.ends channel
