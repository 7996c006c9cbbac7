# lofsweep

lofsweep is a duty-cycled FM-UWB transmitter IP for IHP SG13G2. A data stream sets the rate of a
triangle sub-carrier, the triangle sweeps a current-starved ring VCO across a 500 MHz channel near
3.25 GHz, and a common-source stage with an active-inductor load drives an off-chip L-match into
50 ohm. It wakes within half a microsecond between bursts. Every device is sg13_lv MOS, the kit's
rppd and rhigh resistors or cap_cmim.

The ring's PMOS bias comes from a choked complementary bias instead of a two-transistor replica. Two
stacked subthreshold PMOS hold the bias branch to a trickle, and VBP follows VDD minus VCTRL. The
design follows "Compact 640 uW frequency-modulated ultrawideband transmitter" (S. E. Whitehall and
C. E. Saavedra, IET Circuits, Devices and Systems, vol. 12, no. 3, 2018), section 2.2.

```
            TRIM[2:0]  VTUNE ──────────── Rb ──┬── (EN low: VCTRL tied to VTUNE)
                │        │                     │
 DATA ──► subcarrier (C_int, Schmitt, park) ─ Cc ┴─► VCTRL ──► vco_core ──► pa ──► RFOUT ──► L-match ──► 50 ohm
                                                         bias_gen ─VBP─► ring_vco ─► rf_buffer
 EN ───► every block
```

## Results

RESULTS_TABLE

## Commands

Simulate the whole transmitter at typical and print its results:

    make sim-tt

Pass the unit tests and the sign-off, then print the open items (this is what CI runs):

    make check

The project needs the `signoff` command, ngspice 45 with the kit's OSDI models, and the IHP SG13G2
kit under `$PDK_ROOT`. `make` builds a Python venv with numpy, scipy, matplotlib and pytest. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While rows of the
specification stay open the verdict is SIGNOFF OPEN, and `signoff/pending` lists each open row with
its reason.

## The choked bias

![VBP and supply current of bias_gen against a two-transistor replica](doc/bias_transfer.png)

BIAS_SENTENCE

## Simulation time

RATE_SENTENCE

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `subcarrier`, `vco_core` (with `bias_gen`, `ring_vco`, `rf_buffer`), `pa`, and the top `lofsweep_tx` |
| `benches/` | ngspice decks, the bodies that the command benches include, and the L-match fixture `lmatch.spice` |
| `lofsweep/` | measurement: frequency from interpolated crossings, power from an FFT, settling, the trim choice, the command benches |
| `tests/` | pytest cases of the measurement, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | the review table, the failure notes and the figures |
| `model/`, `layout/` | the Verilog-A model and the drawn core, not built yet |
