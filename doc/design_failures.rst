Design failures
===============

Each failure met while the converter was built, with its cause and its fix. Runs are named by
their bench and corner. All figures here come from schematic runs.

Sequencer
---------

Stuck start after reset
   Cause: the packet start was clocked by the rising edge of its own enable term, which was
   already high while RST_N was low, so releasing RST_N with fire high gave no edge and no
   packet. The sequencer bench found it in the case that releases reset with fire high.
   Fix: RST_N is part of the enable term, so the release itself is the edge.

Reset test reporting every sample unknown
   Cause: the test held RST_N at 0 from its declaration, so the simulator saw no edge and the
   flip-flops never reset.
   Fix: RST_N starts unknown and is driven low at time zero, as a power-on reset is.

Packet count read in the same step as its edge
   Cause: the sequencer bench compared the packet count just after MN's command rose, in the
   same time step as the counter that the edge increments, so a correct holdoff of three
   on-times read as one packet short.
   Fix: the bench reads its counts a nanosecond after the edge.

Whole converter
---------------

Two packets for every comparator event
   Cause: the hysteretic comparator took 1.6 us to fall after the packet's droop (harvest, tt),
   longer than a packet plus the one on-time holdoff. Fire was still high when the holdoff
   re-armed the sequencer, so a second packet followed every event.
   Fix: the comparator's falling delay is now a requirement of its own, below the packet plus
   one on-time at every corner (design review, finding 11). Its tail and sink reference carry
   three times the current (230 nA tail) at the same device ratios, and the gain-stage load is
   four times its mirror. Fire now falls 1.22 us after the packet starts and the holdoff ends at
   1.34 us (harvest, tt). Idle current rose from 0.57 to 0.78 uA (idle, tt).

Short second packet
   Cause: DONE was gated by START, so it fell within a nanosecond of START falling and the
   next packet started before the on-time capacitor had been emptied. The second packet of a
   pair ran 190 ns instead of 580 ns (harvest, tt).
   Fix: a reset timer in the one-shot holds DONE high for about 10 ns after START falls, and
   the reset switch empties CT within 1 ns.

Harvest run too slow
   Cause: a print step of 1 ns also set the largest time step, so 420 us took 11 CPU minutes.
   Fix: a 20 ns print step. The run now takes about 1 CPU minute at tt.

Benches
-------

Stale or wrong flags in ngspice control blocks
   Cause: a comparison written with > inside let is read as output redirection, so the flag
   printed the measured value instead of 0 or 1.
   Fix: comparisons are written with gt and lt.

Command benches missing the other blocks
   Cause: a command bench gets only the cells that it lists, and the trim searches simulate
   the whole converter.
   Fix: both trim benches list every block.

Sequencer command lost in a few co-simulated runs (open)
   Cause: not found. In one whole run of the converter's configuration, five of the 30
   fast_hot samples of the zcd bench stopped because MP never turned on in one trim trial
   (codes 10 to 13). MN stayed on for the whole 1.9 us run and the inductor current reached
   10.1 mA. The same deck run alone, eight and 24 at a time, and again through signoff sim gave
   a normal packet every time (0.0877 mA at turn-off, fast_hot sample 1, code 13). The
   sequencer then ran through Icarus, whose shim hands over between two threads with bare
   condition waits, so it was moved to Verilator, whose shim calls the model in the
   simulator's own thread. Its two-state flip-flops start at 0, so a reset held low from time
   zero gave no edge, and --x-initial-edge restores the edge that Icarus sees as X to 0.
   Verilator gave the same figures to the last digit (three fast_hot samples of the zcd bench,
   and efficiency, decision delay and power at the three corners of the whole run). Later one
   trim trial of a zcd run at a 0.25 ns cap started no packet at all with Verilator (fast_hot,
   no mismatch, code 10), and the same deck again ran correctly alone, so the thread handover
   is not the cause.
   A third case came in the on-time probe of a zcd run at fast_hot with six runs sharing the
   machine (Verilator, 1 ns cap): MN never turned on, MP's gate went low later, and the saved
   deck run alone gave a normal 3.78 mA packet. In both Verilator cases the sequencer behaved as
   if it had missed the reset edge at time zero, which the packet decks give only through the
   initial value of RST_N. Driving RST_N high and then low after the start would give that edge
   inside the run, and is the next thing to try.
   Change: the packet decks of the zcd and ontime benches, the harvest deck and the idle deck now
   start with RST_N high and drop it at 10 ns, so the sequencer gets a reset edge inside the run
   and no longer depends on how its initial values are taken. The fault has not been
   reproduced, so whether this cures it is not known. d_cosim states that it does not support
   abandoning a timestep, which is another possible cause that this change does not touch.
   A later reading found a likelier cause: `make rtl` relinked the library in place, so a run
   that loaded it during a rebuild could read a half-written file, and d_cosim runs on with its
   outputs at 0 when a library fails to load.
   Fix: the library is linked under a temporary name and moved into place, every co-simulated
   run fails on a failed load and on d_cosim's warnings and keeps the library's hash in its run
   folder, and the packet decks save the logic's outputs, so a lost command leaves a trace.
   Whether this was the cause is not proven, because the fault was never reproduced.

