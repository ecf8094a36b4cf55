Design review
=============

The plan was reviewed before design work by working failing cases through it step by step. The table
keeps each finding, how serious it is, what was done about it and which test or run covers it.
Benches named here are listed in the sign-off configuration, and a row that is still open is listed
in the pending file with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The carrier swing is 0.2 V plus the carrier comparator's hysteresis plus twice its delay
       times the slope. With C_tri of 9.5 pF at slow and hot the carrier falls to 192 kHz.
     - high
     - Hysteresis is held to 15 to 30 mV and delay to 100 ns as rows of their own. C_tri is
       8.13 pF rather than the planned 8.5 pF, because the real hysteresis (about 22 mV) and
       delay (about 70 ns) put the carrier at 245 kHz with 8.5 pF.
     - ``carrier`` and ``comparator`` benches at all four corners
   * - R2
     - ``.four`` on its default 200-point grid aliases ripple at twice the carrier onto
       harmonics 2 to 9, and its default list stops at 18 kHz.
     - high
     - The ``thd`` deck uses a 20000-point grid and 11 harmonics, and the THD script refuses a
       coarser grid or a shorter list.
     - Test cases ``ideal_three_level_205k`` and ``ideal_three_level_297k`` (under 0.05%),
       ``known_thd``, and the bad-input cases of ``tests/run_tests.tcl``
   * - R3
     - A trial that flips the sign starts with the open-loop OTA output at the opposite rail and
       may not cross the comparator threshold within the trial.
     - high
     - ``rst`` shorts each OTA output to its virtual ground on the first clock of every trial.
     - ``startup`` rows at four corners and eight mismatch samples
   * - R4
     - A sign search truncates, so the residual spans a whole code step (0.57 mV at 70 C).
     - high
     - A half-step unit current is on while ``cal`` is high, which centres the residual.
     - ``startup`` rows at ``slow_hot`` and ``fast_hot``, ``trim_step`` bench
   * - R5
     - The trim range shrinks to about 14.3 mV at 0 C in the plan's estimate (+-13.3 mV as
       built, ``trim_step`` at slow_cold), below five sigma of a 3 mV offset.
     - medium
     - Input pair, folding sink and mirror areas are sized for at most 2.5 mV sigma.
     - ``offset`` bench (eight samples), ``startup`` rows at ``slow_cold``
   * - R6
     - With only the Rf/2 leg open, a full-scale input pushes current through the ties and the
       search trims that error in.
     - medium
     - Rin, Rf and Rf/2 are all opened at the virtual ground while ``cal`` is high.
     - ``startup_tone`` bench at typical, held to 1 mV
   * - R7
     - The PWM gain falls with the real carrier swing, and the loop unity gain at slow and hot
       came close to 20 kHz.
     - medium
     - C_int is 9 pF with C_tri 8.5 pF in the plan, and C_tri 8.13 pF as built.
     - ``loop`` bench at all four corners
   * - R8
     - ngspice takes the print step as its maximum step, so long transients run for tens of
       minutes, and some runs were not counted.
     - medium
     - Every transient sets its maximum step, and each bench's CPU time is measured.
     - CPU times and CI wall time in the README
   * - R9
     - The last trial leaves the OTA outputs at opposite rails, so charge sharing into C_int
       starts the pins at different duty.
     - medium
     - One more ``rst`` clock before release, and C_int is held at 0 V while ``cal`` is high.
     - ``startup`` prints the duty difference of the pins in the first carrier period
   * - R10
     - The plate switch drop opposes the comparator decision at each pin edge.
     - low
     - The plate switch stays under 10 kOhm from 0.15 to 0.45 V at slow and cold.
     - ``plate_switch`` bench, ``thd`` bench at full depth
   * - R11
     - Bridge gates, pin capacitance and OTA supply were light in the power budget.
     - low
     - The budget was corrected to about 51 uW.
     - ``idle`` rows
   * - R12
     - Carrier numbers disagreed between tables.
     - low
     - Corrected in the plan.
     - none needed
   * - S1
     - (second review) Every configuration judges the schematic, so a phase margin or THD that drops after layout
       would still pass.
     - high
     - The ``ota_trim`` core gets its own configuration of kind analog with DRC, LVS and the
       ``ota_loop`` bench on the extracted netlist, and the driver benches then include that
       netlist. Until the core is drawn, the rows that the specification holds on the extracted
       core stay in the pending list.
     - ``signoff/ota_trim.toml`` (DRC, LVS and phase margin on the extracted core), and every
       driver bench on the reduced extraction of the three drawn cells (R23)

Review of the first build
-------------------------

