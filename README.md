# hush-strobe

hush-strobe is the controller end of a DDR-style data slice on IHP SG13G2 1.2 V CMOS: one DQ and its DQS at
2 Gb/s, pseudo-open-drain, with a 40 ohm ZQ-calibrated driver that also forms the on-die termination. Every
block of the data path is a hand-written SPICE subcircuit in `cells/`, simulated in ngspice with the kit's
models. The lane bench carries PRBS7 from the logic's 16-bit words through the serializer, driver, pad and
the project's own channel to a DRAM model, and back from the DRAM model through the DQS receiver, delay line
and slicers.

```
 word[15:0] @125M -> tx_gear 16:8 -> serializer 8:1 (250M, 500M, 1G) -> predriver -> 6 segments -> DQ pad -> channel -> DRAM
 ck1g or ck500 -> dqs_clock_select -> delay_line (quarter cycle) -> predriver -> 6 segments -> DQS pad -> channel -> DRAM
 DRAM -> channel -> DQS pad (ODT) -> dqs_receiver -> delay_line -> strobe_buffer --+
 DRAM -> channel -> DQ pad (ODT) ------------------------------------> slicer_pair -> q_rise, q_fall -> rx_gear 2:16
 vref_ladder -> slicer reference (6 bit) and DQS receiver reference (4-bit trim)
 zq: segment replicas and zq_comparator against the 240 ohm ZQ resistor; hs_ctrl: registers, ZQ, training, PRBS7
```

## Results

