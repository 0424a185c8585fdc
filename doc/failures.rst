Design failures
===============

Each note records a design that failed in simulation, its cause and its fix. The first notes of each
section were met while the first cut of every block was brought up, and some of their fixes were
replaced later, as the later notes say. The figures of the block notes come from block test runs
outside the project's benches, with ideal stand-ins around the block or the whole IP in a scratch deck;
those of the loop, operating-point and settling notes come from `signoff sim signoff/diecoa.toml BENCH
--corner CORNER` on the netlists of the time.

Input stage
-----------

Regulation gain set by rppd
   A 125 kohm rppd load gave the regulation amplifier a gain of 5.3 and left 30 deg of margin at 1 to
   2 pF per input. The common-gate device's gate-source capacitance fed through, XP added Miller
   capacitance, and the rppd added its own. The first cut then held the gain near 4 with a triode PMOS,
   50 fF on the common-gate gate and a short amplifier mirror; the damping network below later allowed
   a gain of about 11.

Gain moving with temperature
   With an rppd load the gain moved about 17% over corners, because the pair's gm falls as 1/T. A triode
   PMOS load, whose resistance rises with temperature, holds it within about 10%.

Power-down leakage of 257 uA
   With the common-gate gate grounded, the amplifier pair conducted backwards from its own mirror. A
   switch now opens the mirror supply.

Inductive input
   With the amplifier's zero near 2.4 MHz the regulated input looked inductive below the zero and rang
   with the 40 pF of the photodiode near 4 MHz. The unity-gain loop kept 45 deg of phase margin but only
   5.9 dB of gain margin. A 7.4 pF hold capacitor moves the zero to about 0.2 MHz, where the input's
   resonance is overdamped, and the margins became 58 deg and 8.9 dB at the same node-A capacitance.

Floating inputs in power-down
   With every branch off, the 100 nA ambient photocurrent has no DC path, so the inputs drift toward a
   rail and the power-down operating point did not converge. Switches now hold INP and INN at VCM while
   EN is low, which also leaves the photodiode's charge ready at wake-up.

Feedthrough in common mode and with open inputs
   Raising the regulation amplifier's gain-bandwidth, or removing the 50 fF gate capacitor, cut the
   common-mode and open-input margins to 40 to 55 deg. The common-gate device's gate-source capacitance
   and the pair's gate-drain capacitance feed the input into the gate in phase, which puts a
   right-half-plane zero near the crossing. A series 1.2 kohm rppd and 7.4 pF cap_cmim from each input
   to ground damps it, after which the gate capacitor was dropped and the regulation gain raised from
   about 4 to about 11.

A weak middle of the input capacitance range
   With a regulation gain of 8 to 11 the three inloop cases read over 50 deg, but with 1 to 2 pF across
   the inputs the margin was 18 deg, because the input pole and the amplifier pole coincide there. The
   damping network restores 46 deg or more from 0.5 to 10 pF, and the inloop bench prints that sweep's
   worst margin as pm_range_deg.

Larger regulation pair
   A pair at L = 2 um and gm/ID 20, sized for a 2 mV offset, dropped the common-mode margin from 50 to
   24 deg through its capacitance on the input, and loads at L = 4 um cost 8 deg through the amplifier's
   mirror pole. The pair is L = 1.5 um at gm/ID 21 and the loads gm/ID 5 at L = 2 um (INP - INN sigma
   2.18 mV over 20 seeds, against 5.31 mV before).

Source follower on the common-gate gate
   A PMOS follower between the amplifier and the common-gate gate added a pole near 50 to 60 MHz from
   its well and the gate capacitance, and the margins fell to between -5 and 36 deg. It was dropped.

Faster regulation with the old node-A capacitance
   With 22.2 pF on each A node the faster input stage slowed the pulse at tt from 1.61 to 1.96 us,
   although the loop figures did not move, because XP was driven to VDD for about 0.1 us at wake-up.
   The cause was not isolated; with the mirrors' new units and 12 pF a node the pulse settles in 1.07 to
   1.13 us at the three corners.

Trim DAC
--------

Slow wake-up of the unit gates
   About 5 pF of unit gates charged from the 1 uA line took about 3 us to come within 1%, so the pulse
   settled only after 3.4 us. A kick capacitor from EN overshot by up to 190% at fast_hot. The first cut
   then kept the gate charge through power-down behind switches, which left the first pulse after
   power-up at 3.46 us at tt and a 20 ms power-down at 85 C draining the line.

