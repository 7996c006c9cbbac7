Design failures
===============

Each failure met while building the transmitter, with its cause and the fix that stands in the tree.
The figures are from schematic runs at the corner named.

Output stage
------------

- **pa_stab had no true operating point.** With only an AC current source on RFOUT the pin had no DC
  path, and ngspice quietly fell back to a transient operating point. The bench now sets
  ``.option rshunt=1e12``, which gives every node a DC path without moving the impedance, and the
  operating point converges directly at every corner.
- **RF leaked into the constant-gm reference.** The gate swing reached VN through the 30 kohm bias
  resistor as a 50 mV ripple and moved the mean of VN by about 25 mV. A 150 fF cap_cmim on VN brings
  the ripple down to 6 mV.
- **The first common-source size was short at the slow corners.** A 10 um device gave -15.0 dBm at
  ss_cold and ss_hot against the -15.5 dBm design target. It is now 12 um. A wider load PMOS did not
  help, because it only adds capacitance on the drain.
- **Power runs started from a high input were not settled.** With IN high at the operating point the
  coupling cap pulls the gate down by about 0.55 V at the first edge, which draws more current from
  VN than the reference supplies, and at ss_cold the gate took over 60 ns to recover. rf_buffer
  leaves power-down with its output low, so the design runs were changed to start low, as the real
  buffer does.
- **The start-up pull-up trades current for speed.** Halving its current to about 1 uA (5 um to
  10 um long) stretched the start at ss_cold from 94 to 104 ns, still well inside the 500 ns row.
- **ngspice's max() clashes with the start-up file.** signoff's start-up file defines a two-argument
  ``max``, so a ``.control`` block must use ``vecmax()``.

Sub-carrier
-----------

- **The first decision after enable was false.** An unbiased comparator output floated to its firing
  level. The output is now gated low by RST, which is held until the biases settle.
- **The PTAT reference started slowly and overshot.** Its long mirror devices had a large gate area.
  The swapped-input comparator removes the need for that matching, so the devices are smaller, and a
  10 fF kick on enable and a weaker start device were added.
- **TRI started 30 mV off.** The kick that biases the comparator inputs coupled through the plates.
  INT, VHI and VLO are now held at VTUNE until the kick settles, and the plates are halved to 25 fF.
- **The comparator was far too slow for its current.** At 0.36 mV/ns it took 15 to 20 ns. Diode-loaded
  gain stages brought it to 5 to 7 ns, and a 4.7 kohm lead resistor in series with C_int cancels the
  rest at the triangle, so the swing at 2 MHz is within 0.5% of that at 0.5 MHz.
- **The down current was 20 to 40% above the up current.** sg13_lv output conductance moved the plain
  mirrors by 30% over the range of INT even at 3 um length. The mirrors are cascoded, and a last 10%
  from unequal finger counts was removed by matching them.
- **A second, degenerated DATA input for the down current had no headroom at low INT,** so it was
  dropped.
- **ngspice stopped with "timestep too small" at comparator decisions.** The comparator tails on the
  reference rail kicked the reference core. The comparator has a bias rail of its own. One short run
  in 24 still stopped with a 1 ns step bound, so the triangle body uses 0.3 ns.
- **0.29 uA powered down at ff_hot.** Gate leakage of MOS delay capacitors and the floating comparator
  bias rail. The delay capacitors are cap_cmim and the rail is pulled up when EN is low (0.12 uA).
- **The running mean was 7 mV off at ss_cold at the VTUNE ends.** Minimum transmission gates were
  nearly off at mid-rail at 1.08 V. Wider plate switches bring it to within 2 mV.
- **The string drove current into VTUNE during the hold.** It now stays off until the park switches
  open.

VCO core
--------

- **A plain starved ring tuned far too steeply.** With minimum-length starving NMOS and no floor
  current it barely ran below 0.6 V, its gain was 8 to 15 GHz/V and its top only 3.8 GHz. Each stage
  now has a long starving NMOS (lower threshold in this kit, straighter curve), a short one in
  parallel that lifts the top at the slow corner, and an enable-gated bleed that sets the floor.
- **The choked branch stuck VBP near mid-rail.** With long diodes and their wells at VDD, three
  devices shared 1.2 V and VBP hardly moved over most of the window. Minimum-length devices with
  source-tied wells let VBP follow VDD minus VCTRL within about 10 mV below 0.65 V.
- **The first enable edge was slow.** The trickle of about 5 uA slewed 0.3 pF of starving gates at
  30 mV/ns, so the first plateau of a tune sweep read 2.39 GHz instead of 2.47 GHz. A 120 fF kick
  capacitor from a local enable inverter drops VBP on the edge.
- **VBP stuck at ss_cold.** At VCTRL of 0.93 V and -20 C the top PMOS passes almost nothing and the
  lower diode sits near threshold, so VBP stayed at 0.47 V and the top was 2.37 GHz. Operating-point
  sweeps had hidden this, only a transient showed it. A weak VCTRL-gated sink (0.3 um by 5 um,
  opened by the footer in power-down) now pulls VBP down near the top of the window. A
  minimum-length bypass was tried first and rejected, because it snapped VBP to 0 V at 0.62 to
  0.70 V, just above the 3.25 GHz point.
- **Scratch sweeps with a simplified load read 5 to 10% fast.** This misplaced the 3.25 GHz point
  (7.7 GHz/V in the bench against 6.9 GHz/V predicted). Every sweep since loads the core with the
  real buffer and PA.
- **A width written as ``w={expr}u`` is in metres.** ngspice drops the unit after a brace
  expression, which gave -15 A and an 8 m capacitor in a scratch deck. Widths are written as
  ``w={expr*1e-6}``.

Benches and run time
--------------------

- **The whole transmitter ran at 1.6 CPU seconds per simulated ns.** With gear integration and a
  5 ps step bound the search step alone took 244 s for 150 ns. Trapezoidal integration with a 10 ps
  bound gives the same carrier within 0.4% (3.975 against 3.988 GHz for gear at 2.5 ps) in less than
  half the time. Gear at 20 ps read 2.7% low and 0.8 dB low, so it is not used.
- **Stepping the trim bits in one run stalled the comparator.** A first swing run stepped through the
  codes in one transient. Changed under a running triangle, or even inside a 200 ns power-down, a new
  code left the triangle running past its lower threshold to the rail (code 1 at tt). The trim bits
  are static pins, so every code now has a run of its own, from power-up with the bits held, as on
  the chip. How a code change inside a power-down upsets the comparator is not yet understood, and
  the datasheet will say that the bits are set before the first enable.
- **tx_main passed the bench time limit.** signoff gives a bench 30 minutes by default, and tx_main
  at tt needs about 35 (tune sweep, ten sub-carrier runs, the VTUNE search and a 1.3 us main run of
  the whole transmitter), so its first whole run gave no figure. tx_main, tx_wake and deviation now
  have 60 minutes.
- **The analysis time was missing from the main log.** ``rusage totiter`` prints only the iteration
  count, so the CPU rate could not be read. The deck now calls ``rusage``, which also prints the
  analysis time, and a log without it fails the bench.
- **A fixed swing-run length missed slow triangles.** At 85 C the DATA law moves and the first guess
  for code 0 ran at about half the planned rate, so the run held fewer than three turns. A run that
  gives too few turns is now repeated three times as long. Tune steps whose carrier is too slow to
  count (VCTRL of 0.30 V at ss_cold) are left out of the deviation bench's tune curve.
