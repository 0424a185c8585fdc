* production tester: inputs open, outputs into the adc loads, code set by alterparam, EN raised at 1 us
.param code=32
.param added=0
Vdd VDD 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDD 0 iref_source
Viref IREFS IREF 0
Ven ENS 0 PWL(0 0 1u 0 1.005u {vdd})
Ren ENS EN 1k
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive code={code}
* added offset for the far-code case, off in the production run
Iadd INN INP {added}
Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load
.save i(Vmp) i(Vmn)