The first build was reviewed from its netlists, its benches and one clean-clone CI run, and the
plan for the drawn core and the model was reviewed before that work started.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Four of 32 ``startup`` runs and one of 8 ``offset`` runs stop with 'timestep too small'.
       Every deck with an XSPICE device runs with trtol cut to 1, and the positive OTA's bias
       node fails Newton on a carrier comparator edge.
     - high
     - The start-up decks keep the default truncation tolerance (``set xtrtol=7``). A 1.9 pF
       cap_cmim decouples the bias line of ``ota_trim``. The Newton failures were then traced to
       NaN solutions: a diverging iterate on a switching edge, which the PDK's OSDI devices do not
       limit, and from which ngspice 45 retries every shorter step. The bias node is only the
       first node in the benches' order. No circuit fix was found, and the runs that still stop are
       open with reasons that begin 'tool:'.
     - ``startup`` rows at four corners and eight samples, ``offset`` at eight samples, the
       ``set ngdebug`` rerun of tt sample 5 in the design notes
   * - R14
     - Well taps along the vdd rail would short the input pair's well (``tail``) and the
       regulation amplifier's well (``ta``) to the supply.
     - high
     - Each of these wells is ringed by taps on its own net, spaced from the vdd wells.
     - LVS of the drawn core in ``signoff/ota_trim.toml``, and its layout fault
   * - R15
     - Every extracted finger is simulated as its own device, so a finger per unit could double
       the CPU time of the ``thd`` bench.
     - high
     - Ratioed groups are drawn at the schematic's finger width, so the extraction holds 257
       devices. ``thd`` was timed on it finger by finger and with its parallel fingers merged.
       The driver benches now simulate the merged netlist (R23, R24).
     - ``thd`` timing runs recorded in the design notes, pending file
   * - R16
     - The OTA's cascode bias has a zero-current state, and every bench ramped the supply in
       1 us only.
     - medium
     - The ``bias_startup`` bench ramps the supply in 1 us and in 1 ms.
     - ``bias_startup`` row at four corners
   * - R17
     - The regulated cascode (MA1 to MA4 around M6) is a feedback loop that the AC loop break
       at the OTA output leaves closed.
     - medium
     - A bench steps a small current into the fold node and bounds the ringing of the loop.
     - ``regulation_loop`` row at four corners
   * - R18
     - Identical switching of the pins was shown only in the symmetric nominal run.
     - medium
     - ``startup`` prints the rms load current about its mean over ten carrier periods after
       ``ready``.
     - ``calibrated_ripple`` row, 50 uA in each of the 32 runs
   * - R19
     - A model OTA with only a DC gain cannot calibrate or clip.
     - high
     - The model's OTA takes gm, output capacitance, output limits and output resistance at five
       output levels, in node equations at the virtual ground and the output that serve normal
       operation and calibration.
     - ``tests/logic/calibration_model_tb.sv`` (the controller around the model in calibration
       mode, at slow and fast parameter sets) and its early-sample patch, ``tests/model_tests.tcl``
   * - R20
     - The model agreement goal cannot fail at the THD floor, and no model fault exists.
     - high
     - A row of the project's own holds the model's THD to 1% at every corner, and the fault
       ``rhalf_double_length`` (R_f/2 at twice its length) must trip it. Goals of the project's
       own hold the model's efficiency to 1 point and its gain to 0.05 dB of the ``thd`` bench at
       tt, and its THD to a factor of 1.5 of one transistor run at 95% depth and 1.08 V, where
       THD is about 1.4%, far above the measurement's floor. Once the loop network was simulated
       from its layout the fault moved to the reference divider (R23).
     - ``model_thd_max``, the fault ``vmid_tap_high``, the goals ``model_efficiency_agreement_pt``,
       ``model_gain_agreement_db`` and ``model_full_depth_ratio`` and the ``thd_full`` bench in
       ``signoff/driver.toml``
   * - R21
     - The reported THD at typical sits at the floor of the measurement itself.
     - low
     - The README gives the floor (an ideal three-level current) beside every THD figure.
     - Test cases ``ideal_three_level_205k`` and ``ideal_three_level_297k``
   * - R22
     - The README's CPU table mixed two step sizes, and the d_cosim smoke deck no longer ran.
     - low
     - The CPU times were measured again, and the smoke deck runs from ``make test``.
     - README, test cases ``cosim_*``

Review of the second build
--------------------------

