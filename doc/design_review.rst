=================================
tekra-biquad design review record
=================================

1. Scope
========

The plan of the trimmed DDCCTA biquad was reviewed before design work by
reviewers who had no part in it. They worked concrete cases through the plan
by hand (headroom, range, stability and start-up at the worst corner, the
logic's sequences and the CPU time of the longest run). A second reading of
the plan later added four cases, C1 to C4. The first circuit's figures led
to revision 2 of the plan, whose review added R9 to R15, and a review of
the changes made while sizing revision 2 (lead MIMs, common-tail OTA,
wider DDCC full scale) added R16 to R18, all by hand calculation without
simulation. A third round on the signed-off design added R19 to R23 for
the power-down mode and the bank array, and R24 to R27 from probes of the
core (operating point and supply injection). The crossing runs of the
stability bench added X1. Every finding is listed below with the fix taken and the run or
test that covers it.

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
     - fixed
     - ``make crossing`` runs every block bench and the whole filter's trim,
       thd, stability, startup and noise benches at ss_lowres, ff_cold and
       ff_hot_lowv (doc/records/crossing.txt, schematic). The crossings that
       missed on the first circuit (follower margin at ss_lowres, trim at
       ff_cold) are corners of signoff/crossing.toml, with the rows
       function, f0, q, noise, follower_pm and xloop_pm, and all of them
       are met on the reworked circuit (signoff run, extracted DDCCTA).
     - signoff/crossing.toml; doc/records/crossing.txt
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
loop at f0. In revision 2 the lead MIMs cancel that lag, the tester's phase
target holds the typical remainder (0.7 mrad) beside the bp follower's lag,
and only the spread over process and passives remains, taken from the
X-loop block bench as the larger figure. The budget is given in the
following table. As a worst-case sum it stays under 5%, and the function
and f0 rows at every corner and crossing are the measure that counts.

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
   * - spread of the core's lag at f0 over process and passives, +/-1.4
       mrad in the whole filter, +/-7.0 mrad in the X-loop block bench
     - +/-0.35%
   * - temperature, -40 C and 85 C against 27 C
     - +2.94% and -3.25%
   * - gm R tracking over temperature and supply
     - +/-0.3%
   * - total against +/-5%
     - 4.88%

5. Second round: revision 2
===========================

The findings on revision 2 of the plan (R9 to R15) and on the changes made
while sizing it (R16 to R18) are given in the following table. Figures in
the last column come from ``signoff run`` on signoff/biquad.toml and
signoff/crossing.toml with the extracted DDCCTA, unless a block bench is
named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - The tester target holds the typical part's lag, and the core's lag
       follows R C, so at ff, -40 C, 1.98 V with high resistors the trim
       landed at 1.627 MHz against 1.624.
     - fatal to function at the crossings
     - Lead MIMs of 0.4 pF from vin and o into z, outside the X loop,
       cancel the X loop's lag over process and passives (design notes
       2.14). The trim lands at 1.590 to 1.611 MHz over all six corners.
     - trim bench at tt, ss_cold, ff_hot and the three crossings (rows
       function, f0); X-loop block bench, core_lag_trim_mrad at each
       crossing (doc/records/crossing.txt)
   * - R10
     - Noise, THD and stability benches at a fixed code 50 misstate the
       trimmed part.
     - serious
     - Each of those decks runs the tester's search as single-point .ac
       runs at 27 C and 1.8 V and prints the code that it holds. The codes
       agree with the trim bench (49, 12 and 107 at tt, ss_cold, ff_hot).
     - noise, thd and stability benches; tests/test_search.py
   * - R11
     - Starving only the output stages of the followers puts the nulling
       zero in the right half plane and leaves the vcm follower unable to
       source R1's peak.
     - fatal to follower_pm
     - hp follower scaled whole to half its bias, lp follower at six
       output units with 1.8 pF, a nulling resistor for each follower. The
       vcm follower keeps eight units (design notes 3.10). Worst follower
       margin 57.5 deg (ss_lowres).
     - stability bench at every corner and crossing (rows follower_pm);
       power bench, 1.172 mW at tt
   * - R12
     - The DDCC tails at their headroom floor and flicker from small
       sinks and mirrors exceed the noise budget.
     - fatal to noise
     - Tails of 40 uA over 7.5 kOhm, sinks and mirrors degenerated,
       sinks of 24 um2. The full scale was sized at 0.18 V first and
       widened to 0.3 V for THD (R17). lp noise 115.0 to 134.0 uVrms over
       tt, ss_cold and ff_hot, and THD 0.50 to 0.64% over 8 fixed-seed
       mismatch samples at ss_cold.
     - noise bench (row noise) with block shares; make thd-mismatch
       (doc/records/thd_mismatch_ss_cold.txt); DDCC pair sweep in
       ddccta_dc at ss_cold
   * - R13
     - A model without the X loop misplaces the bp peak by 1.7 to 2.5%.
     - fatal to model_f0
     - The model takes tau_x and the capacitance at x from a port run of
       the core in place at the same corner, writes the lead MIMs as
       capacitors between their nodes (two at z, one at o), and takes f0
       at the peak of its own \|bp\| through the bp follower's pole. Its
       error is 0.16 to 0.30% over the corners and crossings (model
       bench in make model-parameters, extracted DDCCTA).
     - row model_f0 (model bench); doc/records/model_trim_replay.txt
   * - R14
     - A lead across R1 sized as tau_x / R1 puts the x pole under the X
       loop's crossover.
     - serious
     - Seen in a test: 170 fF at x took the X loop to 51 deg at
       ss_lowres. The lead is taken outside the loop instead (R9). The X
       loop keeps 61.8 to 73.1 deg in place.
     - stability bench (row xloop_pm) at every corner and crossing;
       signoff/ddccta.toml on the drawn core (66.9 to 75.9 deg)
   * - R15
     - The first noise budget left out the current sources behind the
       degenerated pairs.
     - fatal to noise
     - Hand budget by device group written before sizing, set beside the
       noise bench's device shares (design notes 2.10).
     - noise bench device list at tt
   * - R16
     - The lead w R1 C follows R C exactly while the X loop's lag spans
       2.2 to 3.4 deg, so the residual cannot stay within +/-1.5 mrad, and
       at res high with cap high a lead of 13 mrad or more would move the
       trim by -0.7 to -1.0%.
     - fatal to function, by hand
     - None taken. In the whole filter the residual is -2.3 to 0.5 mrad
       at 27 C and 1.8 V, because the loop's lag follows R C too, and the
       X-loop block bench gives -0.7 to -14.8 mrad. The trim lands within
       -0.61% to +0.71% over all six corners.
     - trim bench at the six corners (rows function); X-loop block bench
       at each crossing
   * - R17
     - By the plan's law the tail noise at 0.3 V of full scale becomes
       106 uVrms and lp noise about 162 uVrms at 85 C.
     - fatal to noise, by hand
     - None taken beyond the larger tail current. The tails give
       52.7 uVrms at tt and lp noise is 134.0 uVrms at ff_hot, 10.6% under
       the limit.
     - noise bench at every corner and crossing (row noise)
   * - R18
     - The OTA fold sources take 0.1 V, under the 0.25 V that the plan
       asks for, so their gm Rs is near 1 and flicker is not suppressed.
     - minor
     - None taken. 0.25 V leaves the fold sources in triode at ss, -40 C,
       1.62 V (design notes 2.13). The OTA fold, cascodes and mirror give
       55.3 uVrms at tt, the largest group, which is recorded as the next
       lever for the stretch goal.
     - noise bench device list at tt