Held gate line replaced
   The units are now 10.6 um2 (a quarter of the gate), sit directly on NBT, and the diode is 50 of the
   same units. NBT is pulled to VSS in power-down and lands within the bias block's wake-up window at
   every wake-up (168 to 197 ns at the three corners, scratch deck). The diode had been L = 2 um against
   L = 10 um units, so the full scale moved 4.5% from -20 to 85 C; with matched units it moves 0.53%.

Triode ladder
   An M-2M ladder with its gates at VDD needs no gate line, but it conducts between INP and INN, so an
   11 mV regulation offset drove 91 nA through it and the offset after trim reached 80 nA at fast_hot in
   4 of 10 samples. It was dropped for the unit sinks.

Mirrors
-------

PMOS wells on VDD
   XP reached only 1.79 V at slow_cold and its pole sat at 11 MHz, because the body effect raised VSG
   and the gate-to-bulk capacitance is not reduced by degeneration. Each unit's well now sits on its own
   source (1.92 V, 30 MHz).

Cascode gate stack at gm/ID 8
   The PMOS cascode gate sat 0.3 V low and left the input cascode in triode at tt, from the cascodes'
   body effect. The stack moved to gm/ID 13.

NMOS mirror in weak inversion
   At gm/ID 16 and L = 2 um the NMOS mirror's pole was 9.6 MHz. The first cut ran it at gm/ID 10 with
   0.5 V of degeneration (21 to 23 MHz), later replaced by L = 1 um units with a bypassed degeneration. At 0.55 V of degeneration it left saturation at 14 to 16 uA of input, so
   the degeneration is 0.5 V and the cascode gate 0.15 V higher.

Node-A capacitance
   With 17 pF a node the unity-gain loop crossed at 2.1 MHz and kept 8.9 dB of gain margin, short of
   10 dB, and with 21 pF it kept 9.8 dB at fast_hot. Three plates of 7.4 pF a node (22.2 pF) brought the
   crossover to 1.7 MHz and the margin to 10.3 dB at fast_hot, and left the settling at slow_cold at
   2.07 us.

Small units alone
   Cutting the PMOS units to 28 um by 0.5 um moved their -45 deg point from 17 to 39 MHz, but the gain
   margin at fast_hot rose only from 10.3 to 11.0 dB and the PMOS share of the offset rose from 26 to
   51 nA, because the loop reaches -180 deg near 5 to 7 MHz where the regulated input dominates. A
   cap_cmim across each degeneration resistor lifts the mirror's transconductance above the crossover
   and keeps the DC matching of the resistor.

Bypass zero above the crossover
   0.5 pF put the bypass zero near 5 MHz, so the gain margin rose but the phase at the crossover hardly
   moved. 1.4 pF moves it to about 2 MHz (PMOS) and 1.2 MHz (NMOS).

Shorter mirror channels
   At 14 pF a node, L = 0.8 um gave 60.9 deg against 59.8 deg at L = 1 um, for a mirror offset sigma of
   55 against 44 nA, and L = 0.5 um reached 66 nA. L = 1 um stays.

Photodiode charge before wake-up
   EN and the step rise together, so the step charges the 20 pF photodiode before the amplifier wakes,
   and the faster loop returned that charge as a 2.2 uA overshoot that kept the pulse at fast_hot at
   1.44 us with the old input stage and DAC. With the faster input stage and bias lines it settles in
   1.11 us.

Output stuck after an overload
   When the output clips near 40 uA the loop opens and A+ and A- run 1.4 V apart. After the overload
   ends they slew back at the small error current, and the output stayed clipped for about 5 us (overload
   bench, recovery_us 6.4 us at tt). Two PMOS in their own wells between A+ and A- clamped the
   difference near 0.7 V, about twice the 0.34 V at the clip, and the recovery fell to 1.9 to 2.9 us at
   the three corners with the linear range unchanged (36.6 uA at tt).

Clamp junction into its well
   In each own-well clamp PMOS the drain forward biases into the well during an overload, and that
   junction is the emitter of a vertical PNP to the substrate, which the MOS model does not hold. The
   clamps are now diode-connected NMOS in the substrate (about 1 V), and the recovery is 2.4 to 3.2 us.

Pole measurement referenced too low
   A scratch AC deck referenced the mirror phase at 1 kHz and showed a false lead of 1.5 to 3.2 deg from
   the loop's near-DC balance. Referencing at 30 kHz fixed it.

Output stage
------------

