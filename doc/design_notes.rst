=========================
tekra-biquad design notes
=========================

Each entry below is a failure met while the circuit was built, with its
cause and the fix that was taken. Each figure names its run. Block benches
(tools/blocksim) and whole-filter runs before the layout are on the
schematic. Whole-filter runs marked extracted simulate the DDCCTA from its
Magic extraction, with the other blocks on the schematic.

1. Trim bench and tester
========================

1.1 Reset never reached the logic
---------------------------------

A first d_cosim run with rst_n held low from time 0 left every output
unknown. The asynchronous reset acts on a falling edge, and a signal that is
low from the start gives none. The tester now raises rst_n, drops it at
0.2 us and releases it at 1 us.

1.2 The search did not start
----------------------------

The first trim transient ended at code 0 with done low. trim_search resets
its copy of start high, so that a start held through reset is not taken as a
request, and the tester had raised start before the first clock edge after
reset. start now rises after that edge, and the search is taken at the next.

1.3 Cable model stalled the transient
-------------------------------------

A lossless line of 5 ns on the tester drive stopped the transient at 153 ns
with a timestep too small. The line was removed. Because the phase of bp is
taken relative to vin at the pins, a delay on the drive side does not enter
the flag; the drive keeps the pad path of 500 Ohm into 5 pF.

1.4 Code read back after the first .ac
--------------------------------------

Vectors of the transient are gone once an .ac has run, so the held code
could not be set for the corner's .ac. The held levels are copied into
control variables (set) straight after the transient.

1.5 First trim at typical missed by 5%
--------------------------------------

The first whole-circuit run trimmed itself to 1.683 MHz at typical. The BP
phase at the peak was -5.4 deg, because the X loop of the first DDCCTA
crossed unity at only 6.8 MHz and its lag at f0 enters the phase that the
tester nulls. The X loop was made faster (Section 2.6).

1.6 Trim 2.2% high with the faster X loop
-----------------------------------------

With the X loop at 34 MHz the trim still landed at 1.636 MHz. The lag of x
behind y1 at 1.6 MHz goes as 1 / \|T(f0)\| and not as the crossover, so about
2.5 deg remained at the BP node. The tester's phase target now holds the
core's lag beside the follower's, both characterised on the typical part
from the phase of bp against vin at the trimmed peak, which every trim run
prints. With the fourth DDCCTA pass the core's share is 34 mrad and the bp
follower's 31.6 mrad. The spread of the core's lag over the corners (2.3 to
3.5 deg in the block bench) is a line of the f0 budget in the design review
record.

1.7 Logic not loaded in a fresh clone
-------------------------------------

In CI the trim ended with done low and code 0, and the log said that Icarus
could not open the compiled logic. ngspice lower-cases the netlist, so the
absolute path of a clone folder with capitals in its name no longer
existed. The deck now names the compiled logic relative to its run folder,
in lower case. The bench caught it because it fails when done is low.

2. DDCCTA
=========

2.1 pfet gates do not fit at ss_cold
------------------------------------

pfet_01v8 needs a Vsg of 1.1 to 1.2 V at ss and -40 C, so a pfet diode load
or a floating pfet class-AB control leaves nothing of 1.62 V. The pairs fold
into a cascode and the class-AB sink subtracts a replica of the pfet current,
so every other gate is an nfet gate.

2.2 X sink saturated at ff_hot
------------------------------

The X sink reached only 9.8 uA at ff_hot, because the sink nfet went into
triode under its cascode. The sink ratio was raised to 4 x 4.5 uA and the
sink and its cascode were widened, for about 18 uA.

2.3 OTA transconductance 30% low
--------------------------------

The OTA first gave 28 uS against 40 uS. With the bulk at vss, body effect
multiplies the degeneration by n of about 1.6, and 2/gm adds about 15 kOhm.
The degeneration was cut to 22 kOhm with 10 uA tails and wider inputs.

2.4 X loop phase margin of 32 deg
---------------------------------

The X loop had 32 deg with a plain 1 pF compensation capacitor. A series
zero resistor with a larger capacitor brought it above 80 deg in the first
cut, at the cost of the bandwidth noted in 1.5.

2.5 Pair sweep read 28% error from the bench
--------------------------------------------

The open-loop sweep of one pair moved the folded cascode off its operating
point, because the other pair was held fixed. The sweep now drives the other
pair with the opposite differential.

2.6 X loop too slow for the trim
--------------------------------

The first X loop crossed at 6.8 MHz (1.5 above). Lowering the compensation
capacitor alone gave negative margin, because 2.5 uA cascodes made the fold
nodes a pole near 30 MHz, and the 4:1 sink mirror routed most of the drive
through a slow node. The DDCC tails went to 10 uA with 40 kOhm degeneration,
the cascodes to 7.5 uA, the sink ratio to 2:1 with source degeneration, and
the compensation to 0.98 pF with 5.9 kOhm. The X loop now crosses at 32 to
51 MHz in the block bench.

2.7 The hp follower took 25 deg from the X loop
-----------------------------------------------

In the whole circuit the X loop had 40 deg against 71 deg in the block
bench. Removing the hp follower from x restored it, because near its own
crossover the follower's input loads x far more than its gate capacitance.
The hp follower is now fed through 30 kOhm of res_high_po, and the X loop has
68 to 70 deg over tt, ss_cold and ff_hot in place.

2.8 Noise far over the limit
----------------------------

The whole filter gave 475 uVrms at lp at typical in the first cut, 444 uVrms
of it from the DDCCTA. Current-source noise at the fold nodes is referred
through the degenerated pairs' Gm, so tails, fold sources, mirrors and the X
and Z sinks each count like a large resistor. Four passes on the DDCCTA are
recorded here, each measured by the top-level noise bench at tt.

1. First cut: 444 uVrms from the DDCCTA, 475 uVrms in all.
2. Pair Gm doubled for the X loop (10 uA tails, 40 kOhm): 338 and 342 uVrms.
3. Larger OTA mirror: 341 uVrms in the block bench. Fold-source
   degeneration was tried and dropped, because the shared cascode bias
   leaves only 0.25 V at ss_cold, and larger sinks and mirrors cost the
   phase margin at ss_lowres.
4. Pair Gm doubled again (20 uA tails, 22.5 kOhm) with the fold mirror
   degenerated and the fold cascodes on their own gates: 268 and 273 uVrms.

The OTA alone then gave about 160 uVrms at tt, over the 139 uVrms left for
the whole DDCCTA. The passes of revision 2 follow in 2.11.

2.9 Fold cascodes shared with the OTA
-------------------------------------

Raising the shared fold cascode bias for the DDCC fold moved the OTA's gm
from 40.2 to 48.3 uS, because the OTA's fold sources sit at the edge of
triode. The DDCC fold now has its own cascode gates, and the OTA keeps the
old ones.

2.10 Hand budget of revision 2
------------------------------

The budget below was written before revision 2 was sized. Each current
source was counted from its drop and referred through the Gm of the stage
it feeds, at the lp pin from 1 kHz to 2 MHz at 27 C. The OTA line has a
floor of its own, because a degenerated OTA of 60 uS has an input noise of
at least 4kT times 2/gm, 42 uVrms over its noise bandwidth of 3.19 MHz.
The final figures beside it come from the noise bench at tt with the
trimmed code 49, its device list (print all) summed by group (signoff sim
noise, schematic). The same run on the extracted DDCCTA gives 127.2 uVrms.

.. list-table::
   :header-rows: 1

   * - device group
     - hand budget (uVrms)
     - noise bench (uVrms)
   * - DDCC pairs and their degeneration
     - 30
     - 30.0
   * - DDCC tails, four
     - 38
     - 52.7
   * - DDCC fold sources
     - 50
     - 45.4
   * - DDCC fold cascodes and mirror
     - 35
     - 27.3
   * - X and Z stages
     - 50
     - 44.5
   * - OTA pair and degeneration
     - 42
     - 39.2
   * - OTA fold, cascodes and mirror
     - 50
     - 55.3
   * - R1, lp and vcm followers, reference filter and the rest
     - 48
     - 48.4
   * - root sum of squares
     - 123
     - 125.3

