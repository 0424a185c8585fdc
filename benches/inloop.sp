input regulation loop of input_stage

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Venb enb 0 0
Vmid mid 0 {vdd/2}
Rmid mid vcm 1k
Ibias vdd nb1 2u
Ipbias pbias vss 4u
Itail vdd ntail 1u

XDUT inp inn xp xn vcm nb1 pbias ntail en enb vdd vss input_stage

* mirror input devices as loads, with ammeters
Vxp load_p xp 0
Vxn load_n xn 0
XLP load_p load_p vdd vdd sg13_hv_pmos w=22.59u l=1u ng=2
XLN load_n load_n vdd vdd sg13_hv_pmos w=22.59u l=1u ng=2

* photodiode and injection sources
Cpd inp inn 20p
Iph inn inp dc 100n ac 0
Iinp 0 inp dc 0 ac 0
Iinn 0 inn dc 0 ac 0
Igatep 0 xdut.gatep dc 0 ac 0
Igaten 0 xdut.gaten dc 0 ac 0

.control
set num_threads=1

* the loop closes inside the cell, so it is not cut. Each case runs twice, with current injected
* first at the inputs and then at the common-gate gates, and T = -(g1/v1)(v2/g2) is the loop gain
* at the gates with their loading kept. The DC loop gain is above 30 dB, so T always crosses unity.

* differential with the photodiode
alter @iph[acmag] = 1
ac dec 40 10 10g
set forward_plot = $curplot
let vi = v(inp) - v(inn)
let vg = v(xdut.gatep) - v(xdut.gaten)
let forward = vg / vi
let transfer = db((i(vxn) - i(vxp)) / 2)
meas ac low find transfer at = 1e3
let edge = low - 3
meas ac input_pole when transfer = $&edge fall = 1
set input_pole = $&input_pole
alter @iph[acmag] = 0
alter @igatep[acmag] = 1
alter @igaten[acmag] = 1
alter @igaten[acphase] = 180
ac dec 40 10 10g
let vi = v(inp) - v(inn)
let vg = v(xdut.gatep) - v(xdut.gaten)
let loop = -{$forward_plot}.forward * vi / vg
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing when gain = 0 fall = 1
meas ac phase_dm find phase at = $&crossing
let margin = 180 + phase_dm
set pm_dm = $&margin

* common mode with the photodiode
alter @igatep[acmag] = 0
alter @igaten[acmag] = 0
alter @igaten[acphase] = 0
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
ac dec 40 10 10g
set forward_plot = $curplot
let vi = v(inp) + v(inn)
let vg = v(xdut.gatep) + v(xdut.gaten)
let forward = vg / vi
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @igatep[acmag] = 1
alter @igaten[acmag] = 1
ac dec 40 10 10g
let vi = v(inp) + v(inn)
let vg = v(xdut.gatep) + v(xdut.gaten)
let loop = -{$forward_plot}.forward * vi / vg
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing when gain = 0 fall = 1
meas ac phase_cm find phase at = $&crossing
let margin = 180 + phase_cm
set pm_cm = $&margin

* inputs open, as on the tester
alter cpd = 1e-18
alter @iph[dc] = 0
alter @igatep[acmag] = 0
alter @igaten[acmag] = 0
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
alter @iinn[acphase] = 180
ac dec 40 10 10g
set forward_plot = $curplot
let vi = v(inp) - v(inn)
let vg = v(xdut.gatep) - v(xdut.gaten)
let forward = vg / vi
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @igatep[acmag] = 1
alter @igaten[acmag] = 1
alter @igaten[acphase] = 180
ac dec 40 10 10g
let vi = v(inp) - v(inn)
let vg = v(xdut.gatep) - v(xdut.gaten)
let loop = -{$forward_plot}.forward * vi / vg
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing when gain = 0 fall = 1
meas ac phase_open find phase at = $&crossing
let pm_open = 180 + phase_open

* worst case and figures
let pm_dm = $pm_dm
let pm_cm = $pm_cm
let pm = pm_open
if pm_dm < pm
  let pm = pm_dm
end
if pm_cm < pm
  let pm = pm_cm
end
let input_pole_mhz = $input_pole / 1e6
echo "pm_deg = $&pm"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "pm_open_deg = $&pm_open"
echo "input_pole_mhz = $&input_pole_mhz"

* differential over photodiode size
* the three cases above miss the middle of the range, where the input pole meets the amplifier
* pole, so the worst differential margin over smaller photodiodes is printed as well
alter @iph[dc] = 100n
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @iinn[acphase] = 0
set pm_range = 180
foreach size 0.5p 1p 2p 3p 5p 10p
  alter cpd = $size
  alter @igatep[acmag] = 0
  alter @igaten[acmag] = 0
  alter @iph[acmag] = 1
  ac dec 40 10 10g
  set forward_plot = $curplot
  let vi = v(inp) - v(inn)
  let vg = v(xdut.gatep) - v(xdut.gaten)
  let forward = vg / vi
  alter @iph[acmag] = 0
  alter @igatep[acmag] = 1
  alter @igaten[acmag] = 1
  alter @igaten[acphase] = 180
  ac dec 40 10 10g
  let vi = v(inp) - v(inn)
  let vg = v(xdut.gatep) - v(xdut.gaten)
  let loop = -{$forward_plot}.forward * vi / vg
  let gain = db(loop)
  let phase = 180 / pi * cph(loop)
  meas ac crossing when gain = 0 fall = 1
  meas ac phase_size find phase at = $&crossing
  let margin = 180 + phase_size
  let worst = $pm_range
  if margin < worst
    set pm_range = $&margin
  end
end
echo "pm_range_deg = $pm_range"
.endc
.end
