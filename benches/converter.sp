* converter fixture: the harvester with its battery, inductor, target, enable and trim codes
* The deck that includes it supplies the cell at vin, RST_N at rst_n, and the parameters
* ton_code, zcd_code, vref, en_start and en_width.
.include $ROOT/circuits/harvester.sp
.include $ROOT/tables/logic_delay.sp
.model sequencer_cosim d_cosim simulation="$ROOT/build/rtl/sequencer.so" delay={logic_delay}

* battery
vbat bat 0 {vdd}
rbat bat vbat 0.5
cbat vbat 0 1u

* inductor and input capacitor
cin vin 0 100n
lcoil vin lmid 47u
rcoil lmid lx 5.6

* target and enable
vref_source vref_ext 0 {vref}
rref vref_ext vref 10k
ven_source en_ext 0 pulse(0 {vdd} {en_start} 1n 1n {en_width} 1)
ren en_ext en 1k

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
