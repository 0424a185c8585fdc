Verilog-A model
===============

model/diecoa.va is a behavioural model of diecoa for OpenVAF, with the pins of the diecoa subcircuit in
the same order. `make model` compiles it to build/model/diecoa.osdi, and a deck loads it with
`pre_osdi` in its control block. The model is continuous in time: every state is a `ddt` on an internal
node and every switch is a tanh of a pin voltage, because OpenVAF compiles the event functions but
ngspice gives wrong answers with them.

Signal path
-----------

Each input is held at VCM through the regulated input resistance rin, which with the 20 pF photodiode
sets the input pole 1 / (4 pi rin Cpd). The differential current through the two rin, plus the offset
and the trim DAC's share, is the error current. It passes the mirror pole fmirror and is copied with the
current gain ka into node A+ and A-, each loaded by ra and ca. The output stage turns the node-A voltage
into equal and opposite currents out of OUTP and OUTN and into the feedback terminals, with the
transconductance gmo and the smooth limit ilim (a tanh), and rout stands for the averaging resistors
between the outputs. The feedback terminals return through r2 to their own inputs, with 2 r1 between
them, as the rsil network does. The open-loop current gain is ka ra gmo, the dominant pole is
1 / (2 pi ra ca) and the closed-loop gain is (1 + r2/r1) times the load's share of the output current.

The trim code is read from TRIM0 to TRIM5 against VDD/2 with a smooth step, and adds
(code - 31.5) itrim to the error current, with ioffset.

Wake-up
-------

A smooth function of EN drives the bias state through a first-order lag of time constant tau. The output
stage's transconductance and limit, the offset and the trim current, the supply current and the IREF
current follow the state, and the supply current falls to ipd when it is off. Node A is held at rest
while EN is low, and the hold follows EN itself as the precharge switches do.

Parameters
----------

Every parameter comes from a run of the transistors at the same corner, made by the model bench
(`python3 -m diecoa.model`, bench model of signoff/diecoa.toml). The bench writes them to params.json
in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Parameter
     - Meaning
     - Taken from
   * - rin
     - regulated input resistance to VCM
     - the input node's impedance in the loop run, less the photodiode, at the loop's unity crossing
   * - fmirror
     - mirror pole
     - the loop-gain fit, with the input pole held
   * - ka, ra, ca
     - current gain into node A, its resistance and capacitance
     - ca from an ac run of the node-A cap_cmim of the mirrors, ra from the fit's dominant pole, ka from
       the fit's gain
   * - gmo
     - output transconductance, differential current over node-A voltage
     - the feedback-terminal current over the node-A voltage in the loop run, at 10 Hz
   * - rout
     - shunt between the outputs
     - the load current over the feedback-terminal current, and the load's resistance, in the loop run
   * - r2, r1
     - rsil network
     - an ac run of the feedback cell alone
   * - ioffset, itrim
     - input offset at mid-code, trim step
     - power-ups at codes 16 and 48 with the inputs open, output over the closed-loop gain
   * - ilim
     - output current limit of one output
     - a power-up with 20 uA of differential input, four nominal steps
   * - tau
     - bias time constant
     - the rise of the input stage's sink line NB1 after EN, by the area of its settling
   * - idd, ipd, iref, viref
     - VDD current on and off, IREF current and pin voltage
     - the power-up at code 16, over its last microsecond and before EN

The loop gain comes from the gain-4 loop opened for AC by double injection, as in the loop bench. The
regulated inputs are about 10 ohm each at DC, where the regulation amplifier's hold zero leaves its full
gain, and rise to about 170 ohm above 0.3 MHz at tt. rin is read at the gain-4 loop's unity crossing,
which puts the input pole with the photodiode near 24 MHz. With that pole held, the gain and two real
poles are fitted to the complex loop gain up to three times its unity crossing, where the fit stays
within 3% (1.9%, 1.6% and 2.9% at tt, slow_cold and fast_hot in the CI run of commit 416b2e8). The upper
fitted pole stands for the mirrors together with the feedback terminals and the other poles of the
loop, so fmirror reads lower than the mirrors alone. The fit refuses a loop that two poles cannot
follow: with one plate left out of A+ alone (the planted fault a_plate_missing) it misses by 11.3% at
tt, and the bench stops.

Agreement
---------

The transistors (diecoa with its own network) and the model run the same closed-loop bench: the
photodiode across INP and INN with an AC current on the 100 nA ambient, each output through a 0 V probe
into the ADC load, VCM from vdd/2 through 1 kohm, IREF from the fixture's source and TRIM at code 16.
bandwidth_error_pct compares the two -3 dB bandwidths of the differential output current, and row
model_agreement holds it to 15%.

The operating point of the transistor runs comes from a 25 us optran from a cold start, which gave the
same gain-4 loop gain as the loop bench's 60 us at tt. A 10 us optran left node A away from VCM and
read 77 dB of loop gain instead of 85 dB.

Records
-------

`make records` runs diecoa.records through the model with the parameters of the tt model run of
`signoff run`, or of the run folder given on the command line, and writes build/records/records.txt. It
runs a one-second train of 100 LED pulses, each with EN high for 12 us from power-down, and samples each
pulse's output with the LED on and dark, and it sweeps the differential input at DC for the linearity.

With the parameters of the tt model bench of the fresh-clone `.ci/run` of commit 416b2e8, the records
read:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Figure
     - tt
   * - modulation depth recovered from a 1% modulation (modulation_out_pct)
     - 0.999998%
   * - worst pulse against the DC gain times its input (settling_error_pct)
     - 0.00063%
   * - deviation from a straight line up to 20 uA (deviation_20ua_pct)
     - 0.00071% of 20 uA
   * - output within 1% of the line (linear_range_ua)
     - 36.9 uA

The model's wake-up is a first-order lag of the bias state, and its pulse from power-down settles to
within 0.2 uA 1.03 us after EN at tt (a scratch run of the model's pulse), where the pulse bench reads
0.61 us on the transistors in that CI run. The model
therefore does not stand in for the settling rows, and its samples are taken 7.5 us after EN.