The second build was reviewed from its configurations, netlists, benches and documents, with one
clean-clone CI run and further ``thd`` runs on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The driver simulated the three drawn cells from schematics that had lost their wire
       estimates, so the comparators' internal nets carried only device capacitance.
     - high
     - ``comparator``, ``loop_network`` and ``ota_trim`` take their ``layout`` keys and are
       simulated from reduced extractions that the default build writes (``make extracted``).
       The model-moving fault moved from R_f/2 in the loop network to the reference divider,
       which stays a schematic.
     - Every driver bench in ``signoff/driver.toml``, and the fault ``vmid_tap_high`` caught by
       ``model_thd_max``
   * - R24
     - The THD row, which the specification holds on the extracted core, was judged on the
       schematic core for a CI time measured on a shared machine.
     - high
     - The ``thd`` rows run on the extraction. The bench was timed alone on it, and the
       comparator and the loop network were reduced as the core was (merged fingers, one rppd
       resistor a unit) because the extraction cost more than the sign-off's time aim allowed.
     - ``thd`` rows at the four corners on the extraction, the CPU times in the README
   * - R25
     - Long whole-driver runs stop on a NaN Newton iterate that ngspice 45 retries at every
       shorter step with the PDK's OSDI devices.
     - high
     - Circuit-side attempts are judged on ``startup`` at fast_hot with its eight samples and
       recorded in the design notes. The third attempt, the KLU solver for every driver bench,
       stopped 2 of 8 at fast_hot against 5 of 8, no cure, and was taken back after it gave the
       model bench's OTA deck a false operating point in CI. The 4 ns stand-ins of that build
       (``thd_4ns``, ``idle_4ns``, ``startup-4ns`` and the 4 ns offsets) are gone; R37 and R38
       took their place.
     - Superseded by R37 and R38; the stop counts in the design notes
   * - R26
     - The crossings page predated the drawn comparator and loop network and CCOMP.
     - medium
     - ``make crossings`` was run again on the extracted cells.
     - ``doc/crossings.md``
   * - R27
     - Offsets before trim at three corners came from an older circuit and one or two samples.
     - low
     - ``make offsets`` runs all eight samples at every corner on the extracted cells, at the
       5 ns step and at the 4 ns step that stands in where a 5 ns run stops.
     - The before-trim table in the datasheet, from ``make offsets``
   * - R28
     - At 1.08 V the linear range ends near 75% depth, because the PWM comparators' hysteresis
       skips pulses as the pin nears full duty.
     - medium
     - None in this build. The datasheet plots THD against depth at 1.08 V from the model, and
       a PWM comparator of the same topology with lower hysteresis is a change for a later
       build.
     - The model's depth sweep at 1.08 V (``doc/model_sweep_depth_1v08.csv``)
   * - R29
     - The trim DAC's step and range follow 1/gm, and were not given against the
       specification's 0.5 mV and about +-16 mV.
     - low
     - The datasheet gives both at every corner beside the specification's figures,
       with the cause. Five sigma of the untrimmed spread stands beside them as a figure of its
       own.
     - ``trim_step`` at four corners
   * - R36
     - The drawn comparator's bias line ran beside its regenerative and output nodes (9.9 fF to
       ``na``), and ``ibias_cmp`` feeds all three comparators, so each decision kicked the
       other two. Its extraction alone multiplied the stops.
     - high
     - The comparator was redrawn with the bias column at the left edge beside the bias pair,
       a 0.5 pF cap_cmim decouples ``ibias`` inside the cell, and the tail rose to 1.67 uA to
       keep the delay row on the extraction. The largest coupling from ``ibias`` to a switching
       node is 0.094 fF.
     - ``comparator_bias_coupling`` (at most 1 fF) with its test cases, ``comparator_hysteresis``
       and ``comparator_delay``, the stop counts in the design notes
   * - R30
     - One figure had several values across the documents: the core's size, its device count,
       the trim range at 0 C, full-depth THD and C_tri, and the model parameter page still said
       that the model was not on its branch.
     - low
     - Each figure now names one run: the core is 152.6 x 112.1 um (KLayout's bounding box of
       the GDS), 65 schematic devices drawn as 257, the trim range at slow_cold is +-13.3 mV
       (``trim_step``), C_tri is 8.13 pF as built, and the sweeps name their run of 13:34 on
       2026-12-24. R5 and R7 above keep the plan's estimates and now give the built figures
       beside them.
     - Reading the README, the datasheet, this table and the model parameter page
   * - R31
     - The logic bench's slow and fast parameter sets gave C_out 0.36 and 0.255 pF, where the
       ``model`` bench reads 0.61 to 0.72 pF with CCOMP on the output.
     - medium
     - ``scripts/logic_parameter_sets.sh`` writes both sets from the ``model`` bench at slow_hot
       and fast_hot (C_out 0.765 and 0.651 pF), each file naming its run.
     - ``logic_bench``, and ``tests/faults/early_sample.patch`` still failing it (150 failures)
   * - R32
     - ``typical_thd`` in the model tests accepted 0 to 1% for a figure of about 0.02%.
     - low
     - The test holds the model's THD on the typical set to 0.0183% within 10%.
     - ``typical_thd`` in ``tests/model_tests.tcl``
   * - R33
     - The core's layout script carried its own copy of the 27 procedures of the shared row
       placer, and its ``read_devices`` had drifted.
     - low
     - ``layout/ota_trim.tcl`` sources ``layout/rows.tcl`` and keeps only the floorplan and its
       matching (1035 to 176 lines). The three GDS files are unchanged under XOR.
     - DRC, LVS and the phase margin of ``signoff/ota_trim.toml``, and the layout fault
       ``tail_ring_on_vdd``
   * - R34
     - The datasheet gave no noise, no power with ``en`` low, no input resistance and no clean
       depth against supply.
     - medium
     - The ``noise`` bench estimates one channel's input-referred noise from ``.noise``
       (unweighted and A-weighted), the receiver noise and the dynamic range, and checks the
       rppd thermal noise against 4kTR. The ``standby`` bench gives the power with ``en`` low.
       The model's depth sweeps at 1.08, 1.2 and 1.32 V give the clean depth.
     - Stretch rows ``idle_noise_input``, ``idle_noise_input_a``, ``idle_noise_receiver_a``,
       ``dynamic_range_a``, ``input_resistance`` and ``standby_power``, the row
       ``noise_rppd_thermal``, and the noise and clean-depth test cases
   * - R35
     - Every leaf schematic was a grid of devices joined by labels alone.
     - low
     - All seven leaves are redrawn with wires.
     - ``tests/schematic_tests.tcl`` (each netlist equal to its form before the redraw, a
       dropped and a crossed wire planted in copies)

