# Design notes

Each entry records a failure met while designing, its cause and the fix.

## Carrier, comparator and reference

### Comparator too slow with long, small-W loads
Symptom: first sizing (diode loads 3 x 1u/2u, cross 4 x 1u/2u, tail 1 uA) gave 86 ns delay at tt and 94 ns at slow_cold on the 0.12 V/us ramp, with 18.6 mV hysteresis.
Cause: on a slow ramp the decision is the growth of the positive-feedback loop past unity gain, so the delay scales with the square root of the load-node time constant; long loads and a small tail current made that slow.
Fix: tail raised to 1.33 uA (four fingers) and the load fingers shortened, which also moved the hysteresis, see the next note.

### Hysteresis spread from load mismatch
Symptom: with 0.5u/1u load fingers the delay was 43 ns but eight mismatch samples spread the hysteresis over 19 to 33 mV at tt (sigma 4.5 mV).
Cause: the trip points follow the current ratio of each diode and its cross device directly, so their Vt mismatch adds to the hysteresis almost one to one.
Fix: 1u/2u load fingers (2 um2 each), diode 2 fingers, cross 3 fingers of 0.93u (ratio 1.4). Hysteresis 19.1 to 22.8 mV over the corners, sigma about 2.9 mV in mismatch, delay 66 to 77 ns.

### Simple mirrors off by up to 50% at the tri node
Symptom: a plain 1:1 PMOS mirror delivered 1.25 uA at slow_cold and 1.53 uA at fast_hot into 0.3 V, and the NMOS sink changed from 0.84 to 1.15 uA between 0.1 and 0.5 V, even at L = 2 to 4 um.
Cause: strong output conductance of sg13_lv devices in weak inversion, and the reference diode sits at a different drain voltage than the output.
Fix: self-cascode mirrors (bottom 1u/4u, top 4u/1u for NMOS; 2u/4u and 8u/1u for PMOS). Source current now 1.00 to 1.03 uA over the whole tri range, sink 0.95 to 1.0 uA above 0.18 V.

### Carrier 4% low at tt with 8.5 pF
Symptom: 245 kHz at tt, 220 kHz at slow_hot, 278 kHz at fast_hot with C_tri 8.5 pF.
Cause: the real hysteresis (22 mV) and ramp delay (69 ns) are above the 20 mV and 40 ns in the plan, and the comparator inputs and wiring add about 0.1 pF.
Fix: C_tri 8.13 pF (two 52 x 52 um cap_cmim), which gives 256 kHz at tt and 229 to 288 kHz over the corners, centred in the 200 to 320 kHz row.

### Parking disturbs vmid
Symptom: when cal rises while the carrier runs, vmid follows tri (for example to 0.25 V) and returns with a time constant of about 1.6 us.
Cause: the park switch shares the charge of C_tri with the 2 pF vmid decoupling, which recovers through the 150 kOhm tap resistance.
Fix: none needed because the settle phase after cal rises lasts 16 us. The start-up from cal high at power-up is not affected.

### Parallel signoff sim runs clash
Symptom: two `signoff sim` runs of the same bench started together lost results.
Cause: every run empties the same output folder.
Fix: one command with `--corner a,b,c -j 2`, or a separate `--out` folder per run.

## Integrator OTA and loop network
- Netlisting failed (xschem exit 10, make stops). Cause: two groups of devices in the generated
  ota_trim.sch overlapped, so three lab_pin labels of different nets sat on the same point and
  shorted them. An unconnected opin gives the same exit code. Fix: more spacing between groups,
  and a check that no two label pins share a coordinate.
- First OTA gave 42 dB and half the expected unity gain. Cause: the PMOS mirror sources M7/M8
  (W/L 0.125, strong inversion) had only 0.16 V across them and sat in triode, so the mirror path
  was dead. Fix: W/L 0.5 (W 1, L 2) and a lower vbpc (MPCD 0.3/10) for 0.25 V across them.
- A plain low-voltage NMOS cascode could not reach 70 dB (55 to 60 dB). Cause: sg13_lv_nmos has
  gm/gds of only 20 to 45 in weak inversion even at L = 4 to 8 um (DIBL), and the sinks at a 0.1 V
  fold level have gds near 4 to 8 uS, so Rout at out stays near 10 to 20 MOhm. Fix: the output
  cascode M6 is regulated by a small PMOS-input amplifier (MA1 to MA4, 0.125 uA) that holds foldb
  on folda, which also keeps both sinks at equal Vds. Fold level 0.11 V (tt), cascodes L 2.5 um.
  Result 78 to 85 dB at out = 0.3 V over the four corners.
- Phase margin 60 degrees at tt only. Cause: mirror pole at node x, M7/M8 at W 2, L 4 put 0.13 pF
  on 7.5 uS (7.7 MHz, next to a 4.7 MHz unity gain). Fix: M7/M8 at W 1, L 2. Phase margin now
  66.5 to 69.6 degrees.
- The bias has a zero-current state: vbp comes through the cascode MBPC, whose gate vbnc is fed
  from vbp through MPC. Supply-ramp transients started at all corners anyway, but MSU (gate ibias,
  source vbnc, drain vbp, off once biased) was added so the state cannot persist.
- gm was 58.8 uS at tt with a 60 um pair (gm/Id 29 at 2 uA is close to the weak-inversion limit).
  Fix: 90 um, L 0.6 um, 60.2 uS. One code step is then 0.496 mV at tt.
- Unmet aim: gain at the bottom of the output range. At out = 0.15 V the gain is 56 dB (tt), 62
  (slow_cold), 47 (fast_hot); it is at least 70 dB from about 0.2 V (tt, slow_cold) or 0.25 V
  (fast_hot) up to 0.45 V. Cause: out_min for full gain is the fold level plus the weak-inversion
  saturation voltage of M6, both about 4 UT. A lower fold level puts the sinks into triode and
  loses more gain at mid-range than it gains at the edge.
- ngspice control blocks: a vector made with let belongs to the plot that was current, so it
  vanishes from view after the next op or ac, and `$var.vector` does not expand. Fix in
  trim_step: one DC sweep of a code level decoded into six bit sources, then index the result.
- Fold level trade: lowering it from 0.12 to 0.11 V (MNC 1.0 to 1.3 um wide) raised the gain at
  out = 0.15 V by 3 to 5 dB and cost 2 dB at mid-range. It also cut the code step 2.5% (0.496 to
  0.484 mV at tt) because the DAC reference sink MBD and the sinks then sit nearer the edge of
  saturation, where NMOS DIBL shifts the mirror ratios.