On-time one-shot
----------------

Trim nodes shorted to the trim pins
   Cause: the capacitor bottom nodes trim0 to trim3 and the ports TRIM0 to TRIM3 were the same
   nets, because SPICE ignores case. The pins drew 0.3 to 0.5 mA.
   Fix: the nodes were renamed.

Mirror error at narrow widths
   Cause: a 0.8 um tail copied from a 2 um diode carried 45 nA instead of 20 nA.
   Fix: every copy of the bias diode is built from the same 1 um unit.

Current while START is high over budget
   Cause: the first comparator bias drew 5.13 uA at fast_hot and vIN 0.5 V.
   Fix: a narrower bias diode and a longer resistor, 4.45 uA, with the comparator delay at tt
   going from 18 to 21 ns.

Trim codes 1, 6 and 14 with one unit cell
   Cause: a CT array of 15 fixed units of 4.6 um trimmed at 27 C and 1.80 V to fractional codes
   1.07, 6.09 and 13.65 at ss, tt and ff (ontime, each corner, vIN 0.40 V), so ff rounded to
   14. RT and CT alone need 0.79 and 1.33 times the typical number of units at ss and ff, and
   the threshold's own process shift (+1.7% at ss, -1.5% at ff) takes that to about 0.76 and
   1.36. The comparator and switch delays are 21 to 24 ns at all three and move nothing.
   Fix: 14 fixed units of 4.73 um (47.8 fF, 5% a step at code 6), which gives 1.23, 5.97 and
   13.09, so codes 1, 6 and 13 with about 0.7 of a code to spare at ss and 1.4 at ff.

Trim range used up by mismatch
   Cause: with mismatch the peak current at code 6 spread with a sigma of 0.31 mA (8%) at
   fast_hot, so 12 of 30 fast_hot samples needed code 15 and 3 of 30 slow_cold samples code 0
   (zcd, 30 samples at each corner). In make production_trim 12 of 30 ff parts trimmed to code
   15 and one ss part peaked at 5.79 mA. The single force device (1.5 by 1 um) against its
   tenfold copy set 61 to 69% of the spread.
   Fix: force device and copy at 6/4, the amplifier pair at 36/0.15, its PMOS mirror at 1.26/6
   and the bias units at 2/4, with the trim unit raised to 72 fF (7.1% of CT at code 6) and the
   range recentred on codes 2, 6 and 12. The production trim then used codes 1 to 13, and every
   part stayed inside both windows (see the design notes, production trim).

Peak current 25% low after the resize
   Cause: the 6/4 copy pulls about 40 fC from its gate (OUT) as it enters saturation when the
   ramp switch closes, so OUT dipped by 15 mV. Part of the charge is fixed and part follows the
   ramp current, so one return capacitor left a 3% slope of iPK over vIN.
   Fix: 17 fF from the buffered START returns the fixed part, and 25 fF from a node that
   switches from 0 V to vIN while START is high returns the part that follows vIN.

One production part at 6.13 mA
   Cause: the NMOS ramp switch ran out of gate drive with its source near VTH at 1.6 V and
   0 C, so the copy stalled and the ramp ran slow (production bench, slow_cold sample 15, 0 C
   and 1.60 V).
   Fix: the ramp switch is a 0.42/0.18 PMOS, which keeps its drive there.

Force device and copy at 12/2
   Cause: the ramp ran five times slow in the block bench. The cause was not found.
   Fix: the 6/4 size was kept instead.

Peak current 11% high after a holdoff
   Cause: with vIN held above VREF, START rises for the next energize about 7 ns after the
   holdoff's last one-shot cycle ends. The copy's drain had then reached only 1.74 V of 1.95 V,
   so the copy entered saturation from a part-saturated state. The two return capacitors also
   gave a fixed charge that matched the copy's only at tt, and OUT stepped at START's rise by
   -3.0 mV at fast_hot and +2.3 mV at slow_cold. The amplifier is too slow to correct such a step
   within one on-time, but over back-to-back cycles it integrates it away, so a packet that
   follows a holdoff runs at another ramp current than one from idle. The packets after a
   holdoff peaked at 5.44, 5.11 and 5.84 mA against 5.12, 5.01 and 5.27 mA for the first packet
   (back_to_back with the power stage and detector front end extracted, codes 6, 2 and 12 at
   tt, slow_cold and fast_hot).
   First attempt: a 0.42 um switch pulled RAMPOUT to VBAT while START was low, with the
   capacitors kept. The packets after a holdoff peaked 1% high at tt, 3% low at slow_cold and
   5% high at fast_hot (back_to_back deck at codes 6, 2 and 12). The copy's drain still lagged by
   20 mV, because through the copy's channel it carries about 0.7 pF in triode, and the step on
   OUT was unchanged.
   Fix: a 2 um switch holds the copy's drain at VBAT while START is low, and a 16.5/4 PMOS whose
   source and drain swing from VSS to VBAT returns the charge, because its channel forms at the
   copy's own source-gate voltage. The packets after a holdoff now peak at 5.07, 5.28 and
   5.17 mA against 5.07, 5.29 and 5.14 mA for the first packet (back_to_back, codes 6, 3 and 11).
   The nominal trim codes moved from 2 and 12 to 3 and 11 at slow_cold and fast_hot, so the
   harvest run was lengthened from 390 to 420 us to keep 23 rising edges of fire at slow_cold.

