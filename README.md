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
(`benches/lane.py`) run by `signoff` at each corner; block figures are from each block's own bench. The full
list of what is not met yet is `signoff/pending`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 read errors at q_rise and q_fall (bits compared) | 0 (126) | 31 (26) | 0 (127) | 0 (127) | lane |
| First read bit compared | 1 | 4 | 0 | 0 | lane |
| Read eye at the slicer input | 312 mV, 0.87 UI | 287 mV, 0.86 UI | 330 mV, 0.87 UI | 150 mV, 0.6 UI at ss | lane |
| Driver pull-up / pull-down at 0.5 VDDQ, codes from the DC sweep | 40.0 / 39.8 ohm | 39.9 / 39.9 ohm | 39.5 / 40.2 ohm | 36 to 44 ohm | drv |
| VDDQ to VSSQ noise, byte toggling PRBS7 | 53.5 mV | 50.5 mV | 56.5 mV | 100 mV | sso |
| Push-out from simultaneous switching | 32.0 ps | 38.1 ps | 28.4 ps | 40 ps (stretch) | sso |
| DQS delay range | | | 1,127 ps | 750 ps at ff | dly |
| DQS delay step, largest / smallest | | 14.0 / -1.8 ps | 5.7 / -5.2 ps | 16 ps / 0 ps at ss | dly |
| Slicer offset, 3 sigma about the mean, 20 samples | 23.2 mV | 26.0 mV | 25.2 mV | 30 mV | slicer |

The read figures come from `signoff sim` runs of the lane bench at each corner. Those runs hit the bench's
time limit of the day (60 minutes) in their write decks, after their read decks had finished, so the read
compare and the eye were taken from the finished read decks with the lane's own measurement code. The write
figures (errors at the DRAM model, bits written, write energy) and the lane's own
cpu_s_per_bit are printed by the lane bench in CI. The write deck of the run made for this page had not
finished when the page was written, so they are not quoted here. CPU time was read from the simulator
processes of `signoff sim` runs on a loaded 8-core machine: the read deck (148 UI) took about 35 CPU minutes
at tt, about 14 CPU seconds a simulated UI, and the write deck (176 UI, with the replayed lanes) more than
47 CPU minutes, more than 16 CPU seconds a UI. The write and read decks of a corner run side by side, so a
corner takes about an hour, and the bench's limit is 100 minutes.

The read at ss fails: the DQS receiver's output pulses shrink to about 250 ps at 1 GHz and the delay line
then drops strobe edges. At tt the read strobe path's insertion (1.38 ns at code 0) allows no sampling window
with a UI offset of two or less, so the sample lands three UI after its strobe edge and bit 0 of the burst,
which has no edge three UI earlier, is not read. The replay check (`make sso-check`, tt) gave 53.5 mV with
eight replayed lanes against 51.7 mV with nine transistor lanes.

The read eye at tt, 127 bits at the slicer input (schematic):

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
`make sso-check`, `make dqs-receiver`, `make slicer-mc100`, `make tx-bench`, `make eye-plot`.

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
