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

Figures from the clean-clone CI runs of 2026-12-22 (`bash .ci/run` with an empty HOME, on commits
e7992cd and bccab73, which gave the same values), at tt unless a corner is named. Every bench that holds vco_core simulates its extracted
netlist, and the sub-carrier and the output stage are schematics. CI prints every figure again, and
`signoff/pending` lists what is open with its reason.

| Row | Limit | tt | Worst corner | State |
|---|---|---|---|---|
| cover_low, lowest carrier | at most 3.0 GHz | 1.77 GHz | 3.72 GHz at ff_hot | open at ff_hot |
| cover_high, highest carrier | at least 3.5 GHz | 5.21 GHz | 3.20 GHz at ss_hot | open at ss_hot and ss_cold (3.24 GHz) |
| cover_wide (stretch), highest carrier | at least 4.5 GHz | 5.21 GHz | | met |
| bias_ratio, bias over ring current | at most 8% | 2.56% | 3.80% at ff_hot | met, 4.2 points to spare |
| cover_low_mc, cover_high_mc, bias_ratio_mc (10 seeds) | as above | 2.00 GHz, 5.14 GHz, 2.68% worst | | met |
| pout, CW power at 3.25 GHz | at least -17 dBm | -13.82 dBm | not measured | open at the corners |
| ptot, both supplies | at most 2.4 mW | 1.44 mW | | met, 0.96 mW to spare |
| main_tt, swept span | 500 to 700 MHz | 597 MHz | | met |
| main, swept span | 500 to 700 MHz | 597 MHz | not measured | open at the corners |
| main_pmin, least power over the sweep | at least -17 dBm | -14.28 dBm | not measured | open at the corners |
| settle, wake to 1% and 1 dB | at most 500 ns | 29 ns | 98 ns at ss_cold; not measured at ff_hot | open at ff_hot |
| pd, powered down | at most 3 uA | 0.008 uA | 0.51 uA at ff_hot | met, 2.5 uA to spare |
| pa_start, PA bias from zero current | at most 500 ns | 68 ns | 146 ns at ss_cold | met |
| sc_start, sub-carrier reference from zero current | at most 500 ns | 37 ns | 59 ns at ss_hot | met |
| pa_stab, least real part at the RF pin | at least 0 ohm | 118 ohm | 109 ohm at ss_hot | met |
| dev05, deviation at 0.5 MHz (model) | 500 to 700 MHz | 617 MHz | not measured | open at the corners |
| dev2, deviation at 2 MHz (model) | 500 to 700 MHz | 603 MHz | not measured | open at the corners |
| dev2_mc, deviation at 2 MHz (5 seeds) | 500 to 700 MHz | 579 to 642 MHz | | met |
| model_agree | at most 3% | | | model not built |
| psd (stretch) | at most -41 dBm/MHz | | | model not built |
| vco_core cover_high, extracted core alone | at least 3.5 GHz | 5.21 GHz | 3.20 GHz at ss_hot | open at ss_hot and ss_cold |

In the main run at tt the trim picks code 4, the triangle runs at 1.96 MHz, and the carrier sweeps
from 2.97 to 3.57 GHz. The oscillator supply takes 0.69 mW and the output stage 0.76 mW. The
3.25 GHz carrier sits at VTUNE = 0.558 V with a VCO gain of 5.5 GHz/V. After an upset of half the
last code's triangle the carrier settles within 1% and 1 dB in 29 ns at tt, 98 ns at ss_cold and
73 ns at ss_hot. At ss_cold and ss_hot the 3.25 GHz channel needs VTUNE of 1.03 V, beyond the top
of the range, so tx_main and deviation stop there, and at ff_hot the range holds no 3.25 GHz point.
Both come from the tune path.

The blocks' own short benches work at every corner and at six crossings of the ranges (ss at
1.32 V, ff at 1.08 V, each supply at its opposite extreme, each passive corner against the other MOS
corner), recorded by `make crossings` in `doc/crossings.rst`. There too only coverage misses.

## The tune path

In the drawn core VCTRL drives the ring's starving NMOS directly, so the carrier follows the NMOS
threshold, which is about 0.2 V lower at ff_hot than at ss_cold. Over the stated VTUNE range (0.25 V
to VDD_OSC less 0.15 V) the carrier therefore starts at 3.7 GHz at ff_hot and tops out at 3.2 GHz at
the slow corners, and eight sizings of this path could not close both ends (`doc/failures.rst`).
Every row that is open at the corners follows from this.

A revision of vco_core with a threshold-free converter is built in `spice/tune_path/` and runs
outside CI through `make tune-path`. An amplifier forces VCTRL across 500 kohm of rppd, a copy of
that current feeds a master NMOS, and the ring's three inverters share starved rails whose current
is 100 times the master's. On the schematic it covers every corner over 0.15 V to VDD_OSC less
0.15 V (2.00 to 2.44 GHz at the bottom, 3.80 and 3.83 GHz at the ss tops, 4.6 to 7.3% bias ratio,
53 degrees or more of loop phase margin). It is not in the core yet. Its first drawing
(`layout/vco_core_tune_path.py`, DRC-clean and LVS-matched) tops out at 3.53 GHz at tt and
2.24 GHz at ss_cold extracted, because the wiring on each ring node outweighs the small inverters,
and schematic sweeps with 2 to 3 fF of wiring on each ring node show that no three-stage inverter
ring with this buffer reaches 3.5 GHz at ss_cold once drawn. The master's slow settling also reads
the tune curve high. The note `doc/tune_path.rst` holds the design, its runs and what is open.

