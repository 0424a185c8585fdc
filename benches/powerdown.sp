diecoa power-down current
.include $ROOT/cells/coa.sp
.include $ROOT/cells/diecoa.sp
.include $ROOT/benches/fixture.sp

Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDDB 0 iref_source
Viref IREFS IREF 0
Ven ENS 0 PWL(0 {vdd} 5u {vdd} 5.005u 0)
Ren ENS EN 1k
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive
Cpd INP INN 20p
Ipd INN INP 0.1u

Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa
Xlp OUTP VCM 0 adc_load
Xln OUTN VCM 0 adc_load

.control
save i(Vdd) i(Viref)
tran 5n 25u
set wr_singlescale
set wr_vecnames
let idd = -i(Vdd) + i(Viref)
wrdata powerdown.txt idd
.endc
.end
