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
     - vco_tune at every corner, rows cover_high and cover_high_mc. Met at tt (5.11 GHz, 10 seeds from 5.06 GHz); missed at ss_hot (3.30 GHz) and ss_cold (3.34 GHz), listed as open.
   * - R2
     - Pulling VBP to VDD in power-down with VCTRL still at VTUNE leaves the choke branch on, and no
       ring node is held, so the buffer can sit mid-rail and conduct.
     - blocks pd
     - EN footer below the VCTRL-driven bias NMOS, a stated ring state (pull-up on the node that drives
       the buffer, pull-down on the node before it), and the hysteresis network cut.
     - pd_leak, worst over both ends of VTUNE, DATA and TRIM. Passes: 0.41 uA worst at ff_hot over the eight cases.
   * - R3
     - A Schmitt window taken as a ratio of its rail output is centred off VTUNE (24 mV at ff_hot,
       78 mV at ss_cold), comparator offset adds more, and the error decays only with Rb Cc of 8 us
       or more. A wake run with DATA at 0 V never runs the triangle and cannot see it.
     - blocks settle
     - Thresholds symmetric about VTUNE from a centre-tapped trimmed string fed by matched currents,
       offset sized from the kit's mismatch figures, VCTRL tied to VTUNE in power-down so that Cc is
       emptied, a 200 ns least off-time, running mean within 4 mV of the park level.
     - tx_wake with presets, the least off-time, and a second run with the triangle running from the
       edge. Passes at tt (20 ns, first swept period within 1%, running mean 2.9 mV off the park level in the deviation runs); fails at ss_cold and ss_hot, listed as open.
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
     - tx_main. In place; at tt pout is -11.4 dBm over 500 to 530 ns and the span 671 MHz over the first whole period after the first turn.
   * - R6
     - A PA gate DC-coupled to the buffer averages VDD/2, its tail sits in triode and the stage loses
       2.4 to 4.7 dB at ss_cold.
     - blocks pout, main_pmin
     - AC-coupled gate biased from a constant-gm reference (rppd), aimed at -15.5 dBm CW at the
       worst corner. The reference is self-biased, so it has a start-up circuit and a start-up row.
     - pout and main_pmin at every corner, pa_start, pa_stab at the running bias. pa_start 32 to 105 ns and pa_stab 40 ohm or more at every corner; pout -11.4 dBm at tt, not measured at the other corners yet (open).
   * - R7
     - With the L-match, the load power at 2.95 GHz is 1.0 to 1.1 dB below that at 3.25 GHz, so
       -17 dBm at the centre gives about -18.1 dBm at the bottom of the sweep.
     - blocks main_pmin
     - CW target of -15.5 dBm at the worst corner, PA current up to 1.1 mA, total power aimed at
       2.2 mW inside the 2.4 mW limit.
     - main_pmin and ptot. Passes at tt: pmin -12.2 dBm, ptot 1.69 mW; pmin not measured at the other corners yet (open).
   * - R8
     - Seven trim steps of 15% reach 2.66 times, short of the span the VCO gain band needs, and a
       window referred to VDD_OSC moves 10% with supply.
     - blocks dev05, dev2
     - Eight codes in steps of at most 19% (3.3 times), the window a trimmed ratio times a stated
       reference whose spread is counted in the span.
     - deviation at every corner, with the first and last codes printed. 676 and 678 MHz at tt at code 0 (codes 0 and 7 printed); not measured at the other corners yet (open).
   * - R9
     - At ss_cold (1.08 V) a 0.4 V window around a mid-rail VTUNE lies outside the input range of
       either a plain NMOS or a plain PMOS comparator pair, so the triangle never trips.
     - blocks main and deviation at ss_cold
     - Window kept 0.15 V inside both rails at the last code, 3.6 GHz reached at VCTRL of VDD_OSC
       less 0.15 V at both ss corners, a comparator that works over the whole window.
     - main at ss_cold, and the crossing run at ss_cold with the last code. Open: tx_main does not reach its main run at ss_cold yet, and the crossing runs are not built.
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
     - the recorded rate and CI wall time in the README. Recorded: 0.71 CPU s per simulated ns; signoff run 27 minutes and .ci/run 32 minutes on 8 cores, over the 30 minute aim by the venv build, listed as open.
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
     - deviation and tx_main at every corner. In place in both benches; the runs at ss stop before a code is chosen (no triangle at code 7 at 85 C), listed as open.