## Driver level

- The whole driver stopped with 'timestep too small' every few tens of carrier periods, naming a different node each time (vdd, ibias_car, ibias_ota_p, cal_a). Every stop fell on a switching edge of the carrier comparator. Tighter tolerances, trap integration, a larger gmin, KLU, an ideal supply and a higher iteration limit only moved the stop. Cause: internal nets of the carrier core, the comparators and the gate drivers had no capacitance but the devices' own, so the steering nodes of the carrier mirrors slammed to a rail during the short overlap of their complementary switch gates. Fix: estimated local wiring of 1 to 2 fF on every internal net of those cells, as the drawn wiring will have. This made the stops rare but did not end them: two of eight mismatch samples of the startup bench and the loop bench at slow_hot still stopped on a carrier comparator edge. With a 10 ns maximum step each step spans most of the regeneration of the carrier loop (comparator, steering logic and the vth switch that feeds back to its input). A maximum step of 5 ns passed that sample, and with it the thd bench ran through at tt, slow_cold and slow_hot, but one of eight startup samples at tt still stopped (at 138 us). Further attempts on the samples that stopped, each with the step sequence reproduced exactly: convergence tolerances relaxed to vntol 50 uV and abstol 10 pA passed one stopped sample but stopped two others and two thd corners; a 2 ns maximum step passed one and stopped another; backward Euler (maxord=1) passed but took four times the CPU time. Fix so far: 5 ns maximum step with method=gear and rshunt of 1 TOhm. The cause is not found yet. Every stop falls inside the regeneration of the carrier comparator, and the runs that stop are listed as open items.
- The default relative tolerance of 1e-3 ran the driver 2.6 times faster than 1e-4 (20 us in 13 s against 34 s). Fix: method=gear with the default relative tolerance.
- The operating point of the whole driver failed (gmin and source stepping both gave up) once the finished OTA with its regulated cascode was in, and every mismatch sample of the offset bench failed the same way. Cause: with cal high the loops are open, and each OTA output sits at a rail through 80 dB of gain, which Newton did not find. Fix: rst is now held high while en is low and through the settle time, so each OTA output rests at its virtual ground, and the benches start from a 1 us supply ramp with uic instead of an operating point.

- Three start-up runs (tt sample 3, fast_hot samples 1 and 3) stopped with 'Timestep too small ... cause unrecorded'. Cause: any XSPICE device makes ngspice cut the truncation tolerance to 1 for the whole circuit ('Reducing trtol to 1 for xspice A devices'), so the start-up decks ran seven times tighter than the thd and idle decks, and the step collapsed at the start of a PWM comparator's regeneration. Fix: `set xtrtol=7` before `tran` in the start-up decks, which keeps the default. tt sample 3 then finished with offsets of +0.11 and -0.11 mV.
- The offset run of tt sample 2 stopped at 42.3 us with 'trouble with node "ibias_ota_p"'. A rerun with the bias, fold and carrier nets saved showed 5 ns steps up to the stop, no movement at the bias node or the fold nodes, both pins low, and the carrier comparator in its regeneration at the top of the carrier. The bias node is the weakest node of the circuit: 1 uA into a cascoded diode, with 0.2 pF of bench capacitance besides the mirror gates, and Newton failed there at every step size down to 6e-21 s. An iteration limit of 100 did not help, and 2 pF on the node let the run through. Fix: a 1.9 pF cap_cmim (36 x 36 um) from ibias to vss inside ota_trim, which decouples the gate line of MB, MBP, MBQ, MBD and the folding sinks M3/M4 from switching kicks as a bias line should be. The supply ramp now charges it in about 0.5 us.

- With the bias decoupling in, the offset run of tt sample 4 stopped at 35.4 us with 'trouble with node "xdut.cal_a"'. The saved waveforms put this stop at the output edge of the positive PWM comparator (o1 rising, cmp_p at 0.55 V), again after 5 ns steps with nothing moving at the named node. The stops are Newton failures at any step size on the regenerative edge of a comparator, named at whatever node fails the test first, and the step sequence decides which edge is hit, so removing rshunt, KLU, or tighter tolerances each let this one sample through. Tighter tolerances (abstol 10 fA, vntol 0.1 uV) were run on 21 offset runs: one still stopped (slow_hot sample 8, 'trouble with node "outn"') and the runs took longer, so they were not kept. The cause is not found yet. Runs that stop are listed as open items with the run that stopped.
- The offset bench measured ten carrier periods from 55 us in a 100 us run, which at the slow corners (about 230 kHz) ends past the run, so every slow-corner sample printed no offset. The locked row runs at tt only, so this was not seen before. Fix: the run is 110 us long.

- In the results run, with the bias decoupling in and the OTA's wire estimates gone, the `thd` bench stopped at tt (248.6 us, 'trouble with node "ibias_ota_p"') and at slow_cold (609.6 us, 'trouble with node "outn"'), both Newton failures on a comparator edge, and the runs at slow_hot and fast_hot had not finished after 40 minutes while more runs than cores shared the machine. The slow_cold run took 35 minutes to reach 609.6 us. In the clean-clone CI run that followed, with the machine not overloaded, the same two runs stopped at the same times and the slow_hot run finished in 31 minutes. Cause not found: the stops follow the step sequence, which every change of the netlist moves. THD, efficiency and gain are listed as open.

- The stops named above are NaN solutions, and the node that ngspice names is not where they start. The start-up run of tt sample 5, rerun with `set ngdebug`, printed "non-convergence, node ibias_ota_p is nan" at every retry down to a 6.25e-21 s step, and then stopped with 'trouble with node "xdut.cal_a"'. ngspice checks the nodes in netlist order and stops at the first NaN, and ibias_ota_p comes right after the supply node (which its source holds) in every driver bench, so the bias node was named whenever the whole solution was NaN. The other names (xdut.cal_a, outn, 'cause unrecorded') are left from an earlier iteration. Cause: one Newton iteration on a switching edge diverges, and the PSP and r3_cmc devices of the PDK (compiled Verilog-A, loaded through OSDI) have no voltage limiting, so nothing stops the iterate on its way to a value that overflows. The iterates themselves could not be printed. A DC run of one PSP device showed how fast its current grows out of range (2.6e33 A at 1 MV across the channel). After a failed step ngspice 45 cuts the step and starts Newton again from the last iterate rather than from the accepted solution. Its own device models step from the accepted point in that case (MODEINITPRED), but the OSDI devices read the last iterate and return NaN, so every shorter step fails the same way. Fix: none in the circuit. The 1.9 pF bias decoupling was added under the earlier reading of the name and is kept as ordinary decoupling of a 1 uA bias line. Runs that stop are listed as open items with reasons that begin 'tool:', because no change of the circuit or of a tolerance can be shown to end them.