Zero-current detector and power stage
-------------------------------------

Detector idle current of 58 uA
   Cause: a pull-down on the second-stage output conducted through both second-stage devices
   while EN was low.
   Fix: that node and the mirror gate are pulled up to VBAT instead.

Input pair current five times low
   Cause: the narrow reference diode carried far more current per square than the wide pair.
   Fix: its length is set from the operating point.

Decision delay of 25 ns
   Cause: large gates on the gain node and 1.9 uA in the pair.
   Fix: smaller load units, a short second-stage pair, 3 uA in the pair and a lower first
   inverter threshold, giving 12 ns at tt.

Bias-line kick at EN
   Cause: the gate charge of the PMOS trim units on the bias line moved it by 17 mV.
   Fix: a 3.2 pF hold capacitor and shorter trim units.

Power stage idle of 10.4 uA at fast_hot
   Cause: pfet_01v8 at 0.15 um leaks 8.9 nA/um at ff and 70 C.
   Fix: every PMOS of both blocks is at 0.18 um, and MP was widened from 760 to 900 um to keep
   its resistance.

Untrimmed detector offset too wide
   Cause: the load devices and the narrow trim and early-trip devices gave an offset sigma of
   2.8 mV at tt (30 samples of the block bench), and copies written with m= alone drew one
   mismatch value for all of their units.
   Fix: mult= beside every m=, a pair of 96 um by 1 um and loads at l 8. The untrimmed current
   at fast_hot spread from 0.74 to 1.42 mA over 5 samples (zcd, fast_hot, mid-scale code).
   The 30-sample figure is not measured yet.

Detector deciding before it had seen LX
   Cause: during energize LX sat near 0 V, so the sense device was off and b fell to 16 mV.
   At fast_hot the dead time is under 1 ns and LX hardly overshoots, so b was still climbing
   when the blanking ended and the latch set at once. MP opened at 3.46 mA and 3.50 mA in a
   packet pair (zcd, fast_hot, on-time code 6 at 3.75 mA peak, code 15), and the trim ran to
   code 15 without reaching the window.
   Fix: a series switch driven by MP's gate connects the sense side to LX only while MP is on,
   and a hold device keeps it at VBAT otherwise, matched by an always-on switch on the
   reference side. ZERO can set only after the comparator has been seen on the not-zero side
   while armed. The same packet pair gave -0.04 and -0.08 mA at code 8.

Detector that never left the zero side
   Cause: with the early-trip current drawn through the hold device during energize, b started
   170 mV on the zero side. At fast_hot with a 3.75 mA peak the first stage did not reach the
   not-zero side before the current had fallen, so ZERO never set and MP stayed on.
   Fix: the early-trip and trim sinks run only while MP's gate is low.

Trip point moving with the on-time resistance
   Cause: the early trip was a fixed current into one load, so the trip voltage turned into
   0.4 to 0.6 mA over the RMP range, and the pair's bias diode (0.5 by 5.25 um) had a ratio to
   the pair that went from 45 to 75 over the corners.
   Fix: the sense switch is a 1/1000 replica of MP, and the early-trip and trim currents are
   drawn through it, so they set an inductor current. The pair's bias diode is one finger of
   the pair, and every sink is a copy of one nmos unit.

Slow second stage
   Cause: with the loads at l 4 the first-stage outputs sat near 0.67 V, so the second-stage
   tail ran out of headroom and its output fell to 40 mV on the not-zero side. The decision
   took 21 ns at tt and 27 ns at slow_cold from the first-stage crossing to MP's gate.
   Fix: loads at l 8 (0.72 V), a wider second-stage pair and a 9 uA armed tail of its own. The
   decision now takes 11 ns at tt, 8 to 9 ns at fast_hot and 15 to 16 ns at slow_cold (no
   mismatch), so slow_cold is still outside 10 plus or minus 3 ns.

Late decision in the shortest drain phase at slow_cold
   Cause: the blanking after ARM was charged by a copy of the 50 nA reference and lasted 100 ns
   at tt and 135 to 155 ns at slow_cold, while ARM to the trip took about 145 ns in the shortest
   drain phase. Where the blanking ended after the trip, ZERO followed the blanking and not the
   comparator, so the code hardly moved the current at turn-off. In the shortest dead-time case
   of sample 3 (4.16 mA peak, code 0) the blanking ended 4.8 ns after the trip and the code
   moved the current by 0.10 mA a code instead of about 0.16 mA (zcd decks, slow_cold, seed 3).
   Fix: the blanking source is three times wider, so the blanking lasts 15, 28 and 49 ns at
   fast_hot, tt and slow_cold. The seen latch keeps an early decision out, so the blanking only
   has to cover LX settling after MP turns on.

