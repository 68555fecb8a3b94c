.subckt zcd LX VBAT VSS IBIAS EN ARM ZERO TRIM3 TRIM2 TRIM1 TRIM0

* bias line
* the 50 nA reference stays on between packets, so this line is held at no cost to the block.
* narrow pfets carry far more current than their w/l suggests, so the ratio to m1 is set by the op
* (3.1 uA in m1 at tt)
xm0 IBIAS IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.5 l=5.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 3.2 pF holds the line against the gate charge drawn when EN and LX switch (11 mV kick at EN, tt)
xchold IBIAS VBAT sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* common-gate pair
* 0.13 uA/um at l=1, gm/id about 17 (pfet table, l=1, vgs 1.0: 0.11 uA/um, gm/id 16.7); 24 um2 each for matching
xm1 a IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xm2 b IBIAS LX VBAT sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* pair loads
* 0.77 uA/um at l=4 (nfet table, l=4, vgs 0.7: 0.82 uA/um, gm/id 11.7), so their mismatch reaches the
* input at 0.7 times its own value
xm3 a a ns VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4 b a ns VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit in eight as a diode keeps b at a gain of 18 with a 10 ns time constant (ac, tt)
xm4d b b ns VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* footer, 7 mV drop common to both sides
xmen ns EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* early trip
* 0.19 uA into a trips at LX - VBAT = 2.2 mV with code 8 (dc, tt), 0.52 mA at rmp 4.25 ohm, which leaves
* about 0.1 mA at mp turn-off after the 13.6 ns loop at -30 mA/us
xme a IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.6 l=1.4 ad=0.174 as=0.174 pd=1.78 ps=1.78

* offset trim
* binary units steered to a (bit low) or b (bit high), 33 nA a unit at tt: lsb 0.96 mV at tt and
* 0.84 mV at fast_hot (dc), 0.23 mA at rmp 3.7 ohm
xu0 t0 IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu1 t1 IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2 t2 IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu3 t3 IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum switches, gate drive 1.1 V above a and b
xsa0 a trim_b0 t0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb0 b TRIM0 t0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa1 a trim_b1 t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb1 b TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa2 a trim_b2 t2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb2 b TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa3 a trim_b3 t3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb3 b TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* static inverters, minimum size; every pmos in this block is at l 0.18 to cut leakage at fast_hot
xti0p trim_b0 TRIM0 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti0n trim_b0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti1p trim_b1 TRIM1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti1n trim_b1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti2p trim_b2 TRIM2 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti2n trim_b2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti3p trim_b3 TRIM3 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti3n trim_b3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, armed only
* compares b with a, so the systematic offset of the two stages cancels. Small gates keep b fast:
* 3.1 uA each at vgs 0.73 V (op, tt; nfet table, l=0.5, vgs 0.7: 2.5 uA/um)
xm5a p7 a ns2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5b c b ns2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror at 1 uA/um (pfet table, l=1, vgs 1.2: 1.5 uA/um)
xm7 p7 p7 VBAT VBAT sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8 c p7 VBAT VBAT sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmarm ns2 ARM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* while ARM is low both mirror nodes are pulled to VBAT. A pull-down on c would find a path through
* m5b and m5a and draw 58 uA.
xmoff p7 ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcl c ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xia1p arm_b ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xia1n arm_b ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* logic level
* skewed to a 0.68 V threshold (dc, tt), so c needs less swing before the decision
xic1p cb c VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic1n cb c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic2p cbuf cb VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xic2n cbuf cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* blanking after ARM
* a current from the bias line charges 8 fF: 12 ns at tt, 9 ns at fast_hot, 18 ns at slow_cold (tran)
xbs dsrc IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=3 l=0.9 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbsw d arm_b dsrc VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbdis d arm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcd d VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xid1p d_b d VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xid1n d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xid2p arm_late d_b VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xid2n arm_late d_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set gate and latch, cleared by ARM low
* minimum gates; ZERO holds once set, so ringing at LX after mp opens cannot clear it
xg1p1 s_b cbuf VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg1p2 s_b arm_late VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg1n1 s_b cbuf g1m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg1n2 g1m arm_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg2p1 q s_b VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg2p2 q qb VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg2n1 q s_b g2m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg2n2 g2m qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg3p1 qb ARM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg3p2 qb q VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg3n1 qb ARM g3m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg3n2 g3m q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* output drives a 2 fF cell input and its wire
xzp ZERO qb VBAT VBAT sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
xzn ZERO qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends zcd
