mirror pole, the mirrors alone between their bias lines and node a

* supplies
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Venb ENB 0 0

* bias lines
* pb1 and vpc take the 2 uA that the bias block sinks from each, so the mirrors' own diodes set
* their levels. acm sits on a copy of the cmfb diode at its balance current of 0.5 uA.
Ipb1 PB1 0 2u
Ivpc VPC 0 2u
Iacm VDD ACM 0.5u
XMAD ACM ACM 0 0 sg13_hv_nmos w=0.7u l=10u ng=1

* each input sinks the 10.66 uA that the whole circuit draws from xp and xn at tt
Ixp XP 0 dc 10.66u ac 1
Ixn XN 0 dc 10.66u ac 1 180

* node a held at vcm, the ammeters are the outputs
Vap AP 0 {vdd/2}
Van AN 0 {vdd/2}

Xdut XP XN AP AN ACM PB1 VPC EN ENB VDD 0 mirrors

.control
op
let xp_v = v(XP)
let pb1_v = v(PB1)
let vpc_v = v(VPC)
let acm_v = v(ACM)
print xp_v pb1_v vpc_v acm_v

ac dec 40 1k 10g
let transfer = (i(vap) - i(van)) / 2
let phase = 180 / pi * cph(transfer)
meas ac phase_low find phase at = 10k
let lag = phase_low - phase
meas ac pole when lag = 45 rise = 1
let gain = mag(transfer)
meas ac gain_low find gain at = 10k
let pole_mhz = pole / 1e6
echo "pole_mhz = $&pole_mhz"
.endc
.end
