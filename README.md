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
  (PD 20p)  | INP, INN at |     | ratio 0.5  |     | FCS_P, FCS_N  |  OUTN --> 10k || 1p to VCM
 INN ------>| VCM         |---->| cmim at A  |---->|               |
            +-------------+ XN  +------------+ AN  +---------------+
               ^      ^               ^                 |  FBP, FBN
               |      +----- feedback (rsil): FBP-R2-INP, FBN-R2-INN, FBP-2R1-FBN
 trim_dac -----+             cmfb: output and node-A common-mode loops
 (TRIM5..0)                  bias: IREF, EN -> every block; A+ and A- held at VCM while EN is low
```

## Results

The datasheet (doc/datasheet.rst) gives the pins, the operating conditions and every characteristic
with its least, typical and greatest value, its limit and the view it was simulated in, generated from
the sign-off runs of one fresh-clone `.ci/run` (doc/characteristics.rst). That run is named at the top
of the datasheet, and its verdicts are these:

| Configuration | Judges | Simulated extracted | Verdict |
|---|---|---|---|
| signoff/diecoa.toml | every row of the specification and the project's rows, at tt, slow_cold and fast_hot, 10 mismatch seeds where matching matters; two planted circuit faults | input_stage, mirrors, output_stage, trim_dac in every bench (feedback, cmfb and bias as schematics, the routes between blocks as estimated loads in cells/coa.sp) | PASS |
| signoff/input_stage.toml | DRC, LVS, extraction, the input regulation's margin, LU.b and wide-metal rules; a planted layout fault | input_stage | PASS |
| signoff/mirrors.toml | DRC, LVS, extraction, the mirror pole, the two rules | mirrors (bias lines from bench sources) | PASS |
| signoff/output_stage.toml | DRC, LVS, extraction, the clipping current, the two rules | output_stage (bias, cmfb and feedback as schematics) | OPEN (output_range, listed in signoff/pending) |
| signoff/trim_dac.toml | DRC, LVS, extraction, the DAC line's wake-up, the two rules | trim_dac (bias as schematic) | OPEN (dac_wake, listed in signoff/pending) |

The output stage's and the trim DAC's own rows are met with the block extracted, but the benches also
simulate undrawn blocks from their schematics (the bias block lands the DAC's line, cmfb closes the
output common-mode loop), so those rows stay open until those blocks are drawn.
They stand in signoff/pending with their figures. The locked limits of diecoa4, of the assembled
macros (diecoa_macro, diecoa4_macro), of the drawn cmfb and feedback blocks and of the split bias block
(bias_ref, bias_slice) are copied into signoff/ and stand in signoff/pending as not built.

The benches run at trim code 32, where a trimmed part sits, except pulse_full (code 63, the DAC's
whole current) and startup (code 31, pins tied to the ramping supply). The project's row
settling_ambient runs the pulse bench with 2 uA of ambient photocurrent, the top of the receiver's
range. At the crossings of supply, temperature and passives (doc/crossings.rst) every row holds.

## Layout

Four leaf blocks are drawn, each by a short script in layout/ that states its matched sets, their
patterns and dummies, its row order and its critical nets; layout/drawing.py places the kit's PCells
one at a time through KLayout's Python module and draws the rows, wells, ties, tracks, vias and labels
with gdstk. `make layout` builds every GDS into build/gds/ and `make layout-plot` draws the plots below;
the committed plots were drawn from the GDS built at commit 323ae4c.

| Block | Matching |
|---|---|
| input_stage | sinks ABBA over BAAB in two rows, the other matched sets one-row common-centroid arrays with a dummy at each end, matched resistors as interleaved segments |
| mirrors | the XP and XN PMOS units interdigitated, each in its own well on its source; the degeneration interleaved; the NMOS units ABCD-DCBA; node-A plates and bypass capacitors in mirror image about the centre line |
| output_stage | each floating current source's output and feedback inverters ABBA with end dummies, the top sources and bottom sinks in common centroid, their degeneration interleaved |
| trim_dac | the 63 units and the diode's 50 in one array of 5 by 23 slots with dummies, every bit point-symmetric about the centre, each unit between its two switches |

![input stage](doc/input_stage_layout.png)
![mirrors](doc/mirrors_layout.png)
![output stage](doc/output_stage_layout.png)
![trim DAC](doc/trim_dac_layout.png)

Two rules of the kit are also measured by the project's own script, layout/rules.py, on each GDS: the
largest distance from any part of N+ diffusion outside NWell to a substrate tie (LU.b, at most 20 um)
and the count of spaces below the wide-line rules of Metal1 to Metal5 and TopMetal2. The script fails
on a GDS that holds no Metal1 or no diffusion. The project contains no logic, because the trim bits and
EN are pins, so it has no logic fault and no OpenROAD flow.

## Use

Two commands set up a fresh machine and run the work. The first runs the main job, the pulse bench at the
typical corner, which prints the closed-loop gain, the settling time after EN and the supply current,
and plots the pulse into build/pulse_tt.png (it prints where). The second runs the tests that CI runs.

    make pulse
    make test

Both install the Python packages of requirements.txt first, draw the four blocks (build/gds/) and
compile the Verilog-A model (build/model/diecoa.osdi). They need ngspice, OpenVAF, KLayout's Python
module, the IHP SG13G2 kit under $PDK_ROOT and the sign-off tool `signoff`, all of which the machine
image provides.

Runs too long for CI are make targets whose results are committed.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | every bench but gain and trim at the five crossings of supply, temperature and passives | doc/crossings.rst |
| `make ambient` | the pulse bench for six ambient photocurrents from 0.1 to 2 uA at tt, slow_cold and fast_hot (`AMBIENT_CORNERS=...`) | doc/settling_ambient.csv |
| `make schematic` | the pulse and loop benches at tt on the schematics | build/schematic/ |
| `make figures` | the datasheet's curves from a sign-off run folder (`RUN=...`, `RUN_NAME=...`), the schematic run and the ambient table | doc/*.png |
| `make characteristics` | the datasheet's table from the sign-off runs (`RUNS=...`) | doc/characteristics.rst |
| `make layout-plot` | one plot a drawn block | doc/*_layout.png |
| `make records` | the pulse-train and linearity records through the Verilog-A model | build/records/records.txt |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, to judge the design. CI
(`.ci/run`) builds everything from source, runs the tests, prints signoff/pending, then runs
`signoff run` on each configuration in signoff/. The last line of a run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending
with its reason.

    make signoff

The fresh-clone `.ci/run` of commit 323ae4c, with an empty HOME, took 26.5 minutes (1588 s) and 169
CPU-minutes (166.1 user and 2.8 system, as `time` printed them) on 8 cores.
About 47 of those CPU-minutes are the trim bench's 30 runs (the sum of their wall times; each runs on
one ngspice thread).
Before the trim reading was shortened, the fresh-clone run with the input stage as the only drawn
block took 1519 s and 175 CPU-minutes, 99 of them in the trim bench.
The fresh-clone run of commit 9533817, whose benches and netlists are those of 323ae4c, took 50.5
minutes (3034 s) and 323 CPU-minutes (319.6 user and 3.9 system) on 8 cores. Both runs are far above
the budget of 120 CPU-minutes, which a 2-core machine needs to finish within CI's 120 minutes, so the
CI time stands in signoff/pending.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block, sizes with their reasons beside each device; the two regular arrays (feedback, trim_dac) are typed out by the scripts beside them |
| benches/ | ngspice decks, the block benches of the drawn blocks, the shared bench fixture, the pulse circuit shared by two decks and the trim circuit |
| layout/ | the shared drawing module, one drawing script a drawn block, the plot script and the rule script |
| sizing/ | gm/ID table generator and the sizing script with one table a block |
| model/ | the Verilog-A model, compiled by `make model` |
| diecoa/ | Python: the bench measurements, the production trim procedure, the model bench, the records, the crossings run, the datasheet table and the plots |
| signoff/ | one configuration for the whole circuit and one a drawn block, the locked limits copies and the pending list |
| tests/ | pytest cases, tests/cases/ for inputs written here, tests/faults/ for the planted faults |
| doc/ | the datasheet, architecture as built, the model, design review table, design-failure notes, the crossings record and plots |
