Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults they could show. A second reading of the plan and the
specification later added case S1. Every fix below is part of the design. The last column says
whether the covering run passes at the state of this tree, and which run showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - A 4.2 GHz top of the tune range at tt falls to about 3.2 GHz at ss_hot, below the 3.5 GHz
       that the coverage row needs, and extraction takes more off.
     - blocks cover_high
     - Tune range aimed at 2.5 to 4.8 GHz at tt inside a VTUNE window that tops at 0.93 V, with the
       ring allowed up to 550 uA at the top.
     - vco_tune at every corner, rows cover_high and cover_high_mc. In the CI run of 2026-12-22 (extracted core): met at tt (5.21 GHz, 10 seeds from 5.14 GHz); missed at ss_hot (3.20 GHz) and ss_cold (3.24 GHz), listed as open.
   * - R2
     - Pulling VBP to VDD in power-down with VCTRL still at VTUNE leaves the choke branch on, and no
       ring node is held, so the buffer can sit mid-rail and conduct.
     - blocks pd
     - EN footer below the VCTRL-driven bias NMOS, a stated ring state (pull-up on the node that drives
       the buffer, pull-down on the node before it), and the hysteresis network cut.
     - pd_leak, worst over both ends of VTUNE, DATA and TRIM. Passes: 0.43 uA worst at ff_hot over the eight cases (CI run of 2026-12-22).
   * - R3
     - A Schmitt window taken as a ratio of its rail output is centred off VTUNE (24 mV at ff_hot,
       78 mV at ss_cold), comparator offset adds more, and the error decays only with Rb Cc of 8 us
       or more. A wake run with DATA at 0 V never runs the triangle and cannot see it.
     - blocks settle
     - Thresholds symmetric about VTUNE from a centre-tapped trimmed string fed by matched currents,
       offset sized from the kit's mismatch figures, VCTRL tied to VTUNE in power-down so that Cc is
       emptied, a 200 ns least off-time, running mean within 4 mV of the park level.
     - tx_wake with presets, the least off-time, and a second run with the triangle running from the
       edge. Passes at tt (21 ns in the CI run of 2026-12-22, first swept period within 1%, running mean 2.1 mV off the park level in the deviation run); fails at ss_cold and ss_hot, listed as open.
   * - R4
     - A 5 mV VCTRL error is 20 MHz of carrier and decays over 8 us, so a run that takes its final
       frequency from its own end reports settled while 0.6% off.
     - lets settle pass on a failing design
     - Final frequency and amplitude are the steady state with VCTRL at VTUNE, taken from a run of
       their own, so a slow tail never counts as settled.
     - tx_wake. In place; passes at tt.
   * - R5
     - Measuring the sweep 125 ns after the enable edge, inside the 500 ns settling allowance, reads
       a compliant PA 2 to 6 dB low and lets start-up into span and power.
     - blocks main_pmin
     - DATA at 0 V across the edge, pout over 500 to 530 ns, DATA stepped at 530 ns, span, pmin and
       ptot over the first whole sub-carrier period after the first turn, search steps of 150 ns
       measured over their last 30 ns.
     - tx_main. In place; at tt pout is -12.3 dBm over 500 to 530 ns and the span 552 MHz over the first whole period after the first turn (CI run of 2026-12-22).
   * - R6
     - A PA gate DC-coupled to the buffer averages VDD/2, its tail sits in triode and the stage loses
       2.4 to 4.7 dB at ss_cold.
     - blocks pout, main_pmin
     - AC-coupled gate biased from a constant-gm reference (rppd), aimed at -15.5 dBm CW at the
       worst corner. The reference is self-biased, so it has a start-up circuit and a start-up row.
     - pout and main_pmin at every corner, pa_start, pa_stab at the running bias. pa_start 31 to 103 ns and pa_stab 34 ohm or more at every corner; pout -12.3 dBm at tt, not measured at the other corners yet (open), CI run of 2026-12-22.
   * - R7
     - With the L-match, the load power at 2.95 GHz is 1.0 to 1.1 dB below that at 3.25 GHz, so
       -17 dBm at the centre gives about -18.1 dBm at the bottom of the sweep.
     - blocks main_pmin
     - CW target of -15.5 dBm at the worst corner, PA current up to 1.1 mA, total power aimed at
       2.2 mW inside the 2.4 mW limit.
     - main_pmin and ptot. Passes at tt: pmin -12.85 dBm, ptot 1.55 mW (CI run of 2026-12-22); pmin not measured at the other corners yet (open).
   * - R8
     - Seven trim steps of 15% reach 2.66 times, short of the span the VCO gain band needs, and a
       window referred to VDD_OSC moves 10% with supply.
     - blocks dev05, dev2
     - Eight codes in steps of at most 19% (3.3 times), the window a trimmed ratio times a stated
       reference whose spread is counted in the span.
     - deviation at every corner, with the first and last codes printed. 557 and 562 MHz at tt at code 1 (CI run of 2026-12-22); not measured at the other corners yet (open).
   * - R9
     - At ss_cold (1.08 V) a 0.4 V window around a mid-rail VTUNE lies outside the input range of
       either a plain NMOS or a plain PMOS comparator pair, so the triangle never trips.
     - blocks main and deviation at ss_cold
     - Window kept 0.15 V inside both rails at the last code, 3.6 GHz reached at VCTRL of VDD_OSC
       less 0.15 V at both ss corners, a comparator that works over the whole window.
     - main at ss_cold, and the crossing run at ss_cold with the last code. Open: tx_main does not reach its main run at ss_cold, and the last-code deviation run of the crossings was stopped before its figures.
   * - R10
     - DATA at 0 V with EN high freezes the triangle where it stands, after which Cc charges and the
       sweep sits up to 300 MHz low for about 8 us when DATA returns.
     - minor
     - EN low is the only park. The CW test mode is DATA at 0 V across the enable edge.
     - datasheet pin table, and tx_main's DATA step. tx_main steps DATA at 530 ns with EN already high; the datasheet is not written yet (open).
   * - R11
     - tx_main and tx_wake grow to about 1.8 and 2 us of simulated time a corner, so at an unmeasured
       rate the whole run may pass 30 minutes.
     - degrades CI
     - The whole transmitter's CPU seconds per simulated ns is measured at tt and the runs are sized
       from it. No planted fault is aimed at those two benches.
     - the recorded rate and CI wall time in the README. Recorded in the CI run of 2026-12-22: 0.69 CPU s per simulated ns, make check 33.8 minutes and 193 CPU-minutes on 8 cores, over the 30 minute aim, listed as open.
   * - S1
     - The trim bits are static, yet a bench that picks the best code at each corner lets a die pass
       ss_cold and ss_hot with two different codes. The VCO gain at a fixed 3.25 GHz falls about 1.3
       times from -20 to 85 C, which uses up nearly all of the 1.33 times that the deviation window
       leaves for placing one code with 19% steps.
     - blocks dev05, dev2, main
     - One code for each die and supply across temperature. The deviation and tx_main benches choose
       the code over the corner's own temperature and each end of the specification's range (-20 and
       85 C), and deviation prints its figures at every one of those temperatures, each judged. The
       window's reference is a PTAT current, so the window grows with temperature against the
       falling VCO gain.
     - deviation and tx_main at every corner. In place in both benches; the runs at ss stop before a code is chosen (no triangle at code 6 at 85 C with the channel near the top of the range), listed as open.