The tails came out above the budget because their full scale was later
widened from 0.18 to 0.3 V for THD (2.17), which the added tail current
only partly paid back.

2.11 Noise passes of revision 2
-------------------------------

Each pass is given with the change that was made and the noise at lp.
Passes 5 to 8 are whole-filter runs (signoff sim noise, schematic), at
code 50 up to pass 6 and at each corner's trimmed code from pass 7 on.
Pass 9 is extracted.

5. Impedance scaled to 6 pF and 16.7 kOhm, DDCC pairs to 9 kOhm between
   20 uA tails (0.18 V full scale), sinks degenerated to gm Rs of about 3,
   OTA at 60 uS with one common tail: 140.5 uVrms at tt.
6. DDCC tails 25 uA over 7.2 kOhm, OTA fold sources cut from 25 to 20 uA:
   132.5 uVrms at tt. Q rose to 1.10 (2.15).
7. OTA source MIM, R1 14.2 kOhm with the bank for 6.45 pF, lead MIMs
   (2.14): 122.1, 108.3 and 130.1 uVrms at tt, ss_cold and ff_hot. THD
   reached 0.86% at ss_cold (2.17).
8. DDCC pairs at 0.3 V full scale (40 uA tails over 7.5 kOhm): 127.4 and
   136.3 uVrms at tt and ff_hot.
9. OTA fold sources degenerated by 0.1 V under cascodes on the DDCC fold
   gate, the X stage sized for an 18 uA sink (2.18), sinks of 24 um2 and
   sources of 8 um2 against flicker, 0.4 pF lead MIMs: 127.2, 115.0 and
   134.0 uVrms at tt, ss_cold and ff_hot (signoff run, extracted), and 98.5
   to 132.0 uVrms at the three crossings.

2.12 pfet mirror OTA did not fit at ss_cold
-------------------------------------------

A mirror-loaded OTA without the fold was tried for its lower noise. At ss,
-40 C and 1.62 V a pfet diode of W/L = 20 takes a Vsg of 1.25 V at 15 uA,
which leaves its drain at 0.37 V, while the pair's sources sit at 0.32 V
under a 0.9 V input (pfet test deck and ddccta_ota block bench, schematic).
The pair left saturation and the OTA's current at -250 mV fell to half.
The OTA keeps its folded cascode.

2.13 OTA fold sources in triode
-------------------------------

With 0.2 V of degeneration in the OTA's fold sources, their drains sat at
1.61 V under the cascodes on vbpc, 53 mV below their sources at tt, and
the fold carried 16.6 uA instead of 25 uA (operating point, schematic).
The cascodes now take vbpg, 0.1 V lower, and the degeneration is 0.1 V,
which keeps the sources in saturation at ss, -40 C and 1.62 V.

2.14 Spread of the core's lag moved the trim
--------------------------------------------

With the pairs' Gm doubled, the X loop's lag at f0 grew to 44.5 mrad at
the bp peak at tt, 59.1 at ss and 31.3 at ff, all at 27 C and 1.8 V, so the
trim landed at 1.6269 MHz at ss_cold against 1.624 (trim bench, schematic).
The lag follows the product of the degeneration resistor and the
compensation MIM. A 170 fF lead from x to vcm_buf, as the plan proposed,
cancelled it but took the X loop to 51 deg at ss_lowres, because it loads x
inside the loop. The lead is now taken outside the loop. Two MIMs from vin
to z and from o to z inject sC (vin + o - z) into z, which is sC v(x) of
the ideal conveyor plus a capacitance C at z, so the Z current leads by
w R1 C and tracks the lag over process and passives. With 0.4 pF each, the
core's lag at the bp peak is -2.3, -1.1 and 0.5 mrad at tt, ss and ff
(ac deck at the trimmed codes, 27 C and 1.8 V, schematic). The X-loop
block bench, whose loads are simpler, gives -0.7 to -14.8 mrad over the
six corners at 27 C and 1.8 V, a spread of +/-7.0 mrad (2.20). The tester
target holds the typical part's remainder (0.7 mrad, extracted).

2.15 Q of 1.10 at typical
-------------------------

After pass 6 the trim gave Q = 1.10 at tt and 1.10 at ff_hot. The OTA's
gm lagged by 1.4 deg at 1.6 MHz and its gm came out 5% over 60 uS. A
0.26 pF MIM across the OTA's sources cancels the lag (0.1 to 0.7 deg over
the corners, ddccta_ota block bench), and R1 went from 16.7 to 14.2 kOhm
with the bank resized, so that gm R1 sets Q = 1. The lead MIMs then added
capacitance to z and not to o, and the degeneration went to 8.8 kOhm a side
for Q = 1.01 at tt (trim bench, extracted).

2.16 OTA gm held by the pair's own 1/gm
---------------------------------------

With a common tail and 13.9 kOhm a side the OTA gave 27 uS against a
planned 37 uS, and a fit of two sizes gave 1/gm = 2.06 Rs + 8.3 kOhm
(ddccta_ota block bench, schematic). Each side's resistor is in the
differential path twice and the pair's 1/gm with body effect is larger
than the hand value. The degeneration was set from the fit, and the
pair's share of 1/gm leaves gm R over the corners within about +/-20% in
the block bench. In the whole filter, where the bias current follows
the beta multiplier, Q stays within 0.94 to 1.05 over all six corners.

2.17 THD of 0.86% at ss_cold
----------------------------

With the DDCC pairs at 0.18 V of full scale, lp THD reached 0.86% at
ss_cold against 1%. The z node held 1.96% of THD and o inherited it, and
raising the pairs' degeneration to 20 kOhm in a test cut lp THD to 0.18%
(thd deck with extra probes, topsim at ss_cold, schematic), so the pairs'
nonlinearity does not cancel fully between pair A and pair B at different
common modes. The pairs now have 40 uA tails over 7.5 kOhm (0.3 V full
scale), which gives 0.58% at ss_cold (signoff run, extracted).

2.18 x stopped at 0.72 V
------------------------

With R1 at 14.2 kOhm the x node must sink 17.6 uA at 0.65 V, and the
block bench's y1 sweep left x at 0.716 V at tt (ddccta_dc, schematic). The
sink's cascode gate sat too low for the degenerated sink, which entered
triode at 12.9 uA. The X stage now idles at 6 uA with a 9 uA subtractor
(18 uA of sink), the sinks have 20 kOhm, and vbnc is 0.1 V higher. x
then follows y1 down to 0.655 V at tt, 0.667 V at ss_cold and 0.669 V at
ss_lowres, where R1 and the bias are low (ddccta_dc, schematic), which
leaves 0.23 V of swing below mid-rail at those corners against the 0.25 V
of the plan and 0.17 V at most for the specification's 150 mV input. A ratio of 3 in
the sink mirror was tried first and cost 10 deg of X-loop margin at
ss_lowres, because the d node slows.

2.19 Trim code ran into 127 at ss_lowres
----------------------------------------

The bank was first sized for the ideal node capacitance, 6.45 pF, but the
typical part trimmed to code 56 instead of 49, and ss_lowres needed code
127 (trim bench, schematic). The lead MIMs and the core's output add
capacitance that the generator's outside term missed. The generator now
takes 0.75 pF outside the bank and a target of 6.70 pF, the node
capacitance of the typical part at its trimmed code, and the codes over
the six corners run from 6 at ff_cold to 118 at ss_lowres (signoff run,
extracted).

2.20 Lag figures of the X-loop block bench
------------------------------------------

The block bench's x_lag_deg_1p6mhz is the lag of x behind y1, 3.0 to 4.3 deg
over the six corners, which the lead MIMs are meant to cancel, so it no
longer tells how the trim moves. The bench now also reads the Z current
together with the lead MIM's current against y1, at the corner
(core_lag_mrad_1p6mhz) and at the trim condition of 27 C and 1.8 V
(core_lag_trim_mrad). Only the second enters the trim, and its spread is
the one that Section 4 of the plan holds under +/-10 mrad.