- The slowness of the extracted core was the machine's, not the extraction's. Run alone on one core, the `offset` bench at tt sample 1 took 213 s with the merged extraction against 191 s with the schematic (11% more), and 207 s with every coupling capacitor split to ground, so the coupling capacitors cost little. The `thd` bench at tt on the merged extraction then finished in 23.4 minutes (THD 0.0154%, efficiency 95.5%, gain -0.013 dB), where the schematic run stops on the NaN iterate described above. The earlier runs that passed 40 minutes shared the machine with more runs than cores. The driver still signs off on the schematic core, because the clean-clone CI run already spends 409 CPU minutes in 54 minutes of wall time on 8 cores, and 11% more on every bench that holds an OTA would take it to the 60-minute bound.

- The model bench read a comparator delay of -1.66 us at fast_hot once the comparator lost its wire estimates. Cause: the delay deck took the first input crossing and the first output edge after 10 us separately, so an output edge caused by a crossing just before 10 us was paired with the next crossing, half a carrier period later. Fix: each output edge is now taken after its own input crossing, and fast_hot reads 62.7 ns.
- The model bench at tt stopped in its comparator deck at 15.6 us on the NaN iterate described above, so the model's typical THD, the agreement goal and the R_f/2 fault (which needs its row to pass clean at every corner) could not be judged. The deck ran the slow-ramp comparator for the trip points and the carrier with its PWM comparators for the delay in one 24 us transient. Fix: two decks, one for the trip points and one for the delay at the carrier slope; `benches/model.sh` hands the trip points from the first to the second as two sources. tt then ran through (model THD 0.0090%), and the other corners read as before.
- Four model runs started together (one a corner, as a fault run starts them) stopped with a failed Verilator make when no model was built yet. Cause: each run's `model/run_model.sh` ran `make model` in the same object folder at once. Fix: the build is taken under a lock (`flock build/model.lock`), so the first run builds and the others wait.
- The first full-depth check (`thd_full` at 2 kHz over one period from 0.25 ms, 25 minutes) made the sign-off run of 15:49 take 67.6 minutes for its spec rows. Cause: sign-off starts the runs in the order of the rows, the project's own rows come after the locked ones, so the run started at 42 minutes, when the other runs were nearly done. Fix: the check runs at 8 kHz over one period from 50 us (5 minutes), and the model takes the start of its measured period as a setting (`start_s`) so that both read the same period. The model's 2 kHz and 8 kHz ratios to the transistors were 1.02 and 1.04.
- The clean-clone CI run of 17:51 took 62.0 minutes, past the 60-minute bound. Cause: about 9 CPU minutes more than the run of 13:05 (`thd_full`, a model run at full depth and the logic bench around the model), and the machine ran the same decks 5 to 20% slower than at 15:49 (`thd` at tt 32.5 against 27 minutes). No fix was made yet, and the extracted core, which would add 11%, stays out of CI.

## Drawn cells in the driver

