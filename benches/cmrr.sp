diecoa common-mode rejection
.include $ROOT/cells/coa.sp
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
Ipd INN INP 0.1u

* unity-gain loop: both responses are divided by the same 1 + T, so their ratio is the
* open-loop differential gain over the common-mode-to-differential gain
Xu INP INN OUTP OUTN FBP FBN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 coa
Vfp FBP INP 0
Vfn FBN INN 0
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load
Iip 0 INP dc 0 ac 0
Iin 0 INN dc 0 ac 0

.control
* the nodes a reach VCM only after tens of microseconds from a cold start, and a direct operating
* point fails even with every signal node set to VCM, so the operating point comes from a long
* transient; the levels it reached are printed for comparison with the pulse bench. Its steps are
* 20 ns because with 100 ns steps it stalled at ss, 3.6 V, -20 C with the drawn blocks extracted
optran 0 0 0 20n 25u 0
op
let acm_mv = 1e3 * ((v(xu.ap) + v(xu.an)) / 2 - v(VCM))
let ocm_mv = 1e3 * ((v(OUTP) + v(OUTN)) / 2 - v(VCM))
print acm_mv ocm_mv
* differential input 0.5 and -0.5, then common-mode input 1 and 1, around one operating point
alter Iip acmag=0.5
alter Iin acmag=0.5
alter Iin acphase=180
ac dec 10 1 1meg
let adm = i(Vmp) - i(Vmn)
alter Iip acmag=1
alter Iin acmag=1
alter Iin acphase=0
ac dec 10 1 1meg
let acm = i(Vmp) - i(Vmn)
let adm = ac1.adm
set wr_singlescale
set wr_vecnames
wrdata cmrr.txt adm acm
.endc
.end
