Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation, and a second set
of cases was read against the plan later (rows R1 to R13). The first circuit was then reviewed from its
netlists and waveforms (C1 to C8), the changed benches by reading (P1 to P5), and the changed
architecture (doc/architecture.rst, read with the specification alone, by reading, hand calculation and
single-device runs of the kit) once more (F1 to F8). Each row gives the failing case, its severity, the
fix and the bench or test that covers it. Figures quoted in the fix column come from the fresh-clone
`.ci/run` of commit ce67346 (`signoff run`), or, for the start-up and overload benches and the
crossings, from `signoff sim signoff/diecoa.toml BENCH` at the three corners and doc/crossings.rst on
the same netlists, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input stage carries bias minus input, the opposite sign to the reference paper's equation (1).
       Read with the paper's sign, the mirror copies close a positive loop with a DC gain near +290 and
       the amplifier latches with A+ and A- at the rails.
     - high
     - One sign table fixes every connection (XP sources into AN and sinks from AP, the OUTP inverter is
       driven by AN, the FBP inverter by AP). The netlists keep it.
     - gain.sign (row gain_sign), gain.error_pct, loop.gain_db negated on positive feedback
   * - R2
     - The photodiode floats across the inputs, so the input regulation sees 40 pF per side in
       differential mode, only parasitics in common mode, and only parasitics in either mode with the
       inputs open. A loop sized for 40 pF crosses much higher without it and rings.
     - high
     - The regulation must hold 45 deg over the whole range of input capacitance.
     - inloop.pm_deg, worst of the three cases, at every corner (row input_regulation_margin)
   * - R3
     - An inductive input resonating with 40 pF can keep a good first-crossing phase margin while the
       loop still has a gain above unity at -180 deg.
     - medium
     - The loop bench prints the gain margin.
     - loop.gm_db of at least 10 dB (row unity_gain_margin)
   * - R4
     - The phase budget left out the mirror poles; matched devices of 100 um2 put them near 11 to
       14 MHz and the unity-gain margin near 40 deg.
     - high
     - Crossover near 2 to 3 MHz, a phase budget for each pole, compact mirror devices.
     - loop.pm_deg at every corner (row phase_margin)
   * - R5
     - With EN and the step rising together, the output at the end of the pulse holds the ambient and
       the offset, so the gain reads 4.16 and the output never enters a 1% band around 20 uA.
     - high
     - The step falls 4 us before EN, the gain is the output's fall at that edge, and settling is judged
       against the run's own value at 9 us.
     - pulse.gain and pulse.settle_us (rows function_tt, function, settling_time)
   * - R6
     - The 500 kohm averaging arms move from 328 to 695 kohm over corners and temperature, so the share
       of output current that they take moves from 1.55% to 2.7%.
     - medium
     - 1 + R2/R1 is centred between the corners (4.091 from 17 and 11 equal rsil units), leaving
       plus or minus 0.6% for the spread.
     - gain.error_pct over 10 mismatch samples at every corner (row gain_error)
   * - R7
     - Offset from threshold mismatch scales with gm/ID, which moves about 15% from 27 C to either end;
       an untrimmed sigma of 150 nA leaves the worst of 10 samples above 60 nA after trim.
     - medium
     - Untrimmed sigma of at most 80 nA, drift budgeted as 16% of the worst sample.
     - trim.offset_after_na and trim.offset_before_na over 10 samples at every corner
   * - R8
     - An offset voltage between the two regulated inputs drives dV/(R1 + R2) through the network;
       with 4 kohm, 2 mV is 500 nA.
     - high
     - R1 + R2 of 100 kohm (R2 76 kohm, R1 24.6 kohm of rsil).
     - trim.offset_before_na
   * - R9
     - With 100 kohm of rsil the feedback terminals sit behind about 18 kohm and their wiring, a pole
       near 10 MHz inside the gain-4 loop that the unity-gain row never sees.
     - medium
     - The gain-4 loop is measured through the real network.
     - loop.pm4_deg of at least 50 deg (row gain4_phase_margin)
   * - R10
     - Bias lines of large gates charged from 1 to 2 uA wake in 0.6 to 1 us, and a 20 nA DAC line in
       microseconds; a bench at mid-code cannot see the DAC.
     - high
     - Bias lines are currents of 1 to 4 uA into local diodes, landed by drivers during a wake-up window
       (row C1). Every bench runs at TRIM = 16, and the pulse is also run at TRIM = 63.
     - pulse.settle_us and pulse_full.settle_us at every corner (rows settling_time,
       settling_full_code)
   * - R11
     - IREF sunk through power-down is 5 uA from the receiver's supply, and a bench that counts VDD
       alone hides it.
     - high
     - The macro opens IREF while EN is low, the bench feeds IREF from a PMOS source of kit devices, and
       the power-down current counts VDD and IREF.
     - powerdown.idd_na (row powerdown_current)
   * - R12
     - A 2.5% mismatch of the 20 nA DAC units moves the step near mid-code by 8 nA.
     - medium
     - Units of 10.6 um2 match to about 4%, which the wake-up of their line needed (row C1); the
       residual after trim stays within the row over the samples.
     - trim.offset_after_na over 10 samples
   * - R13
     - A noise estimate asked for 0.9 Mohm of rsil; the network's noise 8kT/(R1 + R2) to 100 kHz is
       0.2 nA rms at 100 kohm, so the estimate was off by three orders.
     - none
     - No change.
     - noise.in_rms_na (stretch row input_noise)
   * - S1
     - The planned pole table loses 20 + 14 + 7 + 5 = 46 deg at a 3 MHz crossover, which leaves 44 deg
       where 50 deg is required, and blocks that only just meet 8 MHz and 12 MHz fail once assembled.
     - high
     - The assembled loop is measured, not budgeted. The regulated input pole with 40 pF sits at 16 to
       20 MHz (inloop.input_pole_mhz), the mirror poles above 40 MHz, and 12 pF on each A node puts the
       unity-gain crossover near 2.7 to 2.9 MHz with 68 to 73 deg and 11.4 to 13.9 dB of gain margin
       with the extracted input stage.
     - loop.pm_deg, loop.gm_db and pulse.settle_us at every corner, and at the crossings
   * - D1
     - The regulated input pole with the photodiode is set by the common-gate transconductance times the
       regulation gain, and the mirror ratio of 0.5 with cascoded copies needs four 5 uA units a side.
     - medium
     - The input stage takes 61 uA, the mirrors about 46 uA and the bias block about 9 uA while awake,
       so the total is 157.7 to 161.4 uA (pulse.idd_ua) against the 125 uA budget, the 180 uA allowed
       for the faster loop and the specification's 250 uA. The branch currents overlap (the sinks are fed
       by the mirror inputs and the extra PMOS sources), so the block figures are not a sum.
     - pulse.idd_ua (row supply_current)
   * - D2
     - Charging 5 pF of trim-DAC unit gates from its 1 uA line takes about 3 us (block run of the DAC),
       and the pulse bench at TRIM = 16 then settled only after 3.4 us at tt.
     - high
     - The first cut held the gate charge through power-down; row C1 withdrew that. The units are now
       10.6 um2 on NBT, which a landing driver brings to its level within the wake-up window.
     - pulse.bias_wake_us (row bias_wake), pulse_full.settle_us (row settling_full_code)
   * - C1
     - The trim DAC held about 5 pF of unit-gate charge through power-down and the pulse bench judged
       only a second pulse 8 us after the first. The first pulse after power-up settled in 3.46 us at
       tt, and a 20 ms power-down at 85 C drains a held line.
     - high
     - No line holds charge. Every line is pulled to its rail while EN is low and is driven to its level
       by a landing driver at each wake-up (copies of the receiving diode with their own boost current,
       switched onto the line for 156 to 228 ns). The pulse bench starts its first pulse from the
       power-down operating point and repeats it after 8 us of power-down. The slowest line lands in
       0.21 to 0.24 us and both pulses settle in 0.61 to 0.66 us.
     - pulse.settle_us, settle_first_us, settle_repeat_us (row settling_time), pulse.bias_wake_us (row
       bias_wake)
   * - C2
     - settling_time was 2.07 us at slow_cold and 2.45 us at ss, 3.0 V, 85 C, because the input pole
       (9 MHz) and the mirror poles (15 to 25 MHz) were low and 22.2 pF on each A node bought the gain
       margin.
     - high
     - Input pole 16 to 20 MHz (20 uA common-gate devices, regulation gain about 11 with a series RC
       damping each input), mirror units at L = 1 um with the degeneration bypassed above 1.2 to 1.9 MHz
       (poles above 40 MHz), 12 pF on each A node (against 22.2 pF). Settling is 0.61 to 0.66 us at the
       three corners with the extracted input stage.
     - pulse.settle_us, loop.pm_deg, loop.gm_db at the corners; doc/crossings.rst
   * - C3
     - loop, cmloop, noise and cmrr reach their operating point only through ngspice's transient
       fallback, which can leave a node unsettled.
     - medium
     - A direct operating point with every signal node set to VCM by .nodeset failed (see the
       design-failure notes), so each AC bench keeps a 25 us transient operating point and prints the
       node-A and output common-mode voltages it ran at (acm_mv, ocm_mv). They read -1.2 to -1.4 mV and
       0.0 to 0.02 mV, against -1.4 to -1.6 mV and 0.0 to 0.02 mV at the end of the pulse bench's long
       enable.
     - loop, cmloop, noise and cmrr printed levels; pulse.acm_mv and pulse.ocm_mv
   * - C4
     - INP - INN offset sigma was 4.7 mV against the plan's 2 mV.
     - medium
     - Regulation pair 47 um by 1.5 um at 4 uA, loads at gm/ID 5 and L = 2 um, tails on their own line
       at the length of their diode. A block run of the input stage with 20 fixed seeds at tt gave a
       sigma of 2.18 mV (5.31 mV for the first stage on the same run); a larger pair cost the regulation
       margin (design-failure notes).
     - trim.offset_before_na over 10 samples at every corner
   * - C5
     - With EN high while VDD ramps, the A nodes take tens of microseconds to reach VCM.
     - medium
     - A start-up bench ramps VDD from 0 in 10 us with EN tied to VDD and 1.35 uA of photocurrent, and
       prints when the output stays within 0.2 uA of four times the input (14 to 18 us) and when the
       node-A common mode stays within 10 mV of VCM (19 to 21 us). A part that never starts fails the
       bench. The A nodes charge from the 1 uA correction sources with no precharge, so the pin table
       requires EN low while VDD ramps; the precharge then sets them at VCM.
     - startup.out_us (row startup_time), startup.acm_us at every corner
   * - C6
     - The DAC's full scale moved about 2.3% over temperature (4.5% on a later block run), so a part
       trimmed far from mid-code drifts more than the mid-code samples show.
     - low
     - The diode is 50 of the DAC's own units, so the full scale moves 0.53% from -20 to 85 C (block
       run). The trim bench adds 1 uA of differential input to each sample and trims it again.
     - trim.far_offset_after_na over 10 samples at every corner (row far_code_trim)
   * - C7
     - Bias lines woke in 0.40 to 0.42 us against 0.3 us.
     - low
     - Landing drivers on every slow line, and the lines that were fed in series (PBIAS from NB1, NTAIL
       from PBIAS, VPC from NB2) are fed from the bias block in parallel.
     - pulse.bias_wake_us (row bias_wake)
   * - C8
     - The output clipped near 40 uA and stayed clipped for about 6 us after an overload, past the end of
       the LED step.
     - medium
     - The overload bench prints the output at 1% compression (35.9 to 37.1 uA, against the 20 uA
       nominal step) and the recovery. A+ and A- ran 1.4 V apart in the overload; two NMOS clamps between
       them hold the difference near 1 V and the recovery is 2.4 to 3.2 us (6.4 us at tt before).
     - overload.linear_range_ua (row linear_range), overload.recovery_us (row overload_recovery)
   * - P1
     - Settling judged against each pulse's own end cannot see a tail slower than the pulse, and a pulse
       that never leaves the band scores zero.
     - high
     - Both pulses are judged against the output settled through a 40 us enable at the same
       photocurrent and code; gain and settling are each the worse of the two pulses; a pulse that never
       leaves the band fails the bench. The reference's drift over its last 10 us is printed.
     - tests/test_post.py (slow tail, never leaves, either order); pulse.reference_drift_na
   * - P2
     - A feedback unit moved from one R2 arm to the other leaves the gain at 4.091, and a compensation
       unit left out moves the model and the transistors together.
     - high
     - Three [[fault]] entries, each a patch in tests/faults/. feedback_unit_short leaves one 2R1 unit
       out of the feedback generator: the pulse gain reads 4.313 at tt and row function_tt catches it.
       The model bench follows the slip (closed_loop_gain 4.011 to 4.313, r1_kohm 24.6 to 22.3,
       bandwidth_mhz 0.80 to 0.74 at tt), so model_agreement still holds at 1.6%. a_plate_missing
       leaves one plate of A+ out: loop.gm_db reads 7.85 dB at fast_hot and row unity_gain_margin
       catches it; the model bench refuses that loop (its pole fit misses by 11.3%). critical_row_ties
       drops the substrate ties of one NMOS row of the drawn input stage: rules.lu_b_um reads 38.25 um
       and row latchup_tie_distance catches it.
     - faults check of both configurations in the fresh-clone `.ci/run` of commit 416b2e8; `signoff sim
       signoff/diecoa.toml model --corner tt` on patched copies of commit 1056d94
   * - P3
     - A start-up time to the outputs' common mode reads about zero for an amplifier that never starts.
     - medium
     - The start-up figure is timed to four times a known photocurrent within 0.2 uA, and a part that
       ends outside that band fails the bench.
     - startup.out_us; tests/test_post.py (never starts)
   * - P4
     - A linear range measured to 1% below a gain of 4 reads zero for a legal part at 3.95.
     - medium
     - The range is where the chord gain from the first level falls 1% below the same run's
       small-signal gain.
     - overload.linear_range_ua; tests/test_measure.py (soft clip)
   * - P5
     - Crossings run before extraction describe a netlist that is not signed off.
     - medium
     - `make crossings` runs every bench but gain and trim at five crossings with the extracted input
       stage and writes doc/crossings.rst.
     - doc/crossings.rst
   * - F1
     - The DAC current is fixed against the reference while an offset from threshold mismatch scales with
       gm, which moves +9 to +12% at -20 C and -11 to -12% at 85 C. A part with 0.6 uA of offset before
       trim leaves 55 to 73 nA at the ends of the range.
     - high (as reported)
     - The input sinks and the PMOS sources are degenerated by rppd (gm R of about 1.8 and 1.5), so much
       of their offset follows the bias current. The offset before trim spans -191 to 173 nA over the 10
       samples at tt, so 0.6 uA is about three times the worst sample, and the residual after trim at
       -20, 27 and 85 C is at most 31.7 nA over the samples of the three corners.
     - trim.offset_after_na over 10 samples at every corner (row offset_trimmed)
   * - F2
     - NBT starts from VSS, and 1% of its voltage is about 10% of the DAC current in weak inversion, so at
       code 0 or 63 the DAC's tail reaches the output after the line has met its 1% band.
     - medium
     - The pulse is also run at code 63, where the whole DAC current adds to the input, and settles in
       1.15 to 1.33 us at the three corners (0.62 to 0.66 us at code 16), and in 1.66 us at ss, 3.0 V,
       85 C.
     - pulse_full.settle_us (row settling_full_code)
   * - F3
     - The regulation hold capacitors (7.4 pF behind about 110 kohm) have no defined power-down state.
     - medium
     - They are precharged to VDD while EN is low (XMHP, XMHN), and the first pulse starts from that
       operating point.
     - pulse.settle_first_us
   * - F4
     - The averaging resistors take 1.5 to 2.7% of the output current over corners.
     - medium
     - As row R6: 1 + R2/R1 = 4.091 is centred over that loss, and the gain reads 3.977 to 4.031 over
       corners and 10 samples.
     - gain.error_pct (row gain_error)
   * - F5
     - A clamp PMOS in a well on its own source forward biases its drain into the well in an overload,
       and that junction is the emitter of a vertical PNP to the substrate, which the MOS model omits.
     - low
     - The clamps are NMOS in the substrate, whose junctions stay reverse biased; the recovery rose from
       1.9 to 2.9 us to 2.4 to 3.2 us.
     - overload.recovery_us
   * - F6
     - The plan's block currents add to 169 uA while the bench reads 161.8 uA.
     - low
     - The branch currents overlap; row D1 gives the measured total only.
     - pulse.idd_ua
   * - F7
     - With EN tied high during the supply ramp the output takes 14 to 18 us, and the slow node is not
       named.
     - low
     - The A nodes charge from the 1 uA correction sources; the pin table requires EN low while VDD
       ramps (row C5).
     - startup.acm_us
   * - F8
     - The specification's 3.6 V exceeds the 3.3 V nominal supply of the sg13_hv devices, and devices
       between the rails see the full supply when off.
     - low
     - No change to the design. The datasheet's operating conditions give the specification's 3.0 to
       3.6 V beside the devices' 3.3 V nominal rating, and say that device lifetime at 3.6 V is not
       covered.
     - datasheet, operating conditions

