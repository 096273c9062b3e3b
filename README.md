# hush-strobe

hush-strobe is the controller end of a DDR-style data slice on IHP SG13G2 1.2 V CMOS: one DQ and its DQS at
2 Gb/s, pseudo-open-drain, with a 40 ohm ZQ-calibrated driver that also forms the on-die termination. Every
block of the data path is a hand-written SPICE subcircuit in `cells/`, simulated in ngspice with the kit's
models. The lane bench carries PRBS7 from the logic's 16-bit words through the serializer, driver, pad and
the project's own channel to a DRAM model, and back from the DRAM model through the DQS receiver, delay line
and slicers.

```
 word[15:0] @125M -> tx_gear 16:8 -> serializer 8:1 (250M, 500M, 1G) -> predriver -> 6 segments -> DQ pad -> channel -> DRAM
 ck1g or ck500 -> dqs_clock_select -> strobe gate (tx_en) -> delay_line (quarter cycle) -> predriver -> 6 segments -> DQS pad -> channel -> DRAM
 DRAM -> channel -> DQS pad (ODT) -> dqs_receiver -> delay_line -> strobe_buffer --+
 DRAM -> channel -> DQ pad (ODT) ------------------------------------> slicer_pair -> q_rise, q_fall -> rx_gear 2:16
 vref_ladder -> slicer reference (6 bit) and DQS receiver reference (4-bit trim)
 zq: segment replicas and zq_comparator against the 240 ohm ZQ resistor; hs_ctrl: registers, ZQ, training, PRBS7
```

## Results

