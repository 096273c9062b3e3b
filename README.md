# hush-strobe

hush-strobe is the controller end of a DDR-style data slice on IHP SG13G2 1.2 V CMOS: one DQ and its DQS at
2 Gb/s, pseudo-open-drain, with a 40 ohm ZQ-calibrated driver that also forms the on-die termination. Every
block of the data path is a hand-written SPICE subcircuit in `cells/`, simulated in ngspice with the kit's
models. The lane bench carries PRBS7 from the logic's 16-bit words through the serializer, driver, pad and
the project's own channel to a DRAM model, and back from the DRAM model through the DQS receiver, delay line
and slicers.

```
 word[15:0] @125M -> tx_gear 16:8 -> serializer 8:1 (250M, 500M, 1G) -> predriver -> 6 segments -> DQ pad -> channel -> DRAM
 ck1g -> delay_line (quarter cycle) -> predriver -> 6 segments -> DQS pad -> channel -> DRAM
 DRAM -> channel -> DQS pad (ODT) -> dqs_receiver -> delay_line -> strobe_buffer --+
 DRAM -> channel -> DQ pad (ODT) ------------------------------------> slicer_pair -> q_rise, q_fall
 vref_ladder -> slicer reference (6 bit) and DQS receiver reference (4-bit trim)
```

## Results

Every figure below comes from ngspice runs of the schematics (no block is drawn yet and the link model is not
built, so none is from an extracted layout or from the model). Lane figures are from the lane bench
(`benches/lane.py`) run by `signoff sim` at each corner; block figures are from each block's own bench. The full
list of what is not met yet is `signoff/pending`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 write errors at the DRAM model (bits compared) | 0 (127) | 5 (127) | 0 (127) | 0 (127) | lane |
| PRBS7 read errors at q_rise and q_fall (bits compared) | 0 (127) | 0 (127) | 0 (127) | 0 (127) | lane |
| First read bit compared, UI offset of the sample | 0, 1 | 0, 2 | 0, 1 | bit 0 | lane |
| Read eye at the slicer input | 307 mV, 0.875 UI | 285 mV, 0.865 UI | 319 mV, 0.87 UI | 150 mV, 0.6 UI at ss | lane |
| Write energy, with one eighth of DQS | 6.17 pJ/bit | 5.62 pJ/bit | 6.83 pJ/bit | 20 pJ/bit at tt | lane |
| Read strobe insertion at code 0 (DQS pad to slicer clock) | 624 ps | 856 ps | 470 ps | | lane |
| Lane CPU time per compared bit (254 bits) | 23.5 s | 20.2 s | 28.0 s | | lane |
| Driver pull-up / pull-down at 0.5 VDDQ, codes from the DC sweep | 40.0 / 39.8 ohm | 39.9 / 39.9 ohm | 39.5 / 40.2 ohm | 36 to 44 ohm | drv |
| VDDQ to VSSQ noise, byte toggling PRBS7 | 53.5 mV | 50.5 mV | 56.5 mV | 100 mV | sso |
| Push-out from simultaneous switching | 32.0 ps | 39.0 ps | 28.4 ps | 40 ps (stretch) | sso |
| DQS delay range | | 2,688 ps | 1,408 ps | 750 ps at ff | dly |
| DQS delay step, largest / smallest | | 15.1 / 7.1 ps | 6.7 / 1.2 ps | 16 ps / 0 ps at ss | dly |
| DQS receiver delay, rise / fall, through the channel | 108 / 110 ps | 136 / 137 ps | 89 / 88 ps | | dqs_rx |
| Strobe buffer delay and clock skew into the slicers | 95 ps, 0.4 ps | 131 ps, 2.1 ps | 71 ps, 0.3 ps | | strobe |
| Slicer offset, 3 sigma about the mean, 20 samples | 23.2 mV | 26.0 mV | 25.2 mV | 30 mV | slicer |

The lane figures come from one `signoff sim` run of the lane bench at each corner, made on this tree with the
three corners side by side on an 8-core machine. Each corner writes the 127-bit pattern in two bursts of 64
and 63 bits and reads it back in two bursts, each burst in its own deck with every block of the slice present
and the idle direction held idle, so four decks run side by side. A corner took 45 to 51 minutes of wall time
there, and its decks 85 to 120 CPU minutes in all (the CPU time a compared bit above); the bench's limit is
100 minutes. The ss sso figures are from a run with the bench sources written as B-source waveforms; the tt
and ff sso figures are from the earlier PWL sources. The receiver, strobe buffer and delay line figures are
from the blocks' own benches (`make dqs-receiver`, `make strobe`, and the dly bench at ss and ff).

The write at ss fails: DQS is high at the DRAM's reference for about 340 ps of each 1 ns, because the
pre-driver keeps the segments' pull-down on longer than the pull-up, and 5 of 127 bits are written wrong.
Every corner reads all 127 bits from bit 0 without error. The replay check (`make sso-check`, tt) gave
53.5 mV with eight replayed lanes against 51.7 mV with nine transistor lanes.

The read eye at tt, 127 bits in two bursts at the slicer input (schematic):

![Read eye at tt](doc/img/read_eye_tt.png)

The channel's insertion loss (6.00 dB at 1 GHz, `make channel`):

![Channel loss](doc/img/channel_loss.png)

## Use

Two commands do all the set-up on a fresh machine (Python packages, the gearbox netlist) and then run:

| Command | What it does |
|---|---|
| `make lane` | The lane bench at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | The unit tests of the measurements, channel, DRAM model, replay and tables |

Other targets: `make signoff` (the whole sign-off), `make tables`, `make channel`, `make segment-sweep`,
`make sso-check`, `make dqs-receiver`, `make strobe`, `make slicer-mc100`, `make tx-bench`, `make eye-plot`.

The project needs these tools on the path: ngspice 45 with the kit's OSDI models, Yosys with read_slang,
Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. `signoff run signoff/lane.toml` judges every row of the specification at every
corner. Only a last line of SIGNOFF PASS is signed off. Until every row is met it ends SIGNOFF OPEN, and what
is not met or not built stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE file a block, with the reason for each size beside the device |
| `rtl/` | tx_gear in SystemVerilog and its synthesis script |
| `benches/` | ngspice decks and bench scripts, the channel, package and DRAM models |
| `tables/` | gm/ID and inverter delay tables, generated by `make tables` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, plan review findings, design failures, plots |
| `tests/` | Unit tests; `tests/cases/` holds inputs the project wrote |