Decision under 7 ns at fast_hot
   Cause: the first logic inverter was skewed to a threshold near the NMOS threshold voltage,
   which fell to about 0.35 V at fast_hot, below the level of c at balance, so the decision came
   6.9 to 7.5 ns after the first-stage trip (zcd, fast_hot, no mismatch).
   Fix: a threshold near VBAT/2 and an 18 uA armed tail (360 sink units). The decision takes
   8.1 to 8.6 ns at fast_hot and 10.1 to 10.2 ns at tt. The armed current rose from 12.5 to
   16.7 uA (stage_zcd, tt).

Decision over 13 ns at slow_cold
   Cause: the second stage integrates its current difference on c, and c has to rise from its
   balance level, which is the mirror diode voltage, to the logic threshold. At slow_cold the
   mirror diode sits at 0.37 V (1.23 V source-gate), so c has to rise about 0.4 V beyond
   balance against about 0.2 V at fast_hot. The decision takes 12.8 to 13.7 ns (zcd,
   slow_cold, no mismatch, code 6).
   Tried, each with one packet at slow_cold and fast_hot: twice the tail current, a second-stage
   pair of 1, 2 or 4 um and of 0.25, 0.5 or 1 um length, mirrors of 1.5/0.5, 6/1, 6/0.5 and
   12/1, thresholds from NMOS-skewed to PMOS-skewed, and a threshold set by a replica of the
   mirror device (trip at balance, 19 to 22 ns). None brought slow_cold below 12.5 ns with
   fast_hot above 7 ns.
   Fix: see the entry below on the decision delay after the step change.

Drain phase without an end
   Cause: ZERO can set only once the comparator has been seen on the not-zero side. A packet
   with a 30 ns energize (0.26 mA peak) never reached that side, so ZERO never rose and the
   inductor current reached -45 mA in the 2 us drain window of the sequencer stand-in
   (stage_zcd, tt).
   Fix: a timer started by ARM (a third of the blanking current into the same capacitor) also
   sets the seen latch, 75, 110 and 150 ns after ARM at fast_hot, tt and slow_cold. With the
   30 ns energize ZERO rises 97 ns after ARM and MP opens at -2.6 mA (stage_zcd,
   tt). In a normal packet the comparator sets the latch about 4 ns after ARM, so the timer
   changes nothing there.

Trim step that follows the reference current (open)
   Cause: every trim unit is a copy of the 50 nA reference, which is 41, 50 and 65 nA at
   slow_cold, tt and fast_hot, so the step is 0.110, 0.143 and 0.183 mA a code (codes 4 and 12,
   one packet each, no mismatch), 23% below and 28% above tt. The trimmed rows still hold at
   every corner.
   Fix: none yet. A reference that is flat over temperature belongs to the bias block.

Untrimmed spread at fast_hot over its limit (open)
   Cause: not separated yet. Over 30 samples at mid-scale the current at turn-off has a sigma of
   0.36 mA at fast_hot (limit 0.35 mA), 0.33 mA at tt and 0.28 mA at slow_cold. The figure
   includes the spread of the peak current, since each sample runs at its own on-time code.
   The trim still reaches the window with codes 4 to 12 at fast_hot, none at 0 or 15. With the
   extracted front end the sigma was 0.44 mA at fast_hot, and after the first stage's current
   doubled it is 0.39 mA, with codes 4 to 12 and every trimmed value from 0.12 to 0.61 mA (zcd,
   fast_hot, 30 samples, extracted front end). The last whole run gave 0.30, 0.36 and 0.41 mA
   at slow_cold, tt and fast_hot, and make zcd_yield 0.37 mA over 200 fast_hot samples. The
   sources are not separated by a run. The loads have a third of the pair's gate area
   (32 against 96 um2 a side) and, both in weak inversion at the same current, about the pair's
   transconductance, so they are the likely larger term; wider loads are the next step, and
   they add capacitance on b, which must be checked against the decision delay's 0.12 ns of
   margin at slow_cold.
   Attempt: loads of 1 by 8 um (twice the area) gave a decision delay of 12.7, 16.9 and 10.0 ns
   at tt, slow_cold and fast_hot (zcd, no mismatch, extracted front end), far outside 7 to
   13 ns, so it was put back before any mismatch run. Wider loads need the first stage's
   current or the second stage reworked with them.
   Fix: none yet.