Slow bottom sinks
   Bottom sinks of 100 um2 at L = 2 um reached 1% only 408 ns after EN on a 2 uA line. They now run at
   gm/ID 16, L = 1 um, with 0.3 V of degeneration (254 to 271 ns).

Bottom sink headroom
   At slow_cold the bottom sink had 0.09 V to spare, because the shared bottom node sits near 0.55 V
   with body effect. The inverter NMOS moved to gm/ID 12.

Bias and common-mode loops
--------------------------

Line wake-up
   Plain mirrors took 250 to 280 ns to wake, because the receiving diodes charge from 1 to 2 uA. The
   first cut ran every line at five times its current for about 50 ns. A 62 ns window overshot the
   receivers and cost 60 ns to recover, and a boost on NBT overshot to 8x.

Timed boost into a degenerated diode
   A degenerated receiver's level at five times its current is far above its level at one times, so the
   global boost overshot NB1, NB3 and PB2 by 21 to 47%, and because the timer spread over corners they
   landed too late at slow_cold (NB1 327 ns) and fell short at fast_hot (NB1 318 ns). The boost is now a
   landing driver per line: copies of the line's receiving diode with their own boost current, switched
   onto the line, so the boosted level equals the line's own.

Copies removed while a boost decays
   Mirror gates take 10 to 20 ns to fall back after a boost ends, which would put about 0.3 V on NB1 if
   the copies were disconnected in that time. Each driver has its own boost source, and the line switch
   opens first, so the line's own current never changes.

Boost devices loading PGATE
   With L = 2 um boost sources PGATE woke in about 85 ns instead of about 30 ns. L = 1 um boost sources
   hold their ratio to the 1 uA units within 1.3% over corners.

NB1 landing at slow and hot
   At ss, 3.0 V and 85 C NB1 was still 1.6% below its level when the window closed, because four copies
   at 8 uA charged the line and the input sinks' gates with a time constant near 50 ns, and the line's
   own 2 uA then took it within 1% only 310 ns after EN (302 ns at ff, 3.0 V and 85 C). Six copies at
   12 uA land it in time: 281 ns at ss, 3.0 V and 85 C, 231 ns at ff, 3.0 V and 85 C, and 188 ns at
   slow_cold (`signoff sim` of the pulse bench at those crossings and corner, nominal devices).

Switch charge on the mirror gates
   The boost gate switches put 14 to 20 mV on PGATE, which pushed NB2 and NB3 out of their band after
   the window. Minimum-size switches and dummy switches one stage later cancel it.

Timer resistor
   rhigh moves from 0.51 to 1.08 Mohm over corners, and the window spread from 82 to 203 ns. An rppd
   timer (111 to 133 kohm) gives 156 to 228 ns.

Floating node after the window
   A node between two off transistors in a boost branch made 3 of 10 trim samples at slow_cold fail
   their operating point at 85 C. It and the PB2 copies are now held off after the window. Pulling the
   NB copy nodes to VSS instead turned the line switch back on while its gate was still falling and
   discharged NB1, so those pull-downs were removed.

Reference kick lost
   The kick capacitor on IREF first discharged into a reference gate that was still pulled down. The
   IREF switch is now driven by a later copy of EN.

Narrow-width error in the lines
   A 1.04 um NBT source ran 5% high against 2.07 um sources, a narrow-width effect that the 5 um gm/ID
   tables do not show. Every line is now built from identical 1 uA units.

Node-A amplifier with voltage gain
   A voltage-gain amplifier in the node-A loop put a second integrator in the loop, which was unstable.
   The amplifier now feeds a current into the ACM diode.

Output common-mode kick
   A capacitor from ENB to OCM to speed the wake-up overshot the output common mode by 113 to 520 mV, and
   was dropped.

Input stage layout
------------------

Wire loads in the compared schematic
   LVS refused the schematic's estimated wire loads as ideal capacitors. Once the stage was drawn they
   left cells/input_stage.sp, and every bench simulates the extracted layout instead.

Thick-oxide spacing
   Unit devices 1 um apart left their ThickGateOx areas 0.46 um apart against 0.86 um (TGO.e). One
   ThickGateOx area is drawn over each matched array.

Margin lost to wiring
   The first drawing left 43.9 deg of input-regulation margin at fast_hot after extraction, against
   65 deg on the schematic, from about 115 fF of wiring on GATEP and GATEN and 100 fF on MIRRORP and
   MIRRORN. Those devices now sit at the channel end of their rows with their columns first, which
   brought the nets to about 43 and 36 fF and the margin to 57.5 deg.

