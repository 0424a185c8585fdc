# diecoa

diecoa is a fully differential current-mode operational amplifier (COA) for the photodiode receiver of a
pulse oximeter, delivered as a hard macro on IHP SG13G2 sg13_hv devices. A photodiode connected across its
two inputs drives a differential current into two regulated inputs held at VCM; a differential
current-mirror transimpedance stage turns it into voltages on the compensated nodes A+ and A-; two class-AB
floating current sources deliver the output currents into the ADC loads and return the same currents to
the inputs through an rsil network that sets a closed-loop current gain of 4. The amplifier is powered only
while EN is high, and its input offset current is trimmed by a 6-bit current DAC whose bits are pins.

```
            +-------------+ XP  +------------+ AP  +---------------+  OUTP --> 10k || 1p to VCM
 INP ------>| input_stage |---->| mirrors    |---->| output_stage  |
  (PD 20p)  | INP, INN at |     | lambda 0.5 |     | FCS_P, FCS_N  |  OUTN --> 10k || 1p to VCM
 INN ------>| VCM         |---->| cmim at A  |---->|               |
            +-------------+ XN  +------------+ AN  +---------------+
               ^      ^               ^                 |  FBP, FBN
               |      +----- feedback (rsil): FBP-R2-INP, FBN-R2-INN, FBP-2R1-FBN
 trim_dac -----+             cmfb: output and node-A common-mode loops
 (TRIM5..0)                  bias: IREF, EN -> every block; A+ and A- held at VCM while EN is low
```

## Results

The figures below are from `signoff run signoff/diecoa.toml` and `signoff run signoff/input_stage.toml`,
run by `.ci/run` on a fresh clone of commit 416b2e8 (22 minutes, SIGNOFF PASS for both). Every bench of
the whole circuit simulates the input stage from its extracted layout and the other blocks as
schematics with estimated wire loads; the input stage's own row is extracted alone. Mismatch rows take
10 fixed seeds and give the worst sample. Each pulse figure is the worse of a pulse from the power-down
operating point and a pulse after 8 us of power-down. The supply current is held at tt only; the other
corners are printed for reference.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| closed-loop gain in the pulse (pulse.gain) | 3.92 to 4.08 | 4.010 | 4.027 | 3.980 |
| gain error over mismatch (gain.error_pct) | at most 2% | 0.35% | 0.78% | 0.58% |
| open-loop gain, unity-gain loop (loop.gain_db) | at least 55 dB | 97.7 dB | 97.7 dB | 96.7 dB |
| phase margin, unity-gain loop (loop.pm_deg) | at least 50 deg | 70.6 deg | 72.6 deg | 67.9 deg |
| gain margin, unity-gain loop (loop.gm_db) | at least 10 dB | 12.7 dB | 13.9 dB | 11.3 dB |
| phase margin, gain-4 loop (loop.pm4_deg) | at least 50 deg | 81.1 deg | 81.5 deg | 80.7 deg |
| common-mode loops, worst margin (cmloop.pm_deg) | at least 45 deg | 57.9 deg | 58.5 deg | 57.0 deg |
| input regulation, worst margin, extracted (inloop.pm_deg) | at least 45 deg | 58.9 deg | 60.1 deg | 57.5 deg |
| settling after EN to 1% (pulse.settle_us) | at most 2 us | 0.61 us | 0.60 us | 0.59 us |
| settling at trim code 63 (pulse_full.settle_us) | at most 2 us | 1.22 us | 1.30 us | 1.13 us |
| slowest bias line to 1% (pulse.bias_wake_us) | at most 0.3 us | 0.19 us | 0.19 us | 0.19 us |
| start-up with EN tied to VDD (startup.out_us) | at most 30 us | 14.5 us | 17.6 us | 15.0 us |
| overload recovery (overload.recovery_us) | at most 4 us | 2.78 us | 3.22 us | 2.36 us |
| linear output range (overload.linear_range_ua) | at least 30 uA | 36.6 uA | 35.9 uA | 37.1 uA |
| supply current (pulse.idd_ua) | at most 250 uA at tt | 159.6 uA | 157.7 uA | 161.4 uA |
| power-down current (powerdown.idd_na) | at most 100 nA at fast_hot | | | 4.6 nA |
| offset after trim (trim.offset_after_na) | at most 60 nA | 25.5 nA | 19.5 nA | 29.6 nA |
| offset after trim, 1 uA added (trim.far_offset_after_na) | at most 60 nA | 22.6 nA | 21.0 nA | 31.3 nA |
| input noise, 100 Hz to 100 kHz, .noise estimate (noise.in_rms_na) | at most 5 nA (stretch) | 1.05 nA | 0.96 nA | 1.16 nA |
| CMRR over mismatch at tt (cmrr.cmrr_db) | at least 40 dB (stretch) | 55.0 dB | | |
| model against transistors (model.bandwidth_error_pct) | at most 15% | 1.6% | 1.2% | 2.1% |
| closed-loop bandwidth, transistors (model.transistor_bandwidth_mhz) |  | 0.818 MHz | 0.783 MHz | 0.846 MHz |
| closed-loop bandwidth, model (model.bandwidth_mhz) |  | 0.805 MHz | 0.774 MHz | 0.828 MHz |
offset before trim tt: -195 to 133; all: -213 to 134
| offset before trim over 10 seeds (trim.offset_before_na) | reported | -195 to 133 nA | | |