Decision delay at slow_cold after the step change
   Cause: at the converged step the delay is 11.4 to 11.5, 14.8 to 14.9 and 9.3 to 9.4 ns at
   tt, slow_cold and fast_hot (zcd, no mismatch, 0.5 ns). Most of it lies inside the decision
   cell: with a 27 uA tail, 12.5 of the 14.4 ns at slow_cold ran from the first stage's trip to
   ZERO and 1.9 ns from ZERO to MP's gate.
   Attempts, each run without mismatch and then put back: the second stage's tail from 18 to
   27 uA gave 11.2 and 14.4 ns at tt and slow_cold (its fast_hot run met the co-simulation
   fault under Benches). The first inverter's PMOS from 1.26 to 0.84 um gave 11.0, 14.4 and
   8.7 ns at tt, slow_cold and fast_hot, and at 0.42 um 10.4, 14.0 and 7.7 ns. The spread from
   slow_cold to fast_hot stays near 6.3 ns against the 6 ns window, so a threshold shift alone
   cannot meet the row, and the path from the trip to ZERO has to get faster at every corner.
   A probe of the same deck (slow_cold, no mismatch) put 11.1 ns of the 15 ns between the trip
   and c reaching the logic threshold, and 1.5 ns between ZERO and MP's command through the
   sequencer. c has to climb 0.6 V while b moves past a only as fast as b's own time constant
   lets it, and at slow_cold that time constant is the longest.
   Fix (fourth attempt): the first stage's current doubled, from 48 to 96 times the reference,
   by making the reference diode two fingers of the pair in series. The copy that feeds the
   sinks and the sources of the blanking and the timer are stacked the same way, so the sinks
   stay at one reference current a unit. b's time constant halves, so b runs past a twice as
   fast. The decision delay is 9.75, 12.83 to 12.85 and 8.02 ns at tt, slow_cold and fast_hot
   (zcd, no mismatch, 0.5 ns, extracted front end), and 9.75, 12.89 and 8.03 ns at 0.25 ns.
   The margin at slow_cold is 0.11 ns. The pair's extra 4.8 uA runs only while EN is high.

Detector bench
--------------

On-time code mixed into the trim search
   Cause: the first trim trial ran at the nominal on-time code and the later ones at the code
   predicted from its peak current. At fast_hot that moved the peak from 3.4 to 4.9 mA between
   trials, and one sample showed 0.50 mA at code 8 and 0.79 mA at code 9, which the search
   rejects as not monotonic (zcd, fast_hot, 5 samples).
   Fix: one single packet at the nominal code gives the on-time code, and every trim trial of
   the sample runs at that code.

Decision delay taken from the swing after MP opened
   Cause: the bench took the last crossing of b through a before MP's gate, and at slow_cold,
   where half VBAT equals the 0.8 V turn-off threshold, the first stage swung back through a
   after ZERO had risen. Samples printed 0.03 to 0.09 ns (zcd, slow_cold, 5 samples). Under
   mismatch a sample can also decide with no crossing before ZERO at all, which stopped 2 of 30
   samples (zcd, fast_hot, 30 samples).
   Fix: the trip is the last crossing before ZERO rises, and the delay is measured only in runs
   without mismatch.

Bench over its CPU budget
   Cause: every trim trial was a packet pair, and each pair ran 1.8 us of idle after its second
   packet, so a sample took 62 CPU s at tt.
   Fix: each run stops 20 ns after its last measured turn-off, the trim trials and the untrimmed
   case use one packet, and the on-time probe counts as the trial at code 8 when the on-time
   code stays at 6. A sample takes 28 to 30 CPU s (zcd, 30 samples at each corner).

Detector front end layout
-------------------------

Figures in this section come from the extracted front end (signoff extract, capacitance only)
with the rest of the converter as schematic.

Pair drawn twice over
   Cause: the island builder gave each two-finger unit four fingers, so xm1 and xm2 came out at
   W=192 against 96 (lvs of the zcd configuration).
   Fix: two fingers a unit. LVS then matched 10 devices and 11 ports.

Trim moved five codes by coupling between a and b
   Cause: the a and b buses ran side by side under the pair and under the loads, and long gate
   lines ran over the loads, which gave 29 fF from a to b and 82 fF of wiring on b in all. The trimmed
   code at tt fell from 7 (schematic) to 2 and the untrimmed current at turn-off from 0.03 to
   -0.73 mA (zcd, tt, no mismatch). Taking the a to b capacitor alone out of the netlist gave
   code 4 and -0.35 mA.
   Fix: b's bus is nearest the fingers with the other buses between it and a's, each load gate
   bar reaches its bus through metal 1 over one of its own gates, and b's buses have 0.8 um more
   space on each side. The a to b capacitance is now 3 fF and b's wiring 55 fF in all, and the
   run gives code 4, 0.18 to 0.23 mA and -0.40 mA untrimmed (zcd, tt, no mismatch). The
   remaining shift of about three codes against the schematic is open. It is b's wiring alone:
   with every capacitor on b taken out of the extracted netlist the same run gives code 7 and
   0.05 to 0.07 mA untrimmed, as the schematic does, while taking out those on S and R gives
   code 5. The schematic's estimate for b is 5 fF against 55 fF drawn.

Shorts found by extraction
   Cause: the ground line from the sense ring to the load ring crossed the channel at the height
   of b's load bus, and one metal 1 riser from the a gate bar landed on a source column of the
   loads (pex and lvs of the zcd configuration).
   Fix: the sense well is placed so that the ground line clears every bus, and each riser sits
   over the middle of a gate.

Trim range off centre on the extracted front end
   Cause: the 55 fF of drawn wiring on b delays the first stage, so the extracted front end
   trimmed to codes 4, 2 and 6 at tt, slow_cold and fast_hot (zcd, no mismatch) against 7 to 8
   on the schematic, leaving little range below the slow_cold parts.
   Fix: the early trip grew from 16 to 23 units, which gives codes 7, 6 and 9 (zcd, no
   mismatch, extracted front end).

