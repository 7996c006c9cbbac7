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

Figures from the schematic (no layout is extracted yet), from the clean-clone CI run of
2026-12-21 (`bash .ci/run`, whose `signoff run` wrote its report to `build/signoff/lofsweep/`), at tt
unless a corner is named. CI prints every figure again, and `signoff/pending` lists what is open.

| Row | Limit | tt | Worst corner | State |
|---|---|---|---|---|
| cover_low, lowest carrier | at most 3.0 GHz | 2.47 GHz | 4.07 GHz at ff_hot | open at ff_hot |
| cover_high, highest carrier | at least 3.5 GHz | 5.11 GHz | 3.30 GHz at ss_hot | open at ss_hot and ss_cold |
| cover_wide (stretch), highest carrier | at least 4.5 GHz | 5.11 GHz | | met |
| bias_ratio, bias over ring current | at most 8% | 2.64% | 3.82% at ff_hot | met |
| cover_low_mc, cover_high_mc, bias_ratio_mc (10 seeds) | as above | 2.51 GHz, 5.06 GHz, 2.72% worst | | met |
| pout, CW power at 3.25 GHz | at least -17 dBm | -11.40 dBm | not measured | open at the corners |
| ptot, both supplies | at most 2.4 mW | 1.69 mW | | met |
| main_tt, swept span | 500 to 700 MHz | 671 MHz | | met |
| main, swept span | 500 to 700 MHz | 671 MHz | not measured | open at the corners |
| main_pmin, least power over the sweep | at least -17 dBm | -12.23 dBm | not measured | open at the corners |
| settle, wake to 1% and 1 dB | at most 500 ns | 20 ns | not measured | open at the corners |
| pd, powered down | at most 3 uA | 0.006 uA | 0.41 uA at ff_hot | met |
| pa_start, PA bias from zero current | at most 500 ns | 55 ns | 105 ns at ss_cold | met |
| pa_stab, least real part at the RF pin | at least 0 ohm | 57 ohm | 40 ohm at ss_cold | met |
| dev05, deviation at 0.5 MHz (model) | 500 to 700 MHz | 676 MHz | not measured | open at the corners |
| dev2, deviation at 2 MHz (model) | 500 to 700 MHz | 678 MHz | not measured | open at the corners |
| model_agree | at most 3% | | | model not built |
| psd (stretch) | at most -41 dBm/MHz | | | model not built |

In the main run the triangle turns at 674 ns and runs at 1.99 MHz, and the carrier sweeps from 2.95
to 3.62 GHz. The oscillator supply takes 0.68 mW and the PA supply 1.02 mW. At tt the deviation bench
and tx_main both choose code 0, with the 3.25 GHz carrier at VTUNE = 0.554 V, a VCO gain
of 5.65 GHz/V and a triangle of 118 mV at VCTRL.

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

The figure is a schematic DC sweep at tt (1.2 V, 27 C), made by `make figures` from
`benches/bias_transfer.sp`. At VCTRL = 0.555 V, where the carrier sits at 3.25 GHz, the choked
bias_gen draws 7.4 uA against 154 uA for a two-transistor replica sized as one ring stage's starving
pair. VBP follows VDD minus VCTRL within about 10 mV from 0.40 to 0.65 V. Above 0.65 V a weak
VCTRL-gated sink pulls VBP to ground, so the starving PMOS are fully on at the top of the window and
the transfer is no longer linear there.

## Simulation time

The whole transmitter simulates at 0.71 CPU seconds per simulated ns at tt (tx_main's main run in
the CI run: 1.3 us with trapezoidal integration, a 10 ps step bound and one thread). The vco_core
with its PA load runs at about 0.4 s/ns, and the sub-carrier alone at about 20 s per simulated us.
tx_main at tt is the longest bench: a tune sweep, ten sub-carrier runs, three 150 ns VTUNE search
steps and the 1.3 us main run. In the CI run of 2026-12-21 on 8 cores, `signoff run` took 27 minutes
and the whole of `.ci/run`, with the venv build, 32 minutes, against the 30 minute aim.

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