3. Followers and bias
=====================

3.1 Follower noise from a small mirror
--------------------------------------

The first follower gave about 100 uVrms at lp, almost all flicker from a
fold mirror of 1 um2. The mirror is now w=4 l=1 over 24 kOhm, the pair w=80
at 20 uA, and the fold pfets are degenerated by 60 mV. The follower gives
24 uVrms at typical on its own bench, and the lp and vcm followers 24 and
25 uVrms in the whole circuit.

3.2 Degenerated fold starved the bias
-------------------------------------

A 0.25 V drop in the follower's pfet degeneration left the bias devices in
triode at 10 uA, because the pfet threshold is about 1 V. The drop was cut to
60 mV and the current density in the pfets halved.

3.3 Nulling zero under the crossover
------------------------------------

After Cc grew for noise, the old 5.9 kOhm nulling resistor put the zero near
25 MHz, under the bp follower's GBW, and its margin fell to 35 to 47 deg.
The resistor is now 3.9 kOhm.

3.4 Bias current 14% low
------------------------

R_B of l=27 gave 2.16 uA against the 2.5 uA design value. It is now l=24.

3.5 hp follower lost its margin at half the bias
------------------------------------------------

The hp follower was first cut to 2.5 uA with every device and the 3.9 kOhm
nulling resistor unchanged, and gave 53.1 deg at tt and 42.0 deg at
ss_lowres (follower_ac block bench, schematic). The output stage runs in
moderate inversion, so gm6 fell only to 0.59 of its value and 1/gm6 rose
to 2.8 kOhm, which moved the nulling zero from about 2 to about 7 times
the crossover. The nulling resistor now scales with 1/gm6 (8.4 kOhm), and
the hp follower has 61.1 deg at ss_lowres in place (topsim stability).

3.6 Smaller output stages under the old nulling resistor
--------------------------------------------------------

With six output units and 1.8 pF the lp follower had 54.6 deg at
ss_lowres, and the vcm follower with four units and 2.6 pF had 58.9 deg,
both with 3.9 kOhm (block bench, schematic). Cc alone would have needed
2.3 pF for 63 deg in the lp follower, at a larger noise share (3.9). Each
follower now has its own nulling resistor, so that Rz - 1/gm6 puts the
zero near 1.5 times GBW.

3.7 bp follower at ff_cold
--------------------------

The bp follower had 55.7 deg at ff_cold in the block bench with an ideal
10 uA bias, a corner that no bench had run. Cold raises gm1, and high
resistors raise Rz, so the zero flattens the loop gain and the crossover
reaches 111 MHz, among the fold and mirror poles. The nulling resistor was
cut from 3.9 to 3.7 kOhm, which gives 60.9 deg there and 59.8 deg at
ss_lowres. The lag at 1.6 MHz is unchanged (31.7 mrad at tt), so the
tester target stands.

3.8 Nulling zero pulled above the second pole
---------------------------------------------

