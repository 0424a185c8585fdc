* production tester: inputs open, outputs into the adc loads, EN raised at 1 us, the code set by the tester program
Vdd VDD 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDD 0 iref_source
Viref IREFS IREF 0
Ven ENS 0 PWL(0 0 1u 0 1.005u {vdd})
Ren ENS EN 1k
* code bits from the tester program as 0 or 1, each driven to vdd through 1 kohm
Vbit0 B0 0 dc 0 external
Ebit0 D0 0 B0 0 {vdd}
Rbit0 D0 TRIM0 1k
Vbit1 B1 0 dc 0 external
Ebit1 D1 0 B1 0 {vdd}
Rbit1 D1 TRIM1 1k
Vbit2 B2 0 dc 0 external
Ebit2 D2 0 B2 0 {vdd}
Rbit2 D2 TRIM2 1k
Vbit3 B3 0 dc 0 external
Ebit3 D3 0 B3 0 {vdd}
Rbit3 D3 TRIM3 1k
Vbit4 B4 0 dc 0 external
Ebit4 D4 0 B4 0 {vdd}
Rbit4 D4 TRIM4 1k
Vbit5 B5 0 dc 0 external
Ebit5 D5 0 B5 0 {vdd}
Rbit5 D5 TRIM5 1k
* added offset for the far-code case, from the tester program too, off in the production run
Iadd INN INP dc 0 external
Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load
.save i(Vmp) i(Vmn)
