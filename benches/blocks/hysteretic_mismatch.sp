* hysteretic comparator, trip points of one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/bias.sp
.include ../../circuits/hysteretic.sp
.option seed=1
.param vdd=1.8

* signoff runs this deck for the mismatch row; by hand, sweep the seed from this folder
* seq 1 40 | xargs -P 2 -I{} sh -c 'sed "s/^.option seed=.*/.option seed={}/" hysteretic_mismatch.sp | ngspice -b | grep "_mv =" | sed "s/^/seed {} /"'

vbat_source bat_source 0 pwl(0 0 10u {vdd})
rbat bat_source vbat 0.5
cbat vbat 0 1u

xbias vbat 0 ib_hyst ib_ontime ib_zcd bias
xload_ontime ib_ontime ib_ontime vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_zcd ib_zcd ib_zcd vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

vref vref_source 0 0.4
rref vref_source vref 10k

* triangle at 0.05 mV/us after the bias has started, wide enough for the spread of the trip points
vin_source vin_source 0 pwl(0 0.388 100u 0.388 560u 0.411 1020u 0.388)
rin vin_source vin 20

xcomparator vin vref vbat 0 ib_hyst 0 0 fire hysteretic
xbuffer fire 0 0 vbat vbat fire_l sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vin) v(fire_l) v(vref) v(vbat)
tran 100n 1020u

let half = 0.5*v(vbat)[length(v(vbat))-1]
let t_up = -1
let t_down = -1
meas tran t_up when v(fire_l)=half rise=1 from=100u
meas tran t_down when v(fire_l)=half fall=1 from=560u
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
