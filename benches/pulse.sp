diecoa pulse response, enable and photocurrent step together
.include $ROOT/cells/coa.sp
.include $ROOT/cells/diecoa.sp
.include $ROOT/benches/fixture.sp

* supplies and references
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDDB 0 iref_source
Viref IREFS IREF 0
Ven ENS 0 PWL(0 0 1u 0 1.005u {vdd} 13u {vdd} 13.005u 0)
Ren ENS EN 1k
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive code=16

* photodiode: 100 nA ambient, 2.5 uA step from 1 us to 9 us
Cpd INP INN 20p
Ipd INN INP PWL(0 0.1u 1u 0.1u 1.005u 2.6u 9u 2.6u 9.005u 0.1u)

Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa

* loads
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
save i(Vmp) i(Vmn) i(Vdd) i(Viref) v(EN)
tran 2n 14u
set wr_singlescale
set wr_vecnames
let dout = i(Vmp) - i(Vmn)
let idd = -i(Vdd) + i(Viref)
let en = v(EN)
wrdata pulse.txt dout idd en
.endc
.end