- On its extraction the comparator missed its own delay row at the slow corners: 87.2 to 105.3 ns over the four corners against 64 to 73 ns on the schematic (`signoff sim` of 23:22 with the three cells' `layout` keys). Cause: wiring capacitance on the regenerative pair and the output stage. Removing each net's wiring in turn on the extraction put the cost at about 1.5 ns per fF on `o1` and 1.3 to 2 ns per fF between `na` and `nb`, which swing against each other, against 0.3 ns per fF from `na` or `nb` to ground. With no wiring at all the delay is the schematic's 72.7 ns. Fix: the redrawn floorplan below, with `na`, `pm` and `o2` on one side of each channel and `nb`, `o1` and `out` on the other, two track levels apart, and the output stage's two groups stacked at one x so their tracks are short. Layout alone reached 90.8 ns at slow_hot, so the tail MT went from four to five fingers of MB2 (1.33 to 1.67 uA, about 1.8 uW more for three comparators at tt). The delay is now 69.8 to 85.0 ns and the hysteresis 21.2 to 25.2 mV. About 3.5 fF remains between `na` and `nb` in the NMOS row, where one net's Metal1 stubs cross under the other's Metal2 track.
- The extracted comparator coupled its bias line to `na` by 9.9 fF, to `nb` by 2.1 fF, to `out` by 1.8 fF and to `o1` and `pm` by 1.2 fF. `ibias_cmp` feeds all three comparators, so each decision kicked the tail current of the other two. Cause: the row placer brought the port columns down in the schematic's port order (inp, inn, out, ibias), so the `ibias` column landed right of `out` at the far right, while the bias pair sat at the far left of the NMOS row, and its Metal2 tracks ran the whole row on the level next to `na`. Fix: the placer takes a port order of the cell's own (`portorder`), which brings `ibias` down at the left edge beside the bias pair, and a 0.5 pF cap_cmim (CB) over the PMOS row decouples `ibias` inside the cell with its vss bottom plate between the bias plate and the wiring. The largest coupling from `ibias` to a switching node is now 0.094 fF (`na`), held by the row `comparator_bias_coupling`. The first try moved `ibias` alone, and `na`, `nb` and `o1` then became neighbours (`na` to `nb` 3.8 fF, delay 105.4 ns). A second pair of nets kept apart made it worse (7.75 fF between `na` and `nb`), because the placer reordered levels one pair at a time and the second pair pushed the first onto neighbouring levels. The placer now puts every net kept apart on one of two sides.
- The carrier reproducer (`carrier` at slow_hot over 20 supplies from 1.080 to 1.118 V, 15 s each) stopped in 2 of 20 runs on the NaN iterate with the first comparator drawing (1.080 and 1.086 V) and in 0 of 20 with the redrawn one. Twenty runs are too few to judge a cure by; the count on `startup` at fast_hot is below.
- On the first comparator drawing, the `thd` bench at tt with all three cells extracted stopped at 15.9 us on the NaN iterate, and the `model` bench's carrier deck stopped at tt (26.2 us) and its comparator deck at fast_hot (20.1 us), where the schematic cells had run through.
- The planted R_f/2 fault patched the loop network's schematic, which no driver bench reads once the loop network is simulated from its layout. Fix: the model-moving fault is now in the reference divider, which stays a schematic. `tests/faults/vmid_tap_high.patch` draws the resistor between `vmid` and `vlo` at twice its length, which lifts `vmid` to 0.342 V and the pins' mean to about 0.77 V. With it the model read 10.0% THD at slow_cold, 10.1% at slow_hot and 0.59% at tt (`signoff sim` of 23:24 on a patched copy, first comparator drawing), so `model_thd_max` catches it.
- With the cells extracted, the start-up bench's offsets no longer fitted in its run at the slow corners: ten carrier periods from 112 us end past 160 us at 222 kHz. Fix: the run is 170 us, which holds ten periods at 200 kHz, the slowest carrier that the frequency row allows. The `offset` bench went from 110 to 115 us for the same reason.

- With all three cells simulated from Magic's netlists, the driver benches ran about three times slower per simulated microsecond than on the schematics (the `thd` bench at tt reached 15.9 us in 75 s before it stopped, and `offset` at tt took 654 s a run beside other runs). Cause, from `rusage` on 30 us of the `offset` deck at tt: the comparator's fingers were simulated one by one (load time up 45% on the `carrier` bench), the loop network's 127 rppd segments are r3_cmc devices, each as costly to evaluate as a PSP transistor, and its 1345 capacitors and their nodes tripled the matrix factor time. Fix: `make extracted` also reduces the comparator and the loop network (`scripts/merge_series.tcl`). Parallel fingers are merged as in the core, and each chain of rppd segments joined through nodes that nothing else touches becomes one resistor, its capacitors moved onto the chain's ends by their position along it. One resistor for each whole chain read the OTA's unity gain 24% low (4.74 against 6.26 MHz at tt) because half the wiring capacitance of a 2 MOhm line then sits on vg, while five sections a unit read it within 0.5% but took 27% more time than one resistor a chain. The loop network therefore keeps one resistor a unit (five, as the schematic draws them), which reads the unity gain 12% low and the phase margin 2.4 degrees low against Magic's netlist; the phase-margin row itself is signed off on Magic's netlist in the drawn cells' own configuration. Over 30 us of `offset` at tt the fully merged netlist took 85.6 s against 56.5 s for the schematics, with 28% more Newton iterations (the parasitics' own effect) and 3.5 times the factor time.
- Start-up runs that stop, first attempt (the comparator redrawn with its bias line away from its switching nodes and decoupled inside the cell, above): `startup` at fast_hot with its 8 samples stopped in 2 (sample 2 at 91.8 us, 'cause unrecorded', and sample 6 at 106.2 us, node `ibias_ota_p`), against 5 of 8 on the first drawing and 1 of 8 on the schematics (`signoff sim` of 00:01, loop network and comparator from Magic's netlists). The 6 that finished met every start-up row. Two stops in eight is above the one that chance alone allows, so the stops are not cured.

- Start-up runs that stop, second attempt. The thd run at tt on the redrawn comparator stopped at 31.5 us (5 ns step) and 24.8 us (4 ns). Waveforms saved up to the stop put it on the positive PWM comparator's output edge: `o1` rising through mid-rail while `o2`, the output of the first minimum-length inverter and the buffer's highest-gain node with about 3 fF on it, began to fall, with the step cut to 0.3 to 1.25 ns. Capacitance added to the extracted netlist on `o2` (30 fF) let both thd runs pass 150 us, on `o1` (20 fF) it moved the stops to 37.9 and 127.6 us, and on both to 75.4 us and past 150 us. The output inverter M13/M14 was then drawn at L 0.5 um with the same drive (4u and 2u), which puts about 45 fF of gate on `o2`. On `startup` at fast_hot the first 5 of 8 samples all stopped (at 79.7, 92.9, 97.5, 125.6 and 148.8 us, `signoff sim` of 00:58), against 2 of 8 with the first attempt, so the other three were not run to the end and the inverter went back to 1u/0.13u and 0.5u/0.13u. The stops follow the step sequence, which any change of the netlist moves, and no change tried here lowers their rate in a way that eight samples can show. The runs that stop keep 'tool:' rows with their stand-ins.

- On the extracted cells nearly every long whole-driver run stops on the NaN iterate. In the `signoff sim` runs of 01:11 on the final netlists: `idle` at tt at 49.5 us, `thd_full` at 125.5 us (node `ibias_cmp`), `startup_tone` at 118.0 us, `loop` at slow_cold at 204.0 us, and `offset` at slow_cold in samples 3, 4 and 5 (36.7, 84.8 and 90.6 us) of the five that ended, while the `startup_4ns` runs at tt samples 1 to 3 ran through. The same decks ran through on the schematics in most runs. The model, which takes the comparator's hysteresis and delay and the OTA's gm, output capacitance and output resistance from the extraction, reads 0.0176% at slow_cold on the first comparator drawing against 0.0145% on the schematics, so those parameters alone do not account for the rise that the review measured (0.045 and 0.071% at the slow corners against 0.025% on the schematic).

- The clean-clone CI run of 01:35 took 6416 s (107 minutes), past the 60-minute aim and close to CI's two-hour bound. Cause: the extracted cells cost about 1.5 times the schematics' CPU per simulated microsecond, the 4 ns `thd` stand-ins add four runs of up to 51 minutes, and sign-off starts them only after every locked row's runs, about 52 minutes in. In that run 12 of 32 start-up runs, every 5 ns `thd` run, three of the four 4 ns `thd` runs, three of the four `loop` runs, 2 of 8 `offset` runs and the `idle`, `startup_tone` and `thd_full` runs stopped on the NaN iterate; the 4 ns `thd` run at slow_cold ran through (THD 0.0331%, efficiency 94.45%, gain -0.022 dB, about twice the schematic's 0.025%, as the review found), and so did `idle_4ns` (42.6 uW). A 45-minute cut of `thd_4ns` was tried to keep CI near 100 minutes, but it would also have cut the slow_cold run that gave the only THD figure on the extraction, so it was taken back: `thd_4ns` has the same 60-minute bound as `thd`, and CI's time is left past its aim rather than a run cut. No cure for the stops is known.

- Start-up runs that stop, third attempt: the KLU sparse solver in place of ngspice's default (Sparse 1.3), set once for every driver bench in `signoff/driver.toml`. Six runs that had stopped on the NaN iterate in the CI run of 01:35 were rerun from their folders with only that option changed: `offset` tt sample 5, `startup` slow_hot sample 4 and fast_hot sample 7 ran through, `thd` and `thd_4ns` at tt passed their stop points (31.5 and 24.8 us) and ran past 60 us, and `idle` at tt stopped later (144.4 against 49.5 us). Judged by `startup` at fast_hot with its 8 samples (`signoff sim` of 05:19), 2 stopped: sample 6 at 125.9 us and sample 8 at 123.7 us, both 'cause unrecorded', against 5 of 8 with Sparse; sample 8 had run through with Sparse. The `offset` runs of `make offsets` (05:47) stopped in 3 of 8 at tt (samples 4, 7 and 8, at 29.6, 27.4 and 51.6 us) against 2 of 8 with Sparse. Over the runs compared, KLU stopped 6 of 22 and Sparse 10 of 21, which eight or twenty samples cannot tell from chance, and two stops in eight at fast_hot is above the one that a cure may leave, so the stops are not cured. Side by side on 30 us of `offset` at tt sample 1 the two solvers took the same CPU time (119.6 and 119.0 s). KLU was first kept, since it cost nothing and stopped no more often, and then taken back: in the clean-clone CI run of 07:29 on 2e2584b (the only CI run with KLU, which exited 1 after 5875 s) the `model` bench's OTA deck found a false operating point at tt, slow_hot and fast_hot (input offsets of -286.6, -286.9 and -135.7 mV, and at tt a trim step of 0.024 mV against about 0.5 mV), so `model_thd_max` had no figure and the planted `vmid_tap_high` fault could not be judged; with Sparse the same deck gives a sound parameter set. In that run the stops moved but did not thin out: 10 of 32 start-up runs, every 5 ns and 4 ns `thd` run, `idle`, `startup_tone`, `thd_full` and `loop` at tt and slow_cold stopped. The same run also flagged `idle_4ns`'s ripple (8.4e-5 uA) as perhaps not printed in uA; it is in uA and near zero by design, so both idle benches now declare it `as_printed`. The driver benches are back on Sparse, and the runs that stop keep their 'tool:' rows.

- In-phase coupling in the drawn comparator (design review, R37). The extraction coupled `o1` to `out` by 0.509 fF, where `out` follows `o1` through two inverters with a gain of 25 to 60 and `o1` is driven by under 1 uA: capacitive positive feedback that gave every PWM edge a mode of 0.1 to 0.3 ns, which a 4 ns step crosses in one Newton solve. Cause: the placer's two-side rule put `na`, `pm` and `o2` on one side of each channel and `nb`, `o1` and `out` on the other, which keeps nets that move against each other apart (for the delay) but packs nets that move together side by side; the `o1` and `out` columns ran 17 um in parallel 1.9 um apart with nothing between, and `pm`'s column crossed `na`'s gate track to M10 (0.078 fF; a Metal3 column over a Metal2 track alone couples 45 aF). Fix: the placer takes in-phase sets (`inphase`): facing columns of one set get a vss column between them, tracks of one set never share x in a channel nor meet end to end within 8 um on a level, and a column of a set that crosses a track of its set stops the script with an error. M7 moved to a row of its own over the output mirror, since in one NMOS row either `pm` (from M7) crosses `na`'s track to M10 or `o1` (from M10) crosses `nb`'s track to M7. The largest of the six in-phase couplings is now 0.026 fF (`o1` to `out`), held by the row `comparator_inphase_coupling` at 0.05 fF; the cell grew from 48.8 x 22.4 to 46.0 x 31.4 um. Delay 70.4 to 84.0 ns and hysteresis 21.2 to 25.0 mV (`signoff sim` of 04:44 on 2026-12-25), against 70.3 to 83.5 ns and 21.2 to 25.0 mV as first drawn; the ibias coupling is 0.10 fF. The core and the loop network, which set no in-phase nets, came out of the changed placer with the same geometry (KLayout's layout comparison of their GDS before and after).
- Failed Newton solves before and after that redraw, counted with the diagnostic trace build of ngspice 45 on copies of `signoff sim` run folders (runs of 04:30 to 04:58 on 2026-12-25; `thd` cut at 100 us, 4 ns step; `startup` at fast_hot sample 1 to its end at 170 us). A count is of every failed solve up to a runaway, whose own retries from the NaN iterate are left out; the node is the one that moved furthest in the failed solve.

  | run | as first drawn | redrawn |
  |---|---|---|
  | `thd` tt, first 100 us | 79: `cmpn_a` 18, `cmpp_a` 13 (the logic buffers at the comparator outputs), `o2` of the PWM comparators 14, carrier comparator's `o2` 8, carrier `dir` 7 | 3: gate drivers' `n0`, `p2`, `n1` |
  | `thd` slow_cold, first 100 us | 52: `cmpp_a` 14, `cmpn_a` 11, carrier `dir` 9, PWM `o2` 8 | 2: negative channel's `gp`, `outn` |
  | `thd` slow_hot, first 100 us | 53: `cmpn_a` 12, `cmpp_a` 9, PWM `o2` 14, carrier `dir` 6, carrier comparator's `o2` 5 | 3: gate drivers' `p0`, `p2`, `outn` |
  | `thd` fast_hot, first 100 us | 81: `cmpp_a` 15, `cmpn_a` 14, PWM `o2` 22, carrier `dir` 6, carrier core's `mr_mid` 4 | 2: gate driver's `n0`, `cmp_p` |
  | `startup` fast_hot sample 1, to 170 us | 92, then a runaway at 165.40 us (`ibias_ota_p` first named; every node NaN) | 6, all recovered: the positive gate driver's NAND stack node `np1` 3, `p0` 1, the negative one's `np1` 1, `outn` 1 |

  So the comparator's in-phase coupling made nearly all of the failures, in the comparators and in the logic buffers that they drive. What remains sits in the gate drivers' dead-time loop (the NAND and NOR stack nodes and the chains behind them) and at the bridge pins, one to three in 100 us.

- Rows judged on the redrawn comparator at the 4 ns `thd` step (`signoff sim` of `thd`, `startup`, `offset`, `idle`, `loop`, `thd_full` and `startup_tone` with all their corners and samples, started at 05:22 on 2026-12-25 on commit 6852369, seven runs side by side). Every run finished but two: `thd` at all four corners (THD 0.0142 to 0.0437%, efficiency 94.09 to 95.79%), all 32 `offset` runs, `idle`, the four `loop` runs, `thd_full` and `startup_tone`, and 30 of 32 `startup` runs. Start-up tt samples 1 and 7 stopped on the NaN iterate at 123.40 and 84.17 us, where the first drawing had stopped 11 of 32 start-up runs and every `thd` run but slow_cold. Traced: sample 1 had one failed solve (88.15 us, gate driver) before its runaway at 123.406 us, a 5 ns step in which both channels' comparators, logic buffers and gate drivers switched together at zero input after `ready`; the solve cycled for 35 iterations through those chains and then ran the gates of the loop network's calibration switches past 1e4 V. Sample 7 had none before its runaway at 84.176 us, where the first iterate of a 5 ns step put the negative gate driver's `a` at 4.7 kV (mid-transition at 0.32 V), inside the dead-time loop. No fix in this build: the two start-up runs keep 'tool:' rows.
- Make-before-break steering in the carrier core, second attempt on the stops. Each steering pair (XMS2/XMS3 on the source, XMS0/XMS1 on the sink) was driven from two cross-coupled NAND2 gates, so that a switch opens only after its partner has closed. On the `carrier` bench the frequency moved by at most 0.12 kHz at the four corners, and the pair's gates overlapped above mid-supply for 80 to 160 ps at each turn. The premise did not show: at the deck's 5 ns step the gap of one inverter delay is not resolved, and even at a 20 ps step the unchanged core's `source` stayed within 0.45 V (the gap's few tens of ps at 1 uA move a 2 fF node only millivolts); only a 28 mV dip of `sink` below `tri` went away. None of the runaways in the sign-off's runs is at the carrier, so the change was kept out of this build, which is judged on the netlist its rows ran on. Outside CI, `make offsets` (07:07) then stopped slow_hot sample 6 at 17.62 us on a carrier turn, where the core's `riseb` ran to 2.2 kV within one solve; that is the inverter the change replaces, so it is the first candidate for the next build.

