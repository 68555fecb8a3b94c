power stage and zero-current detector, one packet from idle and one back to back
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/power_stage.sp
.include ../../circuits/power_driver.sp
.include ../../circuits/zcd.sp
.include ../../circuits/zcd_decision.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vin=0.4
.param ton=588n
.param t1=200n
.param t2=1200n
.param code=8
.param drain_window=400n

* battery, cell and inductor
vbatsrc vbat_src 0 {vdd}
rbat vbat_src vbat 0.5
cbat vbat 0 1u
vcell vcell 0 {vin}
rcell vcell vin 20
cin vin 0 100n
lind vin lmid 47u
rind lmid lsense 5.6
vil lsense lx 0

* blocks, each supply through its own ammeter
vips vbat vbat_ps 0
viz vbat vbat_z 0
xdrive lx vin vbat_ps 0 mn_on mp_on zero damp gn gp power_driver
xps lx vbat_ps 0 gn gp power_stage
xz lx vbat_z 0 ibias en gp gp_b za zb zs zr zcd
xzd vbat_z 0 ibias arm zero trim3 trim2 trim1 trim0 gp gp_b za zb zs zr zcd_decision
ibias ibias 0 50n
xload zero 0 0 vbat vbat zero_load sky130_fd_sc_hd__inv_1

* static copy of the detector
vstatic vbat_static 0 {vdd}
vsweep lx_static vbat_static 0
* mp held on, so the sense switch conducts and the trip sinks run
xstatic lx_static vbat_static 0 ibias_static vdd_static 0 sgp_b sa sb ss sr zcd
xstaticd vbat_static 0 ibias_static vdd_static zero_static trim3 trim2 trim1 trim0 0 sgp_b sa sb ss sr zcd_decision
istatic ibias_static 0 50n
vhigh vdd_static 0 {vdd}

* trim code, static
vtrim3 trim3 0 {vdd*floor(code/8)}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* sequencer stand-in: damp off, energize, drain until zero, with 1 ns edges
vwp pre_w 0 pwl(0 0 {t1} 0 {t1+1n} 1 {t1+ton+20n} 1 {t1+ton+21n} 0
+ {t2} 0 {t2+1n} 1 {t2+ton+20n} 1 {t2+ton+21n} 0)
vwe e_w 0 pwl(0 0 {t1+10n} 0 {t1+11n} 1 {t1+10n+ton} 1 {t1+11n+ton} 0
+ {t2+10n} 0 {t2+11n} 1 {t2+10n+ton} 1 {t2+11n+ton} 0)
vwd d_w 0 pwl(0 0 {t1+10n+ton} 0 {t1+11n+ton} 1 {t1+ton+drain_window} 1 {t1+ton+drain_window+1n} 0
+ {t2+10n+ton} 0 {t2+11n+ton} 1 {t2+ton+drain_window} 1 {t2+ton+drain_window+1n} 0)

* the sequencer reacts to zero about 1 ns later: seen latches and ramps at 1 V/ns, and the outputs
* move while it crosses 0.5 to 1.5 V
bset 0 seen i=1m*min(u(v(zero)-{vdd/2})+u(v(seen)-0.3),1)*u(1.8-v(seen))*u(0.5-v(e_w))
+ - 1m*v(seen)*u(v(e_w)-0.5)
cseen seen 0 1p
rseen seen 0 1g
bdrain drain_w 0 v=v(d_w)*(1-min(max(v(seen)-0.5,0),1))
bmn mn_on_s 0 v={vdd}*v(e_w)
bmp mp_on_s 0 v={vdd}*v(drain_w)
ben en_s 0 v={vdd}*min(v(e_w)+v(drain_w),1)
bdamp damp_s 0 v={vdd}*(1-min(v(pre_w)+v(drain_w),1))
rsmn mn_on_s mn_on 1k
rsmp mp_on_s mp_on 1k
rsarm mp_on_s arm 1k
rsen en_s en 1k
rsdamp damp_s damp 1k

.control
set num_threads=1

* static trip of a second detector, armed, against an ideal battery
dc vsweep -15m 15m 0.05m
let half = v(vbat_static)[0]/2
set half_v = $&half
meas dc vtrip when v(xstaticd.c)=$half_v
set vtrip_v = $&vtrip
let vtrip_mv = vtrip*1e3
set vtrip_mv_v = $&vtrip_mv

save v(lx) v(vbat) i(vil) i(vips) i(viz) v(zero) v(gp) v(xstaticd.c) @m.xps.xmp.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 2.2u 0 0.5n

* on-resistances at about half the peak current
let rds_n = v(lx)/i(vil)
let rds_p = (v(lx)-v(vbat))/i(vil)
meas tran rmn find rds_n at=500n
meas tran rmp find rds_p at=880n
let rmn_ohm = rmn
let rmp_ohm = rmp

