trim dac wake-up from power-down at code 63, on the bias block
.include $ROOT/benches/fixture.sp

* supplies and references
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDDB 0 iref_source
Viref IREFS IREF 0

* enable rises once, from the power-down operating point
Ven ENS 0 PWL(0 0 1u 0 1.005u {vdd})
Ren ENS EN 1k
Xcode TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive code=63

* inputs held at VCM, and node a shorted to it
Vinp INP VCM 0
Vinn INN VCM 0

Xbias IREF EN VCM VCM VCM ENB NB1 NB3 NB4 NB5 PB1 PB2 PB3 VPC NBT VDD 0 bias
Xdut TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INP INN NBT EN ENB VDD 0 trim_dac

.control
set num_threads=1
save v(NBT) v(EN) v(VDD)
tran 1n 7u 0 5n

* level over the last microsecond, band 1% of it
let half = v(VDD)[0] / 2
meas tran rise_time when v(EN) = $&half rise = 1
meas tran level avg v(NBT) from = 6u to = 7u
let band = 0.01 * level
let outside = abs(v(NBT) - level) - band

* last entry into the band; a line still outside it at the end reads the whole record
meas tran outside_end find outside at = 7u
meas tran landed when outside = 0 fall = last td = $&rise_time
if outside_end > 0
  let landed = time[length(time) - 1]
end
let wake_us = (landed - rise_time) * 1e6
let level_mv = level * 1e3
echo "wake_us = $&wake_us"
echo "nbt_mv = $&level_mv"
.endc
.end