## Calibration logic

- Symptom: in the d_cosim smoke run, cal and the codes read zero in the operating point and only reached the en-low state (cal high, mid-scale) at the first rising clock edge. Cause: d_cosim starts every output at zero, and the Icarus shim sets en low before any process waits on it, so the asynchronous clear never fires at time zero. Fix: the wrapper holds cal, trim_p5 and trim_n5 high through an XSPICE flop (ic=1) and OR gates until the controller first raises cal, so the operating point already has cal high and mid-scale codes.
- Symptom: a second analysis in the same ngspice process (op then tran, or tran twice) prints "mismatched XSPICE/co-simulator input counts: 4/0" and then runs with frozen logic outputs or hangs. Cause: the Icarus instance inside d_cosim cannot be started twice. Fix: one tran per process, with no op before it.
- Symptom: two calibration_logic instances in one deck crash ngspice (segmentation fault). Cause: libvvp holds one simulation per process. Fix: exactly one instance per deck.
- Symptom: with the vvp file missing (or ngspice started outside the project root), ngspice warns "mismatched ... counts: 4/0" and hangs instead of stopping. Cause: the shim does not treat a missing file as an error. Fix: build it first with make logic and run from the project root.
- Symptom: `let code = a + (b > c)` in .control failed with a syntax error. Cause: `>` is output redirection there. Fix: use `gt`.
- Symptom: reset test reported 16 output bits. Cause: the concatenation of the outputs is 15 bits wide. Fix: count 15 bits.