Review of the third build
-------------------------

The third build was reviewed from a clean-clone CI run, from reruns of its stopped runs with a
diagnostic build of ngspice 45 that prints every failed Newton solve, and from reading the cells,
benches and documents.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - The drawn comparator coupled ``o1`` to ``out`` by 0.509 fF, where ``out`` follows ``o1``
       through two inverters with a gain of 25 to 60: capacitive positive feedback on a node
       driven by under 1 uA. The row placer kept nets that move against each other apart and so
       packed the nets that move together (``na``, ``pm``, ``o2`` and ``nb``, ``o1``, ``out``)
       side by side. On the first 100 us of ``thd`` it made 52 to 81 failed Newton solves at
       each corner, nearly all on comparator edges and the logic buffers behind them.
     - high
     - The placer takes in-phase sets: facing columns of a set get a vss column between them,
       their tracks never share x in a channel, and a column that crosses a track of its set
       is an error. M7 has a row of its own, so ``pm`` no longer crosses ``na``'s track to
       M10. The largest in-phase coupling is 0.026 fF; delay and hysteresis are unchanged
       within 0.5 ns and 0.1 mV. The failed solves on the first 100 us of ``thd`` fell to 2 or
       3 at each corner.
     - ``comparator_inphase_coupling`` (at most 0.05 fF) with its test cases,
       ``comparator_delay``, ``comparator_hysteresis``, ``comparator_bias_coupling``, and the
       counts in the design notes
   * - R38
     - Whole-driver runs on the extracted cells stopped: a Newton solve on an edge ran its
       iterate to about 1e13 V, PSP103 returned NaN, and ngspice 45 cannot retry from a NaN
       iterate and a NaN inductor flux. The stop rate follows the number of solves that fail
       at their first attempt.
     - high
     - R37 removed nearly all of the failed solves. A step study (8, 4 and 2 ns at tt) kept
       the ``thd`` bench at 4 ns: the 8 ns run stopped in the gate driver's NOR, and 4 ns reads
       THD 0.002 points above 2 ns. ``thd`` now runs through at every corner, and 30 of 32
       start-up runs finish. The failed solves that remain sit in the gate drivers' dead-time
       loop and at the bridge pins, and start-up tt samples 1 and 7 still stop, each traced to
       its runaway; their five start-up rows stay pending with 'tool:' reasons.
     - ``thd``, ``efficiency``, ``gain`` and the model goals at every corner; the five start-up
       rows are pending; the step study and the counts in the design notes
   * - R39
     - ``en`` raised during the supply ramp: search bits decided below 1 V can leave a residual
       offset above 1 mV.
     - medium
     - Datasheet: raise ``en`` only after supply, clock, reference and bias.
     - Not benched; datasheet Ports and Application notes
   * - R40
     - Five parts of the core row's NMOS diffusions lie up to 22.1 um from a substrate tie,
       against the kit's latch-up rule LU.b (20 um) applied to each part; the sign-off's DRC
       passes a merged diffusion that comes within reach of a tie anywhere.
     - high
     - Not fixed in this build. Tie columns beside the tall NMOS groups (commit c01586e) meet
       the rule and pass DRC and LVS, but with their extraction six driver sign-off runs
       stopped on a NaN Newton iterate against two, among them ``thd`` at tt.
     - README, Known issues; the runs on the benches page, Runs that stop
