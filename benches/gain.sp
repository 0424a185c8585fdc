diecoa closed-loop DC gain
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
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive code=16

* photodiode at 100 nA ambient minus and plus 2.5 uA
Cpd INP INN 20p
Ipd INN INP 0.1u

Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa

Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
save i(Vmp) i(Vmn)
dc Ipd -2.4u 2.6u 5u
set wr_singlescale
set wr_vecnames
let din = 2 * "i-sweep"
let dout = i(Vmp) - i(Vmn)
wrdata gain.txt din dout
.endc
.end
