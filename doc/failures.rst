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
- **The output power spread 2.9 dB over the corners.** Driven rail to rail by the buffer, the
  common-source stage works in large signal, so its constant-gm bias does not hold its output
  (pa_drive design deck: -11.3 dBm at tt against -14.2 dBm at ss_hot with the 12 um stage). A
  smaller input coupling cap left the spread at 2.7 dB. The stage is now 9 um, which gives
  -12.4 dBm at tt and -15.3 dBm at ss_hot. The -14 dBm aimed at for tt would leave ss_hot near
  -17 dBm, under the sweep's 1 dB edge loss, so it is not met.
- **Holding gm did not hold the output.** We changed one factor at a time from ss_hot back to tt in
  pa_drive: the supplies gave 1.9 dB of the 2.9 dB spread, the MOS corner 0.9 dB, temperature
  0.3 dB, and the rppd corner of the reference nothing. At a fixed mean stage current the power
  agreed within 0.25 dB at tt, ss_hot and ss_cold, so the gate bias now comes from a loop that holds
  the load's mean current. The attempts on the way:

  - an NMOS sink on the load's gate for drain headroom raised every corner alike (2.9 dB apart);
  - a 6 um stage gave -14.3 dBm at tt and -17.2 dBm at ss_hot;
  - XRG at 3 and 8 kohm left the spread at 2.8 and 3.0 dB;
  - copy devices 0.26 and 0.5 um long let the threshold difference between lengths take over
    (ss_cold 1.1 to 1.8 dB under tt);
  - a PMOS cascode on the copy pushed it into triode and left 1.0 to 1.2 dB;
  - the first loop, with 2 pF on BIAS, had not settled 100 ns after the edge at tt;
  - 1 pF on BIAS gave a 192 ns start at ss_cold;
  - without the 150 fF on VN, leakage alone started a reference whose start-up was broken in
    503 ns, so the planted start-up fault was caught only just; the cap stays.

- **The first bias loop had 39 to 49 degrees of phase margin.** A 38 fF filter on the copy node put
  a second pole near the crossover. It is gone, and XCB is 0.66 pF (pa_loop: 61 to 68 degrees).
  A single 1 um copy device also spread the output 0.43 dB sigma over ten seeds at ff_hot, so the
  copy is four devices at 1 to 7.5.
- **pa_start passed a reference that never started.** The bench measured 90% of the current at the
  end of its own run, so a reference stuck at zero current read 0 ns. It now runs a second copy of
  the stage preset near its running point and times the first copy against that copy's current. A
  preset by ``alterparam`` and ``reset`` did not reach the ``.ic`` values, and ``uic`` ignored them
  on the subcircuit nodes, so the copy is a second instance in the same run, with an operating
  point.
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
- **Half the window made the comparator's lag show.** With the old comparator, code 0 at ss_cold
  swung 35.5 mV at 1.93 MHz against 32.2 mV at 0.27 MHz (10%), because its third and fourth
  stages lagged 5 and 12 ns on a ramp half as steep. Doubled stage tails and a 8.4 kohm lead
  resistor bring the two rates within 3.4% at every corner (9.7 kohm over-compensated ff_hot by
  2.5%).
- **The trim's large step grew at the new scale.** At half the string resistance the 12 and 24 um
  TRIM2 switches pushed the step from code 3 to 4 to 20.2 to 21.0% at ff_hot and pulled it to 15.1%
  at ss_cold. They are 48 um now. A first re-placement of the TRIM1 ratio gave 19.6% from code 1 to
  2 at ss_hot, 0.8 V.
- **The auto-zero held the triangle 160 to 300 ns after enable.** The sequence now releases the park
  first, so the triangle starts at 38 to 69 ns while the comparator finishes its auto-zero with every
  plate on VTUNE. On the way:

  - an AC-coupled XM4 that zeroed itself raised the ff_hot delay to 66 ns and missed edges;
  - narrow two-step release switches left the auto-zero unsettled at ss_cold (delays of 38 and
    100 ns);
  - plates switched on the AZ edge itself left 2 to 3 mV of offset, and a slow AZ edge 1.1 mV of
    injection mismatch at ff_hot, so the plates move on a delayed edge and AZ has a sharp one.

