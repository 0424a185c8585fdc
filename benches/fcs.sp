output stage clip current with node a driven 1 V apart
.include $ROOT/benches/fixture.sp

* supplies and references
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDDB 0 iref_source
Viref IREFS IREF 0
Ven EN 0 {vdd}

* node a 1 V apart about VCM, a+ high
Vap AP VCM 0.5
Van AN VCM -0.5

* feedback inputs held at VCM
Vinp INP VCM 0
Vinn INN VCM 0

* the bias block's schematic feeds pb2, nb3 and the cmfb line; its node a precharge is off and sits on VCM
Xbias IREF EN VCM VCM VCM ENB NB1 NB3 NB4 NB5 PB1 PB2 PB3 VPC NBT VDD 0 bias
Xdut AP AN OUTP OUTN FBP FBN OCM PB2 NB3 EN ENB VDD 0 output_stage
Xcm OUTP OUTN AP AN VCM OCM ACM NB4 EN ENB VDD 0 cmfb
Xfb FBP FBN INP INN 0 feedback

* adc loads with ammeters
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
set num_threads=1
op
let clip = (i(Vmp) - i(Vmn)) * 1e6
let ocm = ((v(OUTP) + v(OUTN)) / 2 - v(VCM)) * 1e3
echo "clip_ua = $&clip"
echo "ocm_mv = $&ocm"
.endc
.end
