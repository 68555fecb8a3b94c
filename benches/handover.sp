* handover: MN to MP and MP off, power stage with its driver, 0.05 ns step
.include ../circuits/power_stage.sp
.include ../circuits/power_driver.sp
.param vdd=1.8

* battery, cell side and inductor
vbat_source bat 0 {vdd}
rbat bat vbat 0.5
cbat vbat 0 1u
vcell cell 0 0.4
rcell cell vin 20
cin vin 0 100n
lcoil vin lmid 47u
rcoil lmid lx 5.6

* switch commands as the sequencer gives them, through kit buffers: energize for 588 ns,
* then drain until about 0.2 mA is left
vmn mn_ext 0 pwl(0 0 20n 0 20.2n {vdd} 608n {vdd} 608.2n 0)
.param tdrain={0.97 * 47u * 5m / (vdd - 0.4)}
vmp mp_ext 0 pwl(0 0 608n 0 608.2n {vdd} {608n + tdrain} {vdd} {608.2n + tdrain} 0)
vdamp damp_ext 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
xbmn mn_ext 0 0 vbat vbat mn_on sky130_fd_sc_hd__buf_2
xbmp mp_ext 0 0 vbat vbat mp_on sky130_fd_sc_hd__buf_2
xbdamp damp_ext 0 0 vbat vbat damp sky130_fd_sc_hd__buf_2

xdrive lx vin vbat 0 mn_on mp_on 0 damp gn gp power_driver
xstage lx vbat 0 gn gp power_stage
* the detector's sense switch and replica on MP's gate
cgp_load gp 0 5f

* time with LX above 1.95 V and above VBAT by more than MP's drop at 5 mA
bover over 0 v=(v(lx) - max(1.95, v(vbat) + 0.1)) > 0 ? 1 : 0
rover over 0 1meg

.control
set num_threads=1
save v(lx) v(vbat) i(lcoil) v(over)
tran 0.05n 900n 0 0.05n
meas tran overshoot integ v(over) from=0 to=900n
let overshoot_ns = overshoot * 1e9
meas tran ipk max i(lcoil)
let ipk_ma = ipk * 1e3
echo "mn_vds_overshoot_ns = $&overshoot_ns"
echo "ipk_ma = $&ipk_ma"
.endc
.end