Static trip at code 8 above its row at slow_cold
   Cause: the seven early-trip units added above raise the static trip at code 8 by about
   2 mV, to 6.01, 7.66 and 5.22 mV at tt, slow_cold and fast_hot (front, extracted front end),
   so the row trip_code8 of the zcd configuration (0.8 to 7.0 mV) misses at slow_cold. In
   current through the sense replica the three are the same 1.41 mA, and the dynamic trim
   still lands near mid-scale (codes 7, 5 and 9, zcd without mismatch), because the extra
   units only stand in for the delay that b's wiring adds.
   Attempt: the pair drawn with 4 um fingers, 24 to a side, which halves the length of b's bus
   and cut b's wiring from 55 to 45 fF. The 4 um fingers fall into another width bin of the
   kit's models than the 2 um reference diode, which moved the mirror ratio, so the diode and
   the sink copy were redrawn as two 4 um fingers in series. The trimmed codes stayed at 7, 5
   and 9, the static trip at 5.99, 7.66 and 5.19 mV, and the decision delay grew by 0.5 ns
   (zcd and front, no mismatch, extracted front end). It was put back. b's wiring is only part
   of b's capacitance; the diode load's gate and the pair's drain carry the rest.
   Fix: b's time constant halved by doubling the first stage's current (see the decision delay
   after the step change), which removes the delay that the seven extra units stood in for.
   The early trip went back to 16 units, which gave codes 7, 5 and 8 and a static trip at code 8
   of 4.02, 5.10 and 3.50 mV at tt, slow_cold and fast_hot (front and zcd, extracted front end,
   no mismatch).

Trim range low at slow_cold with 16 early-trip units
   Cause: with 16 units the 30 mismatch samples of the whole run trimmed to codes 1 to 9 at
   slow_cold, four of them at code 1, and to 4 to 12 at fast_hot (zcd, extracted front end),
   so the low end had one spare code.
   Fix: 18 units. The nominal codes are 8, 6 and 9, the samples use codes 2 to 10 at slow_cold
   and 5 to 13 at fast_hot, every trimmed value lies from -0.10 to 0.59 mA, and the static trip
   at code 8 is 4.57, 5.82 and 3.97 mV (zcd with 30 samples at slow_cold and fast_hot, zcd
   without mismatch at tt, front; extracted front end).

Premature ZERO at a high trim code in the shortest drain phase
   Cause: with 23 early-trip units, fast_hot sample 28 needed code 15, and in its shortest
   dead-time case (4.42 mA peak) the kick of the sinks when MP turned on reached the first
   stage just as the 15 ns blanking ended, so MP opened 10 ns into the drain at 4.08 mA
   (zcd, fast_hot, 30 samples, extracted front end). Every other of the 270 values lay in the
   window.
   Fix: the blanking source is narrower, about 27, 50 and 90 ns at fast_hot, tt and
   slow_cold. The 30-sample runs at fast_hot and slow_cold then gave -0.22 to 0.63 mA for all
   180 values.

Record of zero_current
   The row was met at every corner on the third attempt. First attempt (schematic front end,
   seen latch and sense hold): slow_cold sample 2 at -0.457 mA. Second attempt (blanking
   shortened, armed tail doubled, schematic front end): every value in the window at all
   three corners. Third attempt (extracted front end): after the two fixes above, the
   fast_hot and slow_cold runs gave every value in the window, and the last whole run of
   2026-12-22, at the final step caps, gave all 270 values at the three corners in it (-0.14
   to 0.61 mA). The untrimmed sigma is 0.44 mA at fast_hot against the 0.35 mA planned, and
   one fast_hot sample needed code 15, so the trim range has no spare code for every part.

Hysteretic comparator and bias
------------------------------

Rising delay of 7.2 us
   Cause: with a cross-coupled load ratio near 1.05 the latch hardly regenerated, and its
   100 fF node had to swing 0.35 V on the small current that a 1.25 mV/us ramp gives.
   Fix: current-subtracting sinks beside small load devices, then grounded-gate cascodes, a
   70 nA tail and a smaller gain-stage mirror (2.5 us).

Comparator that never tripped
   Cause: a mirror ratioed by width gave three times the intended current, because narrow
   devices have a lower threshold, so the sinks swallowed the signal.
   Fix: equal unit devices.

Hysteresis spread under mismatch
   Cause: the 1 um^2 latch loads gave a hysteresis sigma of 3.2 mV (40 samples of the block
   bench, tt), with 10 of 40 parts above 9.25 mV. Copies made with m= in the tail, the sinks
   and the bias diode each drew one mismatch sample, which added about 1.2 mV.
   Fix: cross devices at twice the diodes, sinks taking about 89% of each side's current, and
   every matched device one instance. The 40 samples then gave a hysteresis of 3.0 to 8.9 mV
   with a sigma of 1.33 mV, and a trip-window centre sigma of 1.69 mV (block bench, tt, before
   the tail current was tripled for speed, so this run must be repeated).

