diecoa pulse response, enable and photocurrent step together, twice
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
* the first pulse after power-up charges the held trim line; the second is duty-cycled use
Ven ENS 0 PWL(0 0 1u 0 1.005u {vdd} 13u {vdd} 13.005u 0 21u 0 21.005u {vdd} 33u {vdd} 33.005u 0)
Ren ENS EN 1k
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive code=16

* photodiode: 100 nA ambient, 2.5 uA steps from 1 to 9 us and from 21 to 29 us
Cpd INP INN 20p
Ipd INN INP PWL(0 0.1u 1u 0.1u 1.005u 2.6u 9u 2.6u 9.005u 0.1u 21u 0.1u 21.005u 2.6u 29u 2.6u 29.005u 0.1u)

Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa

* loads
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
save i(Vmp) i(Vmn) i(Vdd) i(Viref) v(EN)
tran 2n 34u
set wr_singlescale
set wr_vecnames
let dout = i(Vmp) - i(Vmn)
let idd = -i(Vdd) + i(Viref)
let en = v(EN)
wrdata pulse.txt dout idd en
.endc
.end
