* power-up: VBAT ramp with the cell lit and RST_N held low, then released
.include $ROOT/circuits/harvester.sp
.include $ROOT/tables/logic_delay.sp
.model sequencer_cosim d_cosim simulation="$ROOT/build/rtl/sequencer.so" delay={logic_delay}
.param ton_code=6 zcd_code=8
.param release={10u * min(1.6 / vdd, 1) + 200u}

* battery ramped over 10 us
vbat bat 0 pwl(0 0 10u {vdd})
rbat bat vbat 0.5
cbat vbat 0 1u

* cell at 50 uW, input capacitor at the target when the battery arrives
iph 0 cell 125.5u
dcell cell 0 pv_junction
.model pv_junction d(is=2.2e-10 n=2 xti=0 eg=0.6)
rcell cell vin 20
cin vin 0 100n
lcoil vin lmid 47u
rcoil lmid lx 5.6
.ic v(vin)=0.4

* target, enable and reset, held low for 200 us after VBAT passes 1.6 V
vref_source vref_ext 0 0.4
rref vref_ext vref 10k
ven_source en_ext 0 pwl(0 0 10u {vdd})
ren en_ext en 1k
vrst_source rst_ext 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst rst_ext rst_n 1k
* the release time as a node, so the control block can read it
vrelease release_time 0 {release}
rrelease release_time 0 1meg

* trim codes
vton3 ton3 0 {vdd * floor(ton_code / 8)}
vton2 ton2 0 {vdd * (floor(ton_code / 4) - 2 * floor(ton_code / 8))}
vton1 ton1 0 {vdd * (floor(ton_code / 2) - 2 * floor(ton_code / 4))}
vton0 ton0 0 {vdd * (ton_code - 2 * floor(ton_code / 2))}
vzcd3 zcd3 0 {vdd * floor(zcd_code / 8)}
vzcd2 zcd2 0 {vdd * (floor(zcd_code / 4) - 2 * floor(zcd_code / 8))}
vzcd1 zcd1 0 {vdd * (floor(zcd_code / 2) - 2 * floor(zcd_code / 4))}
vzcd0 zcd0 0 {vdd * (zcd_code - 2 * floor(zcd_code / 2))}

xh vin lx vbat 0 vref en rst_n ton3 ton2 ton1 ton0 zcd3 zcd2 zcd1 zcd0 harvester

.control
set num_threads=1
save v(xh.mn_on) v(xh.gn) v(vbat) v(vin) v(release_time)
tran 20n 240u
let release = v(release_time)[0]
let half = 0.5 * v(vbat)[length(v(vbat)) - 1]

* packets while RST_N is low, three meaning three or more
let packets_in_reset = 0
let t_reset_packet = -1
meas tran t_reset_packet when v(xh.mn_on)=half rise=1 from=0 to=$&release
if t_reset_packet > 0
  let packets_in_reset = 1
  let t_reset_packet = -1
  meas tran t_reset_packet when v(xh.mn_on)=half rise=2 from=0 to=$&release
  if t_reset_packet > 0
    let packets_in_reset = 2
    let t_reset_packet = -1
    meas tran t_reset_packet when v(xh.mn_on)=half rise=3 from=0 to=$&release
    if t_reset_packet > 0
      let packets_in_reset = 3
    end
  end
end
echo "packets_in_reset = $&packets_in_reset"

* MN's gate while held in reset, once VBAT has settled
meas tran gate_in_reset max v(xh.gn) from=20u to=$&release
echo "mn_gate_in_reset_v = $&gate_in_reset"

* first packets after the release: MN's gate high from each rise to the next fall
meas tran first_packet when v(xh.mn_on)=half rise=1 from=$&release
let first_packet_after_release_ns = (first_packet - release) * 1e9
echo "first_packet_after_release_ns = $&first_packet_after_release_ns"
meas tran gate_on_1 when v(xh.gn)=half rise=1 from=$&release
meas tran gate_off_1 when v(xh.gn)=half fall=1 from=$&gate_on_1
meas tran gate_on_2 when v(xh.gn)=half rise=1 from=$&gate_off_1
meas tran gate_off_2 when v(xh.gn)=half fall=1 from=$&gate_on_2
meas tran gate_on_3 when v(xh.gn)=half rise=1 from=$&gate_off_2
meas tran gate_off_3 when v(xh.gn)=half fall=1 from=$&gate_on_3
let mn_on_1_ns = (gate_off_1 - gate_on_1) * 1e9
let mn_on_2_ns = (gate_off_2 - gate_on_2) * 1e9
let mn_on_3_ns = (gate_off_3 - gate_on_3) * 1e9
echo "mn_on_ns = $&mn_on_1_ns"
echo "mn_on_ns = $&mn_on_2_ns"
echo "mn_on_ns = $&mn_on_3_ns"

* MN's gate high through the reset counts too, so a switch left on cannot hide there
meas tran gate_reset_integral integ v(xh.gn) from=20u to=$&release
let reset_on_ns = 1e9 * gate_reset_integral / v(vbat)[length(v(vbat)) - 1]
let mn_on_longest_ns = reset_on_ns
if mn_on_1_ns > mn_on_longest_ns
  let mn_on_longest_ns = mn_on_1_ns
end
if mn_on_2_ns > mn_on_longest_ns
  let mn_on_longest_ns = mn_on_2_ns
end
if mn_on_3_ns > mn_on_longest_ns
  let mn_on_longest_ns = mn_on_3_ns
end
echo "mn_on_longest_ns = $&mn_on_longest_ns"
.endc
.end
