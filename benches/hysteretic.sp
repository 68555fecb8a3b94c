* hysteretic comparator, trip points and one packet of vIN
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.sp
.include ../circuits/hysteretic.sp
.param vdd=1.8

* battery ramp, so the bias starts as it would at power-up
vbat_source bat_source 0 pwl(0 0 10u {vdd})
rbat bat_source vbat 0.5
cbat vbat 0 1u

xbias vbat 0 ib_hyst ib_ontime ib_zcd bias
xload_ontime ib_ontime ib_ontime vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_zcd ib_zcd ib_zcd vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

vref vref_source 0 0.4
rref vref_source vref 10k

* quasi-static triangle at 0.05 mV/us, then the 50 uW ramp from 0.395 V
* the control block adds the packet once it knows when FIRE rises
vin_source vin_source 0 pwl(0 0.394 150u 0.394 470u 0.41 790u 0.394 800u 0.395 830u 0.4325)
rin vin_source vin 20

xcomparator vin vref vbat 0 ib_hyst fire hysteretic
* kit inverter input
cfire fire 0 2f

.control
set num_threads=1
save v(vin) v(fire) v(vref) v(vbat) i(vbat_source)
tran 50n 830u

let half = 0.5*v(vbat)[length(v(vbat))-1]
let t_up = -1
let t_down = -1
let t_fire = -1
meas tran t_up when v(fire)=half rise=1 from=150u to=470u
meas tran t_down when v(fire)=half fall=1 from=470u to=790u
meas tran t_fire when v(fire)=half rise=1 from=800u

if t_up > 0 & t_down > 0 & t_fire > 0
  meas tran v_up find v(vin) at=t_up
  meas tran v_down find v(vin) at=t_down
  meas tran v_target find v(vref) at=t_up
  let vup_mv = 1e3*(v_up-v_target)
  let vdn_mv = 1e3*(v_down-v_target)
  let hysteresis_mv = vup_mv-vdn_mv
  echo "vup_mv = $&vup_mv"
  echo "vdn_mv = $&vdn_mv"
  echo "hysteresis_mv = $&hysteresis_mv"

  * rising delay from the quasi-static upper trip point
  let t_cross = -1
  meas tran t_cross when v(vin)=v_up rise=1 from=800u
  if t_cross > 0
    let rise_delay_us = 1e6*(t_fire-t_cross)
    echo "rise_delay_us = $&rise_delay_us"
  else
    echo "rise_delay_us measure failed"
  end

  meas tran i_idle avg i(vbat_source) from=100u to=150u
  let ibat_idle_na = -1e9*i_idle
  echo "ibat_idle_na = $&ibat_idle_na"

  * one packet: 1 us after FIRE rises, vIN falls 19 mV in 0.75 us, then rises again
  * the run ends 8 us later, still below the upper trip point
  let ramp = 1.25e3
  let t_start = t_fire+1u
  let v_start = 0.395+ramp*(t_start-800u)
  let t_stop = t_start+0.75u
  let v_stop = v_start-0.019
  let t_end = t_stop+8u
  let v_end = v_stop+ramp*8u
  let points = vector(16)
  let points[0] = 0
  let points[1] = 0.394
  let points[2] = 150u
  let points[3] = 0.394
  let points[4] = 470u
  let points[5] = 0.41
  let points[6] = 790u
  let points[7] = 0.394
  let points[8] = 800u
  let points[9] = 0.395
  let points[10] = t_start
  let points[11] = v_start
  let points[12] = t_stop
  let points[13] = v_stop
  let points[14] = t_end
  let points[15] = v_end
  alter @vin_source[pwl] = points
  set t_packet = $&t_start
  tran 50n $&t_end
  let half = 0.5*v(vbat)[length(v(vbat))-1]

  * rising edges after the triangle, one more if FIRE never falls (the sequencer would re-arm)
  let edges = 0
  let t_edge = -1
  meas tran t_edge when v(fire)=half rise=1 from=795u
  if t_edge > 0
    let edges = 1
    let t_edge = -1
    meas tran t_edge when v(fire)=half rise=2 from=795u
    if t_edge > 0
      let edges = 2
      let t_edge = -1
      meas tran t_edge when v(fire)=half rise=3 from=795u
      if t_edge > 0
        let edges = 3
      end
    end
  end
  let t_fall = -1
  meas tran t_fall when v(fire)=half fall=1 from=795u
  if t_fall < 0
    let edges = edges+1
  else
    let fall_delay_us = 1e6*(t_fall-$t_packet)
    echo "fall_delay_us = $&fall_delay_us"
  end
  let packets_per_event = edges
  echo "packets_per_event = $&packets_per_event"
else
  echo "trip point measure failed"
end
.endc
.end