Larger latch devices too slow
   Cause: at 2 um by 2 um the rising delay went from 2.5 to 4.4 us, because the off node must
   charge while the input ramps slowly.
   Fix: the latch stays at 1 um^2 and the robustness comes from the ratio and the sink share.

Bias cascode refused by the models
   Cause: no model bin covers a 30 um long device.
   Fix: two 15 um devices in series.

Busy sinks switched at their sources
   Cause: the floating source nodes loaded the latch, and the rising delay reached 7.4 us
   (hysteretic bench, slow_cold).
   Fix: the busy sinks are switched at their drains.

Busy tail at l=4
   Cause: its ratio to the l=16 idle tail drifted with process, the sinks outweighed the tail,
   and the comparator's fall reached 2.99 us after the packet's start.
   Fix: the busy tail has the idle tail's length, at twice its width.

Fire flipped back by a hard tail switch
   Cause: START rises within nanoseconds of fire, while the latch is still settling, and the
   charge that the busy device's drain dumped into the tail flipped the latch back. Fire fell
   13 to 23 ns after the packet's start, and the harvest run at fast_hot stopped on a rising
   edge of fire that started no packet.
   Fix: the busy decode is starved, so it switches over 0.1 to 0.3 us, the tail switch has a
   low threshold so that the tail turns on before the sinks, and 0.4 pF on the tail takes the
   drain's charge. The single-packet bench now starts its packet 10 ns after fire rises, as
   the sequencer does, because a start 1 us later hid the case.

Tail switch at the source side
   Cause: turning on the 1088 um^2 device from its source pulled IBIAS up by 60 mV, and the fall
   reached 3.15 us.
   Fix: the tail is switched at its drain.

Sinks ahead of the tail
   Cause: with 0.8 pF on the tail and the first starved decode the sinks came on before the
   tail current, the latch collapsed and fire fell on a race.
   Fix: the sinks follow the tail, and the tail capacitor is 0.4 pF. The ff, 70 C, 1.6 V crossing
   had shown the same race (fire fell 70 ns after the start) before the capacitor.

Decode too slow at slow_cold
   Cause: a weak current limit in the busy decode took 1.3 us to switch at slow_cold, and the
   fall reached 2.34 us.
   Fix: a wider limiting device.

Harvest bench and measurements
------------------------------

Step cap of 20 ns too coarse for the efficiency
   Cause: halving the cap from 20 to 10 ns moved the efficiency by 0.27 points (harvest, tt,
   codes 6 and 8), above the 0.2 points allowed.
   Fix: the harvest run caps the step at 10 ns, where halving moves it by 0.01 points at tt
   and 0.11 points at fast_hot.

Step caps too coarse for the final detector
   Cause: on the extracted front end with the final blanking, make step_check failed. Halving
   the harvest cap from 10 to 5 ns moved the efficiency at fast_hot by 0.22 points, and
   halving the zcd cap from 2 to 1 ns moved the current at turn-off by 0.060 mA at tt and
   0.052 mA at fast_hot. The decision delay, which had no step rule, moved by up to 1.9 ns,
   so the 13.8 to 14.0 ns at slow_cold read before was itself 1 ns short.
   Fix: the harvest bench caps the step at 5 ns and the zcd bench at 1 ns, with its runs
   without mismatch at 0.5 ns, and the decision delay joins the step rule at 0.3 ns. Halving
   each cap then moved the efficiency by at most 0.05 points, the current by at most
   0.028 mA and the delay by at most 0.05 ns at the three corners.

Packet measure lost after the second run of the comparator deck
   Cause: the hysteretic deck read the packet's start and end from vectors made with let,
   which belong to the plot of the first run, so the droop measure found nothing and voided
   the run (hysteretic, slow_cold).
   Fix: those times are kept in control variables before the second run.

Power-up figure refused for its unit
   Cause: a first packet 2 ns after the release, printed in microseconds, looked to signoff
   like a figure without its prefix (powerup, tt).
   Fix: the figure is printed in nanoseconds.

MN above 1.95 V for the whole drain at fast_hot
   Cause: at fast_hot the battery itself is at 1.95 V, so LX sits above 1.95 V for as long as
   MP conducts, and each packet gives 137 to 144 ns above 1.95 V (harvest, fast_hot, 10 ns
   cap). The 2 ns a transition of Harvester architecture, power_stage, means the overshoot at the handovers,
   and at the 10 ns cap of the harvest run that overshoot read up to 4.7 ns, an artefact of
   the step. A single packet at 0.05 ns gave 0.53 ns above max(1.95 V, VBAT + 0.1 V)
   (whole converter, fast_hot).
   Fix: the row takes the overshoot above 1.95 V and above VBAT by 0.1 V from the handover
   deck, the power stage and its driver at a 0.05 ns step (0.74 ns at tt, 0.93 ns at
   fast_hot). Through the drain phase at a 1.95 V battery MN holds VBAT plus at most 27 mV,
   which is the specification's battery range and lies 1.4% above the 0 to 1.95 V range in
   which the kit's models of the 1.8 V devices are stated valid (SkyWater SKY130 PDK
   documentation, device details, 1.8V NMOS FET).

