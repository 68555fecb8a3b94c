ontime amplifier loop gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ontime.sp
.param vdd=1.8

* supply
vbat supply 0 {vdd}
rbat supply vbat 0.5
cbat vbat 0 1u

* cell at the regulation target
vcell cell 0 0.4
rcell cell vin 20
cin vin 0 100n

* bias block sink
ibias ibias 0 50n

* loop broken between the top of RT and the amplifier input
* The inductor closes the loop for the operating point and opens it above 1 Hz.
xsource vin sense force rampout vbat 0 ibias ontime_source
lbreak force sense 1e9
cinject sense test 1
vtest test 0 dc 0 ac 1

* ramp branch state
* 1 Tohm leaves the copy idle as with START low, 1 ohm holds it at mid-ramp
rstate rampout ramp 1e12
vramp ramp 0 0.3

.control
set num_threads=1
save v(force) v(sense)

* worst margin of the two states
set failed = 0
set margin = 1e9
foreach state 1e12 1
  alter rstate $state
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
