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

RESULTS_TABLE

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | VCM | photodiode, anode on INP |
| OUTP, OUTN | output | VCM +/- 0.2 V | current into a 10 kohm rppd load to VCM in parallel with 1 pF |
| VCM | input | VDD/2 | mid-rail, return of the loads, draws no DC current |
| IREF | input | about 0.8 V | 5 uA sourced into the pin while EN is high, open while EN is low |
| EN | input | 0 or VDD | high powers the amplifier |
| TRIM0 to TRIM5 | input | 0 or VDD | offset trim code, TRIM5 the MSB, static |
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | |

## Use

Two commands set up a fresh machine and run the work. The first runs the main job, the pulse bench at the
typical corner, which prints the closed-loop gain, the settling time after EN and the supply current, and
writes doc/pulse_tt.png. The second runs the tests that CI runs.

    make pulse
    make test

Both install the Python packages of requirements.txt first. They need ngspice, the IHP SG13G2 kit under
$PDK_ROOT and the sign-off tool `signoff`, all of which the machine image provides.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, to judge the design. CI builds
everything from source, runs the tests, then runs `signoff run` on each configuration in signoff/. The last
line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending with its reason, which CI prints.

    make signoff

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block, sizes with their reasons beside each device |
| benches/ | ngspice decks, the shared bench fixture and the trim circuit |
| sizing/ | gm/ID table generator and the sizing script with one table a block |
| diecoa/ | Python: the bench measurements, the production trim procedure and the plot |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | pytest cases, tests/cases/ for inputs written here |
| doc/ | design review table, design-failure notes and plots |