Every circuit figure below comes from ngspice runs of the schematics, and the figures marked "model" come from
the C++ link model around the Verilated logic, with its parameters measured on those schematics at the same
corner. No block is drawn yet, so no figure is from an extracted layout. Lane figures are from the lane bench
(`benches/lane.py`) run by `signoff sim` at each corner; block figures are from each block's own bench. The
full list of what is not met yet is `signoff/pending`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 write errors at the DRAM model (bits compared) | 0 (127) | 0 (127) | 0 (127) | 0 (127) | lane |
| PRBS7 read errors at rx_gear's capture flops rise_new and fall_new (bits compared) | 0 (127) | 0 (127) | 0 (127) | 0 (127) | lane |
| Setup left at the capture flops' D (after rx_gear's hold mux), smallest over the read | 577 ps | 399 ps | 680 ps | | lane |
| First read bit compared, UI offset of the sample | 0, 2 | 0, 2 | 0, 1 | bit 0 | lane |
| Read eye on v(dq_in) - v(vref), aggressors replayed | 319 mV, 0.89 UI | 302 mV, 0.85 UI | 340 mV, 0.875 UI | 150 mV, 0.6 UI at ss | lane |
| Model's read eye at the lane's codes, error against the lane's, height / width | 1.44 / 1.12 % | 1.31 / 2.35 % | 1.82 / 1.71 % | 20 % at tt | lane, model |
| Write DQS high time at the DRAM's reference, mean (min to max) | 511 (497 to 523) ps | 498 (478 to 522) ps | 516 (501 to 528) ps | 500 +- 25 ps (own row) | lane |
| Write energy, with one eighth of DQS | 5.82 pJ/bit | 5.18 pJ/bit | 6.47 pJ/bit | 20 pJ/bit at tt | lane |
| Die rail ripple during the read, eight lanes replayed | 29.4 mV | 29.3 mV | 29.5 mV | | lane |
| Lane CPU time per compared bit, tt and ss side by side, ff beside the model bench | 7.6 s | 6.3 s | 8.1 s | | lane |
| Lane CPU time per compared bit (254 bits), six lanes side by side | 16.2 s | 11.9 s | 16.2 s | 60 % of the earlier lane (aim) | lane at 1426417 |
| The same for the earlier lane, in the same sitting | 21.4 s | 18.7 s | 25.6 s | | lane at 5fb7c89 |
| PRBS7 at 1 Gb/s, write and read errors (bits compared), transistors | 0 / 0 (127) | | | | lane_1g |
| Read eye at 1 Gb/s, model's eye error, DQS high time, energy | 403 mV, 0.96 UI, 0.71 / 0 %, 1,014 ps, 10.2 pJ/bit | | | | lane_1g |
| ZQ codes found by the logic on the model, pull-up / pull-down | 21 / 20 | 28 / 29 | 11 / 12 | | pad, model |
| Driver pull-up / pull-down / termination at 0.5 VDDQ after ZQ, DQ and DQS | 40.07 / 40.84 / 40.07 ohm | 40.73 / 40.76 / 40.73 ohm | 40.85 / 41.37 / 40.85 ohm | 36 to 44 ohm | pad |
| Worst return loss up to 1 GHz at the DQ pad, receive mode, 40 ohm | 21.26 dB | 20.86 dB | 21.19 dB | 14 dB | pad |
| Errors after idle exit, 2 Gb/s / 1 Gb/s, no retraining (bits at each rate), model | 0 / 0 (1,000,080) | 0 / 0 (1,000,080) | 0 / 0 (1,000,080) | 0 (10^6) | model |
| Trained 2 Gb/s codes: delay, UI offset, Vref, DQS trim, model | 77, 2, 40, 11 | 31, 2, 39, 11 | 45, 1, 39, 9 | | model |
| Read bathtub width at an estimated BER of 1e-12, model | 0.749 UI | 0.724 UI | 0.763 UI | | bathtub |
| One-word write on transistors, strobe edges outside the DQ window, word errors, first and last DQS pulse, 2 Gb/s; 1 Gb/s | 0, 0, 452 and 510 ps; 0, 0, 981 and 1,020 ps | | | | lane_write_one |
| Logic bench cases passed, model sets of tt, ss and ff, write framing in Icarus | 39 of 39 | | | 8 cases, 0 failures | logic |
| Training at ss with a window at UI offset three; at 1 Gb/s and ff, misses | 0; 0 | | | 0 (own rows) | logic |
| Unknown output bits after reset, Icarus | 0 of 628 | | | 0 | reset |
| Write DQS high time, clean 1 GHz clock, no package | 507.7 ps | 496.7 ps | 508.6 ps | | wduty |
| VDDQ to VSSQ noise, byte toggling PRBS7 | 50.6 mV | 47.8 mV | 54.3 mV | 100 mV | sso |
| Push-out from simultaneous switching | 32.2 ps | 41 ps | 29.2 ps | 40 ps (stretch) | sso |
| Decap impedance at 100 MHz / 1 GHz | 3.96 / 0.82 ohm | 4.39 / 0.90 ohm | 3.70 / 0.76 ohm | | decap_z |
| DQS delay range | | 2,687 ps | 1,407 ps | 750 ps at ff | dly |
| DQS delay step, largest / smallest | | 15.71 / 7.70 ps | 6.90 / 1.77 ps | 16 ps / 0 ps at ss | dly |
| Fine steps of taps 0 to 2, smallest / largest | 4.18 / 9.53 ps | 7.66 / 12.70 ps | 1.77 / 6.56 ps | 0 ps (own row) | dly_fine |
| DQS receiver delay, rise / fall, through the channel | 108 / 110 ps | 136 / 137 ps | 89 / 88 ps | | dqs_rx |
| First read strobe edge after rx_en, error | -1.3 ps | -2.0 ps | -0.9 ps | | dqs_rx_start |
| DQS duty-cycle distortion left after trim, 36 / 44 ohm DRAM | 3.1 / 2.3 ps | 4.8 / 4.5 ps (20 samples) | 2.5 / 2.6 ps | 30 ps | dqs_trim |
| Strobe buffer delay and clock skew into the slicers | 95 ps, 0.4 ps | 131 ps, 2.1 ps | 71 ps, 0.3 ps | | strobe |
| Slicer offset, 3 sigma about the mean, 20 samples | 23.2 mV | 26.0 mV | 25.2 mV | 30 mV | slicer |
| Vref settling after enable, vref / vref_dqs | 339 / 52 ns | 473 / 69 ns | 245 / 39 ns | | vref |
| ZQ comparator offset after swapping, 20 samples | 0.004 mV (-0.12 to 0.10) | | | | zq_comp |
| ZQ pull-up / pull-down code the search reaches, and the nearest | 21 / 20 (21 / 21) | 28 / 29 (29 / 29) | 11 / 12 (12 / 12) | | zq |