A larger nulling resistor recovers phase margin cheaply, but it lifts the
crossover with it. The lp follower with 1.35 pF and 6.9 kOhm had 60 deg
at ss_lowres while crossing at 33.5 MHz, close to its second pole of
about 34 MHz. Cc is therefore set first, so that the second pole
(gm6 Cc / (C1 CL + Cc (C1 + CL)), with the input pair's gate in CL) stays
1.3 times over the crossover at ss_lowres, and Rz is set after.

3.9 Bias-leg noise through a smaller output stage
-------------------------------------------------

The noise of mb0 and mbp is common to the input pair and cancels there,
but mp6 copies it to the output, where the loop holds it down by gm1 gm6
/ (2 pi f Cc). Both the copied current and gm6 scale with the unit count,
so this share grows as 1/GBW. The lp follower keeps its input stage, and
its share at lp moved from 24.26 to 24.35 uVrms (topsim noise at tt,
schematic). A smaller Cc would hold it only by breaking the rule of 3.8.

3.10 vcm follower at four units moved the trim
----------------------------------------------

With four output units and 2.05 pF the vcm follower met every phase margin
(66.7 deg at ss_lowres), but the whole-circuit sign-off run trimmed ss_cold
to 1.6282 MHz against 1.624. Its closed-loop output impedance is inductive,
about 2 pi f Cc / (gm1 gm6), and adds about 280 Ohm at f0 in series with
R1, against 90 Ohm at eight units (by hand). That put 10 mrad more lag at
the bp node than the tester target holds (-95.4 against -85.4 mrad at
code 12, sign-off run and topsim trim at ss_cold, schematic). The vcm follower keeps eight units and 1.35 pF. A
smaller vcm follower needs the tester target characterised again.

The trim at ss_cold was already at the edge of a code. With the vcm
follower restored, the hp follower at half the bias still moves it from
code 13 (1.6141 MHz) to code 12 (1.6235 MHz), against 1.624 (topsim trim
at ss_cold, schematic, with and without the hp change).

4. Trim bank and logic
======================

4.1 Unit of 21 fF missed code 127 at cap low
--------------------------------------------

The planned 21 fF unit reached only 0.964 of the required C(127) at cap low.
Each off bit leaves about 1.2 fF per unit in series (bottom-plate wiring and
switch drain), which adds about 0.15 pF to C(0) and forces C_fixed down.
ip/cap_bank.py now solves for the smallest unit that meets both ends, 3.23 um
square (22.85 fF), with a typical code of 48.

4.2 Unknown check failed on known outputs
-----------------------------------------

Icarus 13 returned 1 for $isunknown of a concatenation whose bits were all
known, so the testbench's unknown-output check failed on every cycle. The
testbench uses a reduction XOR compared with 1'bx instead.

4.3 Testbench hang
------------------

With busy never reset, a search could not end and the testbench never
finished. A watchdog now stops it with $fatal after 5000 cycles.

5. Benches
==========

5.1 X loop read through the filter's own loops
----------------------------------------------

The first X-loop bench opened only xs, and its loop gain was 5e-5 at 10 kHz.
The Z copy's current into C1 and the OTA close two more loops through y2 and
y3, which dominate at low frequency. y2 and y3 of the opened copy are now
held at AC ground through 1 GH, with the same DC as in the filter.

5.2 Stability transient twenty times slow
-----------------------------------------

The 1 GH and 1 F parts that open the loop made the step transient take
three minutes. They are altered to 1 nH and 1 fF before the transient.

5.3 Loop gain refused at the start of its sweep
-----------------------------------------------

The phase-margin measure first required a loop gain within 45 deg of
positive at the start of the sweep. A two-stage follower is at -88 deg at
10 kHz, and at ff_hot the in-place loop gain v(out) / (v(in) - v(out)) reads
negative at DC, because the closed-loop gain is a few ppm above one. The
measure now takes only the phase at crossover, in (-360, 0] deg, so that a
loop of the wrong sign gives a negative margin.

5.4 A moving waveform read as settled
-------------------------------------

The settling measure took the last sample as final, so a ramp still moving
at the end of a run passed. A waveform that leaves its band in the last tenth
of the run now fails.

5.5 Benches one code above the trim
-----------------------------------

The decks' .ac search first landed one code above the trim bench's
transient search at tt, ff_cold and ff_hot_lowv (50 against 49 on the
first circuit). A rerun of the trim deck with a 2 ns step instead of 10 ns
also gave code 50, so the transient adds 2 to 3 mrad of numerical lag.
The trim bench keeps its 10 ns step, because a finer one makes every trim
run about five times longer, and the tester target is characterised on the
trim bench. With the reworked core both searches give the same code at
tt, ss_cold and ff_hot (49, 12 and 107, signoff run, extracted).

5.6 No plot named noise2
------------------------

After the trim search, ``setplot noise2`` failed, because ngspice numbers
every plot from one counter and the noise plots became noise7 and noise8.
The deck reads the integrated-noise plot, which is current right after
``noise``.

5.7 A missing phase target passed
---------------------------------

A comparison with a missing .csparam vector is only a warning in ngspice,
so the search would have ended at code 0 with no error. The target is
copied into a control variable first, which is an error when it is
missing, and signoff voids the run.

6. Layout
=========

6.1 No transistors in the GDS
-----------------------------

The kit's device generator leaves its cells on disk only, so placing them
found nothing. The script adds the cell folder to Magic's search path.

6.2 Devices overlapping in the pfet row
---------------------------------------

The code that joined a terminal to the gate reused the variables holding
the device's bounding box, which broke the spacing. The variables were
renamed.

6.3 Via and metal spacing errors
--------------------------------

Terminals of one net 0.4 um apart each landed their own via, and the via
pads stuck out past the metal3 tracks, giving 66 to 200 errors a rule. A
source or drain on the gate's net is joined to the gate on metal2, and the
tracks are 0.34 um wide.

6.4 Thin X-loop margin after extraction
---------------------------------------

The first cut of the first core gave 60.1, 61.6 and 56.5 deg against 74.6,
70.5 and 73.4 deg on the schematic (ddccta configuration, extracted). Long
tracks and trunks loaded m1, x, d, nr, fp and fn by 4 to 6 deg each. The X
stage was placed together at the right end of right-aligned rows, each
trunk runs on the side nearer its terminals, and a net shared by two
neighbouring rows drops straight into the channel below.

6.5 Resistor heads moved the mirror ratios
------------------------------------------

Each series piece of a split resistor adds about 0.9 kOhm of contact-head
resistance in the kit's model, which LVS does not compare. Splitting every
resistor moved the OTA's gain and the sink mirror ratio (1.93 to 1.69),
and the trim at ss_cold reached 1.6258 MHz. Only resistors longer than
28 um are split, and the others are drawn whole and side by side, so the
degeneration resistors of the pairs are not interleaved.

7. Filter model
===============

7.1 OTA gm read as 51 pS
------------------------

The first port deck of the model left vin floating on its wire load after
the lead MIMs were removed, so the operating point failed, ngspice fell
back to a transient operating point and the OTA read 51 pS against 62 uS
(port deck at tt, extracted DDCCTA).
The wire load of vin is dropped from the port deck, and the model fails on
any gmin or source stepping failure or singular matrix in its logs.

7.2 X-loop time constant 0.6% short
-----------------------------------

Each time constant was read from the phase at 1.6 MHz against the phase
at 10 kHz, divided by the angular frequency at 1.6 MHz. The phase at
10 kHz is not zero, so tau came out short by the ratio of the two
frequencies (4.969 ns for 5 ns in the known-answer test). The difference
of the two angular frequencies is now the divisor.

7.3 Model bench shadowed the model package
------------------------------------------

The first model bench was benches/model.py. Python puts the script's own
folder first on its path, so ``from model import blocks`` found the bench
itself and stopped on a circular import. The bench is benches/model_f0.py.

7.4 Whole-filter deck without ROOT
----------------------------------

The model bench's whole-filter deck includes benches/code_search.sp, which
finds the tester target through $ROOT. The bench ran ngspice without it,
and ngspice stopped on the unset variable. The bench now sets ROOT for its
ngspice runs, as signoff does for its plain decks.

7.5 Logic cases expected the code nearest 1.6 MHz
-------------------------------------------------

The first flag tables of the logic bench expected each search to end on
the code whose model f0 lies nearest 1.6 MHz. The tester's target holds
the typical part's lags, so the search ends up to two codes away from that
code at tt, ss_cold, ff_hot, ss_lowres and ff_hot_lowv, and five of eight cases
failed on a correct trim_search (logic bench on the model parameters of
make model-parameters). The expected code is now the highest code whose
flag is raised, and the nearest code is kept in the trim replay record.


8. Margins of the core
======================

The landed core was probed at 1.62 V at both temperature ends, under
mismatch, and for supply injection. The entries below are the failures
that came out and the passes that fixed or did not fix them. "Sign-off
run" means ``signoff run signoff/biquad.toml`` (tt, ss_cold, ff_hot) or
``signoff run signoff/crossing.toml`` (ss_lowres, ff_cold, ff_hot_lowv,
ss_hot, ss_hot_lowres) on the extracted DDCCTA with the other blocks on
the schematic; the final figures are those of the runs of 24 December
2026 on the design as committed.

8.1 OTA fold sources in triode at 1.62 V
----------------------------------------

The operating-margin bench (benches/margin.py, schematic) put the OTA's
fold sources xpfo1 and xpfo2 in triode at every corner at 1.62 V:
-51 mV at ss with low resistors, -32 mV at ff_hot_lowv, -27 mV at ss_hot
and -18 mV at ff_cold. The fold cascodes xpco1 and xpco2 carried 6 to
9 uA in w=8 l=1, biased from xpb6 at 2.5 uA in the same size, so their
larger Vsg was taken from the fold sources' Vds. The OTA had always run
with part of its signal current lost in that output conductance, and
f0 and Q fell together with the supply: 2.2% and 1.9% between 1.98 and
1.62 V at ff, 85 C.

Hand headroom budget of the fold branch at ss, 85 C, 1.62 V, resistors
low (constant-gm bias, so each I x R drop holds over corners while the
currents follow 1/R):

.. list-table::
   :header-rows: 1

   * - from vdd down
     - drop (V)
     - reason
   * - xrfo, 5 kOhm at 20 uA
     - 0.10
     - degeneration against the fold noise
   * - xpfo, w=80 l=2, 26 uA hot with low R
     - 0.13 Vdsat + 0.05
     - 50 mV margin on the gm path
   * - fold-source drain
     - 1.34
     - set by the replica xrbo at 0.30 V below vdd plus the cascode's Vsg
   * - xpco, w=36 l=1 at 7.5 uA, same density as xpbo (w=24 l=1 at 5 uA)
     - Vsg as the replica
     - the cascode takes no more than its replica
   * - o at mid-rail
     - 0.90
     - leaves about 0.4 V on xpco
   * - xno2, the replica's sink, lvt at 5 uA
     - 0.13 Vdsat + 0.05
     - shares what the replica leaves with xpfo

Fix (R24, R26): the OTA fold cascodes get a replica of their own (xno2,
xpbo, xrbo) at their density, the fold sources grow to w=80 l=2 with
1p41 source resistors, and gm is re-centred on 60 uS with 11.4 kOhm of
0p69 degeneration a side. Sign-off runs, smallest Vds - Vdsat on the gm
path at 1.62 V over -40 and 85 C: 57.3 (tt), 58.8 (ss_cold), 55.3
(ff_hot), 53.8 (ss_lowres), 58.8 (ff_cold), 55.3 (ff_hot_lowv), 58.8
(ss_hot) and 53.8 mV (ss_hot_lowres); the smallest device is xpfo1 at
-40 C, or xno2 at 85 C with low resistors. The f0 spread between 1.62 and
1.98 V with the code held is 0.077 to 0.357% over all eight (limit 0.6%).

With the fold sources in saturation, the OTA's gm no longer offsets R1's
temperature drift. The model's drift record (make model-records, 24
December 2026) puts the gm term at +0.56 to +0.72% at -40 C and -1.23 to
-1.27% at 85 C, where the landed core's took back 0.78 to 1.47% at -40 C,
so f0 now drifts -2.84 to -2.90% from 27 to 85 C with the code held. The
held f0 stays 1.5335 to 1.6650 MHz over every sample of every corner and
crossing (sign-off runs), inside 1.52 to 1.68 MHz. A gm that tracks 1/R
over temperature as well as over process is left for a later revision.

The followers' devices under 50 mV, which the bench lists and which the
follower rows cover (R23), at ss_hot: the bp follower's xmbc (-27.5 mV at
-40 C, -60.4 mV at 85 C, by design) and xmpc1 (-36.7 mV at 85 C), and the
hp follower's xmp1 and xmp2 (35.3 to 47.1 mV).