Review of the signed-off circuit
--------------------------------

The signed-off circuit, with the input stage as its only drawn block, was reviewed from its netlists,
its pulse waveforms at the three corners, its layout plot, the model and the datasheet, and run at the
crossings. The rows below give each finding with the change made and the run or test that covers it.
The failing cases are the figures of that review, on commit 095e5e2 (its fresh-clone run and its
bench runs there). The figures of the fixes come from doc/crossings.rst for the crossings (the
netlists of commit c28d608, the four drawn blocks extracted) and from the fresh-clone `.ci/run` of
commit 323ae4c for the corners.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With 2 uA of ambient light, the top of the receiver's range, the pulse settled in 1.56 us at tt
       and 2.30 us at ss, 3.0 V, 85 C, and at trim code 32, where a trimmed part sits, in 2.34 us at tt
       and 3.41 us at ss, 3.0 V, 85 C. The 20 uA step then took the output to about 36 uA, the end of a
       35 to 37 uA linear range, because the floating current sources clipped near 39.5 uA.
     - high
     - The floating current sources were widened from 16 and 20 uA to 21 and 25 uA, with the inverters
       at 12.5 uA and a lower gm/ID so that their transconductance stays where it was. The output clips
       near 49 uA, the linear range is 44.5 to 46.0 uA over the crossings, and the pulse with 2 uA of
       ambient at code 32 settles in 0.64 us at tt, 0.86 us at slow_cold and 0.67 us at fast_hot at the three corners and 0.81 to 1.61 us over the
       crossings (slow_hot the slowest). A project row holds it, and the linear-range row was raised to
       40 uA.
     - pulse at 2 uA of ambient (row settling_ambient), overload.linear_range_ua (row linear_range)
   * - N2
     - CI took 1519 s and 175 CPU-minutes with one drawn block, 99 of them in the trim bench, so three
       more drawn blocks would not fit.
     - medium
     - The trim reading changes the code in the powered run through external sources, with one
       power-up a temperature in place of one a code, and takes the same decisions. The fresh-clone
       `.ci/run` of commit 323ae4c, with the five configurations, took 26.5 minutes (1588 s) and 169
       CPU-minutes (166.1 user and 2.8 system), of which the trim bench's 30 runs took about 47.
     - the fresh-clone CI time, recorded in the README
   * - N3
     - The README's results table was cut by a stray line between its rows.
     - low
     - The README now points to the datasheet for every characteristic and keeps only the table of
       configurations and their verdicts.
     - README
   * - N4
     - Most benches ran at trim code 16, which adds 0.62 uA of input offset, with no stated reason.
     - low
     - Every bench runs at code 32, where a trimmed part sits and the DAC adds 20 nA in the ambient's
       direction, except pulse_full (code 63, the DAC's whole current) and startup (code 31, its pins
       tied to the ramping supply). The fixture and those two benches give the reasons.
     - benches/fixture.sp, benches/pulse_full.sp, benches/startup.sp
   * - N6
     - The feedback network's own capacitance (about 0.5 pF spread along each 76 kohm R2 arm) lags the
       feedback current by about 15 deg at the unity-gain crossover.
     - medium
     - Not changed. It waits for the feedback network's drawing, which will judge the drawn network on
       that pole. The loop rows already include the schematic network's estimated wire loads.
     - the feedback network's block row, when it is drawn
   * - N7
     - `make pulse` rewrote the committed doc/pulse_tt.png, so a first run left the checkout changed.
     - low
     - The main job plots into build/pulse_tt.png; the committed plots come from `make figures`.
     - `make pulse` on the fresh clone of commit 323ae4c wrote build/pulse_tt.png and left `git status` clean
   * - N8
     - The rule script passed a GDS that held none of its layers, and its LU.b tests held one tie and one
       N+ shape.
     - medium
     - The script fails on a drawing without Metal1 or diffusion, or on other layer numbers. LU.b and the
       wide-line spaces are tested with several ties, several N+ shapes and two neighbours, in both
       orders.
     - tests/test_rules.py
   * - N9
     - The figures of phase_margin, cm_phase_margin and cmrr came from functions that no test called, and
       21 of 36 single-line changes to the measurement code passed every test.
     - medium
     - Every figure that a row judges has a known-answer test that a factor of 2, a swapped edge or a
       sign fails; every worst pick is tested with unequal values in both orders, and every guard with
       the input that must trip it.
     - tests/test_post.py, tests/test_measure.py, tests/test_trim.py, tests/test_model.py
   * - N10
     - Facts typed twice had drifted. The NB1 landing copies differed from their diode, the README
       retyped the datasheet's tables, the pulse timing stood in three places and the nominal gain was
       defined three times.
     - medium
     - A test ties every landing copy in the bias block to the diode that it copies. The README points
       to the datasheet, the pulse windows are read from the deck's own edges, and one nominal gain is
       defined.
     - tests/test_sizes.py, tests/test_post.py
   * - N11
     - The datasheet gave the input noise over 100 Hz to 100 kHz only, while the ADC samples the whole
       band (717 uV rms at the outputs to 100 MHz at tt, 17.9 nA rms referred to the input).
     - medium
     - The noise bench also prints the output noise to 100 MHz and its input-referred equal, and the
       datasheet gives it with its band beside the specification's figure, with the density to
       100 MHz. Lowering it is left to later work.
     - noise.out_wide_uv, noise.in_wide_na
   * - Q2
     - The ambient row at code 16 ended 2.5 uA below a trimmed part, so a stage widened to pass at
       code 16 could fail in use.
     - high
     - The ambient row and the ambient sweep run at code 32.
     - row settling_ambient, `make ambient` (doc/settling_ambient.csv)
   * - Q4
     - More current in the floating sources would raise the inverters' transconductance and the loop
       gain by about 0.8 to 0.9 dB, with a unity-gain margin of 10.87 dB at ff, 3.0 V, 85 C.
     - medium
     - The inverters run at a lower gm/ID, so their transconductance stays as it was. The unity-gain
       margin is 11.09 to 14.03 dB over the crossings (fast_hot_low the lowest) and 11.56 dB (fast_hot) to 13.80 dB (slow_cold) at
       the three corners.
     - loop.gm_db at the corners and crossings (row unity_gain_margin)
   * - Q5
     - fcs.clip_ua is a DC figure that capacitance-only extraction cannot move, and the wire estimates
       for routes between blocks would have left the netlists with the drawn blocks' own estimates.
     - medium
     - fcs.clip_ua stays as the output stage's function row, and the whole circuit's loop rows judge the
       stage's extracted capacitance. The route estimates stand in cells/coa.sp as a subcircuit that
       the macro and the common-mode loop bench place, until the macro is assembled.
     - loop rows with the drawn blocks extracted; cells/coa.sp

