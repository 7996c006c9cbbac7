# lofsweep

lofsweep is a duty-cycled FM-UWB transmitter IP for IHP SG13G2. A data stream sets the rate of a
triangle sub-carrier, the triangle sweeps a current-starved ring VCO across a 500 MHz channel near
3.25 GHz, and a common-source stage with an active-inductor load drives an off-chip L-match into
50 ohm. It is specified to wake within half a microsecond between bursts. Every device is sg13_lv
MOS, the kit's rppd and rhigh resistors or cap_cmim.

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

Figures from `signoff run` of both configurations on a clean clone of commit 8daeb1f (2026-12-22),
at tt unless a corner is named. Every bench that holds vco_core simulates the extracted direct-drive
core, and the sub-carrier and the output stage are schematics. CI prints every figure again, and
`signoff/pending` lists what is open with its reason.

| Row | Limit | tt | Worst corner | State |
|---|---|---|---|---|
| cover_low, lowest carrier | at most 3.0 GHz | 2.48 GHz | 3.73 GHz at ff_hot | open at ff_hot |
| cover_high, highest carrier | at least 3.5 GHz | 5.21 GHz | 3.20 GHz at ss_hot | open at ss_hot and ss_cold (3.24 GHz) |
| cover_wide (stretch), highest carrier | at least 4.5 GHz | 5.21 GHz | | met |
| bias_ratio, bias over ring current | at most 8% | 2.56% | 3.80% at ff_hot | met, 4.2 points to spare |
| cover_low_mc (10 seeds) | at most 3.0 GHz | 2.43 to 2.80 GHz | | met, 0.20 GHz to spare |
| cover_high_mc (10 seeds) | at least 3.5 GHz | 3.57 to 5.26 GHz | | met, 0.07 GHz to spare |
| bias_ratio_mc (10 seeds) | at most 8% | 2.41 to 2.68% | | met |
| pout, CW power at 3.25 GHz | at least -17 dBm | -13.82 dBm | -13.86 dBm at ss_cold; not measured at ss_hot, ff_hot | open at ss_hot and ff_hot |
| ptot, both supplies | at most 2.4 mW | 1.44 mW | | met, 0.96 mW to spare |
| main_tt, swept span | 500 to 700 MHz | 588 MHz | | met |
| main, swept span | 500 to 700 MHz | 588 MHz | fails at ss_cold, ss_hot, and tt at 1.08 V and -20 C; not measured at ff_hot | failing at the corners |
| main_pmin, least power over the sweep | at least -17 dBm | -14.25 dBm | fails at ff_hot; not measured at ss_cold, ss_hot | failing at ff_hot |
| settle, wake to 1% and 1 dB | at most 500 ns | 29 ns | 98 ns at ss_cold; fails at ff_hot | failing at ff_hot |
| pd, powered down | at most 3 uA | 0.008 uA | 0.51 uA at ff_hot | met, 2.5 uA to spare |
| pa_start, PA bias from zero current | at most 500 ns | 68 ns | 146 ns at ss_cold | met |
| sc_start, sub-carrier reference from zero current | at most 500 ns | 37 ns | 59 ns at ss_hot | met |
| pa_stab, least real part at the RF pin | at least 0 ohm | 118 ohm | 109 ohm at ss_hot | met |
| pa_loop_pm (project row), output stage's bias loop | at least 45 degrees | 61.0 degrees | 61.0 degrees at tt | met |
| dev05, deviation at 0.5 MHz (model) | 500 to 700 MHz | 625 MHz | 185 MHz at ss_cold; not measured at ss_hot, ff_hot | open at the corners |
| dev2, deviation at 2 MHz (model) | 500 to 700 MHz | 614 MHz | 184 MHz at ss_cold; not measured at ss_hot, ff_hot | open at the corners |
| dev2_mc, deviation at 2 MHz (5 seeds) | 500 to 700 MHz | 559 to 594 MHz | | met |
| model_agree | at most 3% | | | model not built |
| psd (stretch) | at most -41 dBm/MHz | | | model not built |
| vco_core cover_high, extracted core alone | at least 3.5 GHz | 5.21 GHz | 3.20 GHz at ss_hot | open at ss_hot and ss_cold |