8.2 Bias replicas short of their own margin
-------------------------------------------

With the OTA fold fixed, the bench named the DDCC bias replicas next
(schematic, ss, 85 C): xpb3 at -5.6 mV, xnb6 at +21 mV and xnc2 at
+47 mV. Each replica sits one resistor drop from a rail, and the drops
had been set at 27 C. The drops were cut to what the devices they bias
need at 85 C with low resistors: xrb2 from 200 to 168 kOhm, xrb6 from 140
to 118 kOhm, xrb3 from 110 to 95 kOhm, and xrb1 raised from 100 to 110
kOhm for the X and Z sources. No bias device is now the smallest on the
gm path at any corner (8.1).

8.3 The kit bins by finger width
--------------------------------

The first layout of the new core drew xpf1 and xpf2 in 11 fingers while
the schematic held one wide device. The kit's models are binned by the
width of one finger, so the layout picked another bin: 93.5 uA against
89.0 uA in the fold sources, and the X and Z copies drawn as 2 x 4 um
against the replica xmpr in one 8 um finger had an 18% copy error. The
extracted gm-path margin fell to -39.1 mV at tt. Every split device of
ip/ddccta.sp now carries nf equal to its drawn fingers (xpf w=201.6 nf=24,
xmp, xmpz and xmpr nf=2, and so on), so that schematic and layout use
one bin, and matched copies have equal fingers. The kit's mismatch goes
with the total area (sqrt(l w mult) in its Vth term), so the fingers do
not change the offset sigma.

8.4 Supply ripple through the X loop's compensation
---------------------------------------------------

