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
