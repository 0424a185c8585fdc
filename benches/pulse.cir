* supplies and references
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDDB 0 iref_source
Viref IREFS IREF 0

* enable: a pulse from the power-down operating point, one after 8 us of power-down, then a long
* enable whose end is the settled reference for both
Ven ENS 0 PWL(0 0 1u 0 1.005u {vdd} 13u {vdd} 13.005u 0 21u 0 21.005u {vdd} 33u {vdd} 33.005u 0
+ 37u 0 37.005u {vdd})
Ren ENS EN 1k
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive code={code}

* photodiode: ambient current, 2.5 uA more during each step and through the long enable
.param ambient=0.1u
Cpd INP INN 20p
Ipd INN PD PWL(0 {ambient} 1u {ambient} 1.005u {ambient+2.5u} 9u {ambient+2.5u} 9.005u {ambient}
+ 21u {ambient} 21.005u {ambient+2.5u} 29u {ambient+2.5u} 29.005u {ambient}
+ 37u {ambient} 37.005u {ambient+2.5u})
Vpd PD INP 0

Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa

* loads
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
save i(Vmp) i(Vmn) i(Vpd) i(Vdd) i(Viref) v(EN) v(VDD)
save v(xdut.xcoa.nb1) v(xdut.xcoa.nb3) v(xdut.xcoa.nb4) v(xdut.xcoa.nbt)
save v(xdut.xcoa.pb1) v(xdut.xcoa.pb2)
save v(xdut.xcoa.nb5) v(xdut.xcoa.pb3) v(xdut.xcoa.vpc) v(xdut.xcoa.xmir.vnc)
save v(xdut.xcoa.xcm.pbias) v(xdut.xcoa.ap) v(xdut.xcoa.an) v(OUTP) v(OUTN) v(VCM)
tran 2n 77u 0 10n
set wr_singlescale
set wr_vecnames
let dout = i(Vmp) - i(Vmn)
let din = 2 * i(Vpd)
let idd = -i(Vdd) + i(Viref)
let en = v(EN)
let vdd = v(VDD)
let acm = (v(xdut.xcoa.ap) + v(xdut.xcoa.an)) / 2 - v(VCM)
let ocm = (v(OUTP) + v(OUTN)) / 2 - v(VCM)

* bias lines, nline_ referred to VSS and pline_ to VDD; nbt is the trim dac's unit gate line
let nline_nb1 = v(xdut.xcoa.nb1)
let nline_nb3 = v(xdut.xcoa.nb3)
let nline_nb4 = v(xdut.xcoa.nb4)
let nline_nbt = v(xdut.xcoa.nbt)
let nline_nb5 = v(xdut.xcoa.nb5)
let nline_vnc = v(xdut.xcoa.xmir.vnc)
let pline_pb1 = v(xdut.xcoa.pb1)
let pline_pb2 = v(xdut.xcoa.pb2)
let pline_pb3 = v(xdut.xcoa.pb3)
let pline_vpc = v(xdut.xcoa.vpc)
let pline_cmfb = v(xdut.xcoa.xcm.pbias)
wrdata pulse.txt dout din idd en vdd acm ocm nline_nb1 nline_nb3 nline_nb4 nline_nbt nline_nb5 nline_vnc
+ pline_pb1 pline_pb2 pline_pb3 pline_vpc pline_cmfb
.endc
.end