The landed core passed 1 V on vdd to lp at -38.5 dB at 100 kHz and
-13.0 dB at 1.6 MHz (tt). xcc and xrz held gp to vss above a few hundred
kHz while the sources of xmp, xmpz and xmpr moved with vdd, so the Z copy
injected 13 uA/V into z at 1.6 MHz (R25). The network now returns to vdd
(xcc 4.5 pF, xrz 1.82 kOhm, with the X loop's crossover held).

The block bench benches/blocks/ddccta_supply.sp (with z and o held, each
branch read through a probe source; schematic, tools/blocksim at tt,
ss_cold and ff_hot) gives, per volt of vdd:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - into z at 100 kHz (uA/V)
     - 0.036
     - 0.027
     - 0.038
   * - into z at 1.6 MHz (uA/V)
     - 0.27
     - 0.30
     - 0.24
   * - into o at 1.6 MHz (uA/V)
     - 0.32
     - 0.33
     - 0.33

The pfet and nfet halves of each branch still carry 1.3 to 4.7 uA/V each,
and they cancel. Each pfet gate line, as the fraction of the ripple that
its gate misses against its source at 1.6 MHz (tt to ff_hot): gp 2.1 to
2.4%, vbp 2.6 to 3.0%, pg 2.1 to 2.2%, vbpo 7.8 to 7.9%, vbpc 13.8 to
14.5%, vbpg 13.6 to 14.4%, vbpgo 17.1 to 18.9%. The cascode gate lines miss
most, but a cascode's gate ripple reaches its drain only through its own
output conductance, so none of them sets a row. Sign-off runs: psrr from
vdd to lp 57.1 to 60.8 dB at 100 kHz (limit 40) and 33.6 to 37.2 dB at
1.6 MHz (limit 30) over the eight corners and crossings.

8.5 Noise at ss_hot: three passes
---------------------------------

The hot, high-resistor crossing (ss, 85 C, 1.62 V, resistors and
capacitors high) is the noisiest: high resistors lower every bias
current, and 85 C raises 4kT. Hand budget at that corner against the
project aim of 135 uVrms: core 124, lp and vcm
followers 29 each, R1 26, reference filter 20, the rest 10 (root sum of
squares 135). The schematic noise bench at ss_hot (tools/topsim noise
ss_hot) on the core of 8.1 gave 152.0 uVrms, by group: DDCC tails 63.4,
OTA fold-source resistors 52.9, DDCC fold sources 52.6, OTA degeneration
44.8, X and Z sources 38.2, OTA fold sources 34.6, OTA mirror 31.7, DDCC
pair resistors 30.3, vcm follower 29.3, lp follower 28.7, R1 26.0,
reference filter 20.0.

1. DDCC pairs and tails at 1.4 times the current (56 uA tails over
   5.36 kOhm, the same 0.3 V full scale): 144.2 uVrms (schematic).
2. The above with split devices drawn as fingers (8.3), fold sources at
   l=2 and the DDCC fold mirror degenerated by 4.5 kOhm: 143.6 uVrms
   (schematic), 145.0 uVrms in the sign-off run with the followers of
   8.7 (extracted; crossing run 144.9). Core 134.5, vcm follower 29.4,
   lp follower 29.2, R1 26.0, reference filter 20.0, bias 9.6 uVrms.
3. OTA tail from 25 to 17.5 uA with 9 kOhm of degeneration: 142.3 uVrms
   (schematic), but the OTA gm fell to 65.3 uS off its centre with a
   1.58% spread, so the pass was not kept.

A fourth trial for the offset (8.6, xmp, xmpz and xmpr at 32 um2) gave
143.3 uVrms at ss_hot (schematic): the X and Z sources are thermal there,
not flicker. The aim stays missed at ss_hot only, with 144.9 uVrms
(sign-off run, extracted), and stands in the pending list. The
specification's 150 uVrms holds at every corner and crossing, and the
other seven give 97.3 to 128.0 uVrms. The drops that would cut the
largest groups (fold-source and degeneration resistors) cannot grow at
1.62 V without leaving the 50 mV of 8.1, and power at tt is 1.138 mW, so
62 uW remain for core current.

8.6 Offset: three passes
------------------------

The landed core had an lp offset sigma of 8.5 mV at tt. The offset bench
(benches/blocks/offset_shares.py, schematic) refers every device's kit
sigma to lp by its DC sensitivity, and checks the sum against whole-
filter samples; doc/records/offset_shares.txt is its record.

1. First core of the margins work (8.1 and 8.2 only): 11.2 mV sigma over
   16 extracted samples at tt. Predicted 7.91 mV (schematic), led by the
   OTA fold-source resistors (23%), the DDCC fold sources (15%; 4.7 mV of
   lp per mV of their Vth), the X and Z pfet sources (12%), the DDCC tails
   (11%), the DDCC pairs (9.5%) and the OTA degeneration (9%).
2. The committed core: fold-source resistors in 1p41 (a quarter of the
   sigma per ohm), DDCC fold sources at 403 um2, DDCC pairs at twice the
   area, degeneration in 0p69. Predicted 5.96 mV, whole-filter samples
   3.87 mV over 8 seeds (schematic, the linear sum within 0.35 mV rms of
   each sample). Sign-off runs: -6.3 to +14.2 mV over 8 samples at tt,
   ss_cold and ff_hot (6 of 24 outside +/-10 mV), and -5.9 to +14.1 mV at
   the crossings (10 of 40). The same seeds give nearly the same offset at
   every corner, so two seeds (3 and 7) fail everywhere.
3. X and Z pfet sources (the largest group left, 22%) at four times the
   area, w=16 l=2: predicted 5.45 mV, and the X loop's phase margin at
   ss_lowres fell from 64.7 to 57.1 deg (schematic), about 51 deg after
   the usual 6 deg of extraction. Not kept.

The row needs a sigma near 3.3 mV for 64 samples to sit inside +/-10 mV,
a quarter of today's variance. The remaining variance is spread over ten
groups of 4 to 22% each, the lp and vcm followers included, so every one
of them would need four times its area. The row stands in the pending
list with its best figure.

8.7 Follower current against the core's noise
---------------------------------------------

The four followers drew about 300 uA against 250 uA in the DDCCTA (R27).
A fixed lag or output impedance is trimmed out, so each follower needs
only the current that its spread over corners, its 2 pF load, its phase
margin and its noise share ask. Each output stage was cut from 6 or 8
units to 3 (bp 155 to 110 uA, lp 70 to 55 uA, hp 40 to 28 uA), and the
vcm follower from 8 to 6 units with a 30 uA output stage into R1 and
2 pF (80 to 70 uA). The 30 uA pull-up of the bp follower slews 2 pF at
15 V/us, against 0.5 V/us for a 150 mV sine at 500 kHz. Power at tt went
from 1.291 mW (the core of 8.1 with the landed followers, over the 1.2 mW
limit) to 1.138 mW (sign-off run). The bp follower's lag at the trim flag
grew from 31.8 to 47.8 mrad, spread 35.7 to 63.6 mrad over the corners,
so the tester's phase target was moved (benches/tester_target.sp).
Sign-off runs: trimmed f0 at the trim condition 1.5846 to 1.6124 MHz,
worst follower phase margin 60.3 to 74.1 deg, THD 0.28 to 0.59%, over the
corners that each row covers.

8.8 An operating point read as failed
-------------------------------------

The model's core runs (model/blocks.py) stopped with "no clean operating
point" on the new core, whose ngspice log read "Dynamic gmin stepping
failed" and then "True gmin stepping completed". ngspice tries each
stepping method only after the one before has failed, so the first
message is no failure of the operating point. The log is now read by
clean_operating_point: the point is clean when no transient fallback,
singular matrix or error is logged and the last stepping method that ran
completed. Its cases (a true-gmin rescue, a last method that failed, a
transient fallback) are in tests/cases/op_logs.

8.9 Trims timed out under two sign-off runs
-------------------------------------------

Three f0_mismatch trims of the crossing configuration timed out when the
biquad and crossing configurations ran at once on the same cores. The
bench's time-out is a count of minutes per bench in signoff/benches.toml;
the runs are now made one configuration at a time, as ``make test`` does,
and no trim timed out in the sign-off runs of 24 December 2026.

8.10 Trim runs hung after the tester transient
----------------------------------------------

With one configuration running alone, two of the 24 trim runs of the
biquad configuration (tt sample 2, ss_cold sample 6) still hit the
bench's time-out. Each had finished its d_cosim transient and one to
four of the .ac runs that followed it in the same ngspice process, and
then wrote nothing more for five minutes. The hangs came at different
.ac runs, and none came inside a transient. The trim bench now runs two
decks: the tester's transient alone (search.sp), and a deck with no
digital co-simulation that holds the code for every .ac run (trim.sp).

The transient is also the largest part of a trim run (about 30 of 45 s at
tt), so a mismatch sample now takes its code from the single-point .ac
search of benches/code_search.sp, as the noise, THD, stability, supply
rejection and offset decks do. It also skips the code 0 and code 127
sweeps, which only check the direction of the bank, and the sweeps at 1.62
and 1.98 V, which only the nominal row f0_supply reads. The nominal run of
each corner keeps the tester's transient and runs both searches, and the
row search_match holds them within one code of each other. The two
searches gave the same code at tt, ss_cold and ff_hot in the biquad run of
24 December 2026 (signoff run, extracted core). Over the 22 samples whose
transient finished in that run, 18 gave the same code and 4 a code one
higher from the .ac search (trim runs against the offset deck's search). A
sample's trim run takes about 15 to 20 s in place of 45 to 60 s.

9. Power-down and the leaves
============================

The blocks were recut into the leaves that will be drawn (ddccta with R1,
both lead MIMs and the hp feed; cap_pair; follower_bp, follower_lp and
follower_hp; midrail; bias), and an en pin was added. The entries below
are the budgets written before sizing and the failures met on the way.

9.1 Off-current budget
----------------------

Leakage of one micrometre of gate width with 1.98 V across it and the
gate at its source, at ff and 85 C (one operating point on the kit's
models, 25 December 2026), and at tt for comparison, is given in the
following table.

.. list-table::
   :header-rows: 1

   * - device
     - ff, 85 C (nA/um)
     - tt, 27 C (nA/um)
   * - nfet_01v8, l = 1
     - 0.004
     - 0.002
   * - nfet_01v8, l = 0.15
     - 0.046
     - 0.002
   * - nfet_01v8_lvt, l = 0.5
     - 0.035
     - 0.003
   * - pfet_01v8, l = 1 and l = 4
     - 0.003
     - 0.002
   * - pfet_01v8, l = 0.15
     - 52
     - 0.47
   * - sky130_fd_sc_hd__inv_1 or buf_1, whole cell
     - 0.02 to 0.08
     - 0.002 to 0.008

With en low every branch from vdd to vss holds at least one device with
its gate at its source, so the off current is the leakage of those
devices. Budget by branch at ff, 85 C, 1.98 V, before sizing:

.. list-table::
   :header-rows: 1

   * - branch
     - devices off across the supply
     - budget (nA)
   * - bias
     - 13 output mirrors (260 um, l = 4), beta multiplier, start-up
       series switch, two inverters
     - 5
   * - ddccta
     - sources and sinks, about 400 um at l of 0.5 and more
     - 20
   * - three followers and midrail
     - output pull-ups (240 um, l = 1), tails and mirrors
     - 10
   * - code buffers and en keeper, vccd
     - seven buf_1
     - 1
   * - total
     -
     - 36

The budget is 36 nA against the 10 uA of every corner, and a few nA at tt
against 1 uA, as long as no minimum-length pfet is off across the supply.
At 52 nA/um one such pfet of a few micrometres would take the whole tt
margin at hot corners. The start-up's series switch (xmpsd) is therefore
drawn at l = 0.5, and every pfet that is off in power-down is 0.5 um long
or more.

9.2 Leaves against the landed design
------------------------------------

Every leaf was first checked alone against the block it came from. The
followers keep their phase margins within 0.1 deg, their lag at 1.6 MHz,
THD, noise and step response (block benches at tt, ss_cold and ff_hot,
schematic); the switches add under 1 fF at a2 and vpb. Each bank of
cap_pair held exactly the previous bank's devices and loads before the
bank window of 9.3 was changed. The drawn ddccta with R1, the two lead
MIMs and the hp feed inside passes DRC and LVS (82 devices), and its
X-loop margin rose from 69.5 to 70.3 deg at tt (extracted), because the
hand estimate of 50 fF for the wiring at x gave way to the extraction.

The whole filter before the recut (sign-off runs of 24 December 2026) and
after it (sign-off runs of 25 December 2026), both with the DDCCTA
extracted and the other blocks on the schematic, is compared in the
following table.

.. list-table::
   :header-rows: 1

   * - row
     - tt before / after
     - ss_cold before / after
     - ff_hot before / after
   * - trimmed code
     - 44 / 49
     - 7 / 12
     - 102 / 108
   * - f0 at the trim condition (MHz)
     - 1.5944 / 1.5944
     - 1.6124 / 1.6060
     - 1.5846 / 1.5837
   * - f0 at the corner, code held (MHz)
     - 1.5944 / 1.5944
     - 1.6492 / 1.6425
     - 1.5405 / 1.5397
   * - Q at the corner
     - 0.990 / 0.990
     - 1.008 / 1.008
     - 0.983 / 0.983
   * - f0 spread, 1.62 to 1.98 V (%)
     - 0.188 / 0.188
     - 0.094 / 0.097
     - 0.240 / 0.239
   * - lp noise (uVrms)
     - 123.1 / 123.2
     - 113.2 / 113.3
     - 128.0 / 127.9
   * - lp THD, 150 mV (%)
     - 0.414 / 0.414
     - 0.586 / 0.587
     - 0.282 / 0.284
   * - supply rejection, 100 kHz (dB)
     - 58.1 / 55.8
     - 57.1 / 55.3
     - 57.7 / 55.1
   * - supply rejection, 1.6 MHz (dB)
     - 35.3 / 34.4
     - 33.6 / 32.8
     - 36.7 / 35.8
   * - gm-path margin (mV)
     - 57.3 / 57.3
     - 58.8 / 58.8
     - 55.3 / 55.3
   * - follower phase margin (deg)
     - 70.3 / 70.2
     - 69.6 / 69.4
     - 66.8 / 66.7
   * - X-loop phase margin (deg)
     - 67.4 / 67.2
     - 65.3 / 65.1
     - 66.5 / 66.3
   * - bias settling (us)
     - 0.95 / 0.95
     - 1.23 / 1.23
     - 0.76 / 0.69
   * - power at tt (mW)
     - 1.138 / 1.138
     -
     -

The codes moved up by five or six because the bank's fixed plates shrank
(9.3), and f0 after trim moved by less than one step. With the window of
9.3 left out, the recut alone moved the tt code from 44 to 42 (trim run at
tt, extracted), from the extracted wiring of the lead MIMs (18.6 fF from
y1 to z and 30.5 fF from o to z) that the top level did not carry before.
Supply rejection lost 1 to 3 dB at lp. The pass gate of midrail couples
vdd into vcm_rc through the overlap of its pfet gate, which is held at vdd
by the level buffer while the filter runs (about -67 dB, block bench); the
rows keep 15 dB (100 kHz) and 2.8 dB (1.6 MHz) of margin.

The offset rows are met in both configurations (-5.8 to +6.1 mV over all
64 samples), where 16 of 64 were outside +/-10 mV before. This is not a
design change. The kit draws each device's mismatch in netlist order, so
the recut gave every sample new draws, and the same eight seeds on the
schematic give -5.1 to +10.0 mV at tt on the new netlist against -4.2 to
+6.7 mV on the old one (offset bench, tt, 8 samples, schematic). The
offset probe (benches/blocks/offset_shares.py, tt, schematic) predicts a
sigma of 5.96 mV at lp on the new netlist, as in 8.6, so about one sample
in ten would still fall outside the row.

9.3 Bank ends
-------------

The bank of the landed design trimmed ff_cold to code 0, where f0 reached
only 1.5924 MHz, and ss_lowres to code 114. The window of ip/cap_bank.py
was set by resistor and margin factors at code 0 and code 127, which
missed both real ends. It now sizes the bank from those two parts: the
node capacitance that trims ff_cold (5.431 pF at cap high) must be reached
by code END_CODES, and the one that trims ss_lowres (7.898 pF at cap low)
must be reached by code 127 - END_CODES, with the largest step still
under 0.8%. The following widths of the margin were tried against the
generator's model:

.. list-table::
   :header-rows: 1

   * - END_CODES
     - result
   * - 8
     - no unit meets both ends under a 0.8% step (a 4.25 um unit gives a
       0.86% step at cap high)
   * - 7
     - the same, 0.83% at the smallest unit that reaches code 120
   * - 6
     - the same, 0.81% at the smallest unit that reaches code 121
   * - 5
     - unit 4.11 um, fixed plates 21.66 um, largest step 0.78%

The bank alone then gives C(0) and C(127) of 4.001 and 8.435 pF at cap
typical, 4.476 and 9.671 pF at cap high and 3.551 and 7.299 pF at cap low
(ip/cap_bank.py, schematic values of both banks, which are equal), against
4.207 and 8.705 pF at cap typical for the previous bank.

With END_CODES = 5 the trim bench put ff_cold at code 5 and ss_lowres and
ss_hot_lowres at code 122, exactly five codes from each end (crossing
sign-off run, 25 December 2026, extracted core), so the row bank_ends is
met with no code to spare. A wider margin needs an eighth bit or a larger
step, and was not taken.

9.4 Input range at 250 mV: three passes
---------------------------------------

lp THD for 250 mV peak at 500 kHz misses 1% at ss_cold (1.084%), ff_cold
(1.368%) and ss_hot_lowres (1.102%) (sign-off runs, extracted core). A
probe of the internal nodes at ff_cold (thd deck with extra probes,
schematic) gave a second harmonic of 3.4 mV at o, 2.4 mV at z and 1.5 mV
at x against a third harmonic under 0.2 mV, so the error is even order.
It grows when vin's DC level leaves vcm in either direction (1.59% at
0.85 V and 1.74% at 0.95 V), so it comes from the two DDCC pairs working
at different operating points, as in 2.17. Each pass below was run on the
schematic against the unchanged design (ff_cold 1.378%, ss_cold 1.065%,
ss_hot_lowres 1.122%, noise at ss_hot 144.2 uVrms, power at tt
1.137 mW):

1. Pair degeneration 25% higher (xra and xrb from l = 22.2 to 27.8):
   ff_cold 1.027%, ss_cold 0.597%, but lp noise at ss_hot 154.6 uVrms,
   over the specification's 150.
2. Pair degeneration 12% higher (l = 24.9): ff_cold 1.188%, ss_cold
   0.803%, ss_hot_lowres 1.549%, noise at ss_hot 149.1 uVrms.
3. Pair tails and DDCC fold sources 15% wider at the same degeneration
   (full scale 15% higher): ff_cold 1.126%, ss_cold 0.688%, ss_hot_lowres
   2.037%, power at tt 1.199 mW.

None meets 1% at ff_cold, and the passes that widen the pairs' full scale
make ss_hot_lowres worse, so a second mechanism sets the figure there,
which was not isolated. More full scale costs either the noise row at
ss_hot or the power row at tt. The row stands in signoff/pending with the
figures of the design as committed, and `make input-range` records the
largest amplitude for 1% at every corner.

9.5 Pass gate of the reference filter
-------------------------------------

The transmission gate across the 2 MOhm was first too weak at mid-rail:
at ss_cold and 1.62 V both devices sit near their threshold with body
effect, about 1.1 MOhm per um of width, and vcm_rc took 1.2 us to follow a
step. The devices were widened and the pfet's n-well tied to vcm, which
removes its body effect; vcm_rc now settles to 1 mV in 13 to 311 ns over
the eight corners (midrail_wake block bench). A matched 60/60 gate
injected -1.1 to -3.3 mV when it opened, because the nfet releases about
three times the pfet's charge per um, so the gate is 30 um nfet and 60 um
pfet (-0.46 to +1.05 mV). With the n-well on vdd the well junction
coupled vdd into vcm_rc at -47 dB, which the well on vcm cuts to -67 dB.
The well on vcm needs its own n-well in the layout, and it would
forward-bias only if vcm_rc rose 0.5 V above vcm.

The off-state block bench first read microamps at -40 C: with gmin at
1 fS the operating point fell back to a transient and kept false currents.
Every node of that bench now has a 100 TOhm shunt, and the bench stops on
a negative supply current.

9.6 Wake and power-on
---------------------

On a wake the followers' pull-ups turn on as vpb leaves vdd, before a2
recovers, so vcm_buf rises to about 1.37 V and the outputs to about 1.49 V
for a few hundred ns (midrail_wake block bench, ideal bias). On the whole
filter, from en crossing half its level to lp within 1 mV, the wake takes
1.4 to 2.4 us at every corner and crossing (sign-off runs), against the
project's 10 us. A power-on with en already high settles in 70 to 171 us,
set by vcm_rc charging through 2 MOhm (wake bench, second run), so en
should be held low until vdd and vcm have settled.

9.7 Drawing the ddccta leaf
---------------------------

With the lead MIMs at the left end of the MIM row, the z and o tracks ran
side by side for about 80 um and the extraction put 36.5 fF from o to z.
The MIMs moved to the right end, which gives 30.5 fF. R1 in the bottom
row first pulled x's first track, and its label, into the bottom channel
about 225 um from xs; x is now labelled on its track nearest xs (about
96 um), and the top level's 10 fF covers the tie. In the block benches the
MIMs inside the cell first entered the OTA's lag figure and the X loop's
core lag, so the OTA bench subtracts a copy of the o-to-z MIM's current,
and the core-lag step holds z and o at AC ground.

9.8 Model with R1 and the leads in the core
-------------------------------------------

The model's port deck forces z and o and reads the core's currents, so
with the lead MIMs inside the core those currents held the leads that the
model also adds from the netlist, and c_z, c_o and c_x were read wrong.
model/blocks.py now takes the leads' known currents (their schematic
values) out of the port values before the fit, and the extracted
wiring in parallel with the leads stays in the fitted capacitances. R1's
noise is now part of the core's noise current at z, so the model no
longer adds it as a term of its own. The model's f0 error at the found
code is 0.001 to 0.029% at tt, ss_cold and ff_hot (biquad sign-off run,
25 December 2026).

