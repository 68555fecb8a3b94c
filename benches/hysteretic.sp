* hysteretic comparator, trip points and one packet of vIN through the cell
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/bias.sp
.include ../circuits/hysteretic.sp
.param vdd=1.8

* battery ramp, so the bias starts as it would at power-up
vbat_source bat_source 0 pwl(0 0 10u {vdd})
rbat bat_source vbat 0.5
cbat vbat 0 1u

xbias vbat 0 ib_hyst ib_ontime ib_zcd bias
xload_ontime ib_ontime ib_ontime vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_zcd ib_zcd ib_zcd vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

vref vref_source 0 0.4
rref vref_source vref 10k

* 50 uW cell and the input capacitor
iph 0 cell 125.5u
dcell cell 0 pv_junction
.model pv_junction d(is=2.2e-10 n=2 xti=0 eg=0.6)
rcell cell vin 20
cin vin 0 100n
.ic v(vin)=0.394

* the converter's draw from vIN, a bench stand-in for the inductor current
* 125 uA holds vIN, 5 uA either side moves it at 0.05 mV/us, and none lets the cell ramp it at 1.25 mV/us
* the control block adds the packet once it knows when FIRE rises
idraw vin 0 pwl(0 125u 150u 125u 150.1u 120u 470u 120u 470.1u 130u 790u 130u 790.1u 125u 800u 125u 800.1u 0)

* sequencer outputs that raise the tail, low until the packet
vzcd_en_source zcd_en_source 0 pwl(0 0 1 0)
rzcd_en zcd_en_source zcd_en 1k
xzcd_en zcd_en 0 0 vbat vbat zcd_en_b sky130_fd_sc_hd__buf_2
vstart_source start_source 0 pwl(0 0 1 0)
rstart start_source start 1k
xstart start 0 0 vbat vbat start_b sky130_fd_sc_hd__buf_2

xcomparator vin vref vbat 0 ib_hyst zcd_en_b start_b fire hysteretic
xbuffer fire 0 0 vbat vbat fire_l sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vin) v(fire_l) v(vref) v(vbat) i(vbat_source)
tran 50n 830u

let half = 0.5*v(vbat)[length(v(vbat))-1]
let t_up = -1
let t_down = -1
let t_fire = -1
meas tran t_up when v(fire_l)=half rise=1 from=150u to=470u
meas tran t_down when v(fire_l)=half fall=1 from=470u to=790u
meas tran t_fire when v(fire_l)=half rise=1 from=800u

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

  * one packet 10 ns after FIRE rises, as the sequencer starts it while the latch still settles:
  * the inductor current of a 5 mA packet at 0.40 V
  * (0.59 us up, 0.17 us down) draws 1.9 nC, about 19 mV from the input capacitor
  * the run ends 8 us later, still below the upper trip point
  let t_start = t_fire+10n
  let t_peak = t_start+0.59u
  let t_stop = t_peak+0.17u
  let t_end = t_stop+8u
  let points = vector(24)
  let points[0] = 0
  let points[1] = 125u
  let points[2] = 150u
  let points[3] = 125u
  let points[4] = 150.1u
  let points[5] = 120u
  let points[6] = 470u
  let points[7] = 120u
  let points[8] = 470.1u
  let points[9] = 130u
  let points[10] = 790u
  let points[11] = 130u
  let points[12] = 790.1u
  let points[13] = 125u
  let points[14] = 800u
  let points[15] = 125u
  let points[16] = 800.1u
  let points[17] = 0
  let points[18] = t_start
  let points[19] = 0
  let points[20] = t_peak
  let points[21] = 5m
  let points[22] = t_stop
  let points[23] = 0
  alter @idraw[pwl] = points

  * the sequencer's outputs through the packet and a holdoff of three on-times
  * The gaps in START while DONE resets the one-shot last tens of ns and are left out.
  let t_holdoff_end = t_stop+3*0.59u
  let high = v(vbat)[length(v(vbat))-1]
  let enable = vector(12)
  let enable[0] = 0
  let enable[1] = 0
  let enable[2] = t_start
  let enable[3] = 0
  let enable[4] = t_start+1n
  let enable[5] = high
  let enable[6] = t_stop
  let enable[7] = high
  let enable[8] = t_stop+1n
  let enable[9] = 0
  let enable[10] = t_end
  let enable[11] = 0
  alter @vzcd_en_source[pwl] = enable
  let start_points = vector(20)
  let start_points[0] = 0
  let start_points[1] = 0
  let start_points[2] = t_start
  let start_points[3] = 0
  let start_points[4] = t_start+1n
  let start_points[5] = high
  let start_points[6] = t_peak
  let start_points[7] = high
  let start_points[8] = t_peak+1n
  let start_points[9] = 0
  let start_points[10] = t_stop
  let start_points[11] = 0
  let start_points[12] = t_stop+1n
  let start_points[13] = high
  let start_points[14] = t_holdoff_end
  let start_points[15] = high
  let start_points[16] = t_holdoff_end+1n
  let start_points[17] = 0
  let start_points[18] = t_end
  let start_points[19] = 0
  alter @vstart_source[pwl] = start_points
  set t_packet = $&t_start
  set t_holdoff = $&t_holdoff_end
  set t_drained = $&t_stop
  set t_last = $&t_end
  tran 50n $&t_end
  let half = 0.5*v(vbat)[length(v(vbat))-1]

  * rising edges after the triangle
  let edges = 0
  let t_edge = -1
  meas tran t_edge when v(fire_l)=half rise=1 from=795u
  if t_edge > 0
    let edges = 1
    let t_edge = -1
    meas tran t_edge when v(fire_l)=half rise=2 from=795u
    if t_edge > 0
      let edges = 2
      let t_edge = -1
      meas tran t_edge when v(fire_l)=half rise=3 from=795u
      if t_edge > 0
        let edges = 3
      end
    end
  end
  * a fall after the holdoff comes too late, because the sequencer re-arms and starts another packet
  let t_fall = -1
  meas tran t_fall when v(fire_l)=half fall=1 from=795u
  if t_fall < 0 | t_fall > $t_holdoff
    let edges = edges+1
  end
  if t_fall > 0
    let fall_delay_us = 1e6*(t_fall-$t_packet)
    echo "fall_delay_us = $&fall_delay_us"
  end
  let packets_per_event = edges
  echo "packets_per_event = $&packets_per_event"
  meas tran droop_low min v(vin) from=$t_packet to=$t_last
  meas tran droop_high find v(vin) at=$t_packet
  let droop_mv = 1e3*(droop_high-droop_low)
  echo "droop_mv = $&droop_mv"
else
  echo "trip point measure failed"
end
.endc
.end
