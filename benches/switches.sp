* power switches: on-resistance of MN and MP at 5 mA
.include ../circuits/power_stage.sp
.param vdd=1.8

vbat vbat 0 {vdd}
vgn gn 0 {vdd}
vgp gp 0 0

* mn: 5 mA into LX with mp off
xmn lxn vbat_off 0 gn gp_off power_stage
vbat_off vbat_off 0 {vdd}
vgp_off gp_off 0 {vdd}
imn 0 lxn 5m

* mp: 5 mA out of LX into the battery with mn off
xmp lxp vbat 0 gn_off gp power_stage
vgn_off gn_off 0 0
imp lxp 0 -5m

.control
set num_threads=1
op
let rmn_ohm = v(lxn) / 5m
let rmp_ohm = (v(lxp) - v(vbat)) / 5m
echo "rmn_ohm = $&rmn_ohm"
echo "rmp_ohm = $&rmp_ohm"
.endc
.end
