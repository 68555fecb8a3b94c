ontime one-shot unit testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/ontime.sp

* corner settings
* At slow_cold and fast_hot, change tt above to ss or ff, add the kit's
* parameters_res_high and parameters_cap_high (or _low) includes after it, and set
* vdd, .temp and ibias. ibias follows the bias block's ptat current over its own
* res_high_po resistor: 41.0n at ss, 0 C and 65.4n at ff, 70 C (startup bench).
.param vdd=1.8 ibias=50n
.temp 27
.param vin=0.4 code=6

* supply
vbat supply 0 {vdd}
rbat supply vbat 0.5
cbat vbat 0 1u
vmeter vbat vbat_pin 0
ehalf half 0 vbat 0 0.5

* cell
vcell cell 0 {vin}
rcell cell vin 20
cin vin 0 100n

* bias block sink
ibias ibias 0 {ibias}

* start
vstart start_source 0 pulse(0 {vdd} 5u 1n 1n 1.2u 20u)
rstart start_source start 1k

* trim code
vtrim3 trim3_source 0 {vdd*floor(code/8)}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xdut vin vbat_pin 0 ibias start done trim3 trim2 trim1 trim0 ontime
* next stage, an inv_1 input
cdone done 0 5f

.control
set num_threads=1
save v(start) v(done) v(half) v(xdut.ramp) v(xdut.vth) v(xdut.vr) v(vin) i(vmeter)
set failed = 0

* one packet at each vin, code 6
foreach vin 0.3 0.4 0.5
  alterparam code=6
  alterparam vin=$vin
  reset
  tran 0.2n 6.5u 0 0.5n
  let ramp_ratio = v(xdut.ramp)/v(xdut.vth)
  let offset = v(xdut.vr) - v(vin)
  let t_start = -1
  let t_done = -1
  let t_cross = -1
  let t_ramp10 = -1
  let t_ramp50 = -1
  meas tran t_start when v(start)=v(half) rise=1
  meas tran t_done when v(done)=v(half) rise=1
  meas tran t_cross when v(xdut.ramp)=v(xdut.vth) rise=1
  meas tran t_ramp10 when ramp_ratio=0.1 rise=1
  meas tran t_ramp50 when ramp_ratio=0.5 rise=1
  meas tran vth find v(xdut.vth) at=4.9u
  meas tran vin_offset find offset at=4.9u
  meas tran i_quiet avg i(vmeter) from=3u to=4.9u
  let measured = (t_start gt 0)*(t_done gt 0)*(t_cross gt 0)*(t_ramp10 gt 0)*(t_ramp50 gt 0)
  if measured gt 0
    meas tran i_active avg i(vmeter) from=$&t_start to=$&t_done
    let vin_v = $vin
    let ton_ns = (t_done - t_start)*1e9
    let product = ton_ns*vin_v
    let ipk_ma = vin_v*ton_ns/47
    let done_delay_ns = (t_done - t_cross)*1e9
    let ramp_start_ns = (t_ramp10 - (t_ramp50 - t_ramp10)/4 - t_start)*1e9
    let offset_mv = vin_offset*1e3
    let iq_na = i_quiet*1e9
    let iactive_ua = i_active*1e6
    echo "vin = $vin"
    echo "ton_ns = $&ton_ns"
    echo "ton_ns_vin = $&product"
    echo "ipk_ma = $&ipk_ma"
    echo "done_delay_ns = $&done_delay_ns"
    echo "ramp_start_ns = $&ramp_start_ns"
    echo "vth_v = $&vth"
    echo "offset_mv = $&offset_mv"
    echo "iq_na = $&iq_na"
    echo "iactive_ua = $&iactive_ua"
    if abs(vin_v - 0.4) lt 0.01
      set ipk_nominal = "$&ipk_ma"
    end
  else
    echo "vin $vin: packet not measured"
    set failed = 1
  end
end

* trim code for 5 ma at vin 0.4, stepping from code 6
if $failed eq 0
  alterparam vin=0.4
  set code = 6
  set best = 6
  let error = abs($ipk_nominal - 5)
  set best_error = "$&error"
  let step = 1 - 2*($ipk_nominal gt 5)
  set step = "$&step"
  repeat 9
    let next = $code + $step
    if next lt 0
      break
    end
    if next gt 15
      break
    end
    set code = "$&next"
    alterparam code=$code
    reset
    tran 0.2n 6.5u 0 0.5n
    let t_start = -1
    let t_done = -1
    meas tran t_start when v(start)=v(half) rise=1
    meas tran t_done when v(done)=v(half) rise=1
    if (t_start gt 0)*(t_done gt 0) eq 0
      set failed = 1
      break
    end
    let ipk_ma = 0.4*(t_done - t_start)*1e9/47
    let error = abs(ipk_ma - 5)
    if error lt $best_error
      set best = $code
      set best_error = "$&error"
    end
    if (ipk_ma - 5)*($ipk_nominal - 5) lt 0
      break
    end
  end
end

* the chosen code at each vin
if $failed eq 0
  echo "trim_code = $best"
  alterparam code=$best
  foreach vin 0.3 0.4 0.5
    alterparam vin=$vin
    reset
    tran 0.2n 6.5u 0 0.5n
    let t_start = -1
    let t_done = -1
    meas tran t_start when v(start)=v(half) rise=1
    meas tran t_done when v(done)=v(half) rise=1
    if (t_start gt 0)*(t_done gt 0) gt 0
      let ipk_ma = $vin*(t_done - t_start)*1e9/47
      echo "vin = $vin"
      echo "ipk_trimmed_ma = $&ipk_ma"
    else
      echo "vin $vin: packet at code $best not measured"
    end
  end
else
  echo "trim search not completed"
end
.endc
.end