The wider output stage was then reviewed once more, with the specification and the changed plan only,
by reading the netlists, running the pulse and common-mode loop benches once each and single-thread
decks of the output stage over 81 points of process, supply, temperature and passives. Its runs used
the present netlists of the signal path (the output stage unchanged since commit 0652def), and the
figures of rows W1 to W4 are its own, except where a row names the crossings run. The review found no
row that fails.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss, 3.0 V, 85 C with worst-case resistors the bottom sink of a floating source keeps only
       0.06 V above its saturation voltage (0.10 V at slow_cold, 0.29 V at tt), and its degenerated
       output resistance falls to 0.5 Mohm. No figure fails there.
     - low
     - Not changed. The margin is recorded here, and slow_hot (ss, 3.0 V, 85 C) is the crossing that
       watches it: the pulse with 2 uA of ambient, the linear range and the overload recovery are all
       slowest or lowest there and still met.
     - doc/crossings.rst, slow_hot
   * - W2
     - The slowest case of the pulse with 2 uA of ambient is ss, 3.0 V, 85 C at 1.61 us, 80% of the
       limit, where CI's slow_cold reads 0.86 us, so CI does not run the binding case. The slow part is
       a tail of about 0.5 uA with a time constant near 0.7 us that appears only with large ambient;
       the output stage's incremental gain at 36 uA is 62% of its small-signal value at every corner,
       so the stage alone does not explain it.
     - low
     - The crossings run records the case, and its cause is to be found before any change that lowers
       the output stage's clipping current.
     - doc/crossings.rst (row settling_ambient at slow_hot)
   * - W3
     - The output stage draws about 52 uA against its 40 uA budget and the whole IP about 164 uA of
       its own against the plan's 125 uA, and the reason was not written beside the budget.
     - low
     - The reasons (2 uA of ambient and a 40 uA linear range need at least about 22 uA per top node)
       are given with each block's current in the document "Architecture as built".
     - cmloop block currents, pulse.idd_ua (row supply_current)
   * - W4
     - The unity-gain margin over the crossings was not given with the change. It is lowest at
       ff, 3.0 V, 85 C, and the change itself moved it by about 0.1 dB.
     - low
     - Given in row Q4 above from the crossings run. No further transconductance may be added to the
       stage without running the loop at the crossings.
     - loop.gm_db at the crossings (row unity_gain_margin)
