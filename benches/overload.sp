diecoa linear range and recovery from an overload
.include $ROOT/cells/coa.sp
.include $ROOT/cells/diecoa.sp
.include $ROOT/benches/fixture.sp

Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDDB 0 iref_source
Viref IREFS IREF 0
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive

* a staircase of photocurrent from 0.1 uA in 0.5 uA steps of 2 us from 6 us, 5 us after EN so that the
* first level has settled, then after a power-down a pulse that starts at 10.1 uA (four nominal steps)
* and returns to the nominal 2.6 uA at 47 us
Ven ENS 0 PWL(0 0 1u 0 1.005u {vdd} 36u {vdd} 36.005u 0 44u 0 44.005u {vdd} 55u {vdd} 55.005u 0)
Ren ENS EN 1k
Cpd INP INN 20p
Ipd INN PD PWL(0 0.1u 6u 0.1u 6.005u 0.6u 8u 0.6u 8.005u 1.1u 10u 1.1u 10.005u 1.6u 12u 1.6u 12.005u 2.1u 14u
+ 2.1u 14.005u 2.6u 16u 2.6u 16.005u 3.1u 18u 3.1u 18.005u 3.6u 20u 3.6u 20.005u 4.1u 22u 4.1u 22.005u 4.6u
+ 24u 4.6u 24.005u 5.1u 26u 5.1u 26.005u 5.6u 28u 5.6u 28.005u 6.1u 30u 6.1u 30.005u 6.6u 32u 6.6u 32.005u
+ 7.1u 36u 7.1u 36.005u 0.1u 44u 0.1u 44.005u 10.1u 47u 10.1u 47.005u 2.6u 55u 2.6u 55.005u 0.1u)
Vpd PD INP 0

Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa

Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
save i(Vmp) i(Vmn) i(Vpd)
tran 2n 56u 0 10n
set wr_singlescale
set wr_vecnames
let dout = i(Vmp) - i(Vmn)
let din = 2 * i(Vpd)
wrdata overload.txt dout din
.endc
.end