- **The triangle shrank 7.8% over a 100 us burst at ff_hot.** Gate leakage of the input pair lifted
  both comparator gates together at about 40 uV/us, and the window follows that common shift. A
  0.5 um pair brings it to 1.04% (20 us runs: 0.63% with 2 um, 0.35% with 1 um). The full run also
  stopped with "timestep too small" at 57.3 us on the DATA node until the bench got 1 pF there.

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
- **The direct drive could not reach every corner.** With VCTRL on the starving NMOS the carrier
  follows the NMOS threshold, 0.31 V at ff_hot against 0.52 V at ss_cold. Eight sizings were tried
  over a VTUNE range of 0.25 V to VDD_OSC less 0.15 V:

  - a second choke PMOS below VBP stuck VBP at 0.52 V at ss_cold and topped the carrier at 1.9 GHz;
  - two diode PMOS above VBP doubled the drop, and VBP fell to 0 V mid-range;
  - 20 um NMOS and 62 um PMOS starving devices reached the ss top, but at ff_hot the ring fell into
    a small-swing mode near 4.5 GHz, set by the starving current instead of the load;
  - a 20 um starving PMOS cured that mode but left ss_cold at 3.15 GHz at 0.73 V;
  - 300 to 600 ohm of source degeneration cut ss_cold's top from 3.72 to 3.30 GHz;
  - VBP held at 0 V with only an NMOS floor stopped the ring at low VCTRL;
  - a threshold-referenced rppd floor gave 1.13 GHz at ss_cold against 3.53 GHz at ff_hot;
  - the top PMOS back in the shared-gate stack met both ss corners (3.83 and 3.86 GHz) but left
    ff_hot at 3.57 GHz at the bottom and 9.4 GHz/V at tt.

  The gain spread was four times or more against the trim's 3.3 times. The tune path is being
  replaced by a threshold-free converter, and the rows stay open until it is built.
- **The first converter plan did not survive its review.** A PMOS follower into an NMOS diode
  cancels the thresholds only at equal currents, and in use its current changed 1.2 to 1.4 times
  between the ss top and the ff bottom against the 1.74 times needed. The revision forces VCTRL
  across R with an amplifier.
- **The first cut of the revised converter left cover_low open.** Its attempts, in design runs:

  - an amplifier driving the PMOS copies directly read 103 mV low at 0.20 V, because its output
    cannot rise above the pair's tail, so an NMOS stage and a PMOS diode were put between;
  - the first loop had 12 to 49 degrees of margin with two poles at 25 to 30 MHz, and smaller gates
    and a 31 kohm zero resistor brought it to 80 degrees or more;
  - 24 um by 0.2 um starving NMOS with the old inverters topped ss_hot at 3.2 to 3.4 GHz, and
    48 um by 0.3 um devices with smaller inverters reach 3.58 GHz;
  - about 0.35 pF on the master's gate at low current gave a 300 to 450 ns wake, and kick caps
    bring it to 180 to 270 ns;
  - a pedestal current into the feedback node to lower the ff bottom saturated the loop at 0.3 V
    and stalled the ring.

  The bottom of the range stays at 3.7 GHz at tt and 6.3 GHz at ff_hot, because the ring's
  frequency at a fixed current spreads 2.3 times from ss_hot to ff_hot.
- **The rebuilt converter met five faults before it regulated** (design decks, schematic):

  - tails copied from the output stage's own diode made a relaxation oscillation at tt, because an
    overshoot shut the output stage and the tails with it, and the feedback node then fell through
    R for 30 ns before the amplifier woke; the tails come from a fixed reference now;
  - a PMOS-input pair driving the PMOS output devices could not lift its output above the pair's
    tail, and the feedback node stuck at 0.63 V with VCTRL at 0.15 V; the pairs are NMOS with a
    PMOS mirror load, pair B fed through PMOS followers;
  - a series R-C on the amplifier's output against the 5 MHz pole of R gave negative margin at
    every corner; Miller compensation from the amplifier's output to the feedback node with a
    nulling resistor gives 53 to 98 degrees;
  - 2 um output PMOS ran out of headroom at 0.8 V at tt, and they are 8 um;
  - the first power-down state left the followers' sources at VSS, so after EN the amplifier drove
    the wrong way for 125 ns at ss_cold while they charged; they are parked at VDD now.