9.9 Keeper on en
----------------

A resistor to vss as en's pull-down would have to draw well under 1 uA
with en high: at 2 MOhm it still draws 0.9 uA and is 2 mm of
res_high_po_0p35. en is therefore held by a keeper, an nfet (w = 0.42,
l = 8) from en to vss with its gate on off. It conducts only while the
filter is off and draws nothing while en is driven high. With vdd rising
and vccd at 0 V, en starts at 0 V and the unpowered driver's output
junctions keep it near 0 V, so off rises with vdd and the keeper holds en
low. The driver must overcome the keeper's few microamps when it raises
en, which a kit buffer does within nanoseconds.

9.10 A bank test blind to a swap
--------------------------------

The first test of the cap_pair placement moved one unit to the other bank
to check that the checkerboard rule catches it. The move also changed the
banks' unit counts, so the count check failed first and the checkerboard
check never ran. The test now swaps two units of the same bit between the
banks, which only the checkerboard check can catch.

9.11 Block figures missed by the crossing record
------------------------------------------------

The first ``make crossing`` after the recut recorded "no figures" for
benches/blocks/midrail_off.sp at all five crossings. The bench prints
each leaf's branch currents several to a line (bp vdd_pa = ... fold_pa =
...), and the record kept only lines that begin with a figure. The
Makefile's pattern now also takes a figure after a space or comma, and the
record was rewritten (25 December 2026, schematic). The wider pattern also
keeps the bias_startup bench's failed "th_slow" measure lines, which the
bench leaves to its own fallback and which were there before.