The datasheet (doc/datasheet.rst) gives every characteristic with its least, typical and greatest value
and its view, from the same run, and the curves. At the five crossings of doc/crossings.rst (run on the
netlists of commit 1056d94, which are those of 416b2e8 except the AC benches' shorter operating-point
transient) every row holds: the bias lines land within 0.281 us, the output settles within 1.13 us,
starts within 16.1 us of a supply ramp with EN tied to VDD, recovers within 3.3 us after an overload of
four nominal steps, and keeps its gain within 1% up to at least 34.9 uA.

The Verilog-A model (model/diecoa.va, described in doc/model.rst) takes every parameter from short
block simulations of the same run, and its closed-loop gain-4 bandwidth lies within 1.2 to 2.1% of the
transistors'. `make records` runs what is too long for CI through it, with the parameters of that run's
tt model bench: a one-second train of 100 LED pulses with a 1% cardiac modulation gives back a
modulation depth of 1.0000% (0.0002% low), and a DC sweep keeps the output within 1% of a straight
line up to 36.9 uA. The model is linear and noiseless below its output limit, so these records check the
duty-cycled sampling and the model's limit, not the transistors' own linearity, which the overload
bench measures (35.9 to 37.1 uA).

Three planted faults, each a patch in tests/faults/ applied to a copy by `signoff run`, are caught in
that run: a 2R1 unit left out by the feedback generator (pulse gain 4.31, row function_tt), one
compensation plate left out of A+ (gain margin 7.8 dB at fast_hot, row unity_gain_margin), and the
substrate ties of one NMOS row left out of the drawing (LU.b 38.3 um, row latchup_tie_distance). The
first moves the model bench's figures with the circuit (closed-loop gain 4.31, r1 22.3 kohm, model
bandwidth 0.74 MHz, from `signoff sim signoff/diecoa.toml model --corner tt` on a patched copy of
commit 1056d94), which is why row model_agreement cannot catch it.

## Layout

The input stage is drawn by layout/input_stage.py, which reads every device from cells/input_stage.sp,
places the kit's PCells through KLayout's Python module and draws the wiring, ties and labels with
gdstk. The input sinks are drawn as ABBA over BAAB in two rows, the other matched sets as one-row
common-centroid arrays with a dummy at each end, and the matched resistors as interleaved segments. The
plot below is drawn from the built GDS by layout/plot.py.

![input stage layout](doc/input_stage_layout.png)

