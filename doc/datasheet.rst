diecoa datasheet
================

.. |run| replace:: the fresh-clone `.ci/run` of commit 323ae4c

diecoa is a fully differential current-mode operational amplifier for the photodiode receiver of a
pulse oximeter. It takes the photodiode's current across two regulated inputs and delivers four times
that current, differentially, into the ADC's input resistors. It is a hard macro on the sg13_hv
devices of IHP SG13G2. The amplifier is powered only while EN is high, so that between LED pulses it
draws a few nanoamperes, and it settles within about 0.56 us of EN. Its input offset current is
trimmed once, at 27 C, by a 6-bit current DAC whose bits are pins.

Application
-----------

In a pulse-oximetry front end an LED is pulsed for a few microseconds, a hundred or more times a
second, and the photodiode's current is sampled near the end of each pulse. diecoa sits between the
photodiode and the ADC. EN is raised with the LED drive, the output is sampled once it has settled,
and EN is lowered with the LED. The ambient light adds a steady current of 0.1 to 2 uA that the
receiver subtracts from a dark sample.

::

    LED driver ----> LED ~~~> photodiode (20 pF)
                                 |      |
                                INP    INN        EN  TRIM5..0  IREF (5 uA)
                                 |      |          |     |       |
                              +--+------+----------+-----+-------+--+
                              |               diecoa                 |
                              +--+------+---------------------------+
                                 |      |
                               OUTP   OUTN ----> ADC inputs, 10 kohm || 1 pF to VCM each

Block diagram
-------------

::

            +-------------+ XP  +------------+ AP  +---------------+  OUTP
 INP ------>| input_stage |---->| mirrors    |---->| output_stage  |
            | INP, INN at |     | ratio 0.5  |     | FCS_P, FCS_N  |  OUTN
 INN ------>| VCM         |---->| cmim at A  |---->|               |
            +-------------+ XN  +------------+ AN  +---------------+
               ^      ^               ^                 |  FBP, FBN
               |      +----- feedback (rsil): FBP-R2-INP, FBN-R2-INN, FBP-2R1-FBN
 trim_dac -----+             cmfb: output and node-A common-mode loops
 (TRIM5..0)                  bias: IREF, EN -> every block; A+ and A- held at VCM while EN is low

The block currents are each block's own supply current at tt, read by the common-mode loop bench
of |run|. With IREF's 5 uA the whole macro draws 169.2 uA at tt (pulse.idd_ua). Four blocks are
drawn (input_stage, mirrors, output_stage and trim_dac), and every figure of the whole circuit below
simulates them from their extracted layouts.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 16 14 70

   * - Block
     - Current
     - Function
   * - input_stage
     - 41.0 uA
     - Two regulated common-gate inputs held at VCM, with 20 uA sinks and a regulation amplifier each.
   * - mirrors
     - 49.8 uA
     - High-swing cascode PMOS and NMOS mirrors with a ratio of 0.5 onto the nodes A+ and A-, each
       compensated with 12 pF of cap_cmim and clamped to the other within about 1 V.
   * - output_stage
     - 51.8 uA
     - Two class-AB floating current sources, each of two matched CMOS inverters, that drive the
       outputs and return the same currents to FBP and FBN.
   * - feedback
     - none
     - rsil network: 17 units from FBP to INP and from FBN to INN, 11 units between FBP and FBN, which
       set 1 + R2/R1 = 4.09 and a closed-loop gain of 4.0 with the loads.
   * - cmfb
     - 11.4 uA
     - The output common-mode loop, through two 500 kohm rhigh resistors, and the node-A loop.
   * - trim_dac
     - 1.26 uA from the inputs
     - 63 units of 20 nA on the line NBT, each steered into INP or INN by the code, so that a code
       moves the differential input current by 40 nA.
   * - bias
     - 10.3 uA
     - Reference mirror, power-down switches, the precharge of A+ and A- and the wake-up timer that
       lands every bias line within 0.3 us of EN.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 11 20 53

   * - Pin
     - Direction
     - Level
     - Function
   * - INP, INN
     - input
     - VCM
     - Photodiode, anode on INP. The input regulation is stable with the inputs open and with 0.5 to
       20 pF across them.
   * - OUTP, OUTN
     - output
     - VCM +/- 0.2 V
     - Output currents into 10 kohm to VCM in parallel with 1 pF each.
   * - VCM
     - input
     - VDD/2
     - Mid-rail, the return of the loads. The macro draws no DC current from it. Each EN edge draws
       charge from it, so drive it from at most 1 kohm, as the benches do. From 100 kohm the pulse
       settles later than 2 us.
   * - IREF
     - input
     - about 0.8 V
     - 5 uA sourced into the pin from a PMOS source while EN is high. The pin opens while EN is low,
       so it rises to the source's supply.
   * - EN
     - input
     - 0 or VDD
     - High powers the amplifier. It must be low while VDD ramps.
   * - TRIM0 to TRIM5
     - input
     - 0 or VDD
     - Offset trim code, TRIM5 the MSB. Static in use.
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V, 0 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Greatest
     - Unit
   * - Supply VDD
     - 3.0
     - 3.6
     - V
   * - Ambient temperature
     - -20
     - 85
     - C
   * - Reference current into IREF
     - 5
     - 5
     - uA
   * - Capacitance across INP and INN
     - 0
     - 20
     - pF
   * - Ambient photocurrent
     - 0.1
     - 2
     - uA
   * - Differential output current, linear within 1%
     -
     - 40
     - uA

