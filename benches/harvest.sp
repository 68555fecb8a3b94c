* harvest: whole converter from a 50 uW cell at vIN 0.40 V
.include $ROOT/benches/converter.sp
.param ton_code=6 zcd_code=8 vref=0.4 en_start=0 en_width=1

* cell: 125.5 uA of photocurrent, 0.5 uA lost in its junction at 0.40 V
iph 0 cell 125.5u
dcell cell 0 pv_junction
.model pv_junction d(is=2.2e-10 n=2 xti=0 eg=0.6)
rcell cell vin 20

vrst_source rst_ext 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rst_ext rst_n 1k

.ic v(vin)=0.4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(cell) v(bat) i(vbat) i(lcoil) v(xh.fire_l) v(xh.mn_on) v(xh.mp_on) v(lx) v(vbat) v(xh.gn) v(xh.gp) v(xh.damp_b) v(xh.xdrive.damp_mid) v(xh.ib_zcd) v(xh.xzcd.a) v(xh.xzcd.b)
tran 20n 640u
wrdata harvest.txt v(vin) v(cell) v(bat) i(vbat) i(lcoil) v(xh.fire_l) v(xh.mn_on) v(xh.mp_on) v(lx) v(vbat) v(xh.gn) v(xh.gp) v(xh.damp_b) v(xh.xdrive.damp_mid) v(xh.ib_zcd) v(xh.xzcd.a) v(xh.xzcd.b)
.endc
.end