3. Third round
==============

R19 to R22 are answered by the power-down mode and the bank array
(design notes, section 9), with figures from the sign-off runs of
25 December 2026. R23 to R27 are answered by the margins work (design
notes, section 8), with figures from the sign-off runs of 24 December
2026. X1 is answered in design notes, section 10, with figures from
signoff sim runs of 25 December 2026. All are on the extracted DDCCTA
with the other blocks on the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix taken
     - run
   * - R19
     - The start-up pull-up conducts with its gate pulled to vss in
       power-down.
     - fatal to off_ua
     - A pfet in series with the source of mps1 opens on off, and an nfet
       on off clamps st to vss. The series pfet is 0.5 um long, because a
       minimum-length pfet leaks about 52 nA/um at ff and 85 C. Off
       current 0.0004 to 0.0079 uA over the eight corners and crossings
       (1.4 nA at tt).
     - rows off_ua, off_ua_typical and off_ua_split; the planted fault
       that keeps the start-up active in power-down is caught by off_ua
       (1.5 to 3.6 mA); the startup row with en high from power-on
       (0.69 to 1.23 us)
   * - R20
     - The reference filter starts uncharged after power-on, so the first
       wake takes about 170 us.
     - fatal to wake_us
     - A transmission gate of kit devices (30 um nfet, 60 um pfet with its
       n-well on vcm) across the 2 MOhm, closed while en is low. Wake
       from the supply ramp with en raised 5 us later: 1.44 to 2.44 us to
       lp within 1 mV. A power-on with en already high settles in 69 to
       171 us, which the datasheet states, with the advice to hold en low
       until vdd and vcm have settled.
     - row wake_us, and the power-on figure of the wake bench; vcm_rc
       settling and the gate's injection in benches/blocks/midrail_wake.sp
   * - R21
     - Splitting the fixed plates of the banks to unit size widens their
       corner spread and eats the trim range.
     - serious
     - cap_pair keeps four whole fixed plates a bank, a quarter of the
       fixed part each, in two columns common-centroid with the other
       bank's, and interleaves the units on a checkerboard. Its window is
       sized from the two parts that trim nearest the ends, so ff_cold
       trims to code 5 and ss_lowres and ss_hot_lowres to code 122,
       exactly five codes from each end; a wider margin needs an eighth
       bit or a step above 0.8% (design notes, 9.3). C(0) and C(127) at
       cap low and cap high are printed by ip/cap_bank.py and
       benches/blocks/cap_pair_ac.sp. The extracted cap_pair is not drawn
       yet.
     - row bank_ends at every corner and crossing (5 to 49 codes)
   * - R22
     - en floats when vdd is up and vccd is down.
     - serious
     - A keeper nfet on en, gated by the level buffer's off, holds en low
       whenever the filter is off and draws nothing while en is driven
       high. en starts at 0 V with vdd, so an unpowered vccd leaves the
       filter off. The en driver in the benches is a kit buffer on vccd,
       unpowered when vccd is 0 V. With vccd at 0 V en stays under
       0.001 mV and the off current at the corner's figure.
     - row off_ua_split (vdd 1.98 V, vccd at 0 V or 1.62 V) at every
       corner and crossing: 0.0007 to 0.0077 uA
   * - R23
     - The 50 mV saturation rule contradicts two follower devices that
       are below it by design.
     - minor
     - The rule holds on the gm path (DDCCTA, its bias and the bias
       block): 53.8 to 58.8 mV over the eight corners and crossings. The
       bench lists the followers' devices under 50 mV with their figures:
       at ss_hot the bp follower's xmbc at -27.5 and -60.4 mV and xmpc1 at
       -36.7 mV, the hp follower's xmp1 and xmp2 at 35.3 to 47.1 mV. The
       follower rows (phase margin 60.3 to 74.1 deg, THD, noise) show that
       they still work.
     - operating-margin bench (row gm_margin) at every corner and
       crossing
   * - R24
     - The OTA's fold sources leave saturation at slow, 85 C, 1.62 V with
       low resistors (-51 mV).
     - fatal to f0 under mismatch
     - Hand headroom budget of the fold branch (design notes 8.1); the
       fold cascodes biased from a replica of their own density, fold
       sources at w=80 l=2 over 1p41 resistors, bias replica drops cut
       (8.2). Held f0 over 8 samples at ss_hot_lowres 1.5335 to
       1.5438 MHz, and 1.5335 to 1.6650 MHz over every corner and
       crossing.
     - operating-margin bench; rows f0_supply and f0_mismatch
   * - R25
     - The X loop's compensation returns gp, a pfet gate line, to vss.
     - fatal to psrr
     - The network returns to vdd. The supply block bench puts 0.24 to
       0.30 uA/V into z at 1.6 MHz (13 uA/V before), and lists every pfet
       gate line (design notes 8.4). vdd to lp: 57.1 to 60.8 dB at
       100 kHz, 33.6 to 37.2 dB at 1.6 MHz. X-loop phase margin 58.6 to
       71.3 deg.
     - rows psrr_100k and psrr_1m6 at every corner and crossing; block
       bench ddccta_supply
   * - R26
     - The OTA's fold cascodes sit three times denser than the replica
       that biases them, so the fold sources are in triode at every corner
       at 1.62 V.
     - fatal to f0_supply
     - Own replica xno2, xpbo, xrbo at the cascodes' density, gm re-centred
       on 60 uS with 11.4 kOhm of degeneration a side. f0 spread over
       supply 0.077 to 0.357% (limit 0.6%), Q at tt 0.990.
     - rows f0_supply, gm_margin and q
   * - R27
     - The four followers draw more supply current than the DDCCTA.
     - limits noise at 1.2 mW
     - Output stages cut to what their spread, load, phase margin and
       noise ask (design notes 8.7); power at tt 1.138 mW, and the current
       went to the DDCC pairs and tails. lp noise 97.3 to 144.9 uVrms; the
       project aim of 135 uVrms is missed at ss_hot only and stands in the
       pending list.
     - rows power, follower_pm, noise and noise_margin
   * - X1
     - Margins read without the break's load: X loop 50.6 deg, hp
       follower 54.1 deg at ss_lowres.
     - fatal to xloop_pm, follower_pm
     - Double injection; sink degeneration bypassed from 20 MHz, hp
       nulling 16.9 kOhm.
     - stability bench, every corner and crossing