* packet from idle, then back to back
let tstart = vector(2)
let tstart[0] = 200n
let tstart[1] = 1200n
let tdrain = tstart + 598n
let vlx_bat = v(lx) - v(vbat)
let above = vlx_bat gt 0.5
let below = v(lx) lt -0.5
let supply_ps = v(vbat)*(i(vips) + @m.xps.xmp.msky130_fd_pr__pfet_01v8[id])
let supply_z = v(vbat)*i(viz)
let result = vector(16)
let k = 0
while k < 2
  let ts = tstart[k]
  let tdr = tdrain[k]
  let tend = ts + 990n
  meas tran ipk max i(vil) from=$&ts to=$&tend
  meas tran toff when v(gp)=$half_v rise=1 td=$&tdr
  meas tran ioff find i(vil) when v(gp)=$half_v rise=1 td=$&tdr
  meas tran tzero when v(zero)=$half_v rise=1 td=$&tdr
  let tsettle = tdr + 20n
  meas tran ttrip when vlx_bat=$vtrip_v fall=1 td=$&tsettle
  let ta = tdr - 10n
  let tb = tdr + 40n
  meas tran over_on max vlx_bat from=$&ta to=$&tb
  meas tran over_on_t integ above from=$&ta to=$&tb
  let tc = toff - 5n
  let tdd = toff + 100n
  meas tran over_off max vlx_bat from=$&tc to=$&tdd
  meas tran over_off_t integ above from=$&tc to=$&tdd
  meas tran e_ps integ supply_ps from=$&ts to=$&tend
  meas tran e_z integ supply_z from=$&ts to=$&tend
  let j = 8*k
  let result[j] = ipk*1e3
  let result[j+1] = ioff*1e3
  let result[j+2] = (tzero-ttrip)*1e9
  let result[j+3] = (toff-ttrip)*1e9
  let result[j+4] = e_ps*1e12
  let result[j+5] = e_z*1e12
  let result[j+6] = max(over_on, over_off)
  let result[j+7] = max(over_on_t, over_off_t)*1e9
  let k = k + 1
end
let ipk_ma = result[0]
let ioff_ma = result[1]
let decision_ns = result[2]
let loop_ns = result[3]
let e_chains_pj = result[4]
let e_zcd_pj = result[5]
let over_v = result[6]
let over_ns = result[7]
let ipk_b2b_ma = result[8]
let ioff_b2b_ma = result[9]
let decision_b2b_ns = result[10]
let loop_b2b_ns = result[11]
let e_chains_b2b_pj = result[12]
let e_zcd_b2b_pj = result[13]
let over_b2b_v = result[14]
let over_b2b_ns = result[15]

meas tran under min v(lx) from=100n to=2.19u
meas tran under_t integ below from=100n to=2.19u
let under_v = under
let under_ns = under_t*1e9

* supply currents by state
meas tran iidle_ps avg i(vips) from=100n to=195n
meas tran iidle_z avg i(viz) from=100n to=195n
meas tran ien avg i(viz) from=400n to=700n
meas tran iarm avg i(viz) from=830n to=900n
let idle_ps_na = iidle_ps*1e9
let idle_zcd_na = iidle_z*1e9
let en_zcd_ua = ien*1e6
let arm_zcd_ua = iarm*1e6

print rmn_ohm rmp_ohm ipk_ma ioff_ma decision_ns loop_ns over_v over_ns under_v under_ns
print e_chains_pj e_zcd_pj ipk_b2b_ma ioff_b2b_ma decision_b2b_ns loop_b2b_ns over_b2b_v over_b2b_ns
print e_chains_b2b_pj e_zcd_b2b_pj idle_ps_na idle_zcd_na en_zcd_ua arm_zcd_ua
echo vtrip_mv = $vtrip_mv_v
set ioff8_v = $&ioff_ma

* trim range, one packet each
foreach code 0 15
  if $code = 0
    alter vtrim3 dc=0
    alter vtrim2 dc=0
    alter vtrim1 dc=0
    alter vtrim0 dc=0
  else
    alter vtrim3 dc=$half_v*2
    alter vtrim2 dc=$half_v*2
    alter vtrim1 dc=$half_v*2
    alter vtrim0 dc=$half_v*2
  end
  dc vsweep -15m 15m 0.05m
  meas dc vt when v(xstaticd.c)=$half_v
  let vt_mv = vt*1e3
  set vtrip_$code = $&vt_mv
  tran 0.1n 1.1u 0 0.5n
  meas tran ioff_c find i(vil) when v(gp)=$half_v rise=1 td=798n
  let ioff_c_ma = ioff_c*1e3
  set ioff_$code = $&ioff_c_ma
end
let lsb = ($vtrip_0 - $vtrip_15)/15
let lsb_i = ($ioff_0 - $ioff_15)/15
echo ioff_code0_ma = $ioff_0
echo ioff_code8_ma = $ioff8_v
echo ioff_code15_ma = $ioff_15
echo vtrip_code0_mv = $vtrip_0
echo vtrip_code15_mv = $vtrip_15
print lsb lsb_i

* drain timeout
* A 30 ns energize leaves about 0.25 mA, too little for the comparator to reach the not-zero
* side, so only the timer can end the drain phase. The stand-in would hold MP on for 2 us.
alter vtrim3 dc=$half_v*2
alter vtrim2 dc=0
alter vtrim1 dc=0
alter vtrim0 dc=0
alterparam ton=30n
alterparam drain_window=2u
reset
tran 0.1n 2.5u 0 0.5n
meas tran tarm_small when v(arm)=$half_v rise=1 td=150n
meas tran tzero_small when v(zero)=$half_v rise=1 td=150n
meas tran ipk_small max i(vil) from=150n to=400n
meas tran ioff_small find i(vil) when v(gp)=$half_v rise=1 td=240n
meas tran imin_small min i(vil) from=150n to=2.45u
let timeout_ns = (tzero_small - tarm_small)*1e9
let ipk_small_ma = ipk_small*1e3
let ioff_small_ma = ioff_small*1e3
let imin_small_ma = imin_small*1e3
print timeout_ns ipk_small_ma ioff_small_ma imin_small_ma
.endc
.end
