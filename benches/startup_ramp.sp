* bias start-up after a 1 ms VBAT ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.sp
.param vdd=1.8

* battery ramp through its source impedance
vbat_source bat_source 0 pwl(0 0 1m {vdd})
rbat bat_source vbat 0.5
cbat vbat 0 1u

xbias vbat 0 ib_hyst ib_ontime ib_zcd bias

* diode-connected pfet loads as in the blocks
xload_hyst ib_hyst ib_hyst vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsense_ontime ib_ontime ontime_load 0
xload_ontime ontime_load ontime_load vbat vbat sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_zcd ib_zcd ib_zcd vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* design value of the reference at the run's temperature
bdesign design_na 0 v=50*(1+0.12*(temper-27)/43)
rdesign design_na 0 1meg

.control
set num_threads=1
save i(vsense_ontime) i(vbat_source) v(vbat) v(design_na)
tran 100n 1.3m

* final current from the last 20 us, then the last exit from the 5% band
* A current that is inside the band before the ramp ends counts as settled at the ramp's end.
meas tran i_final avg i(vsense_ontime) from=1.28m to=1.3m
let band = abs(i(vsense_ontime)-i_final)-0.05*abs(i_final)
let t_settle = -1
meas tran t_settle when band=0 cross=last
if t_settle > 0
  let settle_us = 1e6*t_settle
  echo "settle_us = $&settle_us"
  meas tran vbat_settle find v(vbat) at=t_settle
  echo "vbat_settle_v = $&vbat_settle"
  let settle_after_ramp_us = settle_us-1000
  if settle_after_ramp_us < 0
    let settle_after_ramp_us = 0
  end
  echo "settle_after_ramp_us = $&settle_after_ramp_us"
else
  echo "settle_after_ramp_us measure failed"
end
let ib_ontime_na = -1e9*i_final
echo "ib_ontime_na = $&ib_ontime_na"

* settled current against its design value
* The core is ptat over a +0.5e-3/K resistor by design, 50 na at 27 C rising 12% to 70 C, so the
* design value follows the temperature and the error is what process and supply add.
let design_na = v(design_na)[0]
let settle_error_pct = 100*abs(ib_ontime_na - design_na)/design_na
echo "design_na = $&design_na"
echo "settle_error_pct = $&settle_error_pct"
meas tran i_bat avg i(vbat_source) from=1.28m to=1.3m
let ibat_na = -1e9*i_bat
echo "ibat_na = $&ibat_na"
.endc
.end