Loss model and production trim
------------------------------

Energize time of 1.12 us in the first model run
   Cause: the co-simulated sequencer starts a packet in the 10 ns before the reset edge of the
   packet decks, and the reset ends it. The model bench took that packet's start as the packet's
   own, so tE read 1123 ns instead of 623 ns (tt). The same slip made the second packet's peak
   in the detector bench's pair the larger of both packets' peaks. Neither figure is judged by a
   row.
   Fix: the packet benches measure only packets that start after RST_N is released, and a test
   plants the early packet.

Fall of fire measured with the idle tail
   Cause: the model bench's deck for the comparator's fall after a packet held START and ZCD_EN
   low, so it measured the idle tail's slower fall (1.71 us at fast_hot) and counted too many
   holdoff on-times.
   Fix: the deck drives START and ZCD_EN as the sequencer does.

Scratch runs without the simulator's compatibility mode
   Cause: decks rerun by hand without the .spiceinit that signoff writes (ngbehavior=hsa) gave
   other figures: 4.48 mA instead of 6.13 mA for a production part, and 36.4 nA instead of
   33.9 nA of logic leakage at fast_hot, and the ff, 70 C, 1.6 V race of the comparator did not
   show.
   Fix: every deck rerun by hand gets the run folder's .spiceinit.

Sequencer library rebuilt under a running bench
   Cause: the co-simulation wrapper grew from 6 to 22 outputs (the packet counter), and the
   shared library was rebuilt while the model bench ran. The converter's instance still listed 6
   output nodes, which d_cosim fills from the top bit down, so MN's command carried a count bit
   and no packet started (model bench, tt, "0 packets, expected 1").
   Fix: the converter lists the 16 count nodes ahead of the switch commands.

Residual current from the width of the body-diode pulse
   Cause: the first production procedure read the current left at MP's turn-off from the width
   of LX's pulse above VBAT + 0.3 V. The damping switch closes as the drain ends, and its 2.9 kohm
   takes that current with LX well below the diode's clamp, so a part with 0.49 mA left showed no
   pulse at all (production bench, tt, detector code 6).
   Fix: the procedure integrates LX minus VIN from MP's turn-off until the current has decayed.
   The inductor's voltage integrates to L times its starting current whichever path carries it,
   so the estimate holds for both signs, within 0.001 mA of the simulated current at tt.

Spurious packet on the routed logic
   Cause: zero moved the sequencer from drain to holdoff through two flip-flops that switched
   about 0.8 ns apart on the routed netlist. With fire high and the sequencer armed again during
   the drain, the decoded idle went high in that gap and started a packet (flow bench,
   gate-level runs, 437 failures at each corner). The RTL bench could not see it. Gating the
   start with ZERO would have relied on the detector's reset being slower than that gap.
   Fix: busy (a packet or a holdoff) is a parity of flip-flops of its own, which the change at
   zero does not touch. A directed case, fire falling and rising again within the drain, covers
   it in the logic bench, and the old netlist fails it with 447 failures.

Decision delay below 7 ns at fast_hot
   Cause: with ZERO opening MP in its own driver, the logic, its kit buffers and d_cosim's delay
   left the decision path, which became 1.2 ns faster: 6.86 to 6.88 ns at fast_hot (zcd, no
   mismatch).
   Fix: the driver's ZERO inverter has a long, weak NMOS. At l=0.5 it gave 7.14 to 7.16 ns,
   0.14 ns inside the limit, and at l=0.8 7.29, 9.06 and 12.30 ns at fast_hot, tt and
   slow_cold, which was kept.

Packet counted before the reset edge in the top-level bench
   Cause: Verilator's initial state let the logic start a packet at 2.6 ns, before the reset
   edge at 10 ns.
   Fix: the bench counts packets from 20 ns on.

Logic bench waiting for zcd_arm
   Cause: a new case with ZERO early waited for zcd_arm with the analog stand-ins off and ran
   into the watchdog.
   Fix: the case drives done itself.

Event budget missed at ss and -40 C
   Cause: the flow closed timing at ss, 100 C, 1.60 V alone, and at ss, -40 C, 1.60 V, which is
   slower, zcd_en followed zero in 2.12 ns against the 2 ns budget (-0.12 ns of setup slack).
   Fix: the flow's slow corner is ss at -40 C, and both ss and both ff Liberty corners are timed,
   each slack being the worse of the two. Setup slack is then 0.103 ns at the slow corners.

Switch commands 0.6 ns late at the slow corner
   Cause: each command was an event flip-flop, an XOR state decode, an OR and an inverter, and
   zero drove a clock tree because the packet counter's flip-flops hung on it. start took
   2.63 ns from done at ss_100C_1v60 with the 5% derate, against 2 ns.
   Fix: go, done and zero toggle one flip-flop each in turn, and energize, drain and packet are
   XORs of two of them, so every command is at most two gates after an event flip-flop. The
   counter is clocked by the end of the drain through a gate of its own. The worst command
   arrives in 1.89 ns (flow bench, slow).