- **The converter's wake took 320 to 360 ns.** The tails alone slew the output PMOS gates, and a
  kick cap on the amplifier's output overshot the feedback node to 1.1 to 1.3 V. A 60 ns tail boost,
  the parked followers and a kick on the reference bring it to 150 to 250 ns. The one-shot first
  held its boost for the whole run, because its charging switch took EN for its gate in place of
  enb. A smaller rail cap on the ring (100 to 150 fF) changed nothing, so the tail that is left is
  the loop's own settling.
- **The ring topped at 3.61 GHz at ss_cold.** The buffer's first inverter and the starving
  devices' drop cost 7% and 6% against the ring alone (4.13 GHz). A 0.6 um by 0.3 um first buffer
  inverter and half the starving degeneration bring 3.80 GHz. 24 um starving NMOS with a 0.72 um
  master reached 3.85 GHz but doubled the tune slope at tt to 8.6 GHz/V, for a reason not traced,
  and were put back.
- **The fixed bias put the ff_hot bottom near 10%.** The reference branches grow with supply where
  the ring's current is least. Halving the second reference branch and a smaller floor give 7.3%.
- **The shared rails leaked 65 uA powered down.** The ring's power-down state pulled its output
  node high and out2 low. With one top rail for all three stages, the pulled-up node fed the top rail
  backwards through the last stage's PMOS, and the second stage's PMOS then fought the pull-down
  (pd_leak at ff_hot, 153 uA with the parked followers' own path). The ring is now parked with both
  nodes high, so every node and both rails float high with no path to VSS, and the parked followers
  sit over a footer: 0.93 uA at ff_hot.
- **The tune staircase read the carrier about 7% high at tt.** Each step of VCTRL needs charge on
  the feedback node's Miller and resistor capacitance, and XPM hands the same charge to the master,
  so the master's gate overshoots and settles with a tail of about 40 ns. With 100 ns steps the
  deviation bench's tune curve put 3.25 GHz at 0.279 V, while the whole transmitter, settled,
  needs 0.323 V (schematic, tt). The deviation model then gave 547 MHz at code 3 against 682 MHz
  measured in the main run. A 300 ns step removes about 2% of it. Open: the master needs a faster
  gate or the feedback node less capacitance.
- **The drawn revision ran 38% slow at tt.** The first drawing of the revised core topped out at
  3.53 GHz extracted against 5.6 to 5.8 GHz on the schematic, at the same ring current. Each ring
  node carries 5 to 8 fF of wiring, about half of it coupling between nodes, against a few fF of
  device capacitance on the small inverters. A schematic ring with 3 fF added on each node tops out
  at 3.0 GHz at ss_cold with these inverters and at 3.3 GHz with 4 um by 3 um ones (starving devices
  fully on, before the bias generator's 6%). Two pseudo-differential stages with cross-coupled
  latches, whose period is four stage delays, gave 3.25 GHz at best under the same load and latched
  with latches under 0.6 of the main inverters. That sweep stopped at 4 um inverters, where the
  wiring still outweighs the devices, and its conclusion that no drawn three-stage ring reaches
  3.5 GHz at ss_cold was wrong (next note).
- **The ring's speed bound was read from a sweep that stopped too early.** Ring-alone decks at ss,
  1.08 V, with 4 fF to VSS and 1.5 fF to each other ring node on every node, both shared rails on
  300 fF, the buffer and output stage as the load, PMOS 1.5 times the NMOS and the starving gates at
  VDD_OSC give (ss_cold / ss_hot):

  .. list-table::
     :header-rows: 1

     * - Inverter NMOS
       - 3 x 24 um starving NMOS, 40 um XPS
       - 3 x 60 um starving NMOS, 100 um XPS
       - Ring current, larger rail devices
     * - 4 um
       - 3.11 / 3.15 GHz
       - 3.28 / 3.32 GHz
       - 0.36 mA
     * - 5 um
       - 3.24 / 3.28 GHz
       - 3.44 / 3.49 GHz
       - 0.45 mA
     * - 6 um
       - 3.34 / 3.39 GHz
       - 3.58 / 3.65 GHz
       - 0.52 mA
     * - 7 um
       - 3.33 / 3.38 GHz
       - 3.61 / 3.68 GHz
       - 0.59 mA
     * - 8 um
       - 3.36 / 3.42 GHz
       - 3.67 / 3.75 GHz
       - 0.66 mA
     * - 10 um
       - 3.32 / 3.39 GHz
       - 3.68 / 3.77 GHz
       - 0.77 mA
     * - 12 um
       - 3.27 / 3.34 GHz
       - 3.67 / 3.77 GHz
       - 0.89 mA

  The rail devices and the starving degeneration set the bound as much as the inverters do: with
  the small rail devices the ring saturates near 3.4 GHz whatever the inverters, because the rails
  lose 70 to 130 mV. Past 8 um the inverters stop helping. 7 um inverters in 4 and 6 fingers give
  3.65 / 3.72 GHz at 0.59 mA and were taken. Through the converter the ss top is then 3.535 and
  3.545 GHz on the schematic with the estimated wiring, limited by the ring's own rails (lower rail
  near 0.06 V, master's gate near 0.5 V). Neither 8 um inverters (3.546 GHz), 72 um starving
  devices (3.541), 40 um output PMOS (3.542), 600 fF rails (3.531) nor 6 and 8 fingers (3.502)
  moved it at ss_cold. The drawing of this ring holds 1.8 to 2.7 fF to VSS and at most 0.80 fF
  between ring nodes, lighter than the estimate, and its extracted ring runs at 3.95 GHz at the
  ss_hot top.
- **The ring's top rail starved at the bottom of the range.** A bias copy of a quarter of the master
  left the ring at 15 uA at 0.32 V at ss_hot, so the carrier followed the PMOS. The choked branch's
  NMOS now copies half of the master, and XPCH is wider.
- **The converter's compensation fed the master.** With the Miller network on the feedback node the
  sweep at 2 MHz was 1.24 times that at 0.5 MHz. The network is gone, the output PMOS gates carry
  the compensation (74 fF to the inverted enable, which also kicks them at the edge, and 14 fF to
  VDD), and the master runs at 1/50 of the ring, which moved the pole at its gate from about 12 MHz
  upward. A 0.1 V triangle on VCTRL now gives 2 MHz to 0.5 MHz ratios of 0.973 at tt and 0.966 at
  ss_hot (schematic). With the whole capacitor to VDD the gates took 150 ns to fall, and with all
  of it to the inverted enable FB overshot to 1 V, hence the split. A boost follower on the
  master's gate overshot and collapsed VBP for 100 ns, and a feedforward capacitor from VCTRL to
  the master's gate made the 5 MHz response worse (-9.5 to -11.7%); both were removed.
- **A plain inverter read the ring with a 14% duty cycle.** The shared lower rail lifts the ring's
  swing to centre 0.1 to 0.25 V above VDD_OSC/2, up to 0.5 V at ff_hot. An inverter on the ring's
  own rails still gave 16%. A self-biased first stage through a 30 fF capacitor with 65 kohm of
  feedback, behind a 6 um header, holds 45 to 51% on the schematic. An NMOS switch in its feedback
  was off at mid-rail at ss_cold, and a 0.6 um / 0.3 um stage lost its swing above 2.3 GHz.
- **The ring's power-down pull-ups fed the starving NMOS.** With the ring parked high the 180 um of
  starving NMOS leaked 3.1 uA at ff_hot. The pull-ups are removed and the ring floats powered down
  (0.36 uA for the core at ff_hot, schematic). This drops the stated power-down state of the ring
  that the plan's review asked for, so it is listed as open.
- **The drawn buffer did not swing at the ss top.** On the extracted revision at ss_hot and VCTRL
  of 0.93 V the ring runs at 3.95 GHz with full swing and the buffer input swings 0.12 to 0.98 V,
  but the first stage's output swung only 0.31 to 0.76 V and OUT stayed below 0.2 V, so vco_tune
  counted one step with a full-swing carrier at ss_hot and none at ss_cold. Scratch edits of the
  extracted netlist at the same point: a first stage twice as wide with a 54 fF coupling capacitor
  gave 0.13 to 0.89 V there and OUT up to 0.5 V; doubling the second stage as well swung its output
  0.16 to 1.07 V but centred it at 0.65 V, so OUT reached 0.66 V with a 24% duty cycle, and a third
  stage 1.5 times wider did not help (5%). The header in series with the first stage's PMOS put its
  threshold, where it biases itself, below the second stage's. All three stages now hang on one
  20 um header, so they share one threshold, with the first stage doubled, 54 fF of coupling, and
  4 um / 2 um and 6 um / 3 um drivers. OUT is pulled low powered down, since the stages behind the
  header float. The extracted revision then keeps 80% of VDD_OSC up to 3.64 GHz at ss_cold and
  3.75 GHz at ss_hot (81 to 88% there, 73 to 79% at the 3.8 to 3.9 GHz top steps, duty 51 to 61%).
- **The drawn converter does not regulate at the bottom at ss_cold.** Over the first four tune
  steps FB sits at 0.40 to 0.49 V while VCTRL steps from 0.15 to 0.41 V, so the extracted tune
  curve starts at 3.06 GHz. The converter's sub-microampere nodes (the followers, tails,
  degeneration and the master's gate) carry 30 to 75 fF of wiring each. Keeping the high-impedance
  nets apart halved the coupling (d1 to d2 from 15 to 6 fF, fb to pb from 14 to 4 fF) and mended
  most of ss_hot. Open: a converter floorplan with short routes on those nodes.
- **A width written as ``w={expr}u`` is in metres.** ngspice drops the unit after a brace
  expression, which gave -15 A and an 8 m capacitor in a scratch deck. Widths are written as
  ``w={expr*1e-6}``.

Drawn core
----------

- **The first floorplan loaded the ring nodes too heavily.** Flat starving PMOS in 18 um columns and
  Metal4 tracks 0.45 um apart gave 17 to 27 fF a node and 11.8 fF between neighbours, and the
  extracted core lost 8% at tt. The starving PMOS now stand upright, the tracks are 1.5 um apart
  with grounded shields, and the pull devices and the buffer sit beside the last stage.
- **NBL.a on the choke islands and the VDDF well.** A well of 3 um or more grows nBuLay that leaves a
  strip under 1 um beside the ntap's own. The islands are kept under 3 um and the VDDF well reaches
  1 um past its ntap.
- **Minimum area and notches on Metal1 and Metal2.** Lone via pads on 0.3 um strips were too small,
  and 0.2 um bars under 0.21 um pads left 5 nm steps. The pads grow away from the gate to 0.52 um,
  and the bars are drawn as tall as the pads.
- **LU.a.** XPUP sat more than 20 um from a VDDR tap, so a tap was moved nearer.
- **An open on XNKICK's gate.** A loop variable reused in the tap loop shortened the bias tracks.
- **The extracted core simulates three times slower.** Magic extracts each finger as a transistor
  of its own, so vco_tune went from 28 to 91 s at tt. The whole transmitter slows about 1.3 times,
  because the sub-carrier's devices are unchanged.

- **NW.b1 between the VDDF and VDDR wells of the revision.** The gap was measured between columns,
  not between well edges. It now counts the 0.31 um overlap of each well.
- **Minimum area on Metal2 and Metal3 in the revision.** Single-point buffer jumpers and the
  coupling capacitor's top-plate via left small pads. Single points are skipped and the via pad
  grown.
- **LU.b in the revision.** The ring's NMOS sat more than 20 um from a ptap. Ptaps were added under
  the capacitor and at the block's end.
- **Riser clashes in the revision's channels.** Nets fed from both sides crossed in the same channel,
  which the script's own net check caught. Those tracks are ordered for the fewest clashes, and the
  degeneration resistors left the ring's channel.
- **OUT missed an NMOS drain.** A drop was skipped when one of its drains also had a tap.
- **A reversed ring still matched LVS.** Once the ring lost its pull-ups its three stages are equal,
  so the planted slip of the revision lands each gate on its own stage's output instead.
- **Grounded shields cost more than they saved.** On 9 um / 6 um inverters, shields on both sides at
  0.6 um pitch gave 3.9 to 5.4 fF to VSS and shields between the nodes only 3.1 to 3.7 fF, against
  2.0 to 2.7 fF with plain 1 um spacing at 0.93 fF between nodes at most, so the drawing spaces its
  Metal4 tracks.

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
- **The swept wake run ended before its first whole period at ss_cold.** The run stopped at 850 ns,
  23 ns short at the slower DATA law of that corner. It now runs to 920 ns.
- **A 20 ps step bound reads the sweep 2% narrow.** The main run of tx_main at tt took 479 s against
  825 s at 10 ps, but read 2.975 to 3.519 GHz against 2.998 to 3.554 GHz (span 543 against
  556 MHz), so the 10 ps bound stays.