## Logic flow

- Symptom: the corner check counted one violation at each corner with a clean design. Cause: OpenSTA's check_setup returns 1 when the constraints are clean, not a fault count. Fix: count a fault when it returns 0.
- Symptom: the flow's KLayout deck (sg13g2_minimal) reported 15 errors on a clean route. Cause: all were global density rules (Metal1 to TopMetal2, Activ and GatPoly fill), which a 150 um block without fill cannot meet and the stock flow has no Activ or GatPoly fill for. Fix: the kit's run_drc.py runs with --no_density --antenna, because global density is judged on the whole die after the chip's fill.
- Symptom: run_drc.py exits 1 whenever it finds a violation, so a failing layout would have stopped the script without figures. Fix: the script checks the run's log and the complete report database, and counts the markers in it instead of trusting the exit code.
- Symptom: check_setup warned that en, cmp_p and cmp_n had no input delay. Cause: the asynchronous inputs were bounded only by set_max_delay. Fix: a nominal input delay of 0 against clk, with set_max_delay -ignore_clock_latency replacing the setup and recovery checks and set_false_path -hold dropping hold and removal.

## Drawn core

- LVS found the input pair 88 um wide against 90 um. Cause: integer division in Tcl gave 11 um fingers for 90 / 8. Fix: finger widths are computed in floating point.
- The phase margin was 59.8 degrees at slow_cold on the first extraction. Cause: folda and foldb ran on adjacent Metal2 tracks along the sink row, 49 fF apart, which counts double because they swing in opposite directions. Fix: their tracks take the outer levels with quiet tracks between, and their Metal3 columns stay 2 um apart (4.7 fF).
- The OTA supply current was 4.4% high (0.38 uA). Cause: MBC drawn as two 12 um fingers moved its gate-source voltage and so the MB to MBP mirror ratio. Fix: MBC is drawn as the schematic's single 24 um finger.
- Finger width is part of the circuit in this kit: the current per um rises 24% from 1.08 to 6.75 um NMOS fingers at L = 1.8 um and falls 20% from 0.5 to 8 um PMOS fingers at L = 2.4 um. Ratioed groups are therefore drawn at the schematic's finger width, and only the input pair (8 fingers of 11.25 um) and M5/M6 (two fingers each) were widened or split.

- The rppd segments of the loop network extracted as bare poly, with no resistor. Cause: Magic writes rppd without the EXTBlock layer (111/0) but reads a resistor back only where it is. Fix: `scripts/add_extblock.py` adds EXTBlock over the resistor bodies after Magic writes the GDS.
- The kit's full rule deck flagged C_int, one 77.5 um square cap_cmim, under MIM.g (at most 5625 um2 per device), which the sign-off table does not check. Fix: C_int is two 38.72 x 77.5 um units of the same capacitance.
- LVS found two MIM devices against one, with one top plate open. Cause: in the generator's cell TopMetal1 lies in the contact layer, so the strap that joins the plates was measured on nothing and came out 5 nm long. Fix: the plates are joined over the contact's extent.
- With the estimates gone from the comparator and the loop network, the phase margin on the three extracted cells fell to 54.9 to 60.1 degrees and failed at three corners. Cause: the 0.9 pF bottom-plate estimate on the plate had been the OTA's load, and the drawn plate has 55 fF. Fix: a 0.5 pF cap_cmim (CCOMP) from the integrator output to vss in the loop network. The margin is 66.2 to 69.8 degrees on the extraction.
- Five parts of the core row's NMOS diffusions (M5/M6, MBC and MBPC) lie up to 22.1 um from a substrate tie, against the kit's latch-up rule LU.b (20 um) applied to each part of the diffusion. The sign-off's DRC passes them, because the kit's deck passes a merged diffusion that touches a tie's reach anywhere. Cause: the row placer ties the substrate only along the vss rails, and the core row is 44 um tall. Fix, drawn in commit c01586e and not in this build: a contacted tie column strapped to the rail at each end of an NMOS group that stands more than 19 um above its rail (farthest part 14.4 um, DRC and LVS pass). On it six runs of the driver's sign-off stopped on a NaN Newton iterate against two on this build (benches page, Runs that stop), so the miss stands in the README's Known issues.

