* hysteretic comparator, input-referred noise at the upper trip point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/bias.sp
.include ../../circuits/hysteretic.sp
.param vdd=1.8
.temp 27

* battery and bias
vbat_source bat_source 0 {vdd}
rbat bat_source vbat 0.5
cbat vbat 0 1u
xbias vbat 0 ib_hyst ib_ontime ib_zcd bias
xload_ontime ib_ontime ib_ontime vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_zcd ib_zcd ib_zcd vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference and cell
* the source resistances are noiseless, so the figures are the comparator's own
vref vref_source 0 0.4
rref vref_source vref 10k noisy=0
vin vin_source 0 dc 0.39 ac 1 pwl(0 0.39 1 0.39)
rcell vin_source vin 20 noisy=0

xcomparator vin vref vbat 0 ib_hyst 0 0 fire hysteretic
* the noise point lies inside the hysteresis, so the operating point needs a guess on the low branch
.nodeset v(xcomparator.latchp)=0.45 v(xcomparator.latchn)=0.2
xbuffer fire 0 0 vbat vbat fire_l sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* ngspice takes a condition it cannot evaluate as false, so every check below must pass to set
* its flag, and a missing vector or a nan fails

* upper trip point, rising sweep
* The sweep starts under the lower trip point and follows the low branch up to the fold. A sweep
* started inside the hysteresis can begin on the high branch.
let trip = -1
dc vin 0.38 0.43 5u
let half = v(vbat)[0]/2
set half_v = "$&half"
meas dc trip when v(fire)=$half_v rise=1
set found = 0
if trip > 0
  set found = 1
end
if $found = 0
  echo "error: no upper trip point between 0.38 and 0.43 V"
  quit 1
end
set trip_v = "$&trip"
let trip_mv = 1e3*(trip-0.4)
echo "trip_above_vref_mv = $&trip_mv"

* rising delay at the 50 uW ramp
* the ramp (1.25 mV/us) starts 15 mV below the trip, under the lower trip point, so the start
* state is unique
let start = $trip_v - 15m
let ramp = vector(6)
let ramp[0] = 0
let ramp[1] = start
let ramp[2] = 1u
let ramp[3] = start
let ramp[4] = 25u
let ramp[5] = start+30m
alter @vin[pwl] = ramp
alter vin dc = start
save v(vin) v(fire_l)
tran 5n 25u
let t_cross = -1
let t_fire = -1
meas tran t_cross when v(vin)=$trip_v rise=1
meas tran t_fire when v(fire_l)=$half_v rise=1
set measured = 0
if t_cross > 0 & t_fire > t_cross
  set measured = 1
end
if $measured = 0
  echo "error: rising delay not measured"
  quit 1
end
let delay = t_fire-t_cross
let delay_us = 1e6*delay

* one pole with the delay as time constant
let bandwidth = 1/(4*delay)
set bandwidth_hz = "$&bandwidth"
let bandwidth_khz = 1e-3*bandwidth
echo "rise_delay_us = $&delay_us"
echo "bandwidth_khz = $&bandwidth_khz"

* operating point 30 uV below the fold
* the referred noise moves by under 1% from 100 uV to 1 uV below the fold
setplot const
let bias_point = $trip_v - 30u
alter vin dc = bias_point
save all
op
let fire_v = v(fire)
let side_p = v(xcomparator.latchp)
let side_n = v(xcomparator.latchn)
set low_branch = 0
if fire_v < $half_v & side_p > side_n
  set low_branch = 1
end
if $low_branch = 0
  echo "error: operating point is not on the low branch"
  quit 1
end

* the unstable middle solution also has FIRE low, but its gain to the latch is negative
ac lin 1 1 1
let slope = real(v(xcomparator.latchn)-v(xcomparator.latchp))
set stable = 0
if slope > 0
  set stable = 1
end
if $stable = 0
  echo "error: operating point is on the unstable branch"
  quit 1
end
setplot previous

* hand estimate, pair and sinks, gamma 2/3
let gm_inp = @m.xcomparator.xminp.msky130_fd_pr__pfet_01v8[gm]
let gm_inn = @m.xcomparator.xminn.msky130_fd_pr__pfet_01v8[gm]
let gm_sinkp = @m.xcomparator.xmsinkp.msky130_fd_pr__nfet_01v8[gm]
let gm_sinkn = @m.xcomparator.xmsinkn.msky130_fd_pr__nfet_01v8[gm]
let kelvin = @rbat[temp]+273.15
let pair = 2*gm_inp*gm_inn/(gm_inp+gm_inn)
let hand = 1e9*sqrt(4*1.380649e-23*kelvin*(2/3)*(gm_inp+gm_inn+gm_sinkp+gm_sinkn))/pair
set hand_nv = "$&hand"

* noise spectra from 1 Hz
noise v(xcomparator.latchn, xcomparator.latchp) vin dec 20 1 100meg
setplot previous
let f = frequency
let density = inoise_spectrum
let points = length(f)
set complete = 0
if points > 160
  set complete = 1
end
if $complete = 0
  echo "error: noise analysis stopped early"
  quit 1
end
let smallest = minimum(density)
let largest = maximum(density)
set in_range = 0
if smallest > 0 & largest < 1
  set in_range = 1
end
if $in_range = 0
  echo "error: input-referred density out of range or nan"
  quit 1
end
let density_1khz_nv = 1e9*density[60]
let density_1mhz_nv = 1e9*density[120]
echo "density_1khz_nv = $&density_1khz_nv"
echo "density_1mhz_nv = $&density_1mhz_nv"

* rms from 1 Hz to the bandwidth
let power = density^2
let last = floor(20*log10($bandwidth_hz))
let before = last-1
let step = f[1,last]-f[0,before]
let area = mean(0.5*(power[1,last]+power[0,before])*step)*last
let area = area+power[last]*($bandwidth_hz - f[last])
let rms_uv = 1e6*sqrt(area)
echo "rms_uv = $&rms_uv"
echo "thermal_hand_nv = $hand_nv"
.endc
.end
