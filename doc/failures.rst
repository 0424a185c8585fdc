Design failures
===============

Each note records a design that failed in simulation, its cause and the fix that stands in the netlists.
They were met while the first cut of every block was brought up at the three corners. The figures of the
block notes come from block test runs outside the project's benches, with ideal stand-ins around the
block; those of the loop, operating-point and settling notes come from `signoff sim
signoff/diecoa.toml BENCH --corner CORNER` on the netlists of the time.

Input stage
-----------

Regulation gain set by rppd
   A 125 kohm rppd load gave the regulation amplifier a gain of 5.3 and left 30 deg of margin at 1 to
   2 pF per input. The common-gate device's gate-source capacitance fed through, XP added Miller
   capacitance, and the rppd added its own. The gain is now about 4, set by a triode PMOS, with 50 fF on
   the common-gate gate and a short amplifier mirror.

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

Trim DAC
--------

Slow wake-up of the unit gates
   About 5 pF of unit gates charged from the 1 uA line took about 3 us to come within 1%, so the pulse
   settled only after 3.4 us. A kick capacitor from EN overshot by up to 190% at fast_hot. The DAC now
   keeps its gate charge through power-down: EN opens the common source of the diode and the units and
   isolates the gate line, and the units conduct at once when EN rises. The first pulse after power-up
   still charges the line from zero, and the pulse bench reports it apart (settle_first_us).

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
   At gm/ID 16 and L = 2 um the NMOS mirror's pole was 9.6 MHz. It now runs at gm/ID 10 with 0.5 V of
   degeneration (21 to 23 MHz). At 0.55 V of degeneration it left saturation at 14 to 16 uA of input, so
   the degeneration is 0.5 V and the cascode gate 0.15 V higher.

Node-A capacitance
   With 17 pF a node the unity-gain loop crossed at 2.1 MHz and kept 8.9 dB of gain margin, short of
   10 dB, and with 21 pF it kept 9.8 dB at fast_hot. Three plates of 7.4 pF a node (22.2 pF) bring the
   crossover to 1.7 MHz and the margin to 10.3 dB at fast_hot.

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
   Plain mirrors took 250 to 280 ns to wake, because the receiving diodes charge from 1 to 2 uA. A timed
   boost runs every line at five times its current for about 50 ns. A 62 ns window overshot the
   receivers and cost 60 ns to recover, and a boost on NBT overshot to 8x, so NBT is not boosted.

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

Operating points
----------------

Slow cold start of the A nodes
   With EN high from the first instant (no precharge), the A nodes charge from 1 uA sources into about
   23 pF and need tens of microseconds to reach VCM. The default 10 us transient operating point stopped
   on that ramp, in a state with the A nodes near 0.6 V, and the loop bench read 9 dB of loop gain. The
   AC benches now take their operating point from a 60 us transient. In use, the precharge of A+ and A-
   while EN is low avoids the ramp.

Settling at slow_cold
---------------------

The duty-cycled pulse settles in 1.61 us at tt and 0.92 us at fast_hot but misses 2 us at slow_cold. At
slow_cold the output's last approach follows the time constant of the gain-4 loop (crossover near
0.39 MHz, 0.41 us), and the node-A differential voltage follows it too, so no slow internal node sets the
tail; the wake-up before it is longest at that corner. The gain-4 loop crosses at a quarter of the
unity-gain crossover, which the 10 dB gain-margin row at fast_hot holds near 1.7 MHz. The first attempt's figure comes from a whole `signoff run
signoff/diecoa.toml`, the two others from `signoff sim signoff/diecoa.toml pulse --corner slow_cold` on a
copy of the project with the change applied, and the third is confirmed by the fresh-clone `.ci/run` of
commit aefca7c:

1. Node-A capacitance of 3 x 7.8 pF a node: 2.19 us (and 10.8 dB of gain margin at fast_hot).
2. The same with the input stage's hold capacitor left floating in power-down instead of precharged to
   VDD: 2.23 us, so the hold node's recovery is not the cause.
3. Node-A capacitance of 3 x 7.4 pF a node: 2.07 us (10.3 dB at fast_hot). This is the netlist as it
   stands.

A node-A capacitance of 3 x 7.0 pF would cross faster but left 9.8 dB at fast_hot. Meeting both rows
needs the non-dominant poles higher (the regulated input pole with the photodiode, near 9 MHz, and the
mirror poles near 15 to 25 MHz), so that the unity-gain loop can cross near 2 MHz with 10 dB of gain
margin. The row stays on the pending list with its best figure.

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

Trim search run time
   Each operating point of the search came from a 60 us transient, about 2 minutes under load. The
   search now seeds every later operating point from the node voltages of the first one, and checks
   that the reloaded deck gives the same output at code 32, so the sample's mismatch is unchanged.
