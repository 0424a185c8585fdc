Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation, and a second set
of cases was read against the plan later. Each row gives the failing case, its severity, the fix and the
bench or test that covers it. Figures quoted here come from the fresh-clone `.ci/run` of commit
aefca7c (`signoff run signoff/diecoa.toml`), except where a row says that a figure is a hand calculation
or comes from a block run outside the project's benches.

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
     - Bias lines are currents of 2 uA (1 uA for the DAC) into small local diodes, and every bench runs
       at TRIM = 16.
     - pulse.settle_us at every corner (row settling_time)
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
     - Units sized for about 2.5% matching.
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
     - The assembled loop is measured, not budgeted. The input stage's regulated pole with 40 pF sits
       near 9 MHz (input_stage at 42 uA; inloop.input_pole_mhz reads 8.5 to 10 MHz), the mirror poles near 15 to
       25 MHz (block runs of the mirrors with ideal stand-ins), and the node-A capacitance
       is 22.2 pF, which puts the unity-gain crossover near 1.7 MHz. The gain-4 loop then crosses
       near 0.4 MHz, and the duty-cycled pulse settles in 1.61 us at tt and 0.92 us at fast_hot but in 2.07 us
       at slow_cold, which stays on the pending list (see the design-failure notes).
     - loop.pm_deg, loop.gm_db and pulse.settle_us at every corner
   * - D1
     - The input regulation needs 16 uA in each common-gate device for its pole with 40 pF, and the
       bias lines need 2 uA each to wake in 0.3 us.
     - medium
     - The input stage takes 42 uA (within the 44 uA allowed) and the bias block about 20 uA with its
       lines, so the total is 143 uA at tt (pulse.idd_ua) against the 125 uA budget and the 250 uA limit.
     - pulse.idd_ua (row supply_current)
   * - D2
     - Charging 5 pF of trim-DAC unit gates from its 1 uA line takes about 3 us (block run of the DAC),
       and the pulse bench at TRIM = 16 then settled only after 3.4 us at tt (`signoff sim`, DAC without
       the hold).
     - high
     - The DAC keeps its gate charge through power-down behind switches, as the plan allows. Because a
       held line is charged only by an earlier pulse, the pulse bench runs the plan's pulse twice (EN at
       1 us and at 21 us) and judges the second, which is duty-cycled use; the first pulse after power-up
       is printed as settle_first_us and gain_first. The hold time of the line between pulses is limited
       by junction leakage and is not yet characterised.
     - pulse.settle_us (row settling_time); pulse.settle_first_us printed
