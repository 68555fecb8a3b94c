* idle: VBAT current of the whole converter with vIN held below target
.include $ROOT/benches/converter.sp
.include $ROOT/benches/logic_leakage.sp
.param ton_code=6 zcd_code=8 vref=0.4 en_start=0 en_width=1

* cell held at 0.35 V, below the 0.40 V target
vcell cell 0 0.35
rcell cell vin 20

* RST_N starts high and falls at 10 ns, so the sequencer sees a reset edge inside the run
vrst_source rst_ext 0 pwl(0 {vdd} 10n {vdd} 11n 0 2u 0 2.001u {vdd})
rrst rst_ext rst_n 1k

.ic v(vin)=0.35
.control
set num_threads=1
save i(vbat) v(xh.mn_on) v(xh.fire_l) v(logic_leak)
tran 100n 300u
meas tran ibat avg i(vbat) from=200u to=300u
meas tran mn_on_max max v(xh.mn_on) from=5u to=300u
meas tran fire_max max v(xh.fire_l) from=5u to=300u

* the logic's leakage from one cell of each type and input pattern, times its count
meas tran logic_leak avg v(logic_leak) from=200u to=300u
let logic_leak_na = logic_leak * 1e9
let ibat_analog_ua = -ibat * 1e6
let ibat_ua = ibat_analog_ua + logic_leak * 1e6
let packets_seen = mn_on_max gt 0.8
let fire_seen = fire_max gt 0.8
echo "ibat_ua = $&ibat_ua"
echo "ibat_analog_ua = $&ibat_analog_ua"
echo "logic_leak_na = $&logic_leak_na"
echo "packets_seen = $&packets_seen"
echo "fire_seen = $&fire_seen"
.endc
.end