In the main run at tt the trim picks code 4, the triangle runs at 1.97 MHz, and the carrier sweeps
from 2.97 to 3.56 GHz. The oscillator supply takes 0.68 mW and the output stage 0.76 mW. The
3.25 GHz carrier sits at VTUNE = 0.556 V with a VCO gain of 5.4 GHz/V. After an upset of half the
last code's triangle the carrier settles within 1% and 1 dB in 29 ns at tt, 98 ns at ss_cold and
73 ns at ss_hot. vco_tune counts a tune step only where OUT swings 80% of VDD_OSC with a duty cycle
of 40 to 60%. The direct-drive core's top steps at tt sit near 40% duty, so three seeds lose their
upper steps (eight of twelve on the worst), and cover_high_mc reads 3.57, 3.66 and 4.04 GHz there. At ss_cold the channel sits at VTUNE =
0.93 V with 1.40 GHz/V, so the last code gives only 185 MHz of deviation and its triangle is too slow
for tx_main's 480 ns main run. At ss_hot the channel needs 1.035 V, beyond the tune curve, and at
ff_hot the range holds no 3.25 GHz point. All of these come from the direct-drive tune path.

The rows written as failing without a figure were seen to fail in runs of the whole transmitter
(extracted core, code 4 held as a static trim, VTUNE at the 3.25 GHz point or the nearest end of
the range) that the project's benches do not make. At ss_cold and ss_hot, and at tt with both
supplies at 1.08 V and -20 C, the swept span stays under 500 MHz. At ff_hot, where VTUNE sits at the
bottom of the range, VCTRL dips below the edge of the carrier at the bottom of each triangle and the
carrier stops there, so the least power falls far below -17 dBm and the carrier never settles. The
specification's corners include the supply and temperature crossing at typical transistors, which
neither the sign-off configuration nor the crossings run.

The blocks' own short benches work at every corner and at six crossings of the ranges (ss at
1.32 V, ff at 1.08 V, each supply at its opposite extreme, each passive corner against the other MOS
corner), recorded by `make crossings` on a clean clone of commit cc28067 in `doc/crossings.rst`
(15.4 minutes of wall time, 34 CPU-minutes). There too only coverage misses, and the check that one
trim code serves both ss temperatures stops at ss_hot, where 3.25 GHz lies beyond the tune curve.

## The tune path

In the drawn core VCTRL drives the ring's starving NMOS directly, so the carrier follows the NMOS
threshold, which is about 0.2 V lower at ff_hot than at ss_cold. Over the stated VTUNE range (0.25 V
to VDD_OSC less 0.15 V) the carrier therefore starts at 3.7 GHz at ff_hot and tops out at 3.2 GHz at
the slow corners, and eight sizings of this path could not close both ends (`doc/failures.rst`).
Every row that is open at the corners follows from this.

At tt and at the slow corners the carrier starts only at the lowest step that vco_tune counts, well
above the bottom of the stated range. Below that step OUT either switches with a duty cycle outside
40 to 60% or, nearer the bottom of the range, stays high, so a user or an outer tune loop that
starts at 0.25 V finds no carrier. The lowest counted steps, from vco_tune on the extracted core by
`signoff sim` at commit 634964f (2026-12-23), are:

| Corner | Lowest counted VTUNE | Carrier there |
|---|---|---|
| tt | 0.40 V | 2.48 GHz |
| ss_cold | 0.62 V | 2.15 GHz |
| ss_hot | 0.44 V | 1.53 GHz |
| ff_hot | 0.33 V | 3.73 GHz |

At ff_hot the 0.25 V step swings 94% of VDD_OSC but at a 65% duty cycle, so vco_tune leaves it out
as well.

A revision of vco_core with a threshold-free converter is built in `spice/tune_path/` and runs
outside CI through `make tune-path`. An amplifier forces VCTRL across 78 kohm of rppd, a copy of
that current feeds a master NMOS, and the ring's three inverters share starved rails whose current
is 50 times the master's. Its ring was sized against the drawn wiring: 7 um / 10.5 um inverters on
3 x 60 um starving NMOS reach 3.535 and 3.545 GHz at the ss_cold and ss_hot tops on the schematic
with 4 fF to VSS and 1.5 fF to each neighbour on every ring node, and the sweep behind that choice is
in `doc/failures.rst`. On that schematic the revision covers 1.37 to 2.64 GHz at 0.15 V, keeps a
bias ratio of 6.27% or less and 50 degrees or more of loop phase margin at every corner, and its
sweep at 2 MHz is 0.97 times that at 0.5 MHz.

![Drawing of the tune-path revision of vco_core](doc/vco_core_tune_path_layout.png)

