Tune path that tracks the thresholds
====================================

This note changes the plan of vco_core. It replaces the direct drive of the ring's starving NMOS by
VCTRL with a small voltage-to-current converter whose output does not move with the MOS thresholds.
The choked complementary bias stays as it is, but takes the converter's gate voltage in place of
VCTRL. Every other block and pin keeps the plan it had.

Why the direct drive cannot close the corners
---------------------------------------------

With VCTRL on the starving NMOS gates, the carrier follows the NMOS threshold, which moves about
0.2 V between the corners (0.31 V at ff_hot against 0.52 V at ss_cold for L = 0.13 um, and about
0.15 V for a diode at 5 uA). Schematic runs of vco_tune over 0.25 V to VDD_OSC less 0.15 V
(`signoff sim`, 12 steps of 30 ns) give:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest carrier
     - Highest carrier
     - VCTRL of 3.25 GHz
     - VCO gain at 3.25 GHz
   * - tt
     - 1.81 GHz
     - 5.28 GHz
     - 0.556 V
     - 5.9 GHz/V
   * - ss_cold
     - no carrier below 0.43 V
     - 3.34 GHz
     - 0.869 V
     - 1.75 GHz/V
   * - ss_hot
     - 1.15 GHz
     - 3.30 GHz
     - 0.897 V
     - 1.45 GHz/V
   * - ff_hot
     - 3.60 GHz
     - 7.28 GHz
     - below 0.25 V
     - not reached

Eight sizings of the present architecture were tried (failure notes, VCO core). The slow corners
need the tune NMOS nearly fully on by 0.73 V, and that sizing makes ff_hot 9 to 13 GHz/V near
3.25 GHz, so the gain spread over the corners is four times or more against the 3.3 times of the
trim. A floor current that does not follow VDD_OSC would have to be 2.5 times larger at ss_cold than
at ff_hot to hold the gain, and no floor built from one threshold gives more than 1.3 times.

The converter
-------------

VCTRL drives the gate of a PMOS source follower (its body on its own source, in its own NWell),
which is fed from VDDB by a PMOS current source of about 5 uA. A rppd resistor R runs from the
follower's source into a diode-connected NMOS master, which has the same length as the ring's
starving NMOS. The master's current is

    I = (VCTRL + VSG_p - VGS_n) / R

where VSG_p is the follower's source-gate drop and VGS_n the master's gate-source drop. The two
drops move together over process and temperature. At 5 uA each, VSG_p - VGS_n is 0.119 V at tt,
0.109 V at ss_cold, 0.120 V at ss_hot and 0.120 V at ff_hot, while VGS_n alone spans 0.27 to 0.42 V
(DC operating points of a 4 um by 0.5 um PMOS and a 2 um by 0.5 um NMOS). So the current is nearly
free of the thresholds, and the carrier spread that is left comes from the ring's frequency at a
fixed current (about 1.4 times from ss to ff) and from the rppd corner.

A second follower of the same size, with its gate on VSS, feeds a floor resistor R_f into the same
master. It adds (VSG_p - VGS_n) / R_f, a pedestal that lowers the VCO gain without following
VDD_OSC.

The master's gate GN drives the ring's starving NMOS directly, at a ratio of about 50 to 1, and the
choked bias generator takes GN in place of VCTRL, so VBP still follows VDD minus the NMOS gate
voltage. The converter and the master draw about 15 uA at 3.25 GHz, which with the choked branch
keeps the bias generator inside the 8% of the ring's current that the specification allows (the
design aims at 6%).

VTUNE range, window and headroom
--------------------------------

The follower needs VCTRL + VSG_p plus the current source's drop below VDDB, about 0.45 V at
ss_cold (1.08 V). The stated VTUNE range becomes 0.15 to 0.45 V at every corner. The triangle must
stay inside that range too, so at every corner the 3.25 GHz point must lie at least half the last
code's window inside both ends. The Schmitt window then stays 0.15 V above VSS. The park switches
and the comparator plates sit near VSS, where the NMOS of each transmission gate conducts well at
every corner.

The carrier targets on the range are those of the plan: at most 2.9 GHz at 0.15 V at ff_hot, at
least 3.6 GHz at 0.45 V at both ss corners, and 4.5 GHz at 0.45 V at tt (stretch). The VCO gain at
3.25 GHz is aimed at 3 to 6 GHz/V with at most 2.2 times between the corners.

Power-down and wake
-------------------