Every circuit figure below comes from ngspice runs of the schematics, apart from the slicer pair, which is
drawn (`layout/slicer_pair.py`) and simulated from its extracted netlist with wire capacitance wherever it
appears: in the lane, the slicer, strobe and pad benches and the model's block runs. The figures marked
"model" come from the C++ link model around the Verilated logic, with its parameters measured on those
netlists at the same corner. Lane figures are from the lane bench
(`benches/lane.py`) run by `signoff sim` at each corner; block figures are from each block's own bench. The
full list of what is not met yet is `signoff/pending`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 write errors at the DRAM model (bits compared) | 0 (127) | 0 (127) | 0 (127) | 0 (127) | lane |
| PRBS7 read errors at rx_gear's capture flops rise_new and fall_new, slicer pair extracted (bits compared) | 0 (127) | 0 (127) | 0 (127) | 0 (127) | lane |
| Setup left at the capture flops' D (after rx_gear's hold mux), smallest over the read, slicer pair extracted | 537 ps | 353 ps | 653 ps | | lane |
| First read bit compared, UI offset of the sample | 0, 2 | 0, 2 | 0, 2 | bit 0 | lane |
| Read eye on v(dq_in) - v(vref), aggressors replayed, slicer pair extracted | 309 mV, 0.855 UI | 290 mV, 0.85 UI | 328 mV, 0.84 UI | 150 mV, 0.6 UI at ss | lane |
| Model's read eye at the lane's codes, error against the lane's, height / width | 1.24 / 0.58 % | 0.03 / 0.59 % | 1.23 / 1.19 % | 20 % at tt | lane, model |
| Write DQS high time at the DRAM's reference, mean (min to max) | 497 (479 to 514) ps | 517 (487 to 539) ps | 489 (446 to 526) ps | 500 +- 25 ps (own row) | lane |
| Write energy, with one eighth of DQS | 6.41 pJ/bit | 5.66 pJ/bit | 7.06 pJ/bit | 20 pJ/bit at tt | lane |
| Die rail ripple during the read, eight lanes replayed | 36.3 mV | 35.9 mV | 36.6 mV | | lane |
| Lane CPU time per compared bit (254 bits), inside the whole sign-off of the clean-clone CI run of 004b006 (eight cores) | 5.55 s | 4.84 s | 6.41 s | half of 15.9, 12.3, 15.7 s (aim) | lane |
| The same in the clean-clone CI run of commit 1426417, on the machine of that day | 15.9 s | 12.3 s | 15.7 s | | lane at 1426417 |
| Model's block runs, CPU s of ngspice a corner (sum of the model bench's cpu_s figures), inside the whole sign-off of 004b006 (eight cores) | 652 | 619 | 672 | 300 (aim) | model |
| PRBS7 at 1 Gb/s, write and read errors (bits compared), transistors | 0 / 0 (127) | | | | lane_1g (make lane-1g) |
| Read eye at 1 Gb/s, model's eye error, DQS high time, energy | 466 mV, 0.96 UI, 0.21 / 0 %, 998 ps, 11.4 pJ/bit | | | | lane_1g (make lane-1g) |
| ZQ codes found by the logic on the model, pull-up / pull-down | 21 / 20 | 28 / 29 | 11 / 12 | | pad, model |
| Driver pull-up / pull-down / termination at 0.5 VDDQ after ZQ, DQ and DQS | 40.07 / 40.84 / 40.07 ohm | 40.73 / 40.76 / 40.73 ohm | 40.85 / 41.37 / 40.85 ohm | 36 to 44 ohm | pad |
| Worst return loss up to 1 GHz at the DQ pad, receive mode, pad at VDDQ, 40 ohm | 20.96 dB | 20.61 dB | 20.86 dB | 14 dB | pad, in the clean-clone CI run of 855e6eb |
| Errors after idle exit, 2 Gb/s / 1 Gb/s, no retraining (bits at each rate), model | 0 / 0 (1,000,080) | 0 / 0 (1,000,080) | 0 / 0 (1,000,080) | 0 (10^6) | model |
| Trained 2 Gb/s codes on the committed parameter sets: delay, UI offset, Vref, DQS trim, model | 78, 2, 35, 8 | 33, 2, 35, 8 | 137, 2, 34, 7 | | model (`hs_link train`) |
| Read bathtub width at an estimated BER of 1e-12, model | 0.700 UI | 0.691 UI | 0.697 UI | | bathtub (make bathtub at tt, hs_link bathtub at ss and ff) |
| One-word write on transistors, strobe edges outside the DQ window, word errors, first and last DQS pulse, 2 Gb/s; 1 Gb/s | 0, 0, 416 and 505 ps; 0, 0, 958 and 1,005 ps | | | | lane_write_one (first pulse in `signoff/pending`) |
| Logic bench cases passed, model sets of tt, ss and ff, write framing in Icarus | 80 of 80 | | | 8 cases, 0 failures | logic |
| Trained sample point, worst early and late margin of the 18 placement cases (both rates, three sets, three lags), worst distance from the eye's centre, model | 0.359 / 0.419 UI, 0.033 UI | | | 0.25 UI each side, 0.1 UI | logic |
| Routed logic (hs_ctrl, rx_gear, tx_gear), stock flow: setup / hold slack at the slow and fast Liberty, 5 % derate | 0.088 / 0.154 ns slow, 0.318 / 0.103 ns fast | | | 0 ns | flow (`python3 flow/run.py`) |
| Routed logic: router violations, cells, core area | 0, 10,454, 274,925 um2 | | | 0 violations | flow |
| Training at ss with a window at UI offset three; at 1 Gb/s and ff, misses | 0; 0 | | | 0 (own rows) | logic |
| Unknown output bits after reset, Icarus | 0 of 628 | | | 0 | reset |
| Write DQS high time, clean 1 GHz clock, no package, segment codes 0, no strobe gate | 507.7 ps | 496.7 ps | 508.6 ps | | wduty, earlier channel (a636873) |
| VDDQ to VSSQ noise, byte toggling PRBS7, from 10 ns | 48.80 mV | 49.33 mV | 49.21 mV | 100 mV | sso (`signoff sim` at each corner) |
| Push-out from simultaneous switching, from 10 ns | 33.35 ps | 38.91 ps | 29.24 ps | 40 ps (stretch) | sso (`signoff sim` at each corner) |
| Push-out with a single-path crossing in place of the averaging pair, reference only | | 49.80 ps | 29.50 ps | | sso_plain (`make sso-plain`) |
| Decap impedance at 100 MHz / 1 GHz | 3.96 / 0.82 ohm | 4.39 / 0.90 ohm | 3.70 / 0.76 ohm | | decap_z |
| DQS delay range | | 2,687 ps | 1,407 ps | 750 ps at ff | dly |
| DQS delay step, largest / smallest | | 15.71 / 7.70 ps | 6.90 / 1.77 ps | 16 ps / 0 ps at ss | dly |
| Fine steps of taps 0 to 2, smallest / largest | 4.18 / 9.53 ps | 7.66 / 12.70 ps | 1.77 / 6.56 ps | 0 ps (own row) | dly_fine |
| DQS receiver delay, rise / fall, through the channel | 108 / 110 ps | 136 / 137 ps | 89 / 88 ps | | dqs_rx, earlier channel (a636873) |
| First preamble fall after the gate opens a clk125 cycle early, error at the receiver | +4.3 ps | +2.5 ps | +4.1 ps | | dqs_rx_start (7ab7e40) |
| DQS duty-cycle distortion left after trim, 36 / 44 ohm DRAM | 3.1 / 2.3 ps | 4.8 / 4.5 ps (20 samples) | 2.5 / 2.6 ps | 30 ps | dqs_trim, earlier channel and DQS taps (a636873) |
| Strobe buffer delay and clk to clkb skew into the slice load, worse edge pair | 152 ps, 0.4 ps | 212 ps, 1.7 ps | 114 ps, 1.6 ps | | strobe (make strobe) |
| Strobe skew change from 0 to 20 fF more on both clocks | 1.6 ps | 2.1 ps | 1.1 ps | | strobe (make strobe) |
| Slicer offset, mean +- 3 sigma over 20 samples, extracted pair | -24.2 to 17.8 mV | not run on this pair (-18.6 to 11.3 mV on the pair of d288968) | not run on this pair (-19.1 to 14.5 mV on the pair of d288968) | 30 mV | slicer |
| Slicer offset with no mismatch, worse slicer, extracted pair | -1.20 mV | -3.34 mV | -0.66 mV | 5 mV | slicer (signoff/slicer.toml) |
| Slicer's slowest 10 mV decision, high phase cut to 470 ps, capture stage's load, extracted pair | 356 ps | 527 ps | 254 ps | 470 ps (own rule, `signoff/pending`) | slicer |
| Slicer's fastest clock-to-q at full swing, capture stage's load, extracted pair | 209 ps | 299 ps | 152 ps | | slicer |
| Slicer pair layout: DRC errors, LVS, area | 0, match, 726.0 um2 | | | 0, match | signoff/slicer.toml |
| Vref settling after enable, vref / vref_dqs | 339 / 59 ns | 473 / 69 ns | 245 / 39 ns | | vref; ss and ff on the earlier DQS taps (a636873) |
| ZQ comparator offset after swapping, 20 samples | 0.004 mV (-0.12 to 0.10) | | | | zq_comp |
| ZQ pull-up / pull-down code the search reaches, and the nearest | 21 / 20 (21 / 21) | 28 / 29 (29 / 29) | 11 / 12 (12 / 12) | | zq |

