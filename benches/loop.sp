diecoa differential loop gain, unity-gain and gain-4 feedback
.include $ROOT/cells/coa.sp
.include $ROOT/benches/fixture.sp

Vdd VDD 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Ven ENS 0 {vdd}
Ren ENS EN 1k
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive

* unity gain: feedback terminals straight to the inputs through the probes
Xiref1 IREFS1 VDD 0 iref_source
Viref1 IREFS1 IREF1 0
Cpd1 INP1 INN1 20p
Ipd1 INN1 INP1 0.1u
Xu INP1 INN1 OUTP1 OUTN1 FBP1 FBN1 VCM IREF1 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 coa
Xlp1 OUTP1 VCM 0 adc_load
Xln1 OUTN1 VCM 0 adc_load
Vpp1 FBP1 INP1 dc 0 ac 0
Vpn1 FBN1 INN1 dc 0 ac 0
Iip1 0 INP1 dc 0 ac 0
Iin1 0 INN1 dc 0 ac 0

* gain 4: the rsil network between the feedback terminals and the probes
Xiref4 IREFS4 VDD 0 iref_source
Viref4 IREFS4 IREF4 0
Cpd4 INP4 INN4 20p
Ipd4 INN4 INP4 0.1u
Xg INP4 INN4 OUTP4 OUTN4 FBP4 FBN4 VCM IREF4 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 coa
Xfb FBP4 FBN4 RIP4 RIN4 0 feedback
Xlp4 OUTP4 VCM 0 adc_load
Xln4 OUTN4 VCM 0 adc_load
Vpp4 RIP4 INP4 dc 0 ac 0
Vpn4 RIN4 INN4 dc 0 ac 0
Iip4 0 INP4 dc 0 ac 0
Iin4 0 INN4 dc 0 ac 0

.control
* the nodes a reach VCM only after tens of microseconds from a cold start, and a direct operating
* point fails even with every signal node set to VCM, so the operating point comes from a long
* transient; the levels it reached are printed for comparison with the pulse bench. Its steps are
* 20 ns because with 100 ns steps it stalled at ss, 3.6 V, -20 C with the drawn blocks extracted
optran 0 0 0 20n 25u 0
op
let acm1_mv = 1e3 * ((v(xu.ap) + v(xu.an)) / 2 - v(VCM))
let ocm1_mv = 1e3 * ((v(OUTP1) + v(OUTN1)) / 2 - v(VCM))
let acm4_mv = 1e3 * ((v(xg.ap) + v(xg.an)) / 2 - v(VCM))
let ocm4_mv = 1e3 * ((v(OUTP4) + v(OUTN4)) / 2 - v(VCM))
print acm1_mv ocm1_mv acm4_mv ocm4_mv
* double injection, differential: voltage run, then current run
alter Vpp1 acmag=1
alter Vpn1 acmag=1
alter Vpn1 acphase=180
alter Vpp4 acmag=1
alter Vpn4 acmag=1
alter Vpn4 acphase=180
ac dec 20 1 3g
let tv1 = -(v(FBP1) - v(FBN1)) / (v(INP1) - v(INN1))
let tv4 = -(v(RIP4) - v(RIN4)) / (v(INP4) - v(INN4))

alter Vpp1 acmag=0
alter Vpn1 acmag=0
alter Vpp4 acmag=0
alter Vpn4 acmag=0
alter Iip1 acmag=1
alter Iin1 acmag=1
alter Iin1 acphase=180
alter Iip4 acmag=1
alter Iin4 acmag=1
alter Iin4 acphase=180
ac dec 20 1 3g
let ti1 = -(i(Vpp1) - i(Vpn1)) / (i(Vpp1) - i(Vpn1) + 2)
let ti4 = -(i(Vpp4) - i(Vpn4)) / (i(Vpp4) - i(Vpn4) + 2)
let tv1 = ac1.tv1
let tv4 = ac1.tv4

set wr_singlescale
set wr_vecnames
wrdata loop.txt tv1 ti1 tv4 ti4
.endc
.end
