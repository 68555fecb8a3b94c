Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below was shown with a failing case. Findings 1 to 6
came from that review, findings 7 to 10 from a second reading of the plan, finding 11 from the
first simulation of the whole converter, and findings 12 and 13 from the logic's first pass
through the flow. The plan carries every fix, and no requirement was eased.

Severity is high where the converter stops working or a locked row fails at typical, medium
where a row fails at a corner or for a share of parts, and low where only a document misleads.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 50 uW one packet lowered vIN by less than the planned 15 to 20 mV of hysteresis plus
       the rising overshoot, so a level-started sequencer fired two or three packets for one
       comparator event, and ripple and mean vIN missed their rows.
     - high
     - Hysteresis about 6 mV. The sequencer is armed while fire is low, starts one packet for
       each arming and, when fire is still high after a packet, re-arms only after a holdoff of
       one on-time. Power is taken between rising edges of fire.
     - Harvest rows one_packet_per_event and no_missed_event at every corner. Sequencer bench
       cases with fire held high across the end of a packet and fire glitching. The hysteretic
       deck with one packet's vIN waveform at slow_cold. The run at the on-time code one step
       high comes with the corner work.
   * - 2
     - A 4-bit zcd trim centred on code 8 reached only about 2 sigma, so about one sample in
       three of a 30-sample run stayed outside the window after trim.
     - medium
     - Sigma and LSB stated at the lowest RMP (fast_hot, about 3.7 ohm): untrimmed sigma at most
       0.35 mA, LSB at most 0.25 mA.
     - The zcd bench prints each sample's code. The first cut misses the sigma (see the design
       failures), and the 200-sample make target comes with the mismatch work.
   * - 3
     - With the nominal on-time code at 8, the fast corner needed more than the +31% that code
       15 gives.
     - medium
     - Nominal at code 6 (-27% to +40%), with VTH's own process shift stated.
     - The ontime bench prints the code at each corner. The ff, 70 C, 1.95 V, vIN 0.3 V crossing
       is run with the corner work.
   * - 4
     - A zcd biased from 50 nA only at the start of drain settles in hundreds of ns and decides
       late at fast_hot.
     - medium
     - EN rises with START and biases the detector during energize, with its bias line held
       between packets. ARM switches in the fast branch.
     - The zcd bench runs a packet from idle and one after a holdoff. Harvest prints iL at every
       MP turn-off.
   * - 5
     - LX stood at VBAT plus a diode drop until MP conducted, and RST_N in energize held it
       there for about 110 ns while the damping switch was open.
     - medium
     - Break-before-make sensed at the gates. RST_N opens both switches and closes the damping
       switch.
     - The reset deck (rows reset_in_energize, reset_drain and reset_restart). The worst device
       voltages in the harvest run come with the corner work.
   * - 6
     - The idle budget was given at 27 C only, and at 70 C the 5 uW efficiency lost its margin.
     - medium
     - Idle budget at fast_hot too, bias kept nearly flat, and the model's quiescent term taken
       from an idle run at each corner.
     - The idle row at typical. The model bench comes later.
   * - 7
     - After a reset with vIN above target the sequencer was never armed, because arming needed
       fire to fall, and without a packet it never did.
     - high
     - RST_N low sets the arming, and a packet can start as soon as RST_N is released.
     - Sequencer bench case that releases reset with fire high and one that resets early in
       energize. Reset deck row reset_restart.
   * - 8
     - A packet fired before the bias and the on-time amplifier had settled could leave MN on
       with almost no ramp current.
     - high
     - RST_N must be held low for 200 us after VBAT reaches 1.6 V (datasheet).
     - The power-up run of the whole converter with the cell lit is not built yet and is on the
       pending list.
   * - 9
     - A zcd bench that searched for a code at each corner hid the drift of a code trimmed once
       at 27 C.
     - medium
     - Each sample is trimmed at 27 C and 1.80 V with the corner's process, and the code is then
       frozen at the corner's temperature and supply.
     - The zcd bench.
   * - 10
     - With the trip window centred on VREF, the regulated mean sat up to 9 mV low, which left
       only 2 sigma of the allowed comparator mismatch for the 15 mV row.
     - medium
     - The trip window is placed about 3 mV above VREF by a deliberate input-pair ratio, so
       the mean lands on VREF.
     - Harvest row vin_mean. The mismatch run of the trip points comes with the corner work.
   * - 11
     - The comparator's falling delay (1.6 us at typical) was longer than a packet plus the
       one on-time holdoff (1.3 us), so every event gave two packets. The second packet's
       on-time ramp also started before the one-shot had emptied its capacitor.
     - high
     - The falling delay of the hysteretic comparator must stay below the packet plus one
       on-time at every corner, so its tail current was tripled (230 nA). DONE falls only
       after a reset timer has let the ramp empty.
     - Harvest row one_packet_per_event at every corner. At typical fire falls 1.22 us after
       the packet starts, 0.12 us before the holdoff ends (harvest, tt), so the margin at the
       other corners is still to be shown.