The lane figures, its CPU figures and the slicer figures come from the whole sign-off of the clean-clone
CI run of 004b006 described below, with the slicer pair extracted and every other bench beside the lane. Each corner writes the 127-bit pattern in two
whole four-word writes and reads it in two whole four-word bursts, each in its own deck. A write deck is one
write of hs_ctrl with tx_gear from one Verilated run: tx_gear's eight output flops and the flops of tx_en,
the output enables and ODT are kit flops at transistor level, followed by the serializer, the TX DQS clock
select, strobe gate and delay line, both drivers, pads and decaps, with the DQS receiver and slicer pair
idle on the pads. A read deck holds both drivers as the termination, pads, decaps, the receivers, the RX
delay line, the strobe buffer, the Vref ladder reduced to the strings, gates and decoupling of its trained
taps (`cells/vref_taps.spice`) and rx_gear's capture flops as the kit's standard cells; the DRAM model sends
exactly 64 bits with its preamble and postamble, and 127 bits are compared. rx_en and rx_clear come from
one Verilated read of hs_ctrl through kit flops, so the gate opens a clk125 cycle before the preamble while
the termination holds DQS high, and each read deck fails unless the slicer clocks show exactly the two edges
that rx_gear drops. Every deck runs once as written, after a check that no net lacks a DC path to ground,
and a deck that ngspice cannot start fails the lane. Both
directions replay the other eight lanes' die-side currents, each lane with its own decap. A corner runs
two decks at once. The lane takes its codes from hs_ctrl trained on the link model, whose parameters come
from the model bench's block runs at the same corner; the TX DQS code is an open-loop setting from the
model's delay table.

The channel is a 40 ohm line (|Z0| 39.9 to 42.0 ohm from 100 MHz to 2 GHz, 6.0 dB at 1 GHz), taken as a
vector fit of its loss with its delay in a lossless T line (datasheet section 3). The earlier 44-section
ladder was 50 to 77 ohm below 1 GHz. On this channel the read low level is 0.507 VDDQ instead of 0.57, so
the DQS reference taps moved down to 0.707 to 0.807 VDDQ, and the write strobe's high time at the DRAM's
reference, which the earlier channel's level had held up, is set by the strobe gate's weak second stage.

