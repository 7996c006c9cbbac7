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

First cut of the revision
-------------------------

A first cut of the revised converter was simulated in design runs on the schematic, outside the
tree's circuits, at the four corners. It is not in ``spice/`` yet, because it does not close
coverage.

- The amplifier cannot drive the master with its source on R: that needs VCTRL plus VGS, about
  1.2 V, at its gate, above VDD_OSC at ss_cold. The amplifier therefore drives a small NMOS stage
  into a PMOS diode, and two matched, degenerated PMOS copies push VCTRL / R into R (250 kohm) and
  the same current into the diode-connected master.
- The converter tracks VCTRL within 4 mV over the middle and top of the range at every corner
  (9.6 mV at 0.20 V at ff_hot), with 80 degrees or more of phase margin (0.3 pF and 31 kohm of
  compensation), takes 3.8 to 4.8% of the ring's current and 0.26 uA powered down at ff_hot.
- The ring has one 48 um by 0.3 um starving NMOS a stage with 247 ohm of degeneration, at 100 to 1
  from the master, and smaller inverters. It reaches 3.63 and 3.58 GHz at 0.75 V at ss_cold and
  ss_hot.
- At the same starving current the ring runs 2.3 times faster at ff_hot than at ss_hot (5.84
  against 2.46 GHz at about 85 uA), not the 1.4 times that the plan assumed. So the bottom of the
  range gives 3.7 GHz at tt and 6.3 GHz at ff_hot, and cover_low fails there. A current span of
  3.75 to 1 divided by the rppd corner cannot cover 2.3 times of ring spread.
- The wake takes 180 to 270 ns against the 100 ns aim, because the converter's nodes are slow at
  their low currents.

The next step is a ring whose frequency at a fixed current spreads less over the corners (its
inverters, not its starving devices, set the speed at ss), or a converter whose transconductance
tracks that spread, for example through R of a kind whose corner moves with the MOS.
