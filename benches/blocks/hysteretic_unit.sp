* hysteretic comparator, trip points, rising delay and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/bias.sp
.include ../../circuits/hysteretic.sp
.param vdd=1.8
.temp 27

* shared target
vref vref_source 0 0.4
rref vref_source vref 10k

* quasi-static copy, triangle at 0.05 mV/us
vbat_static bat_static_source 0 pwl(0 0 10u {vdd})
rbat_static bat_static_source vbat_static 0.5
cbat_static vbat_static 0 1u
vin_static vin_static_source 0 pwl(0 0.392 440u 0.414 880u 0.392)
rin_static vin_static_source vin_static 20
xbias_static vbat_static 0 ib_static ib_ontime_static ib_zcd_static bias
xload_ontime_static ib_ontime_static ib_ontime_static vbat_static vbat_static sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_zcd_static ib_zcd_static ib_zcd_static vbat_static vbat_static sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstatic vin_static vref vbat_static 0 ib_static 0 0 fire_static hysteretic
xload_static fire_static 0 0 vbat_static vbat_static load_static sky130_fd_sc_hd__buf_2

* delay copy, ramp at 1.25 mV/us as at 50 uW
vbat_ramp bat_ramp_source 0 pwl(0 0 10u {vdd})
rbat_ramp bat_ramp_source vbat_ramp 0.5
cbat_ramp vbat_ramp 0 1u
vin_ramp vin_ramp_source 0 pwl(0 0.39 110u 0.39 142u 0.43)
rin_ramp vin_ramp_source vin_ramp 20
xbias_ramp vbat_ramp 0 ib_ramp ib_ontime_ramp ib_zcd_ramp bias
xload_ontime_ramp ib_ontime_ramp ib_ontime_ramp vbat_ramp vbat_ramp sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_zcd_ramp ib_zcd_ramp ib_zcd_ramp vbat_ramp vbat_ramp sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp vin_ramp vref vbat_ramp 0 ib_ramp 0 0 fire_ramp hysteretic
xload_ramp fire_ramp 0 0 vbat_ramp vbat_ramp load_ramp sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vin_static) v(load_static) v(vin_ramp) v(load_ramp) v(vref) i(vbat_static) v(vbat_static)
tran 50n 880u

* trip points of the quasi-static copy, after the bias has started
let half = 0.5*v(vbat_static)[length(v(vbat_static))-1]
let t_up = -1
let t_down = -1
meas tran t_up when v(load_static)=half rise=1 from=110u
meas tran t_down when v(load_static)=half fall=1 from=440u
if t_up > 0 & t_down > t_up
  meas tran v_up find v(vin_static) at=t_up
  meas tran v_down find v(vin_static) at=t_down
  let vup_mv = 1e3*(v_up-v(vref)[0])
  let vdn_mv = 1e3*(v_down-v(vref)[0])
  let hysteresis_mv = vup_mv-vdn_mv
  echo "vup_mv = $&vup_mv"
  echo "vdn_mv = $&vdn_mv"
  echo "hysteresis_mv = $&hysteresis_mv"

  * rising delay from the static upper trip point
  meas tran t_cross when v(vin_ramp)=v_up rise=1 from=110u
  meas tran t_fire when v(load_ramp)=half rise=1 from=110u
  if t_fire > t_cross
    let rise_delay_us = 1e6*(t_fire-t_cross)
    echo "rise_delay_us = $&rise_delay_us"
  else
    echo "rise_delay_us failed"
  end
else
  echo "trip points failed"
end

* supply current of comparator and bias in each state, FIRE low before the upper trip and high after it
meas tran i_low avg i(vbat_static) from=60u to=100u
meas tran i_high avg i(vbat_static) from=420u to=440u
let ibat_fire_low_na = -1e9*i_low
let ibat_fire_high_na = -1e9*i_high
echo "ibat_fire_low_na = $&ibat_fire_low_na"
echo "ibat_fire_high_na = $&ibat_fire_high_na"
.endc
.end