A whole `.ci/run` of commit 004b006 on a clean clone with an empty HOME and a copy of the locked limits
beside it, on all eight cores of this machine with nothing beside it, exited 0 in
2,345 s of wall time (39 minutes) and 16,818 s of CPU: build 30 s (budget 1 minute), unit tests 180 s wall
and 1,060 s CPU (budget 3 minutes), `signoff run signoff/lane.toml` 1,980 s and 15,276 s CPU (budget 30
minutes, over it; the rows 1,863 s, the three faults 117 s), `signoff run signoff/slicer.toml` 149 s and
440 s CPU (budget 5 minutes). Both configurations ended SIGNOFF PASS, the lane's with 32 of 32 rows and 3 of
3 faults, and the lock check passed in both. The flow ran once, started in the background after the build
on one core: 1,670 s wall and 1,145 CPU s beside the tests and the lane's decks. The shell counts the flow's
CPU in the stage in which it ended, the lane's, so the flow stage's line shows only its wait (0 s). The
whole run is inside the 45-minute bound, and the lane's stage is over its 30 minutes; both stay in
`signoff/pending` (ci_time) with flow_time. The earlier clean-clone run of 3c459cc took 4,691 s on a
machine about half as fast. Held to two cores (`taskset -c 0,1`), the run of 3c459cc was stopped at 150
minutes with the lane configuration unfinished and an estimate of about 3.7 hours in all; no two-core run
of this tree was made.

The pad bench runs hs_ctrl's ZQ calibration on the link model with the corner's ZQ tables from transistor
runs, and then measures the calibrated driver and termination on transistors. The codes hold 36 to 44 ohm
at the supply and temperature at which ZQ ran, and ZQ (CONTROL bit 0) must run again after either moves,
because a code held from one end of the supply and temperature ranges to the other leaves the driver and
termination above 44 ohm. The model figures are estimates with 2 mV rms noise and 5 ps rms jitter, and
1,000,080 error-free bits at a rate show no error rate below about 10^-6.

The logic and the model carry whole bursts. The model's DRAM sends exactly the words asked for, with a
two-clock preamble and a one-and-a-half-clock postamble, and back-to-back reads run seamlessly. rx_gear
counts each phase's strobe edges and flushes the last word, training reads a lead-in read and the compared
read back to back and takes a window cut at code 0 when it is at least half a UI wide, a read's errors are
counted before its busy falls, every refused start answers with done and a refused bit, and a write holds
its drivers on until its last bit has left the serializer. The transistor lane runs the same framing. The
1 Gb/s lane ran once at tt on this tree (`make lane-1g`, whole bursts, after the CI run with a bathtub
beside it), on the model's 1 Gb/s codes (read delay 115 at UI offset 1, TX DQS code 57), at 8.1 CPU
seconds a compared bit. One-word writes at both rates ran on
transistors at tt (`make lane-write-one`): no strobe edge outside the enable window, the word's 16 bits
without error, and first and last DQS pulses of 416 and 505 ps (2 Gb/s) and 958 and 1,005 ps (1 Gb/s) at
the DRAM's reference; the short first pulse is listed in `signoff/pending`.

The shortest bench of each block also ran once at four crossed corners outside CI (`make crossed-corners`,
`corners/crossed.toml`): slow and cold, fast and hot at 1.14 V, and slow or fast transistors against the other
extreme of the passives. Idle exit on the model, the pad rows (return loss with the pad at VDDQ) and the clock
select hold at all four. The delay line's fine steps across a coarse boundary do not: -1.6 ps at fast, hot and
low supply, and 20.0 ps at slow and cold, both on the falling edge from tap 1 to tap 2. Both are listed in
`signoff/pending` (datasheet 4.1). Return loss is lower with the pad at the read's low level, about 0.5 VDDQ,
and there it fails the 14 dB limit at slow transistors, 95 C, 1.14 V and best-case passives. That miss is
listed in `signoff/pending` (crossed_return_loss).