## Benches

- The regulation-loop bench failed its operating point at slow_cold once the bias capacitor was in, and ngspice fell back to a transient operating point that left out ramping at 15 mV/us. Fix: a nodeset at the virtual ground, and the bench stops if out moves before the step.
- The 1e10 H hold inductor of the regulation-loop bench added tens of uV of numerical noise to the fold nodes in the transient. Fix: 1e6 H, which is open from 1 Hz up.
- The carrier bench stopped on a comparator edge at slow devices with best-case passives, with a 10 ns maximum step. Fix: a 5 ns maximum step, as in the driver benches.
- The first bias start-up bench read MT's own channel current by device name, which an extracted core renames. Fix: a one-finger copy of MT, 1/32 of its width, senses the tail at MT's gate and drain voltages. It reads 4.024 uA at tt, as MT itself did.
- The `thd` bench with the drawn core, every finger simulated as its own device (257 devices in each OTA against 65 in the schematic), had not finished after 30 minutes at tt or slow_cold, with 24 CPU minutes each. Cause: the DAC units, the NMOS mirror group and the PMOS bias group are drawn at the schematic's finger width, so the extraction keeps 236 fingers and 20 dummies. Fix: the driver benches take the extraction with its parallel fingers merged (`scripts/merge_fingers.tcl`), one device per group of fingers that share all four nets and their size, with ng set to the finger count, the junctions summed, and the dummies that sit wholly on one net dropped. Every parasitic capacitor stays. On the `ota_loop` bench the merged netlist reads the same DC gain and supply current as the finger-by-finger one, a unity gain 2.5% higher and a phase margin 1 degree higher at every corner. The drawn core's own sign-off keeps Magic's netlist finger by finger.
- The merged netlist did not save the `thd` bench either. In a full sign-off run it had not finished after 40 minutes at any of the four corners, with 35 CPU minutes each, where the schematic finished in under 30. The driver benches therefore simulate the `ota_trim` schematic for now, and the extracted core is listed as open. Cause not found yet: the device count is the schematic's, so the extra time comes from the 484 parasitic capacitors or from the steps they force.

