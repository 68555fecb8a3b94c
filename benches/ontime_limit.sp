* on-time limit with the cell collapsed
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ontime.sp
.include ../circuits/bias.sp
.param vdd=1.8

* supply
vbat supply 0 {vdd}
rbat supply vbat 0.5
cbat vbat 0 1u
ehalf half 0 vbat 0 0.5

* collapsed cell
* With vin at 0 v the ramp current is zero, so only the limit can end the on-time.
vcell cell 0 0
rcell cell vin 20
cin vin 0 100n

* bias block, the other outputs into diode loads as in their blocks
xbias vbat 0 ib_hyst ib_ontime ib_zcd bias
xload_hyst ib_hyst ib_hyst vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_zcd ib_zcd ib_zcd vbat vbat sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start, trim code 0
vstart start_source 0 pulse(0 {vdd} 1u 1n 1n 4u 10u)
rstart start_source start 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut vin vbat 0 ib_ontime start done trim3 trim2 trim1 trim0 ontime
* next stage, an inv_1 input
cdone done 0 5f

.control
set num_threads=1
save v(start) v(done) v(half)
tran 1n 5.5u 0 2n

let t_start = -1
let t_done = -1
meas tran t_start when v(start)=v(half) rise=1
meas tran t_done when v(done)=v(half) rise=1
if (t_start gt 0)*(t_done gt t_start) gt 0
  let limit_ns = (t_done - t_start)*1e9
  echo "limit_ns = $&limit_ns"
else
  echo "DONE never rose: on-time limit not measured"
end
.endc
.end
