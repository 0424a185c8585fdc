diecoa common-mode loop gains, output and node A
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

* the amplifier opened at OCM and ACM for the probes, in its gain-4 network
Xbias IREF EN VCM AP AN ENB NB1 NB3 NB4 NB5 PB1 PB2 PB3 VPC NBT VDDBIAS 0 bias
Xin INP INN XP XN VCM NB1 PB3 NB5 EN ENB VDDIN 0 input_stage
Xmir XP XN AP AN ACM PB1 VPC EN ENB VDDMIR 0 mirrors
Xout AP AN OUTP OUTN FBP FBN OCM PB2 NB3 EN ENB VDDOUT 0 output_stage
Xcm OUTP OUTN AP AN VCM OCMD ACMD NB4 EN ENB VDDCM 0 cmfb
Xdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INP INN NBT EN ENB VDDDAC 0 trim_dac
Xfb FBP FBN INP INN 0 feedback
Xroutes XP XN AP AN FBP FBN OUTP OUTN INP INN NB1 PB3 NB5 PB1 VPC PB2 NB3 OCM NBT 0 routes
Xlp OUTP VCM 0 adc_load
Xln OUTN VCM 0 adc_load

* block supplies
Vsbias VDD VDDBIAS 0
Vsin VDD VDDIN 0
Vsmir VDD VDDMIR 0
Vsout VDD VDDOUT 0
Vscm VDD VDDCM 0
Vsdac VDD VDDDAC 0

Vpo OCMD OCM dc 0 ac 0
Iio 0 OCM dc 0 ac 0
Vpa ACMD ACM dc 0 ac 0
Iia 0 ACM dc 0 ac 0

.control
* the nodes a reach VCM only after tens of microseconds from a cold start, and a direct operating
* point fails even with every signal node set to VCM, so the operating point comes from a long
* transient; the levels it reached are printed for comparison with the pulse bench. Its steps are
* 20 ns because with 100 ns steps it stalled at ss, 3.6 V, -20 C with the drawn blocks extracted
optran 0 0 0 20n 25u 0
op
let acm_mv = 1e3 * ((v(AP) + v(AN)) / 2 - v(VCM))
let ocm_mv = 1e3 * ((v(OUTP) + v(OUTN)) / 2 - v(VCM))
print acm_mv ocm_mv

* each block's supply current, the reference current apart
let bias_ua = 1e6 * i(Vsbias)
let input_stage_ua = 1e6 * i(Vsin)
let mirrors_ua = 1e6 * i(Vsmir)
let output_stage_ua = 1e6 * i(Vsout)
let cmfb_ua = 1e6 * i(Vscm)
let trim_dac_ua = 1e6 * i(Vsdac)
print bias_ua input_stage_ua mirrors_ua output_stage_ua cmfb_ua trim_dac_ua
alter Vpo acmag=1
alter Vpa acmag=0
ac dec 20 1 3g
let tv = -v(OCMD) / v(OCM)
alter Vpo acmag=0
alter Iio acmag=1
ac dec 20 1 3g
let ti = -i(Vpo) / (i(Vpo) + 1)
alter Iio acmag=0
alter Vpa acmag=1
ac dec 20 1 3g
let tv = -v(ACMD) / v(ACM)
alter Vpa acmag=0
alter Iia acmag=1
ac dec 20 1 3g
let ti = -i(Vpa) / (i(Vpa) + 1)

let tv_out = ac1.tv
let ti_out = ac2.ti
let tv_a = ac3.tv
let ti_a = ac4.ti
set wr_singlescale
set wr_vecnames
wrdata cmloop.txt tv_out ti_out tv_a ti_a
.endc
.end