Review of the transmitter at typical
------------------------------------

The first whole transmitter was read as netlists and waveforms and its sub-carrier was run alone at
the corners and under mismatch. The faults below are the repairs for the corner work. The state
column names the run that shows it. "Clean-spec run" is the whole specification of
``signoff/lofsweep.toml`` run by ``signoff run --only faults`` on this tree, with the extracted
vco_core, schematic sub-carrier and output stage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - T1
     - The tune curve moves far more than a fixed VTUNE window: 0.85 GHz at ss_cold and 4.07 GHz at
       ff_hot at 0.40 V, 3.30 GHz at ss_hot at 0.93 V. The floor came from a bleed gated by EN.
     - blocks cover_low, cover_high, main, pout, dev05, dev2
     - One VTUNE range at every corner. Eight sizings of the direct drive failed (failure notes), so
       the tune path is replaced by a threshold-free converter (cases U1 to U12 below).
     - vco_tune at every corner. Open: clean-spec run gives 3.72 GHz at 0.25 V at ff_hot and
       3.20 GHz at VDD_OSC less 0.15 V at ss_hot (extracted core).
   * - T2
     - The park switches were nearly off at mid-rail at 1.08 V and -20 C, so VCTRL recovered from
       0.455 V only to 0.51 V in the 200 ns off-time.
     - blocks settle
     - Park switches of 16 um NMOS and PMOS on TRI and VCTRL.
     - sc_park at every corner over VTUNE 0.35 to 0.75 V after a 0.2 V upset: worst 1.30 mV at
       ss_cold (sub-carrier design runs) and 1.31 mV at the six crossings (make crossings). tx_wake
       passes at tt and is blocked by T1 elsewhere.
   * - T3
     - tx_wake ran at the typical VTUNE and code 3 at every corner, so at ss_cold it timed a
       2.16 GHz carrier.
     - lets settle pass or fail on the wrong carrier
     - tx_wake is a command bench. It takes VTUNE of 3.25 GHz from the core's tune curve at its
       corner, the 2 MHz DATA level of code 3 from two sub-carrier runs, and an upset of half the
       last code's triangle from a third.
     - tx_wake. In place; 21 ns at tt with the extracted core in the CI run. Blocked by T1 at
       ff_hot and ss_hot. At ss_cold the swept run ends 16 ns short of its first whole period,
       since the auto-zero of T10 releases the triangle later; open.
   * - T4
     - The best code at tt was code 0, so a corner with more VCO gain had no smaller code.
     - blocks dev05, dev2 at fast corners
     - The whole trim span is one parameter (window, 0.68), and the code ratios were re-placed
       with 15 to 18.5% steps. Placing the codes on the gain of every corner waits for the
       converter, whose gain spread the window's own temperature dependence makes worse.
     - deviation at tt with the sub-carrier of 2026-12-22 (signoff sim, extracted core of the
       CI tree): code 4, 617 MHz at 0.5 MHz and 603 MHz at 2 MHz. Open at the other corners.
   * - T5
     - A fixed-rate triangle makes a line spectrum, so -11.4 dBm over 671 MHz reads about
       -36.7 dBm/MHz at 2 MHz, and the output stage took 60% of the power.
     - blocks psd (stretch); costs power
     - The stage's gate bias comes from a loop that holds the load's mean current (a 1 to 7.5
       copy of the load PMOS into rppd, compared with the reference's VN), because in large signal
       the output follows the mean current and not gm.
     - pa_drive design deck (schematic, the stage driven by an inverter the size of rf_buffer):
       -14.6 dBm at tt, -14.0 at ss_cold, -14.6 at ss_hot, -15.6 at ff_hot. tx_main at tt with the
       first cut of the loop: -13.2 dBm and 1.47 mW total. tx_main at the other corners waits for
       the tune path. Open.
   * - T6
     - The choked transfer was near-linear only from 0.40 to 0.65 V at tt, and above 0.7 V the
       weak sink pulled VBP to ground.
     - degrades linearity of the sweep
     - vco_tune prints VBP at each step and its straight-line departure over the sweep's range. The
       revised tune path feeds the choked branch from a degenerated copy of the master.
     - vco_tune and the README figure at tt, ss_cold and ff_hot. Open: 19.8 mV at tt, and VBP
       collapses above 0.55 V at ss_cold.
   * - T7
     - Nothing showed that the sub-carrier's self-biased reference starts.
     - blocks the start-up requirement
     - Bench sc_start from the zero-current state, which reads a reference stuck at zero as a
       start longer than its run.
     - sc_start at every corner: 25 to 57 ns (clean-spec run). Met.
   * - T8
     - A code changed inside a 200 ns power-down left the triangle running past its lower threshold.
     - degrades robustness
     - Every enable now auto-zeroes the comparator, holds QQ low through RST and clocks a
       flip-flop with no keeper race. The old fault did not reproduce in the design runs, so its
       cause is not confirmed.
     - sc_trim_change, code 6 then code 1: no runaway at every corner (sub-carrier design runs) and
       at the six crossings (make crossings, 12 to 22 turns in the second burst).
   * - T9
     - Every corner with its trim search puts the long benches near 350 CPU-minutes.
     - degrades CI
     - Nine swing runs a temperature instead of ten, shorter measurements, tx_wake without a trim
       search. A 20 ps step bound was tried for the main run and read the span 2% narrow.
     - README figures from the CI run. Open: the CI run of 2026-12-22 took 193 CPU-minutes and
       33.8 minutes on 8 cores, with three corners of the long benches stopping early.
   * - T10
     - The floating comparator inputs turned a 20 mV offset into a window 5.4 times that error, and
       one seed stuck VCTRL near 0.1 V.
     - blocks dev05, dev2, main on real dice
     - The comparator is auto-zeroed while parked, with one loop through all three stages so the
       plates store its whole offset.
     - dev2_mc over five seeds at tt: 579 to 642 MHz with the sub-carrier of 2026-12-22 and its
       park-first sequence (signoff sim at tt, not yet a CI run). Met.
   * - T11
     - The toggle flip-flop missed its second edge at ff_hot, and VCTRL fell to about 0.1 V.
     - blocks main, main_pmin, dev05, dev2 at ff_hot
     - A master-slave flip-flop on two non-overlapping phases 1 ns apart, with keepers that always
       lose.
     - sc_trim_change at ff_hot and at ff, 85 C, 1.08 V: passes. deviation and tx_main at ff_hot
       are blocked by T1.
   * - T12
     - The reset NMOS of the floating inputs leaked 3.1 nA at ff_hot, 23 mV/us.
     - blocks dev05, dev2 at ff_hot
     - The reset is gone, and every open auto-zero switch sits between nodes near 0.4 V with its
       gate at VSS, with a middle node held while running.
     - sc_long (make long-burst), 100 us at ff_hot: the triangle falls 7.8% from the first to the
       last 10 us. Open: the residual drift's source is not found.

Review of the tune path
-----------------------

The change of the tune path was given with the specification to one reviewer who had no part in
it. The reviewer ran the converter alone in small decks at the four corners and two crossings. The
plan was revised for every case below, and the revised converter is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - U1
     - The follower's current changes only 1.36 times between the ss top (0.45 V) and the ff bottom
       (0.15 V), against 1.74 times for coverage, because the two drops differ by 0.18 V at their
       working currents and the rppd corner costs 1.2 times.
     - blocks cover_low, cover_high
     - An amplifier forces VCTRL across R through matched followers, with no offset, over a VTUNE
       range of 0.20 to 0.75 V.
     - vco_tune at every corner. Open.
   * - U2
     - The 5 uA sources cannot feed a master that needs 7 to 10 uA.
     - blocks cover_high
     - The amplifier drives the master, whose current comes from VDDB through it.
     - vco_tune. Open.
   * - U3
     - The follower's source has 98 mV left at ss_cold at 0.45 V, and the slope falls 35%.
     - blocks cover_high at ss
     - Followers shift both amplifier inputs down, so the pair works near VSS.
     - vco_tune at ss_cold. Open.
   * - U4
     - Counted honestly the converter takes 8.3 to 10% of the ring's current at the bottom of the
       tt range.
     - blocks bias_ratio
     - No floor follower, a master at 1/100 of the ring, small follower and tail currents.
     - bias_ratio at every corner. Open.
   * - U5
     - Driven from the master's gate, the choked branch tunes VBP by 25 mV and passes under 1 uA at
       ss_cold, so the PMOS side caps the ring near 150 uA.
     - blocks cover_high at ss_cold
     - The choked branch's NMOS is a degenerated copy of the master.
     - vco_tune VBP figures. Open.
   * - U6
     - The EN-gated bleeds carry 183 to 438 uA a stage and follow VDD_OSC.
     - blocks cover_low at ff_hot
     - The bleeds are removed.
     - vco_tune at ff_hot. Open.
   * - U7
     - Coverage over a 0.3 V range needs 6.3 to 10.8 GHz/V, where 3 mV of park error is 1% of the
       carrier.
     - blocks settle at ff_hot
     - A wider range, and the park and running mean held within 2 mV at ff_hot.
     - tx_wake at ff_hot. Open.
   * - U8
     - The last code's half window (177 mV at ff_hot) does not fit around the 3.25 GHz point.
     - the plan's own check cannot pass
     - The window rule is stated for the code that trim picks, with a margin.
     - deviation at every corner. Open.
   * - U9
     - A 1 um2 master mirrored 50 to 1 gives 5.8% sigma of ring current, about 560 MHz at 3 sigma.
     - degrades coverage on real dice
     - About 0.1 V of source degeneration in the master and every stage.
     - cover mismatch rows. Open.
   * - U10
     - The current sources' reference was not named; the sub-carrier's settles only after 115 to
       155 ns.
     - misses the wake or needs a start-up row
     - A resistor-fed mirror on VDDB, on which the converter's current does not depend.
     - tx_wake. Open.
   * - U11
     - The master's length differed from the ring's two lengths, and a footer in its source added
       5 to 6% of current.
     - degrades, adds to U1
     - One length for the master and every starving NMOS, and no footer in the master's source.
     - vco_tune. Open.
   * - U12
     - A floor current added to the master does not lower the gain and cuts the U1 ratio to 1.19.
     - degrades
     - The floor follower is removed.
     - vco_tune. Open.

Review of the revised tune path and the output stage's bias loop
----------------------------------------------------------------

The revised tune path (the amplifier converter of the tune-path note) and the output stage's new
bias loop were given with the specification to one reviewer who had no part in either. The
reviewer ran schematic decks of two working copies of the converter (V cases) and of the output
stage (W cases) at the four corners, and ten mismatch seeds where stated. No extracted layout was
run. The state column names the run of this tree that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 16 22 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - V1
     - The carrier of the second working copy needs 355 to more than 820 ns to come within 1% of
       final (ss_cold at VDD_OSC less 0.15 V the slowest). The master's gate is pulled up by a
       follower and pulled down only by a 0.27 uA sink, and the converter's bandwidth is 0.9 to
       1.7 MHz at the top of the range.
     - blocks settle at ss_cold; misses the 100 ns aim of the bias and ring
     - Drive the master's gate both ways, kick the amplifier's output below its final level at
       every corner, and give the converter 6 MHz or more of unity-gain frequency.
     - tx_wake and a wake figure of vco_tune at every corner. Open: the rebuilt converter's
       carrier comes within 0.3% in 150 to 250 ns (design deck at the 3.25 GHz point), with 2.3 to
       19 MHz of unity-gain frequency (tune_loop, make tune-path, schematic).
   * - V2
     - The stability bench must sweep VTUNE. The first working copy had 9 to 17 degrees at 0.6 V
       at tt and ss_cold and oscillated at ff_hot, 0.6 V (feedback node 50 to 125 mV peak to
       peak), and the master with its follower is a second loop.
     - the specification's stability requirement
     - tune_loop opens both loops at the range ends and its middle at every corner and prints
       the least margin.
     - tune_loop at every corner (make tune-path, schematic): 53 to 98 degrees over six levels,
       and the master is a plain diode, so there is one loop. Open until the converter lands.
   * - V3
     - The note's range of 0.20 to 0.75 V gives 3.58 GHz at ss_hot on the schematic, about
       3.47 GHz after the 3% that extraction takes.
     - blocks cover_high at ss_hot
     - The stated range runs from 0.20 V to VDD_OSC less 0.15 V, as vco_tune and pd_leak run it.
     - vco_tune at every corner, extracted. Open: the rebuilt core gives 3.80 and 3.83 GHz at
       ss_cold and ss_hot on the schematic (make tune-path).
   * - V4
     - The bias generator took 8.24% of the ring's current at ff_hot, 0.2 V, and 8.05% on one of
       ten seeds at tt, because its fixed currents grow with supply where the ring's is least.
     - blocks bias_ratio and bias_ratio_mc
     - Budget the fixed currents at the ff_hot bottom with 1% kept for mismatch.
     - vco_tune at every corner and over ten seeds. Open: 7.3% at ff_hot on the schematic
       (make tune-path); the seeds are not run.
   * - V5
     - The master's degeneration drops 7 mV at the range bottom, not 0.1 V, and ten seeds at tt,
       0.2 V spread the ring current by 7.7% sigma (1.89 to 2.36 GHz).
     - degrades the mismatch rows' margin
     - A master of four times the area, or degeneration that holds at the bottom.
     - cover_low_mc, bias_ratio_mc. Open: the rebuilt core halves the degeneration for speed at
       the ss top, and its seeds are not run.
   * - V6
     - At half today's window the comparator's residue gives about 10% of deviation spread, and
       with 19% trim steps a die can land at 489 to 710 MHz.
     - can fail dev2_mc
     - Keep the comparator's window and attenuate into VCTRL with a capacitive divider.
     - deviation over five seeds. Open.
   * - V7
     - An AC-coupled buffer with an NMOS bias switch rectified the ring's swing, and OUT stayed at
       0 V at the ss top (first working copy only).
     - blocked cover_high at ss
     - The buffer is DC-coupled again.
     - vco_tune at ss_cold and ss_hot. The rebuilt core's buffer is DC-coupled (make tune-path,
       schematic). Open until the core lands.
   * - V8
     - Below about 0.3 V at ss_cold the input followers of the first working copy cut off (error
       -32 mV at 0.21 V).
     - minor, the ss_cold channel sits high in the range
     - Longer followers, to be checked at 0.2 V.
     - tune_loop and vco_tune at ss_cold. The rebuilt core feeds pair B through PMOS followers
       and holds SENSE within 2 to 7 mV of VCTRL from 0.15 to 0.55 V at every corner (DC sweep of
       a design deck, schematic). Above 0.6 V pair B's followers run out of headroom and SENSE
       sits up to 148 mV high (ff_hot, 1.1 V, case R6). Open.
   * - W1
     - The output stage's bias loop had no stability figure, and opened at XMC's gate without
       drive it had 39 to 49 degrees, with 12 to 16% overshoot to a step on BIAS.
     - the specification's stability requirement
     - The 38 fF filter on the copy node is removed and XCB is 0.66 pF.
     - pa_loop at every corner: 61 to 68 degrees, 17 to 22 dB of gain margin. Met.
   * - W2
     - A single 1 um copy device gave 0.43 dB sigma of output power over ten seeds at ff_hot, about
       -17.4 dBm at the 3.6 GHz edge on a 3 sigma die.
     - degrades pout and main_pmin on real dice
     - Four copy devices at 1 to 7.5 with a 6 kohm XRT.
     - pa_drive at four corners. Mismatch not run after the fix. Open.
   * - W3
     - Without drive the loop parks BIAS high, and a carrier that arrives late overshoots by 3.4 to
       5.8 dB for up to 17 ns.
     - minor, adds to the wake
     - None beyond W1.
     - tx_wake. Open until the tune path lands.

