diecoa input noise current, .noise estimate
.include $ROOT/cells/coa.sp
.include $ROOT/cells/diecoa.sp
.include $ROOT/benches/fixture.sp

Vdd VDD 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDD 0 iref_source
Viref IREFS IREF 0
Ven ENS 0 {vdd}
Ren ENS EN 1k
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive
Cpd INP INN 20p
Ipd INN INP dc 0.1u ac 1

Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa
Xlp OUTP VCM 0 adc_load
Xln OUTN VCM 0 adc_load

.control
* the nodes a reach VCM only after tens of microseconds from a cold start, and a direct operating
* point fails even with every signal node set to VCM, so the operating point comes from a long
* transient; the levels it reached are printed for comparison with the pulse bench. Its steps are
* 20 ns because with 100 ns steps it stalled at ss, 3.6 V, -20 C with the drawn blocks extracted
optran 0 0 0 20n 25u 0
op
let acm_mv = 1e3 * ((v(xdut.xcoa.ap) + v(xdut.xcoa.an)) / 2 - v(VCM))
let ocm_mv = 1e3 * ((v(OUTP) + v(OUTN)) / 2 - v(VCM))
print acm_mv ocm_mv
* the output feeds the adc's resistors directly, so a sample sees the whole band: the wide run
* gives the density to 100 MHz and the output noise, referred to the input by the dc transimpedance
noise v(OUTP, OUTN) Ipd dec 20 100 100meg
setplot noise1
let in_density = 2 * inoise_spectrum
let transimpedance = onoise_spectrum[0] / inoise_spectrum[0]
set wr_singlescale
set wr_vecnames
wrdata noise.txt in_density
setplot noise2
let out_wide_uv = 1e6 * onoise_total
let in_wide_na = 2e9 * onoise_total / noise1.transimpedance
print out_wide_uv in_wide_na

* the specification's band
noise v(OUTP, OUTN) Ipd dec 20 100 100k
setplot noise4
* referred to the photocurrent by ngspice; the differential input i(INP) - i(INN) is twice that
let in_rms_na = 2e9 * inoise_total
print in_rms_na
.endc
.end
