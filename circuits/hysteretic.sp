.subckt hysteretic VIN VREF VBAT VSS IBIAS FIRE

* bias mirror
* every matched device is one wide instance, because copies made with m share one mismatch draw
* vsg about 0.98 v at 50 na, gm/id about 17 (pfet table, l=4, vgs 0.96)
xmbias IBIAS IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
* about 230 na tail: the comparator must fall within a packet plus one on-time (1.3 us) of the
* packet's start, or the holdoff re-arms the sequencer into a second packet. 77 na took 2.9 us.
xmtail tail IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=102 l=16 ad=29.6 as=29.6 pd=204.6 ps=204.6
* about 27 na into the sink reference, tail to reference ratio kept, stacked to l=40 at a small w/l
xmref refmid IBIAS VBAT VBAT sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.6 ps=48.6
xmref2 sinkref IBIAS refmid VBAT sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.6 ps=48.6
* stacked to l=40, 160 um2, gm/id about 24 (nfet table, l=4, vgs 0.48)
xmsinkref sinkref sinkref srmid VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsinkref2 srmid sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* body tied to the common source, vsg about 0.74 v at 38 na, gm/id about 22 (pfet table, l=1, vgs 0.76)
* the 60/56 width ratio places the trip window about 3 mV above VREF, so the regulated mean lands on VREF
* 60 um2 a side for about 0.8 mV sigma of the pair
xminp sinp VIN tail tail sky130_fd_pr__pfet_01v8 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xminn sinn VREF tail tail sky130_fd_pr__pfet_01v8 w=56 l=1 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* cascodes with grounded gates
* they hide the drain capacitance of the wide pair from the latch nodes (pfet table, l=0.5, vgs 0.86)
xmcasp latchp VSS sinp VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcasn latchn VSS sinn VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current subtraction
* each sink takes about 89% of the balanced side current, so the latch runs on about 4 na a side
* and the hysteresis comes from a cross ratio of 2, which the latch offsets move far less than a ratio near 1
* the sink area is capped by the rising delay, because the sink drains load the latch nodes
* 17.5 um2, gm/id about 23 (nfet table, l=4, vgs 0.48)
xmsinkp latchp sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=2.92 l=6 ad=0.85 as=0.85 pd=6.42 ps=6.42
xmsinkn latchn sinkref VSS VSS sky130_fd_pr__nfet_01v8 w=2.92 l=6 ad=0.85 as=0.85 pd=6.42 ps=6.42

* cross-coupled load
* cross devices twice the diodes set about 6 mV of hysteresis at 27 C
* kept at 1 um2 for the rising delay, gm/id about 25 at 10 na (nfet table, l=1, vgs 0.44)
xmdiodep latchp latchp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdioden latchn latchn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcrossp latchp latchn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrossn latchn latchp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain stage
* copies of the diode currents, about 27 na while FIRE is low and none while high
* short devices add little gate load to the latch nodes (nfet table, l=0.5, vgs 0.44)
xmsensep mirror latchp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsensen out latchn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small mirror for a light output node (pfet table, l=1, vgs 0.80)
xmmirror mirror mirror VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load at four times the mirror so out rises fast once the latch falls
xmload out mirror VBAT VBAT sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter
* the l=0.15 pfet has the low threshold (pfet table, l=0.15), which raises the switching point
* so FIRE rises early in the fall of out
xminvp FIRE out VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xminvn FIRE out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hysteretic