Substrate ties too far
   Tall fingers of the regulation pair lay more than 20 um from the tie strip (LU.b), and a row with a
   single small device had no tie. Pieces of ptap now sit between the gate bars and the gate tracks and
   reach 2 um past each row end.

Ties not connected
   The stub to each tie started 0.03 um outside the tie's Metal1, so the PMOS wells were cut off from
   VDD in LVS. The stub now starts at the middle of the tie.

Buried-layer gaps
   Well ties placed inside the PMOS rows left nBuLay gaps of 1.4 um against 1.5 um (NBL.b). Each PMOS
   row has one ntap strip, 1 um tall.

Via off the grid
   A via centred 2.5 nm off the grid snapped to 0.185 um (V1.a). Centres are snapped before the
   half-width is added.

Operating points
----------------

Slow cold start of the A nodes
   With EN high from the first instant (no precharge), the A nodes charge from 1 uA sources into the
   node capacitance and need tens of microseconds to reach VCM. The default 10 us transient operating
   point stopped on that ramp, in a state with the A nodes near 0.6 V, and the loop bench read 9 dB of
   loop gain. The AC benches take their operating point from a 25 us transient. In use, the precharge of
   A+ and A- while EN is low avoids the ramp, and the pin table requires EN low while VDD ramps.

Direct operating point with nodesets
   A direct operating point of the loop bench with every signal node set to VCM by .nodeset failed
   gmin and source stepping and fell back to a 10 us transient that left the A nodes at 0.47 V (tt). The
   AC benches keep a long transient and print the node-A and output common-mode voltages they ran at
   (acm_mv, ocm_mv), which match the pulse bench's settled values within a few millivolts.

Length of the AC operating point
   The 60 us transient of the loop, cmloop, noise and cmrr benches took most of two minutes a run. A
   25 us transient gives the same figures to the printed digits: loop gain_db, pm_deg, gm_db and pm4_deg
   at slow_cold and fast_hot, cmloop pm_deg at fast_hot (57.012 deg), noise in_rms_na at tt (1.0534 nA),
   and acm_mv within 0.1 uV (`signoff sim` of each bench before and after). A 10 us transient read
   77.1 dB of gain-4 loop gain against 85.2 dB at tt (model bench run).

Settling at slow_cold
---------------------

The first circuit settled in 1.61 us at tt and 0.92 us at fast_hot but in 2.07 us at slow_cold, judged
on a second pulse. The output's last approach followed the gain-4 loop (crossover near 0.39 MHz), whose
crossover the 10 dB gain-margin row held near a quarter of 1.7 MHz. Three attempts with the node-A
capacitance (3 x 7.8 pF: 2.19 us, the hold capacitor floating in power-down: 2.23 us, 3 x 7.4 pF: 2.07 us)
did not meet the row, so the non-dominant poles were moved instead: the regulated input pole with the
photodiode from 9 to 16 to 20 MHz, the mirror poles from 15 to 25 MHz to above 40 MHz, and then the
node-A capacitance from 22.2 to 12 pF. The unity-gain loop now crosses near 2.7 MHz with 14.9 dB or more
of gain margin, and both pulses settle in 1.07 to 1.13 us at the three corners.

Benches
-------

DC sweep of the gain bench
   A DC sweep from -2.4 uA to +2.6 uA of photocurrent failed to converge at its second point, and its
   first operating point needed ngspice's transient fallback. The gain bench is now a transient from
   power-down with two held input levels, and its figures are the means over the last 0.5 us of each.

Open-loop CMRR bench
   With the loop opened by 1 TH inductors and 1 TF capacitors, the transient operating point could not
   settle (the loop stays open through the whole transient) and the runs did not finish in 25 minutes.
   The bench now closes the unity-gain loop and takes the ratio of the differential and common-mode
   responses, which share the same 1 + T.

Overload staircase started too early
   The first level of the overload staircase ended 2 us after EN, while the held DAC line of the time
   was still waking, so the small-signal gain read 1.5 instead of 4. The staircase starts 5 us after EN.

Trim search run time
   Each operating point of the search came from a 60 us transient, about 2 minutes under load. The
   search then seeded every later operating point from the node voltages of the first one.

