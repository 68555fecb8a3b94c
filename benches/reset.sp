* reset: RST_N asserted in energize, then released with vIN above target
.include $ROOT/benches/converter.sp
.param ton_code=6 zcd_code=8 vref=0.4 en_start=0 en_width=1

* cell at 50 uW, started above target so the first packet follows the release
iph 0 cell 125.5u
dcell cell 0 pv_junction
.model pv_junction d(is=2.2e-10 n=2 xti=0 eg=0.6)
rcell cell vin 20

* released at 2 us, asserted 300 ns into the first packet, released again at 6 us
vrst_source rst_ext 0 pwl(0 0 2u 0 2.001u {vdd} 2.3u {vdd} 2.301u 0 6u 0 6.001u {vdd})
rrst rst_ext rst_n 1k

.ic v(vin)=0.43
.control
set num_threads=1
save v(lx) v(vbat) v(vin) i(lcoil) v(xh.mn_on) v(xh.rst_l)
tran 0.5n 12u
meas tran mn_at_reset find v(xh.mn_on) at=2.299u
meas tran il_at_reset find i(lcoil) at=2.31u
meas tran lx_peak max v(lx) from=2.3u to=6u
meas tran lx_low min v(lx) from=2.3u to=6u
meas tran vbat_at_reset find v(vbat) at=2.31u
meas tran il_empty when i(lcoil)=0.1m fall=1 from=2.3u
meas tran restart when v(xh.mn_on)=0.8 rise=1 from=6u
let energize_at_reset = mn_at_reset gt 0.8
let il_at_reset_ma = il_at_reset * 1e3
let lx_overshoot_v = lx_peak - vbat_at_reset
let drain_after_reset_ns = (il_empty - 2.3u) * 1e9
let restart_after_release_ns = (restart - 6u) * 1e9
echo "energize_at_reset = $&energize_at_reset"
echo "il_at_reset_ma = $&il_at_reset_ma"
echo "lx_overshoot_v = $&lx_overshoot_v"
echo "lx_low_v = $&lx_low"
echo "drain_after_reset_ns = $&drain_after_reset_ns"
echo "restart_after_release_ns = $&restart_after_release_ns"
.endc
.end
