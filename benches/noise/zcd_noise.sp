* zero-current detector, input-referred noise of the common-gate stage at the trip point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/bias.sp
.include ../../circuits/zcd.sp
.include ../../circuits/zcd_decision.sp
.param vdd=1.8
.temp 27

* battery and bias
vbat_source bat_source 0 {vdd}
rbat bat_source vbat 0.5
cbat vbat 0 1u
xbias vbat 0 ib_hyst ib_ontime ib_zcd bias
xload_hyst ib_hyst ib_hyst vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ontime ib_ontime ib_ontime vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LX against VBAT, the drop across mp
vsense lx vbat dc 0 ac 1

* enabled and armed, mp's gate low, trim code 8
ven en_source 0 {vdd}
ren en_source en 1k
varm arm_source 0 {vdd}
rarm arm_source arm 1k
vgp gp_source 0 0
rgp gp_source gp 1k
vtrim3 trim3_source 0 {vdd}
rtrim3 trim3_source trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xfront lx vbat 0 ib_zcd en gp gp_b a b s r zcd
xdecision vbat 0 ib_zcd arm zero trim3 trim2 trim1 trim0 gp gp_b a b s r zcd_decision
xload zero 0 0 vbat vbat zero_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* ngspice takes a condition it cannot evaluate as false, so every check below must pass to set
* its flag, and a missing vector or a nan fails

* trip point of the second stage
let trip_coarse = 1
dc vsense -20m 20m 0.1m
let half = v(vbat)[0]/2
set half_v = "$&half"
meas dc trip_coarse when v(xdecision.c)=$half_v fall=1
set found = 0
if trip_coarse < 0.5
  set found = 1
end
if $found = 0
  echo "error: no trip point between -20 and 20 mV"
  quit 1
end
let fine_start = trip_coarse-0.2m
let fine_stop = trip_coarse+0.2m
let trip = 1
dc vsense $&fine_start $&fine_stop 1u
meas dc trip when v(xdecision.c)=$half_v fall=1
set found = 0
if trip < 0.5
  set found = 1
end
if $found = 0
  echo "error: fine sweep lost the trip point"
  quit 1
end
set trip_v = "$&trip"
let trip_mv = 1e3*trip
echo "trip_mv = $&trip_mv"

* operating point at the trip
setplot const
let bias_point = $trip_v
alter vsense dc = bias_point
save all
op
let stage_current = @m.xfront.xm2.msky130_fd_pr__pfet_01v8[id]
let gm_m1 = @m.xfront.xm1.msky130_fd_pr__pfet_01v8[gm]
let gm_m2 = @m.xfront.xm2.msky130_fd_pr__pfet_01v8[gm]
let gm_m3 = @m.xfront.xm3.msky130_fd_pr__nfet_01v8[gm]
let gm_m4 = @m.xfront.xm4.msky130_fd_pr__nfet_01v8[gm]
let gm_m4d = @m.xfront.xm4d.msky130_fd_pr__nfet_01v8[gm]
let gds_ss = @m.xfront.xss.msky130_fd_pr__pfet_01v8[gds]
let gds_sr = @m.xfront.xsr.msky130_fd_pr__pfet_01v8[gds]
set biased = 0
if abs(stage_current) > 1u & abs(v(xdecision.c)-$half_v) < 0.1
  set biased = 1
end
if $biased = 0
  echo "error: first stage not biased at the trip"
  quit 1
end

* hand estimate, pair, loads and series switches, gamma 2/3
let kelvin = @rbat[temp]+273.15
let four_kt = 4*1.380649e-23*kelvin
let hand = 1e9*sqrt(four_kt*(2/3)*(gm_m1+gm_m2+gm_m3+gm_m4+gm_m4d)/gm_m2^2+four_kt*(1/gds_ss+1/gds_sr))
set hand_nv = "$&hand"

* noise spectra from 1 Hz
noise v(b, a) vsense dec 20 1 10g
setplot previous
let f = frequency
let density = inoise_spectrum
let points = length(f)
set complete = 0
if points > 200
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

* noise bandwidth of the stage's own response
let last = points-1
let before = points-2
let step = f[1,last]-f[0,before]
let gain = (onoise_spectrum/inoise_spectrum)^2
let gain_area = mean(0.5*(gain[1,last]+gain[0,before])*step)*last
let bandwidth = gain_area/gain[0]

* output noise through that response, referred by the gain at 1 Hz
let output_area = mean(0.5*(onoise_spectrum[1,last]^2+onoise_spectrum[0,before]^2)*step)*last
let rms_shaped_uv = 1e6*sqrt(output_area/gain[0])
set bandwidth_hz = "$&bandwidth"
let bandwidth_mhz = 1e-6*bandwidth
echo "bandwidth_mhz = $&bandwidth_mhz"

* rms from 1 Hz to the bandwidth
let power = density^2
let last = floor(20*log10($bandwidth_hz))
let before = last-1
let step = f[1,last]-f[0,before]
let area = mean(0.5*(power[1,last]+power[0,before])*step)*last
let area = area+power[last]*($bandwidth_hz - f[last])
let rms_uv = 1e6*sqrt(area)
echo "rms_uv = $&rms_uv"
echo "rms_shaped_uv = $&rms_shaped_uv"
echo "thermal_hand_nv = $hand_nv"
.endc
.end
