diecoa closed-loop DC gain
.include $ROOT/cells/coa.sp
.include $ROOT/cells/diecoa.sp
.include $ROOT/benches/fixture.sp

Vdd VDD 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDD 0 iref_source
Viref IREFS IREF 0
Ven ENS 0 PWL(0 0 0.5u 0 0.505u {vdd})
Ren ENS EN 1k
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive

* photodiode at 100 nA ambient minus 2.5 uA, then plus 2.5 uA, each held until settled
Cpd INP INN 20p
Ipd INN PD PWL(0 -2.4u 5u -2.4u 5.01u 2.6u)
Vpd PD INP 0

Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa

Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
save i(Vmp) i(Vmn) i(Vpd)
tran 5n 10u
set wr_singlescale
set wr_vecnames
let din = 2 * i(Vpd)
let dout = i(Vmp) - i(Vmn)
wrdata gain.txt din dout
.endc
.end