- THD on the extraction at slow_cold, cause. Part of the review's doubling is the step: on the extracted cells the 5 ns run gave 0.045% (the review's run) and the 4 ns run 0.0331% (CI run of 01:35), so at this level the figure still moves with the maximum step. At the fixed 4 ns step, the `thd_4ns` run at slow_cold was repeated by hand from the CI run's folder with one drawn cell at a time put back to its schematic (runs of 05:29 to 07:23, same deck, sample and corner): all three schematics 0.0233% (KLU), the comparator's schematic with the core and loop network extracted 0.0258% (Sparse), the core's schematic with the other two extracted 0.0337% (KLU), against 0.0331% with all three extracted. The loop network alone could not be judged: that run stopped at 116.1 us, and so did a KLU rerun of all three extracted (494.3 us). So the comparator's extraction adds most of the rise, and it is the third harmonic that grows (H3 2.65e-4 of the fundamental against 1.62e-4 on the schematics and 1.76e-4 with the comparator's schematic; H5 and H7 change little). Likely cause, reasoned and not measured here: the extracted comparator is slower (70 to 84 ns against 64 to 73 ns, see above), and its delay depends on the overdrive, which is the integrator output's slope at the crossing; that slope follows the duty cycle and so the signal, and a delay that varies with the signal is an odd-order error on the PWM edges. The model holds one delay at the carrier's slope and does not see it. No fix was made: the figure is a thirtieth of the 1% limit, and a faster comparator costs current in all three comparators.

- The 4 ns stand-in start-up runs (`make startup-4ns`, started at 06:31 on 2026-12-24 with the configuration of 99c87c1, which used KLU, every sample at every corner): 23 of 32 ran through, and every one of them met every start-up row (offsets -0.26 to +0.36 mV, bridge -1.63 to +3.03 mV, ready at 96.5 us, ripple 1.0 to 9.0 uA). 9 stopped on the NaN iterate, like the 5 ns runs: tt samples 3 and 4 (118.5 and 159.1 us), slow_cold 1, 3 and 5 (79.9, 105.5 and 136.7 us), slow_hot 2, 4 and 6 (132.7, 139.3 and 157.2 us) and fast_hot 3 (162.4 us). The 4 ns step stops about as often as the 5 ns one, so it stands in for a stopped sample only where its own run finishes. The 4 ns `offset` deck was run at tt samples 1 and 2 only, as a check of the target (`signoff sim` of 07:06): sample 1 stopped at 39.5 us, where its 5 ns run had finished, and sample 2 ran through.
- The clean-clone CI run of 19:52 on 0651a27 (machine otherwise idle) exited 0 after 7807 s,
  past CI's 120-minute bound. Cause: the 4 ns `thd_4ns` stand-in at slow_cold, the one `thd`
  run on the extracted cells that runs through (52.8 minutes), started only at 71 minutes,
  because sign-off starts runs in the order of the rows and the project's own rows come after
  the locked ones; every other run had ended by 93 minutes. The 5 ns `thd` runs (101 CPU
  minutes) stopped at every corner and gave no figure. Fix: the `thd` deck itself runs at a
  4 ns maximum step, so its slow_cold run starts first, and the `thd_4ns` and `idle_4ns`
  stand-ins and their rows and goals are gone (the 5 ns `idle` run now meets both idle rows
  itself, 42.6 uW and under 0.001 uA). The 4 ns deck is the 5 ns one with the smaller step,
  so it gives the figures that `thd_4ns` gave in the runs of 14:41 and 19:52.
- In the clean-clone CI run of 22:04 on f333a06 (exit 0 after 4841 s) the `thd` run at
  slow_cold, started first beside seven other runs, gave no figure: its log had nothing past the
  start of the transient and its process had ended before 67 minutes, so it met the bench's
  60-minute time-out, where the same deck had taken 52.8 minutes with the machine partly idle.
  Fix: the `thd` bench's time-out is 90 minutes. It runs from the start of sign-off, so this
  does not lengthen CI, whose spec check took 75 minutes; the change has not yet run in CI.

- Step study of the `thd` bench, after the comparator's redraw (`make step-study`, `signoff sim` started at 04:45 on 2026-12-25 on commit 9d3e0c8, the three decks side by side at tt, the machine otherwise running only short trace runs). The 2 ns run is the reference. The rule fixed beforehand: 8 ns is taken if its THD is within 10% of the 2 ns figure, its efficiency within 0.1 point, its gain within 0.01 dB and its count of failed solves no higher than the 2 ns run's, and 4 ns is kept otherwise.

  | maximum step | THD | efficiency | gain | CPU minutes | failed solves (trace build) |
  |---|---|---|---|---|---|
  | 8 ns (`thd_8ns`) | stops at 393.74 us | | | 7.6 to the stop | 14, then the runaway |
  | 4 ns (`thd`) | 0.01421% | 95.445% | -0.0135 dB | 18.8 | 17 |
  | 2 ns (`thd_2ns`) | 0.01209% | 95.443% | -0.0135 dB | 31.6 | 8 |

  The failed solves were counted over each whole run with the trace build; at 4 and 2 ns they sit in the gate drivers' chains (`p0` to `p3`, `n0`, `n1`, the NAND stack node `np1`) and at the bridge pins. The 8 ns run stopped, so the `thd` bench keeps its 4 ns step. Its THD lies 0.0021 points (18%) above the 2 ns figure, which is the numerical error given beside the THD figures; efficiency and gain agree within 0.002 points and 0.0001 dB. CPU minutes are each process's CPU time, sampled every 10 s. The 8 ns run's runaway, traced with `NGNAN` from 393.73 us: a new step's first Newton iterate put the negative channel's gate-driver NOR output `n0` at 3963 V and its PMOS stack node `pn1` at 5.7e4 V in the next, and PSP103 returned NaN at XMPN1; ngspice names the carrier core's `fall`, which had only moved least far from the NaN.

## Noise, standby and range

- Idle noise is high for a hearing-aid driver. The `noise` bench (`signoff sim` of 13:41 on
  2026-12-24, extracted cells) reads one channel's input-referred noise as 96.5 uV unweighted and
  71.6 uV A-weighted at tt, and 101 uV A-weighted across the receiver, a dynamic range of 78.5 dB
  at full scale. Cause: OTA flicker noise, multiplied by the noise gain of 4. At 20 Hz the input
  density is 6.5 uV/rtHz against 0.48 uV/rtHz at 20 kHz. The per-device totals of a noise run by hand
  from 100 Hz to 1 kHz put the input pair M1/M2 (90/0.6 um) first, the folding sinks M3/M4 next and
  the 1/2 um PMOS mirror M7/M8 third. The rppd resistors add only their thermal noise (0.999 of
  4kTR at 20 kHz and at 20 Hz). No fix was made: a longer input pair and larger M3/M4 and M7/M8
  would lower it, at the cost of the OTA's phase margin and the core's area, and the
  specification sets no noise limit. The figure is an estimate, because the loop is clocked.
- With `en` low the driver draws 32.7 to 50.4 uW (`standby`, `signoff sim` of 13:42). The
  calibration logic then holds `cal` high, so the low sides are on and no current flows in the
  receiver, but the bench bias currents and every OTA, comparator and the carrier stay biased. The
  driver has no power-down of its own, because its bias comes from the bench.
- The transistor run at 80% depth and 1.08 V on the extracted cells (`make clean-depth`, started
  at 13:30 on c3e30b6) gave no figure. The 5 ns run stopped at 515.4 us and the 4 ns run at
  196.4 us, both on the NaN Newton iterate at `ibias_ota_p`, before the measured period ended at
  750 us. The clean depth against supply therefore comes from the model's sweeps alone.

## Schematics and layout scripts

- The leaf schematics were grids of devices joined by labels alone. All seven are now drawn with
  wires, and `tests/schematic_tests.tcl` holds each netlist to its canonical form from before the
  redraw. In `carrier_core` the mirrors hand `sink` and `source` to the steering switches by label,
  as bias lines between stages. Some wires in the redrawn cells cross other nets without joining
  (body ties, the DAC buses, the logic lines into the steering switches). The netlist test shows
  that none of them connects.
- ImageMagick's SVG renderer refused xschem's pictures of `ota_trim` and `gate_driver` ("vector
  graphics nested too deeply"). Fix: `scripts/schematic_svg.py` splits the picture into parts of
  150 shapes, which ImageMagick draws one by one and lays over each other. A first try at six
  times xschem's page size ran out of ImageMagick's pixel cache, so the page is drawn at twice its
  size, and the wide `ota_trim` drawing comes out as an overview.
- `layout/ota_trim.tcl` carried its own copy of the row placer, and its `read_devices` had drifted.
  It now sources `layout/rows.tcl`, and the placer gained the core's rule for apart pairs as an
  option (`apartmode pairs`). The script went from 1035 to 176 lines. The three GDS files are
  unchanged under KLayout's XOR, and `signoff run signoff/ota_trim.toml` gave the same phase
  margins to four decimals (66.24 to 69.84 degrees) and caught the layout fault, whose patch was
  regenerated for the new script.
- The two planted circuit faults of the driver stopped applying once `carrier_core` and
  `reference_divider` were redrawn with wires ('1 out of 1 hunk FAILED' in the clean-clone CI runs
  of 14:41 and after), so the driver's faults check failed. Cause: both patches edited the label
  lines of the grid drawing, which the redraw replaced. Fix: both regenerated against the wired
  schematics. `ctri_half_open` now removes the wire to the second C_tri half's top plate and
  labels that plate `tri_b` (xschem's netlist then differs from the product's in that one device
  line); `vmid_tap_high` still doubles the resistor between `vmid` and `vlo`. Run as faults by
  `signoff run signoff/driver.toml --only faults` (19:02 on 2026-12-24): the carrier then read
  421.9 to 529.0 kHz at the four corners against its 200 to 320 kHz row, and the model's THD
  10.28% at slow_hot against its 1% row. That run's clean pass of the whole specification was
  stopped before it ended; the next clean-clone CI run makes it.
