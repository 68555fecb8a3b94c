ontime amplifier loop gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ontime.sp
.include ../circuits/bias.sp
.param vdd=1.8

* supply
vbat supply 0 {vdd}
rbat supply vbat 0.5
cbat vbat 0 1u

* cell at the regulation target
vcell cell 0 0.4
rcell cell vin 20
cin vin 0 100n

* bias block, with the other outputs into diode loads as in their blocks
xbias vbat 0 ib_hyst ib_ontime ib_zcd bias
vsense_bias ibias ib_ontime 0
xload_hyst ib_hyst ib_hyst vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_zcd ib_zcd ib_zcd vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop broken between the top of RT and the amplifier input
* The inductor closes the loop for the operating point and opens it above 1 Hz.
xsource vin sense force rampout vbat 0 ibias gate state state ontime_source
lbreak force sense 1e9
cinject sense test 1
vtest test 0 dc 0 ac 1

* ramp branch state
* 1 Tohm leaves the copy idle as with START low, 1 ohm holds it at mid-ramp, with START and ON
* at VSS and at VBAT
rstate rampout ramp 1e12
vramp ramp 0 0.3
rstate_high state vbat 1e12
rstate_low state 0 1

.control
set num_threads=1
save v(force) v(sense) i(vsense_bias)

* bias current at the operating point
* The core also balances at zero current, and the start-up acts only in a transient, so an
* operating point without bias fails the bench instead of giving a margin.
op
let ib_na = 1e9*i(vsense_bias)
echo "ontime_bias_na = $&ib_na"
set failed = 0
if ib_na lt 25
  echo "bias block at its zero-current state, phase margin not measured"
  set failed = 1
end

* worst margin of the two states
set margin = 1e9
foreach state 1e12 1
  alter rstate $state
  if $state lt 2
    alter rstate_high 1
    alter rstate_low 1e12
  else
    alter rstate_high 1e12
    alter rstate_low 1
  end
  ac dec 50 1 100meg
  let gain = -v(force)/v(sense)
  let gain_db = db(gain)
  let phase_deg = 180/pi*cph(gain)
  let ugf = -1
  let phase_ugf = -1000
  let gain_low = -1000
  meas ac ugf when gain_db=0 fall=1
  meas ac phase_ugf find phase_deg when gain_db=0 fall=1
  meas ac gain_low find gain_db at=1
  if ugf gt 0
    let pm = 180 + phase_ugf
    if pm lt $margin
      set margin = "$&pm"
      set crossing = "$&ugf"
      set low_gain = "$&gain_low"
    end
  else
    set failed = 1
  end
end

if $failed eq 0
  let crossing_mhz = $crossing/1e6
  echo "phase_margin_deg = $margin"
  echo "loop_gain_db = $low_gain"
  echo "unity_gain_mhz = $&crossing_mhz"
else
  echo "no unity-gain crossing, phase margin not measured"
end
.endc
.end