10. Loop margins at the low-supply crossings
============================================

10.1 Loop gains read without the break's load
---------------------------------------------

The stability bench read the X loop as -v(x)/v(xs) with the loop opened
by 1 GH and 1 F, so nothing stood on x in place of the xs input that the
break removes (the 80 um gate of mb2 and its wiring). It read each
follower as v(out) / (v(in) - v(out)), which equals the loop gain only
for a stiff input, and the hp follower is fed from x through 30 kOhm.
Both read high, the X loop by 6 to 9 deg and the hp follower by about
9 deg, and both rows passed at every crossing. The X-loop block bench of
the drawn core stood a 45 fF capacitor in for the removed gate.

Every loop is now opened by a 0 V source in series with a current source
into its driving side, each driven in turn, and the loop gain is
(Tv Ti - 1) / (Tv + Ti + 2), which keeps both sides' loading. The
followers and the vcm follower gained a sense input, tied to the output
in biquad.sp, so that the bench opens them in the whole filter. With the
old circuit the bench gave 50.62 deg for the X loop at ss_lowres, 54.35
at ss_hot_lowres and 54.28 at ff_hot_lowv, and 54.05 deg for the hp
follower at ss_lowres (signoff sim, extracted core). The block bench of
the drawn core read 64.35, 64.50 and 61.46 deg at tt, ss_cold and ff_hot,
against 70.3, 70.9 and 67.1 with the stand-in.

10.2 X loop and hp follower: six passes
---------------------------------------

The X stage sinks through the d node, which mirrors I(mpr) into mn at
2:1. At tt nd carries 2.97 uA with gm = 52.8 uS (schematic operating
point), so with 40 kOhm of degeneration it shows about 17 uS, and the
gates of nd, mn and mnz put 0.31 pF on d, 0.37 pF with wiring and drains.
That pole sits near 7 MHz. Below it the sinks carry two thirds of the X
stage's transconductance (gm of mp 68 uS, of mpr 71 uS, doubled by the
mirror), and above it one third, so the doublet takes 25 to 30 deg near
the crossover at 15 to 20 MHz. At the low-resistor corners the
constant-gm bias runs highest and the crossover moves up to 18 to
21 MHz. The hp follower crosses at 10 MHz there, with its Miller MIM at
cap low, and its input presents a phase-shifted load to x through the
30 kOhm near its own crossover.

Each pass was probed with the double-injection deck on the extracted core,
at the codes of the committed design's trims, and the passes that went on
were trimmed with signoff sim:

1. Compensation zero lower (xrz from 2.1 to 3.5 kOhm): X loop 57.7 deg
   at ss_lowres, 56.2 deg once the hp follower's nulling resistor went to
   18.9 kOhm. Too thin.
2. Compensation from 4.5 to 6 pF: X loop 60.2 deg at ss_lowres, but the
   core's lag at f0 moved by 23 mrad in the block bench, which moves the
   trim and Q. Left out.
3. 0.3 pF from the hp feed to vss with the lead MIMs cut to 0.09 pF: X
   loop 65.0 deg and hp follower 65.7 deg, but Q at tt fell from 0.990 to
   0.909 and the code rose by 10, past the bank's end at ss_lowres. The Z
   copy repeats the shunt's current sC v(x) into z as an ideal lead, while
   xclead2 also lags the OTA's output by sC z, and that lag was lost.
   With 0.15 pF and xclead1 at 0.25 pF Q was 0.958, and 0.972 with the
   OTA's source MIM cut to 0.17 pF. Returned to z instead of vss, the
   shunt doubled the lead and the trim landed at 1.519 MHz. Left out.
4. Smaller hp follower pair (40 or 20 um for 80 um): X loop 54.5 to
   55.6 deg at ss_lowres, because a lighter x crosses higher.
5. Sink degeneration bypassed by 0.4 pF across rsn and rsnz and 0.2 pF
   across rsd (8 ns, 20 MHz), which keeps the 2:1 ratio at every
   frequency, with xrz at 2.8 kOhm and the hp follower's nulling resistor
   at 18.9 kOhm: X loop 61.92 deg and followers 60.27 deg at ss_lowres,
   Q 0.993 at tt, lp noise at ss_hot 144.75 uVrms. ff_cold then trimmed
   to code 4, one code inside the bank's end (row bank_ends, 5 codes),
   with the .ac and transient searches a code apart. The larger xrz
   leads T at f0 by about 2 deg more at res and cap high, and ff_cold sat
   5 to 7 mrad from its flag's decision with the old core. Each trimmed
   pass with xrz above 2.1 kOhm (l = 1.3, 1.4 and 1.8), and the bypass
   doubled (0.4 pF on rsd) with xrz unchanged, moved ff_cold to code 4 as
   well. Left out.
6. The bypass of pass 5 with xrz unchanged: ff_cold at code 5 (6.96 mrad
   of flag margin before, 5.37 after, .ac search) and ss_lowres at 122.
   The hp follower's nulling resistor went from 14.8 to 16.9 kOhm, which
   moves its zero onto the output pole at the low-cap corners (18.9 kOhm
   gives the hp follower 1.3 deg more and the X loop 0.7 deg less). X
   loop 57.9 deg and hp follower 58.3 deg at ss_lowres in the probe deck.
   Taken.

The bank's window keeps no code to spare at ff_cold and ss_lowres (9.3),
and the search at ss_lowres stands 1.2 to 2.2 mrad from code 123, so
every change that moves the core's lag at f0 by a few mrad is checked
against row bank_ends at both ends. The figures of the committed design
are in the README and the datasheet.

The three bypass MIMs gave every mismatch sample new draws. With them the
offset row misses by one sample at every corner and crossing (sample 5,
-10.4 to -14.7 mV), while the nominal offset at tt is -0.09 mV, seed 2
gives -6.4 to +7.6 mV at tt, and the core without them gave -5.5 to
+5.0 mV with the same seeds. The predicted sigma of 5.96 mV (8.6) leaves
about one sample in ten outside, so the row stands in signoff/pending
again.
