.subckt hysteretic VIN VREF VBAT VSS IBIAS ZCD_EN START FIRE

* bias mirror
* every matched device is one wide instance, because copies made with m share one mismatch draw
* vsg about 0.98 v at 50 na, gm/id about 17 (pfet table, l=4, vgs 0.96)
xmbias IBIAS IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
* about 77 na tail while idle, which sets the rising delay and so the overshoot of vIN
xmtail tail IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=34 l=16 ad=9.86 as=9.86 pd=68.58 ps=68.58
* about 9 na into the sink reference, a third of the idle tail, stacked to l=40 at a small w/l
xmref refmid IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmref2 sinkref IBIAS refmid VBAT sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stacked to l=40, 160 um2, gm/id about 24 (nfet table, l=4, vgs 0.48)
xmsinkref sinkref sinkref srmid VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsinkref2 srmid sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* busy tail
* Another 153 na is switched into the tail while a packet or holdoff runs (ZCD_EN or START), so
* that FIRE falls well inside a packet plus three on-times. The sinks are switched up in the same
* ratio, so the latch keeps the proportions of its currents and its hysteresis.
* twice the idle tail at the same length, so that the ratio holds at every corner, and in four
* fingers for half the drain area that sits at VBAT while idle
xmtailbusy tailbusy IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=68 l=16 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74
* low-threshold switch, so that it conducts early in the slow fall of idle, ahead of the sinks
xmtailswitch tail idle tailbusy VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* About 0.4 pf holds the tail while the busy drain empties into it. Without it, at ff, 70 c and
* 1.6 v idle falls fast enough that the dump lifts the latch's low side past the high side.
xctail tail VBAT sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* busy decode
* The sequencer moves ZCD_EN and START within ns of FIRE, while the latch is still regenerating.
* A hard switch-on would dump the busy drain's charge into the tail and flip the latch back, so
* the NOR is starved and idle falls over about 0.1 to 0.3 us. busy rises only once idle is near
* the nfet threshold, after the tail switch conducts, and falls first when idle rises, so the
* sinks never outweigh the tail.
xmnorstarvep nortop IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnorp1 normid ZCD_EN nortop VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnorp2 idle START normid VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnorn1 idle ZCD_EN norfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnorn2 idle START norfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnorstarven norfoot sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbusystarvep busytop IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbusyp busy idle busytop VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbusyn busy idle VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* body tied to the common source, vsg about 0.74 v at 38 na, gm/id about 22 (pfet table, l=1, vgs 0.76)
* the 60/56 width ratio offsets the pair, so the mean of vIN, upper trip less half the droop, lands on VREF
* 60 um2 a side for about 0.8 mV sigma of the pair
xminp sinp VIN tail tail sky130_fd_pr__pfet_01v8 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xminn sinn VREF tail tail sky130_fd_pr__pfet_01v8 w=56 l=1 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* cascodes with grounded gates
* they hide the drain capacitance of the wide pair from the latch nodes (pfet table, l=0.5, vgs 0.86)
xmcasp latchp VSS sinp VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcasn latchn VSS sinn VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current subtraction
* each sink takes about 89% of the balanced side current, so the latch runs on about 1 na a side
* while idle and 4 na while busy
* and the hysteresis comes from a cross ratio of 2, which the latch offsets move far less than a ratio near 1
* the sink area is capped by the rising delay, because the sink drains load the latch nodes
* 17.5 um2, gm/id about 23 (nfet table, l=4, vgs 0.48)
xmsinkp latchp sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=2.92 l=6 ad=0.85 as=0.85 pd=6.42 ps=6.42
xmsinkn latchn sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=2.92 l=6 ad=0.85 as=0.85 pd=6.42 ps=6.42
* busy sinks
* twice the idle sinks, switched at the drain so that the idle latch nodes stay light, and through
* l=1 switches whose off leakage stays well below the latch's current of about 1 na a side
xmsinkpbusy sinkpbusy sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=5.84 l=6 ad=1.69 as=1.69 pd=12.26 ps=12.26
xmsinknbusy sinknbusy sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=5.84 l=6 ad=1.69 as=1.69 pd=12.26 ps=12.26
xmswitchp latchp busy sinkpbusy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmswitchn latchn busy sinknbusy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupled load
* cross devices twice the diodes set about 6 mV of hysteresis at 27 C
* kept at 1 um2 for the rising delay, gm/id about 25 at 10 na (nfet table, l=1, vgs 0.44)
xmdiodep latchp latchp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdioden latchn latchn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcrossp latchp latchn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrossn latchn latchp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain stage
* copies of the diode currents while FIRE is low, a third as large idle as busy, and none while high
* short devices add little gate load to the latch nodes (nfet table, l=0.5, vgs 0.44)
xmsensep mirror latchp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsensen out latchn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small mirror for a light output node (pfet table, l=1, vgs 0.80)
xmmirror mirror mirror VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load at four times the mirror so out rises fast once the latch falls
xmload out mirror VBAT VBAT sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter
* Starved to a few hundred na a side from the comparator's own bias lines, because out moves slowly
* and a plain inverter would carry several ua of crowbar current through every edge.
* the l=0.15 pfet has the low threshold (pfet table, l=0.15), which raises the switching point
* so FIRE rises early in the fall of out
xmstarvep invtop IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminvp FIRE out invtop VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xminvn FIRE out invfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmstarven invfoot sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends hysteretic