Two rules of the kit are also measured by the project's own script, layout/rules.py, which reads the
GDS with KLayout's Python module. It prints the largest distance from any part of N+ diffusion outside
NWell to a substrate tie (LU.b, at most 20 um) and the count of spaces below the wide-line rules of
Metal1 to Metal5 and TopMetal2, which are the figures of the rules bench in signoff/input_stage.toml. On
the drawn input stage, the CI run of commit 416b2e8 read 13.12 um for LU.b, on the NMOS row nearest the
PMOS row, and no wide-line space below its rule, and it printed no smallest space because no pair of
lines lies within twice a rule's space. The project contains no logic, because the trim bits and EN
are pins, so it has no logic fault and no OpenROAD flow.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | VCM | photodiode, anode on INP |
| OUTP, OUTN | output | VCM +/- 0.2 V | current into a 10 kohm rppd load to VCM in parallel with 1 pF |
| VCM | input | VDD/2 | mid-rail, return of the loads, draws no DC current |
| IREF | input | about 0.8 V | 5 uA sourced into the pin while EN is high, open while EN is low |
| EN | input | 0 or VDD | high powers the amplifier; must be low while VDD ramps, so that A+ and A- start from their precharge |
| TRIM0 to TRIM5 | input | 0 or VDD | offset trim code, TRIM5 the MSB, static |
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | |

## Use

Two commands set up a fresh machine and run the work. The first runs the main job, the pulse bench at the
typical corner, which prints the closed-loop gain, the settling time after EN and the supply current, and
writes doc/pulse_tt.png (the committed plot is drawn by `python3 -m diecoa.plot` from the tt pulse run of
the CI run of commit 416b2e8). The second runs the tests that CI runs.

    make pulse
    make test

Both install the Python packages of requirements.txt first and draw the input stage
(build/gds/input_stage.gds) and compile the Verilog-A model (build/model/diecoa.osdi). They need ngspice,
OpenVAF, KLayout's Python module, the IHP SG13G2 kit under $PDK_ROOT and the sign-off tool `signoff`, all
of which the machine image provides.

Runs too long for CI are make targets whose results are committed. `make crossings` runs every bench but
gain and trim at the crossings of the supply, temperature and passive ranges and writes
doc/crossings.rst. `make layout-plot` draws doc/input_stage_layout.png from the built GDS. `make records`
runs the pulse-train and linearity records through the Verilog-A model, with the parameters of the tt
model bench run of `make signoff`, and writes build/records/records.txt.
`make ambient` runs the pulse bench at the typical corner for six ambient photocurrents from 0.1 to 2 uA,
six runs side by side, and writes doc/settling_ambient.csv. `make figures` draws the datasheet's curves
into doc/ from a sign-off run folder, by default build/signoff/diecoa/spec (`RUN=...` names another, and
`RUN_NAME=...` the run printed on each figure), and `make characteristics` writes the datasheet's table
of characteristics (doc/characteristics.rst) from the same folder and the input stage's run
(`STAGE_RUN=...`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, to judge the design. CI builds
everything from source, runs the tests, then runs `signoff run` on each configuration in signoff/:
diecoa.toml holds the whole circuit's rows, with the input stage simulated from its extracted layout, the
model bench and two planted circuit faults, and input_stage.toml holds the drawn input stage's DRC, LVS, extraction, its own regulation row, the two rule
rows and a planted layout fault (tests/faults/) that the LU.b row must catch. The last
line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending with its reason, which CI prints.

    make signoff

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block, sizes with their reasons beside each device; the two regular arrays (feedback, trim_dac) are typed out by the scripts beside them |
| benches/ | ngspice decks, the shared bench fixture, the pulse circuit shared by two decks and the trim circuit |
| layout/ | the drawing script of the input stage, the script that plots it and the rule script |
| sizing/ | gm/ID table generator and the sizing script with one table a block |
| model/ | the Verilog-A model, compiled by `make model` |
| diecoa/ | Python: the bench measurements, the production trim procedure, the model bench, the records, the crossings run, the datasheet table and the plots |
| signoff/ | the two configurations, the locked limits copies and the pending list |
| tests/ | pytest cases, tests/cases/ for inputs written here, tests/faults/ for the planted faults |
| doc/ | the datasheet, architecture as built, the model, design review table, design-failure notes, the crossings record and plots |