## The choked bias

![VBP and supply current of bias_gen at three corners against a two-transistor replica](doc/bias_transfer.png)

The figure holds schematic DC sweeps at tt, ss_cold and ff_hot, made by `make figures` from
`benches/bias_transfer.sp`. At VCTRL = 0.556 V, where the carrier sits at 3.25 GHz at tt, the choked
bias_gen draws 7.4 uA against 155 uA for a two-transistor replica sized as one ring stage's starving
pair. VBP follows VDD minus VCTRL within about 10 mV from 0.40 to 0.65 V at tt, but a weak
VCTRL-gated sink pulls it to ground above 0.70 V at tt and above 0.55 V at ss_cold, so the transfer
is not linear over the range that the sweep uses there. vco_tune prints VBP at each step and its
departure from a straight line over the sweep's range (19.8 mV at tt).

## The drawn core

![vco_core layout](doc/vco_core_layout.png)

vco_core (bias_gen, ring_vco and rf_buffer) is drawn by `layout/vco_core.py` from the kit's PCells,
37.6 um by 60.1 um. The three stages stand side by side at a 4.13 um pitch, and out1, out2 and the
return node run on Metal4 tracks 1.5 um apart over the same span, between grounded shields. VBP runs
across the gates of the three starving PMOS. Each supply (VDDB, VDDR, VDDF) has its own NWell, and
VSS is the only substrate tie. The choke devices sit above the starving PMOS, not between them,
because wells on different supplies need 1.8 um on each side and would double the ring's wires.
`make layout` writes `build/gds/vco_core.gds` in 3 s. `signoff run signoff/vco_core.toml` gives
zero DRC errors and an LVS match, and every bench of `signoff/lofsweep.toml` that holds vco_core
simulates its extracted netlist (165 fF of wiring). At tt the extracted core tops out 1.5% below the
schematic (5.21 against 5.28 GHz), and 2.9% below at ss_cold.

## Commands

Pass the unit tests and the sign-off of both configurations, then print the open items (this is
what CI runs):

    make check

Simulate the whole transmitter at typical and print its results (22 minutes on one core in the CI
run):

    make sim-tt

Other targets: `make layout` draws vco_core into `build/gds/`, `make figures` remakes the bias
transfer figure, `make crossings` runs the crossings and writes `doc/crossings.rst`, and
`make long-burst` runs a 100 us burst at ff_hot. `make tune-path` draws the tune-path revision of
vco_core and runs its tune curve and loop at four corners on the schematic (2 to 3 CPU-minutes a
corner), then its drawn checks and its tune curve on the extracted revision (14 CPU-minutes a
corner).

The project needs the `signoff` command, ngspice 45 with the kit's OSDI models, KLayout, Magic,
Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. `make` builds a Python venv with numpy, scipy,
matplotlib and pytest. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. While rows of the specification stay open the verdict is SIGNOFF OPEN.

## CI time

The clean-clone CI run of 2026-12-22 on commit bccab73 took 28.5 minutes of wall time and
160 CPU-minutes (159.6 user, 0.4 system) for `make check` on 8 cores. That is within the 30 minute
aim and the 180 CPU-minutes that let CI land on a two-core machine, but three corners of tx_main and
deviation and one of tx_wake still stop early, and an earlier run of the same day with a review's
simulations beside it took 33.0 minutes. When the corners run, and when the tune-path revision
brings its longer tune staircase (about 14 CPU-minutes for each extracted vco_tune run), the time
will grow past both. tx_main at tt is the longest bench. Its 1 us main run of the whole transmitter,
with the extracted core, runs at 0.96 CPU seconds per simulated ns (trapezoidal integration, a 10 ps
step bound, one thread). The extracted core alone with its output stage runs about three times
slower than its schematic, because Magic extracts every finger as a transistor of its own.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `subcarrier`, `vco_core` (with `bias_gen`, `ring_vco`, `rf_buffer`), `pa`, and the top `lofsweep_tx`; `spice/tune_path/` holds the revision of vco_core with the tune converter |
| `benches/` | ngspice decks, the bodies that the command benches include, the L-match fixture `lmatch.spice`, and `crossings.toml`, `tune_path.toml` and `tune_path_core.toml` for the runs outside CI |
| `lofsweep/` | measurement: frequency from interpolated crossings, power from an FFT, settling, the trim choice, the command benches, the crossing report and the bias figure |
| `tests/` | pytest cases of the measurement, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | `vco_core.py`, the drawn core from the kit's PCells, and `vco_core_tune_path.py`, the first drawing of its revision |
| `signoff/` | the configurations `lofsweep.toml` (models) and `vco_core.toml` (analog), the copies of the locked limits, and `pending` |
| `doc/` | the review table, the failure notes, the tune-path note, the crossing runs and the figures |

The Verilog-A model (`model/`) and the datasheet are not built yet.