The lane figures come from one `signoff sim` run of the lane bench at each corner on this tree, tt and ss
side by side and then ff beside the model bench's runs, on one 8-core machine. The two rows of CPU time in
six lanes side by side come from an earlier sitting, three runs of the lane at commit 1426417 beside three of
the earlier lane (commit 5fb7c89); the earlier lane's last write decks ran after the others had finished, on
an emptier machine, which lowers its figures. Each corner writes the 127-bit pattern in two bursts of 64 and 63 bits and reads it back in two bursts, each
burst in its own deck. A write deck is one whole write of the Verilated logic. It holds tx_gear's output flops and the enables'
flops as kit cells, the serializer, the TX DQS clock select, strobe gate and delay line,
both drivers, pads and decaps, with the DQS receiver and slicer pair idle on the pads. A read deck holds both
drivers as the termination, pads, decaps, the receivers, the RX delay line, the strobe buffer, the Vref
ladder and rx_gear's capture flops as the kit's standard cells. Both directions replay the other eight lanes' die-side currents, each lane with its own decap. The
lane takes its codes from hs_ctrl trained on the link model, whose parameters come from the model bench's
block runs at the same corner; the TX DQS code is an open-loop setting from the model's delay table.

In that sitting the lane took 76, 63 and 63 % of the earlier lane's CPU time a compared bit at tt, ss and ff, against an aim
of 60 %. Its decks need 12 to 22 % more transient iterations than the earlier lane's, because the balanced
pre-driver's faster pad edges add time points to the write decks, while each iteration is cheaper. The write
decks, which carry tx_gear at transistor level, take about 60 % of the lane's deck CPU. A later TX enable and
an earlier stop took 9 % of the write decks' points off at ss.

The write decks are now framed by the logic: each is one whole write of the Verilated hs_ctrl with tx_gear,
with tx_gear's output flops and the enables' flops as kit cells. Run alone at tt (`signoff sim
signoff/lane.toml lane_write`), they wrote 127 bits without error, with a DQS high time of 502.9 ps and
5.91 pJ/bit, for 1,169 CPU s of decks (9.2 s a bit) against 1,395 s (11.0 s a bit) for the earlier padded
decks run the same way in the same sitting. The write decks themselves took 29 to 31 % less CPU over 22 %
more simulated time, and the record decks, which now carry the launch flops, took 2.4 times as much. At ss
and ff the framed decks gave 0 errors, 505.7 and 516.7 ps of DQS high time and 5.25 and 6.55 pJ/bit, for
890 and 1,282 CPU s of decks.

A whole `.ci/run` of commit ec18f78 on a clean clone with an empty HOME, on one 8-core machine, took 2,075 s
of wall time and 13,125 s of CPU, of which `signoff run signoff/lane.toml` took 1,960 s and 12,621 s (the
rows 1,577 s, the three faults 383 s) and the unit tests, now run on every core, 91 s and 475 s CPU. That is
inside the 45-minute bound and above the 30-minute aim. The lane cost 7.8, 6.4 and 8.9 CPU seconds a compared
bit at tt, ss and ff in that run, with every bench of the sign-off side by side, and its set-up (the model's
block runs, the link and the TX strobe runs) 377, 367 and 378 CPU s; the model bench took 301, 294 and 305
CPU seconds of ngspice. The same model block runs took 505 to 509 CPU s in the clean-clone run of commit
1426417 (3,527 s wall) on the machine of that day, so CPU figures compare only within one sitting.

The pad bench runs hs_ctrl's ZQ calibration on the link model with the corner's ZQ tables from transistor
runs, and then measures the calibrated driver and termination on transistors. The model figures are estimates
with 2 mV rms noise and 5 ps rms jitter, and 1,000,080 error-free bits at a rate show no error rate below
about 10^-6.

