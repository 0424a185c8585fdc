diecoa start-up with EN tied to VDD while the supply ramps
.include $ROOT/cells/coa.sp
.include $ROOT/cells/diecoa.sp
.include $ROOT/benches/fixture.sp

* supply ramp from 0 in 10 us; VCM, IREF, EN and the trim pins follow it
Vdd VDD 0 PWL(0 0 10u {vdd})
Rcm1 VDD VCM 2k
Rcm2 VCM 0 2k
Xiref IREFS VDD 0 iref_source
Viref IREFS IREF 0
Ren VDD EN 1k

* code 31, the other code a trimmed part holds: the pins tied to the ramping supply come up with it
R0 VDD TRIM0 1k
R1 VDD TRIM1 1k
R2 VDD TRIM2 1k
R3 VDD TRIM3 1k
R4 VDD TRIM4 1k
R5 0 TRIM5 1k

* photodiode: 1.35 uA from the start, 2.7 uA of differential input
Cpd INP INN 20p
Ipd INN PD 1.35u
Vpd PD INP 0

Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa

Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
save i(Vmp) i(Vmn) i(Vpd) v(VCM) v(xdut.xcoa.ap) v(xdut.xcoa.an)
tran 5n 80u 0 20n
set wr_singlescale
set wr_vecnames
let dout = i(Vmp) - i(Vmn)
let din = 2 * i(Vpd)
let acm = (v(xdut.xcoa.ap) + v(xdut.xcoa.an)) / 2 - v(VCM)
wrdata startup.txt dout din acm
.endc
.end