The sg13_hv devices are rated for a nominal 3.3 V. The specification's supply range reaches 3.6 V,
and every device between the rails sees the whole supply while the macro is powered down. All figures
below hold at 3.6 V in simulation, but device lifetime at 3.6 V is outside what this datasheet covers.
No absolute maximum ratings are given beyond those of the devices.

.. include:: characteristics.rst

Notes on the table. The pulse bench steps the photocurrent by 2.5 uA over 100 nA of ambient with the
trim code at 32, where a trimmed part sits, so its settled differential output is about 20.9 uA at
tt, and the 1% band is 0.2 uA. Settling counts from EN, with the step applied at EN's rise. A step that
starts while EN is low charges the photodiode through the input hold switches and settles later. The
ambient row runs the same pulse over 2 uA of ambient, the top of the receiver's range. The
specification's noise figure is a .noise estimate of the input-referred current over 100 Hz to
100 kHz. The ADC's resistors see the whole band, so the table also gives the output noise
integrated to 100 MHz and its input-referred equal (the output figure over the DC transimpedance).
ngspice has no periodic noise analysis and its devices are silent in a transient. Every figure is
from |run|, except the curves that name another run.

Typical performance curves
--------------------------

.. figure:: views_tt.png

   The pulse and the loop gain at tt with the four drawn blocks extracted and on their schematics.

.. figure:: pulse_corners.png

   Differential output current after EN at the three corners, for a pulse from the power-down
   operating point and for a pulse after 8 us of power-down, with the 1% band.

.. figure:: loop_gain.png

   Loop gain and phase of the unity-gain loop and of the gain-4 loop through the rsil network.

.. figure:: settling_ambient.png

   Settling after EN against the ambient photocurrent at tt, slow_cold and fast_hot, trim code 32
   (`make ambient`, doc/settling_ambient.csv).

.. figure:: offset_trim.png

   Input-referred offset current before and after trim over 10 mismatch seeds at each corner, and
   after trim with 1 uA of offset added.

.. figure:: noise_density.png

   Input-referred noise current density at the three corners to 100 MHz (.noise estimate).

Power-down and wake-up
----------------------

While EN is low every bias line is pulled to its rail, the output stage is off, A+ and A- are held at
VCM and IREF is released, so the macro draws only leakage. No bias line holds charge through
power-down, so the first pulse after a long power-down settles as fast as a repeated one. When EN
rises, a wake-up timer of about 0.2 us drives every bias line to its level with copies of its
receiving device, and the loops then settle the output. The energy from EN to a settled output is
about 0.31 nJ at tt.

EN must be low while VDD ramps. With EN tied to VDD there is no precharge of A+ and A-, which then
reach VCM only from small sources, and the output is valid only 14.8 to 18.2 us after the start of a
10 us ramp.

Offset trim
-----------

The trim DAC adds 40 nA of input current a code, from -1.26 uA at code 0 to +1.26 uA at code 63, with
code 31.5 at zero. The production procedure runs once at 27 C with the inputs open and the outputs
into their loads:

1. Power the part up from power-down at each trial code, raise EN, and read the differential output
   current averaged over the last of the 11 us that follow.
2. Find the code by successive approximation from the MSB, keeping each bit while the output stays at
   or below zero, then keep the nearer of that code and the next one up.
3. Write the code to TRIM5 to TRIM0 and hold it there.

diecoa/trim.py is the procedure, and the trim bench runs it on 10 mismatch seeds at each corner, with
the result checked at -20, 27 and 85 C. A part with 1 uA of offset added, far from mid-code, trims as
well.

Use rules
---------

- EN low while VDD ramps. The repeated-pulse figures are for 8 us of power-down between pulses;
  shorter power-down times were not simulated.
- TRIM0 to TRIM5 static while EN is high. Each code moves the output by 160 nA, and a change while
  EN is high was not simulated.
