# Photovoltaic harvesting boost converter (SKY130)

This IP charges a 1.6 to 1.95 V battery from one on-chip N-well photovoltaic cell at 0.3 to 0.5 V
for a wearable skin-patch chip. It moves energy in fixed packets through an external 47 uH
inductor: MN energizes the inductor from the cell until its current reaches 5 mA, MP drains it
into the battery until the current returns to zero, and a hysteretic comparator starts one packet
each time the cell voltage rises above a 0.40 V target. The packet rate follows the cell power
(about 66 kHz at 50 uW) while the loss of each packet stays the same, so efficiency holds across
input power. Every block runs from the battery.

```
 cell, CIN ── VIN ──┬── L 47 uH, 5.6 ohm ── LX ──┬── power_stage ──── VBAT (battery)
                    │                            │   MN to VSS, MP to VBAT,
                    │                            │   damping switch LX to VIN
                    │                            │        ▲
                    │                            │        │ mn_on, mp_on, damp
 VREF ──── hysteretic ── fire ──────────► sequencer ──────┘
                    │                      ▲  │  ▲  │
                    └──────── ontime ─done─┘  │  │  │
                                 ▲            │  │  │
                                 └── start ───┘  │  │
                              zcd ──── zero ─────┘  │
              (LX against VBAT) ▲                   │
                                └─ zcd_en, zcd_arm ─┘
 bias ── nA references to hysteretic, ontime and zcd
```

## Results

Figures at the typical corner (tt, VBAT 1.80 V, 27 C) from the schematic, in the whole
`signoff run` of signoff/harvester.toml on a clean clone, with the sequencer co-simulated in
Icarus. The detector figure without mismatch comes from `signoff sim` of the zcd bench with
`--samples 0`. Nothing is drawn or extracted yet. The limits are the
specification's. The corners, mismatch, the model and the layout are not finished: what still
fails is listed in signoff/pending, and the datasheet (doc/datasheet.rst) gives the corner
figures measured so far.

![Three packets at 50 uW](doc/harvest_tt.png)

| figure | limit | result | run |
|---|---|---|---|
| net power into the battery at 50 uW | at least 30 uW | 43.4 uW | harvest, tt |
| efficiency | at least 65% | 86.9% | harvest, tt |
| cell power | 47.5 to 52.5 uW | 49.9 uW | harvest, tt |
| mean vIN | 0.385 to 0.415 V | 0.3994 V | harvest, tt |
| vIN ripple | at most 40 mV | 17.5 mV | harvest, tt |
| packets per comparator event | exactly 1 | 1 | harvest, tt |
| peak current, vIN 0.3 to 0.5 V, trimmed at 27 C | 4.25 to 5.75 mA | 4.87 to 5.08 mA | ontime, tt |
| current at MP turn-off, code 8 | -0.4 to +0.8 mA | 0.11 to 0.13 mA (no mismatch) | zcd, tt |
| idle VBAT current | at most 1.0 uA | 0.78 uA | idle, tt |
| phase margin of the on-time amplifier | at least 45 deg | 76.7 deg | ontime_loop, tt |
| bias settling after a 10 us VBAT ramp | at most 100 us | 18.9 us | startup, tt |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | sequencer |

## Blocks

| block | file | function |
|---|---|---|
| power_stage | circuits/power_stage.sp | MN (800 um) and MP (900 um) with tapered chains and break-before-make sensed at the gates, damping switch from LX to VIN |
| ontime | circuits/ontime.sp | one-shot whose ramp current is 10 vIN/RT, so the peak current holds across vIN, with a 4-bit capacitor trim |
| zcd | circuits/zcd.sp | common-gate comparator of LX against VBAT, biased during energize and armed for drain, with a 4-bit offset trim |
| hysteretic | circuits/hysteretic.sp | PMOS-input comparator with a cross-coupled load, firing packets when vIN rises above VREF |
| bias | circuits/bias.sp | weak-inversion beta multiplier with start-up, 50 nA references |
| harvester | circuits/harvester.sp | top level, with the sequencer as a d_cosim instance behind kit buffers |
| sequencer | rtl/sequencer.sv | event-driven packet sequencer, no free-running clock |

## Top-level pins

| pin | direction | function |
|---|---|---|
| VBAT | supply | battery, 1.6 to 1.95 V |
| VSS | supply | ground |
| VIN | input | cell and input capacitor, 0.3 to 0.5 V |
| LX | inout | switching node to the inductor |
| VREF | input | regulation target, 0.40 V |
| EN | input | enables packets; a packet in flight completes |
| RST_N | input | resets the sequencer, opens both switches and closes the damping switch |
| TON_TRIM[3:0] | input | on-time trim, 4.5% a step; the typical process trims to code 7 |
| ZCD_TRIM[3:0] | input | detector offset trim, code 8 at mid-scale |

RST_N must be held low for 200 us after VBAT reaches 1.6 V, so that the bias, the on-time
amplifier and its threshold have settled before the first packet. Trim codes are static while
packets run.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 (with d_cosim and Icarus support), Icarus Verilog and the SKY130 PDK under
`$PDK_ROOT`. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item is on the pending list (signoff/pending).

| command | what it does |
|---|---|
| `make harvest` | sets up, builds the sequencer and runs the whole converter at typical, printing its figures |
| `make test` | sets up, builds the sequencer, runs the Python tests and `signoff run` on each configuration in signoff/ |
| `make sequencer` | the sequencer's self-checking bench and reset test in Icarus |
| `make tables` | regenerates the device tables in tables/ |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks run by signoff, the block benches (blocks/) and the sequencer benches |
| harvester/ | the measurements and trim searches that the benches use |
| tables/ | gm/ID, current density, gain and inverter delay tables, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design notes, design review and design failures |