Second round
------------

After the whole converter first ran, every circuit and bench was read again and each case below
was simulated at the corner named, and the measurement code was fed bad and mutated inputs.
Findings 2.9 to 2.11 came from a further reading of the revised plan. The numbering follows
that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - At fast_hot the detector set ZERO before it had seen LX, because the sense side started
       the drain phase from 0 V and the dead time was too short for it to catch up. MP opened
       at 3.5 mA, every event gave two packets and the efficiency was 43%.
     - high
     - ZERO sets only after the comparator has been seen on the not-zero side while armed. A
       sense switch driven by MP's gate disconnects the pair from LX while MP is off, a hold
       device keeps the sense node at VBAT, and an always-on switch matches it on the
       reference side. A timer also sets the seen flag 75 to 150 ns after ARM, so the drain
       phase ends even if the comparator is never seen on the not-zero side.
     - zero_current with 30 samples a corner, each with a case at the shortest dead time (zcd).
       Harvest at fast_hot gives one packet an event and 82.1%.
   * - 2.2
     - The decision delay moved from 16 ns at the trim point to 31.5 ns at slow_cold, and the
       pair's bias ratio drifted 31% with corner, so a code trimmed at 27 C landed at -0.45 mA.
     - high
     - The pair's bias diode is two fingers of the pair in series, so the pair runs at about 96 times
       the reference at every corner, the second stage has its own armed tail, and the early
       trip is a current through a replica of MP driven by MP's gate.
     - Project row decision_delay (7 to 13 ns, every corner, no mismatch), met at the three
       corners after the first stage's current doubled (see Design failures, decision delay
       after the step change). zero_current at every corner with codes trimmed at 27 C and
       1.80 V, then frozen.
   * - 2.3
     - The harvest run's 20 ns step decided the current at MP turn-off (3.16 mA against
       0.37 mA at 0.5 ns).
     - high
     - The packet benches run at 2 ns, where halving the step moves iL at MP turn-off by at
       most 0.022 mA. The current at turn-off is judged there and not in the harvest run.
     - make step_check, recorded in the design notes. The zcd and ontime benches at 2 ns.
   * - 2.4
     - m= on kit devices without mult= overstated mismatch by up to three times.
     - medium
     - mult=N beside every m=N in every block, then the detector pair and loads resized.
     - zero_current_untrimmed at 30 samples a corner (sigma 0.30, 0.36 and 0.41 mA at
       slow_cold, tt and fast_hot in the last whole run, above the 0.35 mA aim at fast_hot).
       make zcd_yield (0 of 200 fast_hot samples outside the window after trim).
   * - 2.5
     - The on-time trim reached code 15 at fast_hot, because the trim unit lost more to its
       edge than the fixed capacitor did.
     - medium
     - The whole CT array is built from one 47.8 fF unit, 14 fixed and 1, 2, 4 and 8 for the
       trim, so ss, tt and ff trim to codes 1, 6 and 13.
     - The ontime bench prints the code at each corner. With mismatch the range still runs
       out for some parts, which is listed as pending.
   * - 2.6
     - With a one on-time holdoff fire fell only 19 to 52 ns before the holdoff ended at
       slow_cold, and after it at fast_hot with the typical code.
     - high
     - The holdoff lasts up to three on-times and ends early when fire falls.
     - Project row holdoff_margin (at least 0.3 of fire's falling delay, every corner). make
       ontime_step: one packet an event at every corner with the code one step either way.
   * - 2.7
     - Shared power metal in the sense loop and a sense device without its own well would not
       survive layout.
     - medium
     - The detector's LX and VBAT pins are Kelvin taps on one drain and one source column of
       MP. The sense switch is drawn in its own n-well with an n+ ring to VBAT and a p+ ring
       to VSS.
     - LVS of the power_stage and zcd configurations. The harvest and zcd benches on the
       extracted blocks.
   * - 2.8
     - Readers printed figures from swapped columns, cut files, runs without packets, unset
       at-values and stale files, and the sequencer bench could hang without its counts.
     - high
     - Readers check names in order and the run's full length, a window needs a packet,
       efficiency above 100% fails, at-values are required, output files are removed before
       each run, and the sequencer bench has watchdogs and prints its counts on every exit.
     - pytest cases for each bad input, both surviving mutants and unequal worst cases in
       both orders.
   * - 2.9
     - A holdoff timed by a one-shot whose START stayed high would never end, and an off
       switch from LX could not hold the sense node.
     - high
     - The sequencer drops START on each rise of DONE and raises it after DONE falls,
       counting three rises. A separate hold device holds the sense node.
     - Sequencer bench cases with fire held high across three on-times and falling in each
       of them. Nine mutants of the holdoff were caught by hand.
   * - 2.10
     - A 2 ns step in the harvest run would have cost about 16 CPU minutes a corner.
     - high
     - The harvest run uses a 10 ns cap, where halving it moves the efficiency by at most
       0.11 points and leaves packets per event unchanged. Overshoot at the handover is
       judged in its own 0.05 ns deck.
     - make step_check and make fine_harvest, recorded in the design notes. The handover
       deck (row mn_overvoltage).
   * - 2.11
     - The zcd bench's packet pair would lose its second packet at slow_cold.
     - high
     - EN is held through the holdoff and each sample runs at its own on-time code, found
       once and held.
     - zero_current at slow_cold, 30 samples.
   * - 12
     - On the routed logic, zero moved the sequencer from drain to holdoff through two
       flip-flops 0.8 ns apart. With fire high and the sequencer armed again during the drain,
       the decoded idle glitched and started a packet.
     - high
     - busy is kept in flip-flops of its own, which the change at zero does not touch.
     - Row gate_level (logic bench on the routed netlist with SDF, slow and fast), and a
       directed case in the logic bench with fire falling and rising within the drain.
   * - 13
     - The switch commands took up to 2.63 ns from done and zero at the slow corner, against
       the 2 ns that the detector's decision delay budget leaves.
     - medium
     - Every command is at most two gates after an event flip-flop, and zero drives no clock
       tree.
     - Rows flow_setup_slow and flow_setup_fast.

Third round
-----------

The signed-off converter was read again as a designer, a verification engineer and an
integrator would read it, and each case below was simulated at the corner named. Findings 3.11
to 3.15 came from a reading of the plan's sections on the logic in the analog runs, the N-well
cell and the later modes. Figures in the last column come from the bench runs of 2026-12-23 on
the present design unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - The specified N-well-in-substrate cell holds its N-well 0.3 to 0.5 V below VSS. MN's
       drain at -0.4 V with its gate at VSS conducts 46 uA at tt and 199 uA at ff 70 C
       (extracted stage), more than the 125 uA photocurrent of a 50 uW cell.
     - high
     - An inverting packet converter referenced to the substrate, with the same control. This
       converter stays for sources above VSS, and the README and the datasheet say so.
     - Not built: pending item cell_converter. The cell's own configuration will carry its
       harvest and device-voltage rows.
   * - 3.2
     - The sequencer answered every event after d_cosim's ideal 1 ns and drew no current. With
       the 1.9 ns that the flow measured at the slow corner, the decision delay at slow_cold
       was 13.8 ns against 13.
     - high
     - ZERO opens MP in its driver and the sequencer follows. d_cosim's delay is the routed
       logic's longest event-to-switch path at each corner, from a generated table, and the
       logic's leakage from its cells at transistor level is counted in the idle figure.
     - Rows decision_delay (7.3 to 12.3 ns), logic_delay_table, idle_current and
       idle_current_hot.
   * - 3.3
     - A deck whose co-simulation library failed to load ran on with the outputs at 0 and
       exited 0. The library was relinked in place, so a run started during a rebuild could
       read a half-written file.
     - medium
     - Every co-simulated run fails on the load message and on d_cosim's warnings, the library
       is linked under a temporary name and moved into place, each run folder keeps its hash,
       and the packet decks save the logic's outputs.
     - tests/test_cosim.py, with a missing library.
   * - 3.4
     - One 1.5 um^2 force device set 61 to 69% of the peak current's mismatch spread (9.4 to
       10.6% sigma), so 12 of 30 ff parts trimmed to code 15 and one ss part peaked at
       5.79 mA.
     - medium
     - Force device and copy at 6/4 with their switching charge returned, the amplifier pair
       and mirror enlarged, and the 4-bit range recentred with a 7.1% step.
     - make production_trim: 90 of 90 parts inside both windows, codes 2 to 12. The
       ontime_mismatch_range item left the pending list.
   * - 3.5
     - With no packets the converter drew 827 nA at tt and 1229 nA at fast_hot, 114 nA of it
       from l=0.15 PMOS in the one-shot's logic and 305 nA from the comparator's tail, and the
       comparator's output inverter drew a crowbar of up to 15.9 uA.
     - medium
     - l=0.18 in the one-shot's logic, a comparator tail and sinks switched up only while a
       packet or holdoff runs, and a starved output inverter.
     - Rows idle_current and idle_current_hot (0.63 uA at tt, 0.88 uA at fast_hot with the
       logic counted). The model prints its 5 uW figure at every corner.
   * - 3.6
     - Nothing senses VBAT, so charging does not stop at 1.95 V. At VBAT 1.3 V MN conducts
       about three times as long as at 1.8 V.
     - high
     - The datasheet says so. A battery monitor follows the cell's converter.
     - Not built: pending item battery_monitor. The powerup bench at 1.3 V is recorded in the
       datasheet.
   * - 3.7
     - No netlist had the datasheet's pins, and the analog top and the logic top each held a
       sequencer.
     - medium
     - A top level with exactly the datasheet's pins and the logic inside it, and a bench that
       writes the codes through the serial port, harvests and reads the count back.
     - Rows top_level_control, top_level_enable, top_level_packets and top_level_count.
   * - 3.8
     - No planted fault moved a model figure in a run.
     - medium
     - A fault in the converter's configuration that a row on the model's gate-drive parameter
       catches.
     - The [[fault]] mp_chain_width fails model_gate_drive.
   * - 3.9
     - VREF has no source, and 0.40 V is not the bench cell's best point.
     - medium
     - The datasheet states VREF's required accuracy. Power-point tracking follows as a mode.
     - Not built: pending item power_point_tracking.
   * - 3.10
     - Energize had no timeout. If DONE never came, vIN fell and the ramp current with it, so
       MN could stay on until RST_N.
     - high
     - A maximum on-time in the one-shot from a 10 nA bias unit into 23 fF forces DONE.
     - Row ontime_limit (the cell collapsed, 1.5 to 2.7 us).
   * - 3.11
     - The logic's leakage taken from a timing corner: the Liberty books 2.0 nA at
       ff_n40C_1v95 against 161 to 251 nA from the kit's SPICE at ff, 70 C, 1.95 V.
     - high
     - Leakage of each cell type and input pattern of the synthesized logic in its reset
       state, simulated at the run's own corner, times its count, and a serial port cut from
       about 121 flip-flops to 66.
     - The idle bench's logic_leak_na figure, inside both idle rows.
   * - 3.12
     - The cell's converter as first planned would skip checks that the specification asks for.
     - high
     - Stability and start-up rows from the start, and the locked rows, mismatch and the model
       move to it once it meets every row.
     - The cell's own configuration, not built (cell_converter).
   * - 3.13
     - Domain crossings and the damping switch of the cell's converter would break the
       1.8 V ratings.
     - high
     - Thick-oxide or cascoded crossings, MN's gate sensed against the cell.
     - The cell's own configuration, not built (cell_converter).
   * - 3.14
     - With the cell's smaller droop the comparator would fire a second packet, or never fall
       at 4.25 mA.
     - high
     - A tail raised while the sequencer is busy, now built in this converter, or about 4 mV of
       hysteresis.
     - The cell's one-packet row at 4.25 mA, not built (cell_converter).
   * - 3.15
     - With no host nothing holds RST_N for the 200 us that the bias and VTH need, so EN
       resetting high would not make the part harvest alone.
     - medium
     - EN stays the host's until the battery monitor brings a power-on reset.
     - Not built: pending item battery_monitor.
   * - 3.16
     - The handover row counts MP opened after the current reverses. In the converter MP opens
       with current left, and its body diode holds MN's drain high longer.
     - low
     - Both stated in the datasheet.
     - Documents only.
   * - 3.17
     - In strong light a packet follows the holdoff within 7 ns, before the one-shot's copy
       recovers: 5.84 mA at fast_hot.
     - medium
     - The copy's drain reset while START is low, and a MOS charge return that tracks the copy.
     - Row peak_current_back_to_back.