The sso figures are from `signoff sim` of the sso bench at each corner on the schematics of this tree, at
the fastest slew setting with the non-quasi-static decap. The bench measures from 10 ns, after the decap
model's start-up ringing, over a whole PRBS7 period and 13 more bits with its seven ones and six zeros
(datasheet section 4.3). Against the earlier window from 2 ns (clean-clone CI run of 004b006) the noise
is 6.5, 3.6 and 9.9 mV lower at tt, ss and ff. Push-out meets its stretch row at every corner. With a
single-path crossing in place of the averaging pair, push-out at ss would be 49.80 ps, over the stretch
row, while at ff the two crossings are within 0.3 ps. The delay line, receiver, start-up and trim figures are from
those blocks' own benches (`make dqs-receiver`, `make dqs-start`, `make dqs-trim`, and the dly bench at ss and
ff); the dly figures of tt are not run. The strobe figures are from `make strobe`, and the slicer figures from
the slicer bench on the extracted pair (datasheet section 4.2).

The read eye at tt, 127 bits in two whole bursts at the slicer input against the Vref node (the lane run of this tree above, slicer pair extracted, `make eye-plot`):

![Read eye at tt](doc/img/read_eye_tt.png)

The slicer pair as drawn by `layout/slicer_pair.py`, 9.10 by 76.74 um (`make layout-png`):

![Slicer pair layout](doc/img/slicer_pair_layout.png)

The read training pass map at tt on the link model, 2 Gb/s, with the chosen point (`make pass-map`):

![Training pass map at tt](doc/img/pass_map_tt.png)

The read bathtub at tt on the link model, 2 Gb/s, counted over 1,000,080 bits a delay code and estimated from
each bit's margin (`make bathtub`, estimates with 2 mV rms noise and 5 ps rms jitter):

![Read bathtub at tt](doc/img/bathtub_tt.png)

The logic (hs_ctrl, rx_gear and tx_gear) routed by the stock OpenROAD flow, 567.6 um square (`make flow`,
then `make flow-png`):

![Routed logic](doc/img/logic_layout.png)

The channel's insertion loss and |Z0| (6.02 dB at 1 GHz, `make channel`):

![Channel loss](doc/img/channel_loss.png)

## Use

Two commands do all the set-up on a fresh machine (Python packages, the gearbox netlist) and then run:

| Command | What it does |
|---|---|
| `make lane` | The lane bench at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | The unit tests of the measurements, channel, DRAM model, replay and tables, and the logic testbenches |

Other targets: `make signoff` (the whole sign-off), `make tables`, `make channel`, `make channel-fit`, `make segment-sweep`,
`make write-duty`, `make decap-impedance`, `make sso-check`, `make sso-plain` (with `-j2`), `make dqs-receiver`, `make dqs-start`,
`make dly-code`, `make dqs-trim`, `make vref-split`, `make strobe`, `make clock-select`, `make slicer-mc100`,
`make zq-comparator-mc20`, `make zq-sweep`, `make pad-bench`, `make tx-bench`, `make rx-gear-tb`,
`make rx-gear-sta`, `make hs-ctrl-tb`, `make hs-ctrl-gate-tb`, `make hs-ctrl-sta`, `make model`,
`make logic`, `make model-cases`, `make pass-map`, `make bathtub`, `make reset`, `make delay-table-check`,
`make model-runs-check`, `make flow`, `make flow-png`, `make lane-1g`, `make lane-write-one`, `make crossed-corners` (with `-k -j2`) and
`make eye-plot`.

The project needs these tools on the path: ngspice 45 with the kit's OSDI models, Yosys with read_slang,
Icarus Verilog 13 (iverilog and vvp), Verilator 5 and a C++17 compiler (for the link model), OpenSTA (sta, for the timing targets), Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. `signoff run signoff/lane.toml` judges every row of the specification at every
corner. Only a last line of SIGNOFF PASS is signed off. Until every row is met it ends SIGNOFF OPEN, and what
is not met or not built stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE file a block, with the reason for each size beside the device |
| `rtl/` | tx_gear, rx_gear and hs_ctrl in SystemVerilog, and the synthesis script |
| `model/` | The C++ link model around the Verilated hs_ctrl and rx_gear, and the write trace of hs_ctrl with tx_gear |
| `tb/` | Icarus testbenches of rx_gear, hs_ctrl and the write framing, and the reset test |
| `sta/` | OpenSTA script and constraints of the logic |
| `flow/` | The stock OpenROAD flow's settings, constraints and run script for hs_ctrl with rx_gear and tx_gear |
| `benches/` | ngspice decks and bench scripts, the channel (and its fit), package and DRAM models |
| `tables/` | gm/ID and inverter delay tables, generated by `make tables` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, plan review findings, design failures, plots |
| `tests/` | Unit tests; `tests/cases/` holds inputs the project wrote |