Its drawing (`layout/vco_core_tune_path.py`, 87.2 um by 163.0 um, DRC-clean and LVS-matched) holds
1.8 to 2.7 fF from each ring node to VSS and 0.80 fF at most between ring nodes, printed by
`make tune-path-wiring` from the extracted netlist, with 3.0 to 3.6 fF more to the shared rails and
other nets. The drawn ring runs at 3.95 GHz at the ss_hot top, faster than its estimate. Its buffer
first lost the carrier there, and now hangs all three stages on one header so that they share one
threshold. With that buffer the extracted revision keeps 80% of VDD_OSC at OUT up to 3.64 GHz at
ss_cold and 3.75 GHz at ss_hot (`make tune-path`, vco_tune on the extracted revision). It is not yet
the core, because its converter does not settle over the bottom 0.26 V at ss_cold within the tune
steps, where its sub-microampere nodes carry 30 to 75 fF of wiring, its ring floats when powered
down, and the benches' CPU time with every corner running is estimated past the budget. The note `doc/tune_path.rst` holds the design,
its runs and what is open.

## Power-up

EN must be held low while the supplies ramp, and may rise only once VDD_OSC is within 1.08 to
1.32 V. The sub-carrier's enable sequence runs on its reference current, so with EN high through a
slow supply ramp the auto-zero ends while the comparator still lacks headroom, and the offsets it
stores are wrong at full supply. The triangle then fails to start and stays stopped until EN is next
held low for the least off-time (200 ns). sc_start ramps the supply with EN low, so no bench of
the project runs this case.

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
vco_core, prints its ring-node wiring (`make tune-path-wiring`), runs its tune curve and loop at four
corners on the schematic (about 1 CPU-minute a corner for the tune curve), then its drawn checks, its
planted layout fault and its tune curve on the extracted revision (about 3 CPU-minutes a corner).
`make tune-path-picture` redraws `doc/vco_core_tune_path_layout.png`. `make crossings` also checks
that one trim code serves both ss temperatures, which CI no longer runs.

The project needs the `signoff` command, ngspice 45 with the kit's OSDI models, KLayout, Magic,
Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. `make` builds a Python venv with numpy, scipy,
matplotlib and pytest. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. While rows of the specification stay open the verdict is SIGNOFF OPEN.

## CI time

The benches keep no store of runs, so each one simulates every run it reads. The clean-clone CI run
of commit 5586760 (2026-12-22, `bash .ci/run` with an empty HOME, 8 cores) passed 129 tests, ended
both configurations SIGNOFF OPEN with every failure on the pending list, and took 21.0 minutes of
wall time and 121.9 CPU-minutes (121.3 user, 0.5 system) for `make check`. That is within the 30
minute aim and the 180 CPU-minutes that let CI land on a two-core machine. The trim search, shorter
swing and main runs and tx_main's power taken from its search run cut the command benches by about
40% at tt against the same benches with the store taken out. When the tune-path revision lands,
every corner of tx_main, tx_wake and deviation will run in full, and the extracted revision's tune
curve costs about 190 CPU seconds a run against about 105 for the present core, so an estimate of
237 to 260 CPU-minutes for the whole run puts it past the 180. tx_main's 480 ns main run of the
whole transmitter, with the extracted core, runs at about 0.6 CPU seconds per simulated ns
(trapezoidal integration, a 10 ps step bound, one thread). The extracted core alone with its output
stage runs about three times slower than its schematic, because Magic extracts every finger as a
transistor of its own.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `subcarrier`, `vco_core` (with `bias_gen`, `ring_vco`, `rf_buffer`), `pa`, and the top `lofsweep_tx`; `spice/tune_path/` holds the revision of vco_core with the tune converter |
| `benches/` | ngspice decks, the bodies that the command benches include, the L-match fixture `lmatch.spice`, and `crossings.toml`, `tune_path.toml` and `tune_path_core.toml` for the runs outside CI |
| `lofsweep/` | measurement: frequency from interpolated crossings, power from an FFT, settling, the trim search, the command benches, the ring-node wiring of an extracted netlist, the crossing report and the bias figure |
| `tests/` | pytest cases of the measurement, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | `vco_core.py`, the drawn core from the kit's PCells, and `vco_core_tune_path.py`, the drawing of its resized revision |
| `signoff/` | the configurations `lofsweep.toml` (models) and `vco_core.toml` (analog), the copies of the locked limits, and `pending` |
| `doc/` | the review table, the failure notes, the tune-path note, the crossing runs and the figures |

The Verilog-A model (`model/`) and the datasheet are not built yet.