The logic and the model carry whole bursts. The model's DRAM sends exactly the words asked for, with a
two-clock preamble and a one-and-a-half-clock postamble, and back-to-back reads run seamlessly. rx_gear
counts each phase's strobe edges and flushes the last word, training reads a lead-in read and the compared
read back to back and takes a window cut at code 0 when it is at least half a UI wide, a read's errors are
counted before its busy falls, every refused start answers with done and a refused bit, and a write holds
its drivers on until its last bit has left the serializer. The transistor lane still runs its earlier
padded decks (`signoff/pending`, lane_framing). The 1 Gb/s lane ran once at tt
on the model's 1 Gb/s codes (read delay 112 at UI offset 1, TX DQS code 76), at 17.7 CPU seconds a compared bit with
other runs on the machine.

The shortest bench of each block also ran once at four crossed corners outside CI (`make crossed-corners`,
`corners/crossed.toml`): slow and cold, fast and hot at 1.14 V, and slow or fast transistors against the other
extreme of the passives. Idle exit on the model, the pad rows and the clock select hold at all four. The delay
line's fine steps across a coarse boundary do not: -1.6 ps at fast, hot and low supply, and 20.0 ps at slow and
cold, both on the falling edge from tap 1 to tap 2. Both are listed in `signoff/pending` (datasheet 4.1).

The sso figures are from the sso bench with the balanced pre-driver and the non-quasi-static decap at its
fastest slew setting. Push-out at ss misses its stretch row by 1 ps, because the pad edges are about 45 %
faster than before the pre-driver was balanced. The delay line, receiver, start-up and trim figures are from
those blocks' own benches (`make dqs-receiver`, `make dqs-start`, `make dqs-trim`, and the dly bench at ss and
ff); the dly, strobe and slicer figures of tt are not run.

The read eye at tt, 127 bits in two bursts at the slicer input against the Vref node (schematic):

![Read eye at tt](doc/img/read_eye_tt.png)

The read training pass map at tt on the link model, 2 Gb/s, with the chosen point (`make pass-map`):

![Training pass map at tt](doc/img/pass_map_tt.png)

The read bathtub at tt on the link model, 2 Gb/s, counted over 1,000,080 bits a delay code and estimated from
each bit's margin (`make bathtub`, estimates with 2 mV rms noise and 5 ps rms jitter):

![Read bathtub at tt](doc/img/bathtub_tt.png)

The channel's insertion loss (6.00 dB at 1 GHz, `make channel`):

![Channel loss](doc/img/channel_loss.png)

## Use

Two commands do all the set-up on a fresh machine (Python packages, the gearbox netlist) and then run:

| Command | What it does |
|---|---|
| `make lane` | The lane bench at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | The unit tests of the measurements, channel, DRAM model, replay and tables, and the logic testbenches |

Other targets: `make signoff` (the whole sign-off), `make tables`, `make channel`, `make segment-sweep`,
`make write-duty`, `make decap-impedance`, `make sso-check`, `make dqs-receiver`, `make dqs-start`,
`make dly-code`, `make dqs-trim`, `make vref-split`, `make strobe`, `make clock-select`, `make slicer-mc100`,
`make zq-comparator-mc20`, `make zq-sweep`, `make pad-bench`, `make tx-bench`, `make rx-gear-tb`,
`make rx-gear-sta`, `make hs-ctrl-tb`, `make hs-ctrl-gate-tb`, `make hs-ctrl-sta`, `make model`,
`make logic`, `make model-cases`, `make pass-map`, `make bathtub`, `make reset`, `make delay-table-check`,
`make model-runs-check`, `make lane-1g`, `make lane-write-one`, `make crossed-corners` (with `-k -j2`) and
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
| `model/` | The C++ link model around the Verilated hs_ctrl and rx_gear |
| `tb/` | Icarus testbenches of rx_gear, hs_ctrl and the write framing, and the reset test |
| `sta/` | OpenSTA script and constraints of the logic |
| `benches/` | ngspice decks and bench scripts, the channel, package and DRAM models |
| `tables/` | gm/ID and inverter delay tables, generated by `make tables` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, plan review findings, design failures, plots |
| `tests/` | Unit tests; `tests/cases/` holds inputs the project wrote |