EN low opens the converter's current source and the master with a footer and pulls GN to VSS, and
bias_gen pulls VBP to VDDB as before. The ring keeps its stated power-down state. On the enable
edge the follower's source and GN must reach their running levels within the wake budget of
100 ns for the bias and the ring. GN carries the gates of the three starving NMOS (about 0.2 pF),
which 7 uA slews by 0.4 V in about 12 ns.

Alternative not taken
---------------------

An operational amplifier forcing VCTRL across R would remove the thresholds entirely, but it is a
feedback amplifier with a stability row of its own, and a pair whose input range covers the VTUNE
range at ss_cold needs rail-to-rail inputs.

Checks
------

- vco_tune over the new range at every corner (coverage, gain, the VCTRL of 2.95, 3.25 and
  3.55 GHz, bias ratio, VBP linearity over the sweep).
- pd_leak at the ends of the new range, tx_wake and tx_main at every corner.
- The sub-carrier's comparator, park and string at VTUNE from 0.15 to 0.45 V at every corner.
- The drawn core gains the converter, with the followers, the master and the floor resistor beside
  the starving NMOS they bias.

Revision after review
---------------------

The converter above was reviewed before any of it was built (design review table, cases U1 to
U12), and it cannot close the corners. Its current changes only 1.2 to 1.4 times between the ss top
and the ff bottom of the range, against the 1.74 times that coverage needs, because the two
gate-source drops differ by about 0.18 V at their working currents and the rppd corner alone costs
1.2 times. Its 5 uA sources also cannot feed the master, and bias_gen driven from the master's gate
barely tunes VBP. The plan is revised as follows, and the revised converter is built and reviewed
by its runs before it replaces the direct drive.

- The converter forces VCTRL across R with no threshold in the path. VCTRL and the feedback node
  each pass through a matched NMOS source follower, and a PMOS-input amplifier compares the two
  shifted levels, so the followers' gate-source drops cancel to their mismatch and the pair works
  near VSS at every corner. The amplifier drives the master, whose source current through R to VSS
  is then VCTRL / R.
- The stated VTUNE range becomes 0.20 to 0.75 V. With no offset the current ratio between the ss
  top and the ff bottom is 3.75 divided by the rppd corner, about 3, against the 1.74 needed. The
  VCO gain at 3.25 GHz is then about 6.5 GHz/V at ss and 11 GHz/V at ff, so the plan's 1.5 to
  6 GHz/V target is replaced by the arithmetic of coverage.
- The master and every ring starving NMOS have one length, with source degeneration of about 0.1 V
  to cut the mirror's mismatch about three times. The 0.13 um starving devices and the EN-gated
  bleeds are removed. The master runs at about 1/100 of the ring's current.
- The choked complementary bias stays. Its NMOS is a degenerated copy of the master, so its
  current follows the master's and VBP follows VDD minus the master's gate voltage, which now
  moves by the degeneration drop as well as by VGS.
- The amplifier's tail and the followers' currents come from a resistor-fed mirror on VDDB. The
  converter's current does not depend on them, so the supply dependence does not reach the
  carrier, and no self-biased reference is added.
- The converter is a feedback loop, so its stability is shown by a bench of its own (phase margin
  from an AC run of the opened loop at every corner). The figure is printed, and a locked row for
  it is asked for.
- With the higher gain, the park and the running mean of the triangle must hold VCTRL within 2 mV
  of VTUNE at ff_hot, and the trim is placed on the measured gain of every corner, which puts the
  whole window about half as wide as today's codes.
- The window rule at the last code is replaced by the rule at the code that trim picks at each
  corner, with a margin, and tx_wake's upset stays half the last code's window.
- The supply current of bias_gen counts the converter, the followers and the master, and stays
  under the 8% of the ring's current (about 3% planned).

The built converter
-------------------

The converter is built as a revision of vco_core in ``spice/tune_path/`` and runs on its schematic
at the four corners through ``make tune-path`` (benches ``tune_curve.sp`` and ``tune_loop.sp``
with the configuration ``benches/tune_path.toml``). It stays outside CI, and the drawn core keeps
the direct drive, until the layout follows it.

- Two NMOS pairs share a PMOS mirror load. Pair A takes VCTRL and SENSE directly and serves the
  upper part of the range. Pair B takes them through matched PMOS source followers, one VSG up, and
  serves the bottom. Each input device has 290 kohm of rhigh in its source, which keeps the slew
  rate up at a low transconductance.
