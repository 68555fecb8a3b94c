* hysteretic comparator, trip points of one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/hysteretic.sp
.option seed=1
.param vdd=1.8
.temp 27

* seed sweep from this folder, two processes at a time
* seq 1 40 | xargs -P 2 -I{} sh -c 'sed "s/^.option seed=.*/.option seed={}/" hysteretic_mismatch.sp | ngspice -b | grep "_mv =" | sed "s/^/seed {} /"'

vbat_source bat_source 0 {vdd}
rbat bat_source vbat 0.5
cbat vbat 0 1u

vref vref_source 0 0.4
rref vref_source vref 10k

* triangle at 0.05 mV/us, wide enough for the spread of the trip points
vin_source vin_source 0 pwl(0 0.386 560u 0.414 1120u 0.386)
rin vin_source vin 20

ibias ibias 0 50n
xcomparator vin vref vbat 0 ibias fire hysteretic
xload fire 0 0 vbat vbat load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vin) v(fire) v(vref) v(vbat)
tran 100n 1120u

let half = 0.5*v(vbat)[0]
let t_up = -1
let t_down = -1
meas tran t_up when v(fire)=half rise=1
meas tran t_down when v(fire)=half fall=1
if t_up > 0 & t_down > t_up
  meas tran v_up find v(vin) at=t_up
  meas tran v_down find v(vin) at=t_down
  let vup_mv = 1e3*(v_up-v(vref)[0])
  let vdn_mv = 1e3*(v_down-v(vref)[0])
  let hysteresis_mv = vup_mv-vdn_mv
  echo "vup_mv = $&vup_mv"
  echo "vdn_mv = $&vdn_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "trip point measure failed"
end
.endc
.end
