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

That result bounds the ring itself. A schematic ring with the starving devices fully on and 3 fF
added on each node reaches 3.0 GHz at ss_cold with today's inverters and 3.3 GHz with 4 um by 3 um
ones, before the bias generator's 6%. The old drawn core, with 7 um inverters, reached 3.24 GHz
there. A three-stage ring of inverters with this buffer therefore cannot reach the 3.5 GHz row at
ss_cold once it is drawn, whatever drives its current. A ring whose period is four stage delays
does not help either: two pseudo-differential stages with cross-coupled loads on the same rails and
the same 3 fF a node run at 3.25 GHz at best at ss_cold (4 um by 3 um inverters, latches at 0.6 of
their size), and with weaker latches they stop in a latched state. So the ss top looks out of
reach for a drawn ring at 1.08 V, and the best drawn figure stays the old core's 3.24 GHz.

Settling of the master
----------------------

Each step of VCTRL needs charge on the feedback node (the Miller cap and the resistor's own
capacitance), and XPM hands the same charge to the master, so the master's gate overshoots and
settles with a tail of about 40 ns. The tune staircase therefore reads high: at tt the deviation
bench's curve put 3.25 GHz at 0.279 V, while the whole transmitter, settled, needs 0.323 V. The
deviation model then gave 547 MHz at code 3 where the main run measured 682 MHz (schematic, tt,
tx_main through ``signoff sim``). The same tail sets the 150 to 250 ns wake.

Landing
-------

When the revision replaces the core, these change with it. They were made and run once on the
schematic at tt in a scratch copy of the tree (tx_main: code 3, main 682 MHz, pout -13.3 dBm,
ptot 1.04 mW; pd_leak 0.93 uA at ff_hot), and are not in the tree yet.

- vco_tune takes the staircase of ``tune_curve.sp`` (a 300 ns first step for the wake, then 100 ns
  steps from 0.15 V), and tune_loop joins ``signoff/lofsweep.toml`` with tune_converter in the
  library.
- The deviation bench's tune curve starts at 0.15 V with 100 ns steps, tx_main's search clips at
  0.15 V and runs 250 ns, so that the carrier it reads has woken, and pd_leak's bottom is 0.15 V.
- ``benches/bias_transfer.sp`` drives bias_gen through the converter, because bias_gen now takes
  the master's gate.
- The extracted vco_tune run costs about 14 CPU-minutes, against about 1.5 for the present core,
  so the ten seeds of the mismatch rows alone would take most of CI's 180 CPU-minutes. The record
  must shrink first, which a faster settling of the master (above) would allow.

What is still open:

- The ring's speed once drawn (above), which keeps cover_high open at both ss corners.
- The master's settling, which biases the tune curves and the deviation model.
- The trim placement. At ss the 3.25 GHz point lies at 85% of the ring's top, so the gain there is
  2.2 to 2.3 GHz/V against 7.0 GHz/V at ff_hot. Together with the sub-carrier's PTAT window this
  asks for about 4.7 times of code range against the 3.05 times built. A window that does not
  follow temperature (the PTAT current plus a VGS / R share) would ask for about 3.1 times, with tt
  near code 2, and one code would then serve ss from -20 to 85 C.
- The bias ratio at ff_hot (7.3%) keeps less than the 1% for mismatch that the review asks for.
- The wake, 150 to 250 ns against the 100 ns aim of the bias and ring.
