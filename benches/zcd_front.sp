* detector front end with its decision stages: static trip point at code 8
.include ../circuits/zcd_decision.sp
.param vdd=1.8

vbat vbat 0 {vdd}
vsweep lx vbat 0
ibias ibias 0 50n

* mp held on (GP low), so the sense switch conducts and the trip sinks run
vhigh high 0 {vdd}
xfront lx vbat 0 ibias high 0 gp_b a b s r zcd
xdecision vbat 0 ibias high zero high 0 0 0 0 gp_b a b s r zcd_decision

.control
set num_threads=1
dc vsweep -20m 20m 0.05m
let half = v(vbat)[0]/2
meas dc vtrip when v(xdecision.c)=half
let trip_mv = vtrip*1e3
echo "trip_mv = $&trip_mv"
.endc
.end