- The pair's output drives two matched 8 um PMOS. XPR pushes VCTRL / R into R (985 um of rppd,
  500 kohm), and XPM hands the same current to the master, a 0.36 um NMOS with the ring's starving
  length and degeneration. Miller compensation (54 fF with 183 kohm of nulling resistance) runs
  from the pair's output to SENSE.
- A small PMOS copy of the reference adds a floor to the master, which keeps the bias ratio in
  hand at the bottom of the range.
- The ring's three inverters share one starved rail on each side. The lower rail carries 300 fF,
  so the ring's mean current is the starving current and the carrier follows current. The starving
  NMOS are 100 times the master.
- bias_gen takes the master's gate in place of VCTRL and keeps the choked branch, so VBP follows
  VDD less the master's gate voltage and falls near VSS at the top of the range.
- On the enable edge a 60 ns one-shot adds tail current, the followers start from VDD, and the
  falling enb kicks the reference, so the carrier comes within 0.3% of final 150 to 250 ns after
  EN (design deck at the 3.25 GHz point, ss_cold the slowest).

The revision's benches run VTUNE from 0.15 V, below the 0.20 V of the revised plan above, and
one range must be stated for both before it lands (review case R4). Schematic runs of
``make tune-path`` on 2026-12-22 (VTUNE 0.15 V to VDD_OSC less 0.15 V, twelve steps of 100 ns
after a 300 ns first step):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest carrier
     - Highest carrier
     - VCTRL of 3.25 GHz
     - VCO gain at 3.25 GHz
     - Bias ratio
     - Least phase margin
   * - tt
     - 2.14 GHz
     - 5.79 GHz
     - 0.295 V
     - 4.8 GHz/V
     - 4.6%
     - 69 degrees
   * - ss_cold
     - 2.24 GHz
     - 3.80 GHz
     - 0.378 V
     - 2.3 GHz/V
     - 4.5%
     - 82 degrees
   * - ss_hot
     - 2.00 GHz
     - 3.83 GHz
     - 0.400 V
     - 2.2 GHz/V
     - 5.6%
     - 69 degrees
   * - ff_hot
     - 2.44 GHz
     - 8.30 GHz
     - 0.244 V
     - 7.0 GHz/V
     - 7.3%
     - 53 degrees

A DC sweep of the same schematic holds SENSE within 2 to 7 mV of VCTRL from 0.15 to 0.55 V at
every corner. Above 0.6 V pair B's followers run out of headroom and SENSE sits up to 113 mV high
at ss_hot (0.9 V) and 148 mV at ff_hot (1.1 V), which only reaches the carrier where the ring is at
its top at ss or far above the channel.

The review of the built revision (design review table, cases R1 to R6) found that at ff_hot the
buffer's output does not swing (R1), so the ff_hot figures above are read from a ripple and not a
carrier, that the sweep at 2 MHz is 1.24 times the sweep at 0.5 MHz (R2), and that the master's
mismatch moves the ring current by 15% sigma (R3).

The loop's unity-gain frequency is 2.3 to 19 MHz where it regulates. Near VDD_OSC less 0.15 V the
output PMOS run out of headroom and the loop stops regulating at tt, ss_hot and ff_hot (DC loop
gain -9 to -31 dB there). The carrier stays monotonic, because the ring is already at its top at
ss and far above the channel at tt and ff.

The drawn revision
------------------