Trim operating points that failed
   With the faster input stage and mirrors, 6 of 10 trim samples at slow_cold stopped with a transient
   operating point that failed on 'timestep too small', at various codes and temperatures. Each reading
   is now a power-up from the power-down operating point, as the tester sees it, averaged over its
   last microsecond and refused if it still moves by more than 2 nA.

Shorter trim power-ups
   A 7 us power-up with a largest time step of 100 ns in place of 12 us and 20 ns read every code of a
   nominal part at slow_cold within 0.2 nA and took 2.5 in place of 3.9 minutes, but in the fresh-clone
   CI run of commit 97916f6 four of 30 samples still moved 2.1 to 2.2 nA over the last microseconds of
   the shorter power-up (at 85 C or at code 32), and one power-up stopped on a small time step at
   -20 C. The power-up is 12 us again, with the 100 ns step, and a power-up that stops is run once more
   with 20 ns. All 30 samples then finished, the one at -20 C on its second try, in 99 core-minutes
   against about 145 before (`signoff sim signoff/diecoa.toml trim`).

Model
-----

Model bench run time
   Two 60 us optran operating points, one for each AC run of the loop, took most of two minutes. The
   bench now runs both injections and the closed-loop transistors in one AC run, after a 25 us optran
   that gave the same gain-4 loop gain as 60 us at tt (85.19 dB, 81.14 deg); 10 us read 77.1 dB.

Input pole taken from the fit
   A fit of three free poles to the loop gain put the upper two at 6.9 and 14.3 MHz at tt and at one
   frequency at fast_hot, and naming the lower one the input pole gave 576 ohm for each input. The
   input node's own impedance reads 168 ohm there, so the input pole lies near 24 MHz. rin now comes
   from that impedance, and the fit holds the input pole.

IREF pin voltage read as its current
   A control-block vector named iref shadowed the node voltage v(IREF), so the pin voltage read 5 uV
   and the model's IREF pin became a 1 S load. The vectors now carry names that no node has.

Node-A hold released with the bias state
   With node A's hold conductance scaled by one minus the bias state, it bled node A for microseconds
   after EN, and the model's pulse settled to 0.2 uA in 1.14 us. The hold now follows EN itself, as the
   precharge switches do, and only the output stage's transconductance follows the bias state (1.04 us
   at tt, against 0.66 us on the transistors).

Planted fault for the model
   A compensation plate left out of A+ alone, and one plate left out of each A node, both break the
   unity-gain gain margin, but the model bench stopped on both because two poles no longer follow the
   loop gain (the fit missed by 11.3% and 9.0% at tt, model bench on patched copies of commit 1056d94),
   so neither moved a figure of the model. The
   2R1 unit left out by the feedback generator moves the model's closed-loop gain, r1 and bandwidth
   with the circuit (4.31, 22.3 kohm and 0.74 MHz at tt) and is caught by the pulse gain, so it is the
   fault that moves the model. The plate left out of A+ stays as the second circuit fault.

Pulse train record times
   wrdata's default ten digits printed neighbouring time points near one second alike, and the
   measurement refused the record. The record deck prints 15 digits.

Rule measurements
-----------------

Rule bench without its cell
   The first run of the rules bench stopped with 'bench rules needs cell', which `signoff validate`
   had not flagged. The bench names input_stage as its cell.

Rule figures not tied to the circuit
   signoff gave the rules bench no value because the command never read $SIGNOFF_NETLIST, so its
   figures could have belonged to another layout. The script now reads the extracted netlist and
   stops unless it holds a subcircuit named after the GDS top cell with every port labelled there.

Wide lines facing each other
   With KLayout's default shielding the drawn copy of a wide line hid it, and two wide Metal2 lines
   0.2 um apart gave no violation. The separation check runs unshielded. The kit's own Mn.e statement,
   run on the same test layout, flagged only the narrow line beside the wide one, so the kit's M1.e
   to M5.e miss wide-to-wide spaces between 0.21 and 0.24 um that the plain space rules do not catch.

Run name in the ambient table
   A run name with a comma split the run column of doc/settling_ambient.csv into two fields. The
   generator now refuses such a name.

Drawn signal path
-----------------