- IREF from a current source that can rise to VDD when the pin opens.
- Ambient photocurrent at most 2 uA. The pulse settles within 2 us from 0.1 to 2 uA at tt, slow_cold
  and fast_hot (the ambient sweep), and at 2 uA at every crossing, with nominal devices. Over mismatch
  at ss, 3.0 V and 85 C with 2 uA of ambient, a part can take longer than 2 us.
- A differential input beyond about 11 uA drives the output past its linear range (45.3 to 45.8 uA of
  output). After an input of four nominal steps the output returns within 1% in at most 2.6 us
  once the overload ends.

Behavioural model
-----------------

model/diecoa.va is a Verilog-A model of the macro for OpenVAF, with the pins of the diecoa subcircuit
in the same order (`make model` compiles it to build/model/diecoa.osdi, and ngspice loads it with
`pre_osdi`). It holds the regulated inputs, the mirror pole, the gain and capacitance of nodes A+ and
A-, the output stage with its current limit, the rsil network, the offset current and the trim step
read from the TRIM pins, and a wake-up that follows the EN voltage through the bias time constant,
with the supply current following it. The document "Verilog-A model" gives its equations.

The model bench takes every parameter from short simulations of the transistors at the same corner
and in the same run, then runs the model and the transistors in one closed-loop gain-4 bench. The
table above gives both -3 dB bandwidths and their difference. The model's wake-up is a first-order lag,
so its pulse settles later than the transistors' and it does not stand in for the settling figures.

Records too long for sign-off run through the model. `make records
MODEL_RUN=build/signoff/diecoa/spec/model/tt`, with the parameters of the tt model bench of |run|,
gave:

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Record
     - Model
   * - Modulation depth recovered from 100 LED pulses over 1 s with a 1% cardiac modulation at 1.2 Hz
       (LED-on minus dark sample of each pulse)
     - 0.999998%
   * - Worst pulse against the DC gain times its input at the sample
     - 0.00060%
   * - Deviation from a straight line up to 20 uA of output
     - 0.00029% of 20 uA
   * - Output within 1% of the line
     - up to 48.9 uA

The model is linear below its smooth output limit and has no noise, so these records show that the
duty-cycled sampling recovers the modulation and where the model's limit lies. The transistors' own
linear range is the overload bench's figure in the table above. No record failed.

Layout
------

Four of the seven blocks are drawn, each by its own script in layout/ into a hard block that passes
the kit's DRC and matches its schematic in LVS. The routes between blocks stand as estimated loads in
cells/coa.sp until the macro is assembled, and the bias block, cmfb and the feedback network are
simulated from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Block
     - Area (um2)
     - Matching
   * - input_stage
     - 77,911
     - Sinks in two rows in common centroid, the other matched sets in one-row common-centroid arrays
       with end dummies.
   * - mirrors
     - 124,058
     - XP and XN units interdigitated, each PMOS unit in a well on its own source, degeneration
       interleaved, node-A plates and bypass capacitors in mirror image.
   * - output_stage
     - 18,825
     - Each floating source's output and feedback inverters in common centroid with end dummies, the top
       sources and bottom sinks matched.
   * - trim_dac
     - 67,214
     - The 63 units and the diode's 50 in one array with dummies, every bit symmetric about the centre.

The project's own rule script (layout/rules.py) measures the largest distance from N+ diffusion
outside an NWell to a substrate tie (LU.b) and the spaces beside wide metal on each GDS. The table
above gives its figures. The plots below are drawn by `make layout-plot` from the GDS built at commit
323ae4c, whose layout scripts and netlists are those of |run|.

.. figure:: input_stage_layout.png

   The drawn input stage.

.. figure:: mirrors_layout.png

   The drawn mirrors.

.. figure:: output_stage_layout.png

   The drawn output stage.

.. figure:: trim_dac_layout.png

   The drawn trim DAC.

Verification
------------

The rows of the table are held by `signoff run` at the three corners tt (tt devices, 3.3 V, 27 C),
slow_cold (ss, 3.0 V, -20 C, worst-case passives) and fast_hot (ff, 3.6 V, 85 C, best-case
passives), with 10 fixed mismatch seeds where matching matters. The crossings of supply, temperature
and passives are run by `make crossings` and recorded in the document "Crossings", where every row
holds. Three planted faults, each a slip applied to a copy of the project, must be caught by the run: a
2R1 unit left out by the feedback generator (caught by the closed-loop gain), one compensation plate
left out of A+ (caught by the unity-gain gain margin) and a row of substrate ties left out of the
drawing (caught by the LU.b figure). Antenna rules, device reliability, the routes between blocks
and the bias block, cmfb and the feedback network as drawn layout are not covered. The output stage's
clipping current and the trim DAC's wake-up are met with the block extracted, but their benches also
simulate the bias block (and for the output stage cmfb and the feedback network) from its
schematic, so those two rows stand open in signoff/pending until those blocks are drawn.