``layout/vco_core_tune_path.py`` draws the revision from the kit's PCells (65.3 um by 177.0 um,
most of it the long resistors drawn as 40 um segments in series), and ``make tune-path`` checks it
with ``benches/tune_path_core.toml``: zero DRC errors and an LVS match. It is a first drawing, kept
outside CI beside the drawn core. Its extracted ring tops out at 3.53 GHz at tt against 5.6 to
5.8 GHz on the schematic at the same ring current, because each ring node carries 5 to 8 fF of
wiring against a few fF of device capacitance on the small inverters. ``make tune-path`` on
2026-12-22, extracted (each vco_tune run about 14 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest carrier
     - Highest carrier
     - Bias ratio
   * - tt
     - 0.87 GHz
     - 3.53 GHz
     - 5.9%
   * - ss_cold
     - 1.70 GHz
     - 2.24 GHz
     - 4.5%
   * - ss_hot
     - 1.20 GHz
     - 2.26 GHz
     - 5.5%
   * - ff_hot
     - 1.69 GHz
     - 5.21 GHz
     - 7.8%

That first drawing was taken as a bound on the ring itself, from schematic sweeps that stopped at
4 um inverters, where the wiring still outweighs the devices. The bound was wrong, and the ring was
resized against the drawn wiring (next section, and the sweep in the failure notes).

The resized revision
--------------------

The ring now has 7 um / 10.5 um inverters in 4 and 6 fingers on 3 x 60 um starving NMOS with 8 um
wide rppd degeneration, a 100 um XPS, and 300 fF on each shared rail. Past 8 um the inverters stop
helping, and with small rail devices the ring saturates near 3.4 GHz at ss whatever its inverters.
The converter runs on 78 kohm of rppd with 14 um and 28 um output PMOS at 0.35 um, and the master
is 1/50 of the ring. Its compensation sits on the output PMOS gates (74 fF to the inverted enable,
which also kicks them at the edge, and 14 fF to VDD), so no charge of the feedback node reaches the
master. The buffer's first stage is self-biased through a coupling capacitor with 65 kohm of
feedback, because the shared lower rail lifts the ring's swing well above VDD_OSC/2, and all three
buffer stages hang on one header. The ring has no pull-ups and floats when powered down.

Tune curve of the schematic with the estimated wiring (4 fF to VSS and 1.5 fF to each other ring
node), VTUNE from 0.15 V to VDD_OSC less 0.15 V, a 150 ns first step and 40 ns steps:

.. list-table::
   :header-rows: 1

   * - Corner
     - At 0.15 V
     - Top
     - VCTRL of 3.25 GHz
     - Gain there
     - Bias ratio, worst
     - Loop margin, worst
   * - tt
     - 1.95 GHz
     - 5.54 GHz
     - 0.345 V
     - 6.2 GHz/V
     - 5.0%
     - 55 degrees or more
   * - ss_cold
     - 1.37 GHz
     - 3.535 GHz
     - 0.573 V
     - 1.5 GHz/V
     - 5.9%
     - 55 degrees or more
   * - ss_hot
     - 1.55 GHz
     - 3.545 GHz
     - 0.558 V
     - 1.6 GHz/V
     - 6.27%
     - 55 degrees or more
   * - ff_hot
     - 2.64 GHz
     - 7.80 GHz
     - 0.223 V
     - 8.0 GHz/V
     - 4.7%
     - 50.1 degrees

With the first buffer (30 fF of coupling, a header on the first stage alone) OUT swings 96 to 97%
of VDD_OSC with a 50 to 51% duty cycle at 0.15 V at every corner. FB sits
-3.7 and +4.8 mV from VCTRL at the ss_cold and ss_hot 3.25 GHz points. The carrier is within 1% of
final 39 to 150 ns after EN at the bottom and 131 to 174 ns at the top, the ss tops slowest. Ten
seeds at tt give 1.83 to 2.15 GHz at the bottom, 5.47 to 5.61 GHz at the top and a bias ratio of
4.87 to 5.12%. Powered down the core draws 0.36 uA at ff_hot at both ends of VTUNE. At 3.25 GHz at
tt the ring takes 469 uA and the buffer 195 uA. These runs are design decks and ``signoff sim`` of
the tune curve on the schematic, and none is in CI.

The ss top misses the 3.6 GHz aim by about 60 MHz, and the compressed top leaves little gain above
3.25 GHz at ss (1.5 GHz/V), so a sweep to 3.55 GHz sits at the top of the range there. Short steps
also read the bottom low at ss_cold (9.6% at 0.24 V against 100 ns steps), because the converter's
unity-gain frequency falls to 6.8 MHz at 0.15 V.

The drawing
-----------

``layout/vco_core_tune_path.py`` draws the resized revision in 87.2 um by 163.0 um, with zero DRC
errors and an LVS match. The three stages are identical columns, each PMOS over its NMOS, in the
order 1, 3, 2, so the node that also drives the buffer stays short. The ring nodes run on Metal4
tracks 0.8 um apart between the rows, and the converter's high-impedance nets keep free tracks of
their own. ``make tune-path-wiring`` prints the ring nodes' wiring from the extracted netlist: 1.8
to 2.7 fF to VSS, 3.0 to 3.6 fF to other nets (mostly the shared rails inside the inverters) and
0.80 fF at most between ring nodes. The extracted ring runs faster than the estimate, 3.95 GHz at
the ss_hot top.

The buffer first drawn could not follow that ring (OUT under 0.2 V at the ss_hot top). Its three
stages now hang on one 20 um header, so they share one threshold, the first stage is doubled behind
54 fF, and the drivers are 4 um / 2 um and 6 um / 3 um. vco_tune on the extracted revision
(``signoff sim benches/tune_path_core.toml vco_tune``, a step counted only with 80% of VDD_OSC and
40 to 60% duty at OUT):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest
     - Highest
     - VCTRL of 3.25 GHz
     - Gain there
     - Bias ratio
     - Steps left out
   * - tt
     - 2.48 GHz
     - 6.03 GHz
     - 0.325 V
     - 8.8 GHz/V
     - 5.0%
     - none
   * - ss_cold
     - 2.98 GHz
     - 3.64 GHz
     - not given
     - not given
     - 4.7%
     - the top three (73 to 79%)
   * - ss_hot
     - 1.91 GHz
     - 3.75 GHz
     - 0.453 V
     - 3.3 GHz/V
     - 5.5%
     - the top two (77 and 79%)
   * - ff_hot
     - 2.73 GHz
     - 8.46 GHz
     - 0.207 V
     - 8.8 GHz/V
     - 4.7%
     - none

At 3.25 GHz at tt the ring takes 425 uA and the buffer 270 uA, over the buffer's 250 uA budget.
The ss_cold curve is not monotonic at the bottom (2.98, 3.19 and 3.32 GHz over the first three
steps, then 3.01 GHz at 0.41 V), because the drawn converter does not settle there within the
steps: FB sat at 0.40 to 0.49 V while VCTRL stepped from 0.15 to 0.41 V in the first drawing. Its
sub-microampere nodes (the followers, tails, degeneration and the master's gate) carry 30 to 75 fF
of wiring each. Keeping the high-impedance nets apart halved the coupling (d1 to d2 from 15 to
6 fF, fb to pb from 14 to 4 fF) and mended most of ss_hot, where only the first step still reads
high. Each extracted vco_tune run costs about 190 CPU seconds.

Settling of the master
----------------------

In the first built revision each step of VCTRL needed charge on the feedback node (the Miller cap
and the resistor's own capacitance), and XPM handed the same charge to the master, so the tune
staircase read about 7% high at tt and the sweep at 2 MHz was 1.24 times that at 0.5 MHz. With the
compensation on the output PMOS gates the transfer from VCTRL to the master's gate falls 0.2 to
0.4% at 2 MHz and 1.3 to 2.6% at 5 MHz (AC, schematic, four corners), and a 0.1 V triangle on VCTRL
gives 0.973 (tt) and 0.966 (ss_hot) times the 0.5 MHz deviation at 2 MHz.

Landing
-------

When the revision replaces the core, these change with it. They were made once in a trial
integration outside the tree, where tune_loop gave 62 degrees at tt with the schematic converter
opened:

- the revision's files replace ``spice/bias_gen.spice``, ``ring_vco.spice``, ``rf_buffer.spice`` and
  ``vco_core.spice`` with ``tune_converter.spice`` beside them, and its layout script replaces
  ``layout/vco_core.py``, with the layout fault's revision hunk alone;
- vco_tune takes the staircase of ``tune_curve.sp`` and saves ``v(xcore.fb)`` for the post's
  ``--feedback xcore.fb``, tune_loop joins ``signoff/lofsweep.toml`` with a row of at least
  45 degrees and includes the converter's schematic, since the extracted core has no loop to open;
- the command benches' tune staircase runs from 0.15 V to VDD_OSC less 0.15 V in 40 ns steps after a
  110 ns lead, tx_main's search runs 220 ns, and pd_leak's bottom is 0.15 V;
- ``benches/bias_transfer.sp`` drives bias_gen through the converter, and the figure's reference
  line becomes VDD less the master's gate.

What is still open:

- The drawn converter's settling at the bottom of the range at ss (above), and a converter
  floorplan with short routes on its high-impedance nodes.
- The ring's stated power-down state, dropped with the pull-ups.
- The buffer's current (270 uA at tt against 250 uA), and its swing at the 3.8 to 3.9 GHz top steps
  at ss (73 to 79%).
- The trim placement. At ss the 3.25 GHz point lies near the ring's top, so the gain there is about
  1.5 GHz/V on the schematic and 3.3 GHz/V extracted at ss_hot against 8.8 GHz/V at ff_hot, more
  than the 3.05 times of code range built.
- The CPU time of CI once every corner runs on the revision (estimated at 237 to 260 CPU-minutes).