Output range with 2 uA of ambient
   With 2 uA of ambient photocurrent and trim code 32 the 20 uA step took the output to about 36 uA,
   the end of the output stage's 35 to 37 uA linear range (its sources of 16 and 20 uA clipped near
   39.5 uA), where the loop gain collapses, and the pulse settled in 2.34 us at tt and 3.41 us at ss,
   3.0 V, 85 C. The top sources now carry 21 uA and the bottom sinks 25 uA, with the inverters at a
   lower gm/ID so that their transconductance stays. The first attempt met the limit: 1.18 us at tt,
   1.06 us at slow_cold and 1.06 us at fast_hot (`signoff sim signoff/diecoa.toml pulse --at
   ambient=2e-6 --at code=32` on commit f83dd45, input stage extracted), with the unity-gain margin
   at ff, 3.0 V, 85 C at 10.77 dB against 10.87 dB before, and the linear range 45.7 uA at tt and
   44.5 uA at ss, 3.0 V, 85 C (overload bench on commit 68c2a33, four blocks extracted).

Trim code changed in a paused run
   Changing the code between readings with `alter` on the bit sources of a paused transient stopped
   on a time step too small at node VCM for some changes (63 to 0, 31 to 32), with a step, a 20 ns
   ramp or a 1 us ramp alike, while the same changes programmed into one transient ran. The bit
   sources and the added input are now external sources whose values the procedure gives ngspice,
   ramped over 0.2 us, so nothing is altered in the paused run.

Rows held to undrawn fixture blocks
   The output stage's and the trim DAC's benches need the bias block (and the output stage's also
   cmfb and the feedback network) from their schematics. Listed as cells, the undrawn blocks hold
   each block's row to the schematic, so signoff fails it although its figure is met with the block
   extracted. Taking them out of the list and including them in the deck would hide them from that
   guard, so they stay listed and the two rows stand in signoff/pending with their figures until the
   blocks are drawn. The mirrors' bench feeds its bias lines from sources instead.

Latch-up ties in the mirrors' VDD well
   A VDD well holding about ten small PMOS had one tie strip at its left end, which left P+ diffusion
   more than 20 um from a tie (LU.a, 10 hits). A well now starts a new tie strip before any device
   that would end more than 15 um past the last one.

Mirror pole lost to routing
   With every row centred, the extracted pole at fast_hot was 33.1 MHz against 37.8 MHz on the
   schematic, mostly from long XP, XN, YP and YN tracks and 10 to 13 fF between the two sides. The
   MOS rows now end at the columns and the cascodes share the PMOS row, which gives 35.6 MHz.

Trim DAC diode off the bits' centre
   With the switches on one side of each unit the diode's centroid sat 2.13 um from the bits'. Each
   unit now sits between its two switches, and the diode and every bit share the array centre.

Trim line landing with the array extracted
   With the four drawn blocks extracted, the trim line NBT was still 3.2 % short of its level when the
   wake-up window closed at typical_bcs, and the bias lines took 0.346 us against 0.3 us. The drawn
   array adds gate and wire capacitance that the 16 uA landing copy no longer charged in the window.
   The copy now runs at 24 uA with its diode scaled to match, which gives 0.259 us at typical_bcs and
   0.296 us at slow_hot (the crossings run on the netlists of commit c28d608, doc/crossings.rst).

Operating point stalled at ss, 3.6 V, -20 C
   With the drawn blocks extracted, the long transient that sets the operating point of the ac benches
   (cmloop, loop, cmrr, noise and the model's own ac run) stopped with "timestep too small" at
   slow_cold_high. Its largest step is now 20 ns instead of 100 ns, and the run goes through
   (cm_phase_margin 56.0 deg there in the crossings run on the netlists of commit c28d608).

Power-up steps at ss, 3.6 V, -20 C
   With the drawn blocks extracted, the model's power-up transients stopped with "timestep too small"
   at slow_cold_high, 0.22 us after EN, when the wake-up window closes. Either of the runs at codes 63
   and 32 with the overload failed, depending on the order of the runs, and each went through with a
   largest step of 10 ns instead of 20 ns.

Route loads missing from the common-mode loop
   When the estimated routes between blocks moved into cells/coa.sp, the common-mode loop bench, which
   places the blocks itself to open the loop, lost them. The routes are now a subcircuit that both the
   macro and that bench place. The input stage's loop bench (inloop) places the input stage alone and
   carries no route loads, so its margin is read without them.

Planted plate fault on the schematic of a drawn block
   The planted fault that leaves one node-A compensation plate out edited only cells/mirrors.sp. Once
   the mirrors were simulated extracted from their drawing, the copy still drew both plates, the
   unity-gain margin held, and the fault went uncaught (the fresh-clone run of cab08b9). The planted
   patch now leaves the plate out of the netlist and of the drawing's row, and the fault rebuilds the
   mirrors' GDS in its copy before the benches run.
