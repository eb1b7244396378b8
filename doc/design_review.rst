=================================
tekra-biquad design review record
=================================

1. Scope
========

The plan of the trimmed DDCCTA biquad was reviewed before design work by
reviewers who had no part in it. They worked concrete cases through the plan
by hand (headroom, range, stability and start-up at the worst corner, the
logic's sequences and the CPU time of the longest run). A second reading of
the plan later added four cases, C1 to C4. Every finding that held is listed
below with the fix taken and the run or test that covers it.

2. Findings
===========

The findings of the first review and their coverage are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Undegenerated pairs at the 0.65 V floor of ss_cold run at an inversion
       coefficient near 1, and lp THD reaches 0.9 to 4.1%.
     - fatal to thd
     - Split-source degeneration with res_high_po in every pair, OTA full
       scale above 8 uA, DDCC pairs linear to +/-250 mV.
     - thd bench (row thd), pair sweep in benches/blocks/ddccta_dc.sp
   * - R2
     - The noise budget used the wrong noise bandwidths and fed the vcm
       follower's noise to lp twice; the sum was 143 to 178 uVrms.
     - fatal to noise
     - Impedance scaled by two (4 pF, 40 uS, 25 kOhm), the OTA reference
       taken from vcm through its own 8 kHz filter.
     - noise bench (row noise) with the share of every block
       (benches/noise_shares.py)
   * - R3
     - A one-sided search and the bp follower's lag put f0 at the trim on
       its limit at ss.
     - fatal to function
     - Tester phase target of the follower lag plus half a step, bp
       follower at twice the bias.
     - trim bench (rows function_typical, function, f0)
   * - R4
     - A bias left in its zero state passes start-up (0 us) and power.
     - serious
     - settle_us prints the run length when the final current is under
       half the typical value; total_mw is printed only with the bias
       running.
     - startup and power benches (rows startup, power); the planted fault
       that disables the start-up device is not built yet (signoff/pending)
   * - R5
     - Tail mismatch of undegenerated DDCC pairs loses the X loop in about
       one sample of four at ss_cold.
     - serious
     - The pairs' degeneration widens the linear range past +/-250 mV.
     - make thd-mismatch (8 fixed-seed samples at ss_cold, recorded in
       doc/records)
   * - R6
     - The trim window ignored the MIM edge term, leaving 0.5 to 1.7% at
       code 127 at cap low instead of 5%.
     - serious
     - The bank is sized with ca and dw at both cap corners and the node
       parasitics outside C_fixed.
     - ip/cap_bank.py and tests/test_cap_bank.py
   * - R7
     - With z on the OTA's non-inverting input the denominator gains a
       right-half-plane pole and the filter latches.
     - serious
     - ref on the OTA's non-inverting input, z on its inverting input.
     - trim bench .ac (f0, Q) and the step of the whole filter in the
       stability bench, which must settle
   * - R8
     - Inverting code buffers reverse the code, and the search ends at
       code 0 with f0 at 1.16 MHz.
     - fatal to function_typical
     - Non-inverting kit buffers on vccd, each switch on when its bit is 1.
     - trim bench, which fails unless f0 at code 0 is above f0 at code 127

3. Cases of the second reading
==============================

The four cases of the second reading are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - status
     - fix
     - covered by
   * - C1
     - The tester compared bp with its own drive, so a pad path of 500 Ohm
       into 5 pF (2.5 ns, 1.25% of f0) went straight into the trimmed f0.
     - fixed
     - The phase of bp is taken relative to vin, both sensed at the IP's
       pins through matched paths. The residual skew of the two sense
       paths gets its own budget line (Section 4).
     - trim bench, whose drive reaches vin through 500 Ohm into 5 pF;
       tests/test_tester.py
   * - C2
     - Slow transistors with low resistors (ss, -40 C, 1.62 V, res low) give
       up to 1.8 times the bias current, and the tails may leave saturation
       at the low end of the swing.
     - open, listed
     - ``make crossing`` runs every block bench and the whole filter's trim,
       thd, stability, startup and noise benches at ss_lowres, ff_cold and
       ff_hot_lowv (ff, 85 C, 1.62 V, res low) (doc/records/crossing.txt,
       schematic). The trim, THD, start-up and every follower (58.7 deg or
       more) hold at ss_lowres, with the trim code at 117 of 127, and every
       row holds at ff_hot_lowv. At ff_cold the trim lands at 1.6242 MHz
       against 1.624, because the core's lag there is 25 mrad over the
       tester's typical value.
     - doc/records/crossing.txt; signoff/pending
   * - C3
     - A plain two-stage follower with a mirror-loaded nfet pair leaves
       saturation above about 1.0 V at ss, -40 C and 1.62 V, short of the
       1.057 V that the THD test reaches.
     - fixed
     - Folded first stage (pfet sources over the nfet pair, nfet mirror)
       into an nfet common-source second stage.
     - follower block benches and the thd bench
   * - C4
     - A tester that holds start high past done restarts the search at the
       next edge and stores code 64.
     - fixed
     - start is taken only on a 0-to-1 change while not busy; accepting a
       start clears done, and code and done hold until the next search.
     - trim bench (start held high over one more edge), logic testbench
       benches/blocks/trim_search_tb.sv

4. f0 budget
============

Two lines join the plan's f0 budget. C1 adds the residual skew of the two
sense paths. The first whole-circuit runs added the lag of the DDCCTA's X
loop at f0, which the tester's phase target holds at its typical value
(34 mrad) beside the bp follower's lag, so only its spread over the
corners remains. The budget is given in the following table. As a
worst-case sum it exceeds 5% by 0.05%, so the function and f0 rows at every
corner are the measure that counts.

.. list-table::
   :header-rows: 1

   * - f0 error after trim
     - share
   * - quantisation with the half-step target
     - +/-0.4%
   * - bp follower lag spread at 50 MHz, over Q from 0.85 to 1.15
     - +/-0.5%
   * - tester phase resolution
     - +/-0.05%
   * - residual skew of the two sense paths, 50 ps (2% of 2.5 ns)
     - +/-0.025%
   * - spread of the core's lag at f0 over the corners, +/-0.6 deg
     - +/-0.52%
   * - temperature, -40 C and 85 C against 27 C
     - +2.94% and -3.25%
   * - gm R tracking over temperature and supply
     - +/-0.3%
   * - total against +/-5%
     - 5.05%