Review of the built tune-path revision
--------------------------------------

The revision of vco_core in ``spice/tune_path/`` (the built converter, the shared-rail ring and the
choked bias from the master's gate) was given with the specification and the tune-path note to
one reviewer who had no part in it. The reviewer ran schematic ngspice decks of copies of the
revision at the four corners, with the kit's mismatch libraries for R3, and read the outputs of
``make tune-path``. No drawn or extracted netlist, no sub-carrier triangle and no whole-transmitter
bench was run. Loop stability over 16 levels a corner (52.8 degrees or more, 10 dB or more of gain
margin), a second enable edge after the least off-time, and power-down at ff_hot (0.66 uA in the
core) showed no fault.

.. list-table::
   :header-rows: 1
   :widths: 6 40 16 22 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - R1
     - At ff_hot the buffer's output carries no carrier. From power-down at 0.244 V it swings for
       25 to 50 ns and then stays between -0.01 and 0.25 V, because the shared lower rail rises to
       0.50 V while the 30 um XPS does not starve the top, so the ring swings 0.47 to 1.36 V and
       the buffer never switches. The ff_hot staircase has 67 mV at OUT at 0.15 V, and its
       2.44 GHz is read from that ripple, since vco_tune asks for 50 mV of swing. At tt OUT is
       above half-rail 22% of the time. A 6 um XPS restores ff_hot (3.03 GHz at full swing) but
       stalls OUT at the ss_cold top.
     - blocks pout, main, main_pmin and settle at ff_hot; the ff_hot coverage figures are not
       read from a carrier
     - A PMOS bias that tracks the starving NMOS at every corner, or a self-biased first buffer
       stage. vco_tune should ask for about 80% of VDD_OSC at OUT and a 40 to 60% duty cycle.
     - vco_tune with a swing and duty check at every corner (the post leaves out a step under 80%
       of VDD_OSC or outside 40 to 60%). The resized revision's self-biased buffer input, with all
       three stages on one header, keeps 80% up to 3.64 and 3.75 GHz at the ss tops and 50 to 51%
       duty at 0.15 V at every corner on the extracted revision. Open until it lands.
   * - R2
     - The sweep grows with the sub-carrier's rate. A 0.125 V triangle on VCTRL gives 768 MHz
       peak to peak at 0.5 MHz and 953 MHz at 2 MHz at tt (1.24 times), 778 and 971 MHz at
       ss_cold, and the ring current grows 1.24 to 1.27 times at every corner. At 2 MHz the carrier
       jumps about 250 MHz at each turn and then ramps. XPR supplies the charging current of the
       feedback node with its Miller network, and XPM copies it into the master.
     - blocks dev05 and dev2 together (1.24 times leaves dev05 500 to 565 MHz, narrower than a
       trim step); the deviation model misses it
     - Take the compensation current off the feedback node and cut its capacitance to about
       3 ns of R times C. A triangle bench at both rates that holds the ratio within 5%.
     - A 0.1 V triangle on VCTRL of the resized revision gives 0.973 (tt) and 0.966 (ss_hot)
       times the 0.5 MHz deviation at 2 MHz (design deck, schematic). dev05 and dev2 after the
       revision lands. Open.
   * - R3
     - Ten mismatch seeds (DC) move the ring current by 14.6% sigma at tt, 0.20 V (worst -22%
       and +31%), with the converter's offset spanning -4 to +21 mV. At ff_hot the bias ratio
       moves -18% to +21% of nominal, about 8.9% on the worst seed.
     - fails bias_ratio on some dice at ff_hot, where the mismatch rows do not run
     - About four times the master's area, or about 0.1 V of source degeneration.
     - vco_tune over ten seeds at tt on the resized revision (schematic): fmin 1.83 to 2.15 GHz,
       fmax 5.47 to 5.61 GHz, bias ratio 4.87 to 5.12%. Not run at ff_hot. Open until the
       revision lands.
   * - R4
     - The revised plan states the range from 0.20 V, while the revision's benches start at
       0.15 V. At 0.20 V the ff_hot staircase gives about 2.87 GHz, 4% under the 3.0 GHz row,
       less than one sigma of R3, and subject to R1.
     - cover_low at ff_hot on real dice
     - One stated range in the note and the benches, with 2.7 GHz or less at its bottom at ff_hot.
     - vco_tune at ff_hot. Open; the note now says that the benches run from 0.15 V.
   * - R5
     - At the bottom of the range at ss_cold the wake takes 311 ns to 1% with an 18% overshoot
       (2.80 GHz read against 2.37 GHz final at 200 ns); at 0.29 V it takes 247 ns, and at
       0.15 V the ring draws nothing for 100 ns. The 60 ns boost ends before the amplifier has
       started, and VBP, parked at VDD, then falls on a 0.3 to 0.7 uA trickle.
     - misses the 100 ns of the bias and ring; tx_wake tests only the 3.25 GHz point
     - Park the amplifier's output and VBP near their running levels, or pull them down during
       the boost. Run tx_wake at the 3.0 GHz point as well.
     - tx_wake at two points. The resized revision comes within 1% in 150 ns at the ss_cold
       bottom and 172 to 174 ns at the ss tops (design deck, schematic). Open.
   * - R6
     - The note's "up to 113 mV" of tracking error at the top understates it: 148 mV at 1.1 V at
       ff_hot.
     - minor
     - Correct the note.
     - Fixed in the tune-path note.

Review of the corner work
-------------------------

The corner work was run again on a clean clone and read as netlists, layout and failure notes. Its
drawn core (direct drive) signed off DRC and LVS, and the threshold-free tune path sat beside it
outside CI. The bound that the failure notes put on the ring's speed was checked with short runs of
a three-stage ring alone (mos_ss, 1.08 V, both temperatures, starving devices fully on, both shared
rails decoupled by 300 fF, a 1.2 um / 0.6 um buffer inverter as the load), and one reviewer who had
no part in the work ran the tune converter with a resized ring. The rows below are numbered within
this review.

.. list-table::
   :header-rows: 1
   :widths: 6 40 16 22 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - V1
     - cover_high was called out of reach on a sweep that stopped at 4 um inverters, where the
       node capacitance is mostly wiring. At ss and 1.08 V, 6 um / 9 um inverters on decoupled
       rails give 4.11 GHz with 6 fF to ground a node, and 3.73 GHz with 4 fF to ground and 2 fF
       to each neighbour.
     - blocks cover_high and every corner row behind it
     - Size the ring against the drawn wiring, sweeping 4 to 12 um NMOS with both rails decoupled
       and the wiring budget as estimated loads, and take the smallest size that gives 3.6 GHz at
       both ss corners.
     - The ring sweep is in the failure notes (VCO core). 7 um / 10.5 um inverters on 3 x 60 um
       starving NMOS and a 100 um XPS give 3.535 and 3.545 GHz at the ss_cold and ss_hot tops
       through the converter (tune curve, schematic with the estimated wiring), short of the
       3.6 GHz aim and above the 3.5 GHz row. The drawn revision, with its buffer on one shared
       header, reaches 3.64 GHz at ss_cold and 3.75 GHz at ss_hot with 80% swing at OUT
       (vco_tune on the extracted revision, ``make tune-path``). Open: the revision is not the
       core yet.
   * - V2
     - The converter's full scale was set for the small ring. With 6 um / 9 um inverters the
       carrier at ss_hot tops out at 2.26 GHz at 0.93 V (292 uA), and FB sits 104 mV above VCTRL,
       so the loop no longer regulates.
     - blocks cover_high with any larger ring
     - Rescale R and the output PMOS for about 0.5 mA at the ss top, then check phase margin,
       wake, bias ratio and FB less VCTRL at the 3.25 GHz point.
     - 78 kohm, 14 um and 28 um output PMOS, the master at 1/50 of the ring. On the schematic:
       tune_loop 50.1 degrees or more at every corner, FB less VCTRL -3.7 and +4.8 mV at the
       ss_cold and ss_hot 3.25 GHz points, bias ratio 6.27% at most (ss_hot top), wake 39 to
       174 ns (ss tops slowest). The drawn converter does not regulate over the bottom 0.26 V at
       ss_cold (failure notes). Open.
   * - V3
     - Coupling between ring nodes costs about 1.7 times its value, because neighbouring nodes
       swing 120 degrees apart. 3 fF to each neighbour takes the 6 um / 9 um ring from 4.11 to
       3.35 GHz at ss_hot, and the first drawing of the revision had 5 to 8 fF a node.
     - blocks cover_high once drawn
     - A compact ring with each node's track shielded. At most 4 fF to ground and 1.5 fF to any
       other ring node on the extracted netlist, printed by the layout check.
     - The drawn revision (``make tune-path-wiring``) holds 1.8 to 2.7 fF from each ring node to
       VSS and 0.80 fF at most between ring nodes, with 3.0 to 3.6 fF more to other nets (mostly
       the shared rails inside the inverters). Met with the budget read as VSS, and the extracted
       ring is faster than the estimate. Open until the revision is the core.
   * - V4
     - A run store in the measurement package handed one bench's ngspice run to another bench,
       and to another corner of the same process, whenever the uncommented deck text matched. A
       run read under another bench's name is no evidence for that bench, and the recorded
       CPU-minutes left out the copied runs.
     - sign-off evidence and the CPU budget
     - Remove the store. Each bench simulates everything it reads, and the time is cut by shorter
       runs and fewer steps.
     - The store is removed, and each bench simulates what it reads. The trim code is searched in
       about three swing runs and the long runs are shorter (failure notes, Benches). Met; the
       README quotes the clean-clone CI run.
   * - V5
     - CI signed off a core that cannot meet the corner rows, while the core that can was built
       and drawn outside CI, with two sets of block files and two layout scripts.
     - blocks the corner rows in CI
     - The revision becomes the core, with one set of block files, one layout script and one
       vco_core configuration, and the layout fault remade on it.
     - Open. The revision's drawn converter does not settle at the ss_cold bottom, its ring
       floats powered down, and its benches' CPU time with every corner running is estimated past
       the budget, so CI still signs off the direct drive, and
       the revision stays in ``spice/tune_path/`` and ``layout/vco_core_tune_path.py`` with
       ``make tune-path``.
   * - V6
     - A later reading found that the documents claimed a carrier from VTUNE 0.25 V, gave no EN
       power-up order and wrote failing corner rows as unmeasured.
     - misleads users
     - State each as found.
     - Fixed in the README and pending.
