Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below was shown with a failing case. Findings 1 to 6
came from that review, findings 7 to 10 from a second reading of the plan, and finding 11 from the
first simulation of the whole converter. The plan carries every fix, and no requirement was eased.

Severity is high where the converter stops working or a locked row fails at typical, and medium
where a row fails at a corner or for a share of parts.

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
