======================
tekra-biquad datasheet
======================

1. Description
==============

tekra-biquad is a trimmed anti-alias filter for the ADC of a SKY130
microcontroller. It gives lowpass, bandpass and highpass outputs at once,
with f0 = 1.6 MHz and Q = 1. The core is one differential difference
current conveyor transconductance amplifier (DDCCTA) with a grounded R1,
C1 and C2, after High-Input Impedance Voltage-Mode Multifunction Filter
Using a Single DDCCTA and Grounded Passive Elements, Section 3. The input
drives y1, y2 is tied to z and y3 to o, R1 runs from x to a buffered copy
of vcm, and C1 and C2 are the trim banks at z and o. Then hp is taken at x,
bp at z and lp at o, and the denominator is

::

    D(s) = s^2 R1 C1 C2 + s C2 + gm
    f0 = sqrt(gm / (R1 C1 C2)) / 2 pi        Q = sqrt(gm R1 C1 / C2)

R1 is 14.2 kOhm of res_high_po, gm is 60 uS, and z and o each carry
6.7 pF at the trimmed code of the typical part. A constant-gm bias makes
the OTA's gm track res_high_po, so Q depends on resistor ratios alone and
f0 follows 1 / (R C). Two lead MIMs of 0.4 pF, from vin and from o into z,
cancel the lag of the X loop at f0 outside that loop.

Two binary MIM banks on C1 and C2, drawn as one common-centroid array,
take a 7-bit code. The code is found once on the production tester at
27 C and 1.8 V by a successive-approximation search in SystemVerilog
(trim_search), and is then held over supply and temperature. Three
two-stage Miller followers drive the ADC, and a fourth buffers vcm for the
return of R1. An en pin turns every analog block off and leaves the
outputs high impedance, while the code is held on vccd.

The block diagram is shown below.

::

    en ──► bias (level buffer on vdd, keeper) ──► on, off and bias currents to every leaf
    vin ──► y1 ┌──────────── ddccta (R1, lead MIMs, hp feed inside) ───────────┐
               │ y2 ◄─ z ─┬─ C1 ┐                                               │
               │ y3 ◄─ o ─┼─ C2 ┘ cap_pair (both banks, one array)              │
               │       x ─ R1 ─► r1_return ─ vcm_buf    z ─► follower_bp ─► bp  │
               │       x ─ 30 kOhm ─► hp_feed ─► follower_hp ─► hp              │
               │                                       o ─► follower_lp ─► lp  │
               │ ref ◄── vcm_rc                                                 │
               └────────────────────────────────────────────────────────────────┘
    vcm ──► midrail: vcm follower ─► vcm_buf, 2 MOhm and 10 pF (pass gate in power-down) ─► vcm_rc
    trim_search ──► code[6:0] ──► kit buffers on vccd ──► cap_pair

Every block is a leaf of its own: ddccta, cap_pair, follower_bp,
follower_lp, follower_hp, midrail and bias. The DDCCTA is drawn in Magic
from the PDK's device generators. The other leaves are schematics with
junction areas and estimated wire loads, and the code buffers and the
level buffer are the PDK's standard cells. Each follower, the vcm follower
included, brings its feedback input out as a sense pin, which the top
level ties to its output.

2. Pins
=======

The pins of the biquad (ip/biquad.sp) are listed in the following table,
with the voltage range over which each is specified.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 62

   * - pin
     - direction
     - range (V)
     - function
   * - vin
     - input
     - 0.65 to 1.15
     - filter input, drives y1 of the DDCCTA. 0.9 V +/-0.25 V is the input
       range of Section 4.4, which holds for tones at 500 kHz only, and
       150 mV peak is the specification's THD level.
   * - vcm
     - input
     - 0.9
     - mid-rail reference. The vcm follower buffers it into vcm_buf, which
       returns R1 only, and an 8 kHz res_high_po and MIM filter takes it to
       the OTA's reference. It must be settled before en rises.
   * - lp
     - output
     - 0.65 to 1.15
     - lowpass output, inverting about vcm, from o through its follower;
       high impedance while en is low
   * - bp
     - output
     - 0.65 to 1.15
     - bandpass output, from z through a follower at twice the bias; high
       impedance while en is low
   * - hp
     - output
     - 0.65 to 1.15
     - highpass output, from x through 30 kOhm and its follower; high
       impedance while en is low
   * - en
     - input
     - 0 to vccd
     - enable on vccd levels, 1 = on. Two kit inverters on vdd take it to
       vdd levels. A keeper inside the macro holds it low while the filter
       is off, so that a vccd that is down means power-down.
   * - code[6:0]
     - input
     - 0 to vccd
     - trim code on vccd levels (code0 is the LSB). Each bit drives a
       non-inverting kit buffer (sky130_fd_sc_hd__buf_1), and a bit of 1
       switches its MIM into both banks. The code is held while en is low.
   * - vdd
     - supply
     - 1.62 to 1.98
     - analog supply
   * - vccd
     - supply
     - 0, or 1.62 to 1.98
     - supply of the code buffers and of en's driver. It may be down while
       vdd is up; the filter is then off.
   * - vss
     - ground
     - 0
     - ground of every block, and the only net of the DDCCTA that taps the
       substrate

3. Operating conditions
=======================

The IP is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply, vdd and vccd (vccd may also be 0 with en low)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - vcm
     -
     - 0.9
     -
     - V
   * - signal level at vin and at every output
     -
     - 0.9
     -
     - V
   * - load on each of lp, bp and hp
     -
     - 2
     -
     - pF
   * - tester clock period during the trim
     -
     - 4
     -
     - us

The trim is made at 27 C and 1.8 V on every part.

4. Electrical characteristics
=============================

The figures of this section come from one ``signoff sim`` run of every
bench of signoff/biquad.toml (corners) and of signoff/crossing.toml
(crossings) on 25 December 2026, after the loop-margin change of
tekra-biquad design notes, Section 10. In both, the DDCCTA is simulated from its
Magic extraction and the bias, cap_pair, followers, midrail and code
buffers from their schematics. signoff labels these runs "on the
schematic", because not every block is drawn. The phase margins and
offsets are taken from the clean-clone CI run of the same day, in which
the stability deck places the filter once and the trim runs give the
offsets (the offsets equal those of the earlier offset deck sample for
sample). Only a run whose last line
reads SIGNOFF PASS is signed off; both configurations end SIGNOFF OPEN,
with the rows that miss (the 250 mV THD row at ss_cold, ff_cold and
ss_hot_lowres, the noise aim at ss_hot, and the offset row by one sample
at every corner and crossing) in signoff/pending. The limits
are the specification's, except for rows marked "project", which are the
project's own figures as an ADC front end. At each corner the code is found
at 27 C and 1.8 V and then held at the corner's supply and temperature. The
nominal part runs the tester's transient search with trim_search in
Icarus, and a mismatch sample the same search as single-point .ac runs
(benches/code_search.sp). The row search_match holds the two searches
within one code of each other on the nominal part.

4.1 Corners
-----------

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors
low). Their figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - trimmed code
     -
     - 49
     - 12
     - 108
     -
   * - codes from the nearer end of the bank, project
     - 5 min
     - 49
     - 12
     - 19
     - met
   * - codes between the transient and .ac searches, project
     - 1 max
     - 0
     - 0
     - 0
     - met
   * - f0 at the trim condition (MHz)
     - 1.576 to 1.624
     - 1.5937
     - 1.6057
     - 1.5830
     - met
   * - f0 at the corner, code held (MHz)
     - 1.52 to 1.68
     - 1.5937
     - 1.6425
     - 1.5389
     - met
   * - f0 over 8 fixed-seed mismatch samples, code held (MHz)
     - 1.52 to 1.68
     - 1.5899 to 1.5992
     - 1.6404 to 1.6575
     - 1.5350 to 1.5416
     - met
   * - Q at the corner
     - 0.85 to 1.15
     - 0.987
     - 1.004
     - 0.980
     - met
   * - Q over 8 fixed-seed mismatch samples
     - 0.85 to 1.15
     - 0.977 to 0.999
     - 0.996 to 1.016
     - 0.971 to 0.991
     - met
   * - f0 spread from 1.62 to 1.98 V, code held (%), project
     - 0.6 max
     - 0.183
     - 0.084
     - 0.237
     - met
   * - lp noise, 1 kHz to 2 MHz (uVrms)
     - 150 max
     - 123.1
     - 113.1
     - 127.9
     - met
   * - lp noise, project aim (uVrms)
     - 135 max
     - 123.1
     - 113.1
     - 127.9
     - met
   * - lp noise at tt, stretch goal (uVrms)
     - 80 max
     - 123.2
     -
     -
     - missed
   * - lp THD, 150 mV peak at 500 kHz (%)
     - 1.0 max
     - 0.414
     - 0.586
     - 0.284
     - met
   * - lp THD, 250 mV peak at 500 kHz (%), project
     - 1.0 max
     - 0.621
     - 1.083
     - 0.372
     - missed at ss_cold, pending
   * - rejection from vdd to lp at 100 kHz (dB), project
     - 40 min
     - 55.5
     - 54.9
     - 54.8
     - met
   * - rejection from vdd to lp at 1.6 MHz (dB), project
     - 30 min
     - 33.6
     - 32.0
     - 35.0
     - met
   * - lp offset, vin at 0.9 V, 8 fixed-seed mismatch samples (mV), project
     - -10 to 10
     - -12.6 to 1.2
     - -10.5 to 1.9
     - -14.7 to 0.8
     - missed by one sample at each, pending
   * - smallest Vds - Vdsat on the gm path at 1.62 V, -40 and 85 C (mV), project
     - 50 min
     - 57.3
     - 58.8
     - 55.3
     - met
   * - worst follower phase margin (deg)
     - 55 min
     - 68.3
     - 68.4
     - 64.9
     - met
   * - X-loop phase margin in place (deg)
     - 55 min
     - 66.6
     - 65.4
     - 64.9
     - met
   * - bias settling after a 1 us or 100 us supply ramp, en high (us)
     - 20 max
     - 0.95
     - 1.23
     - 0.79
     - met
   * - current from vdd and vccd with en low (uA), project
     - 1 max at tt, 10 max
     - 0.0014
     - 0.0004
     - 0.0079
     - met
   * - current with en low, vdd 1.98 V, vccd 0 or 1.62 V (uA), project
     - 10 max
     - 0.0017
     - 0.0007
     - 0.0077
     - met
   * - first wake, en rising 5 us after the supply ramp, to lp within 1 mV
       of its value at 46 us (us), project
     - 10 max
     - 1.77
     - 2.43
     - 1.41
     - met
   * - idle power from both supplies (mW)
     - 1.2 max
     - 1.138
     -
     -
     - met

Noise is integrated by ``.noise`` over the lp output. The stretch goal of
80 uVrms is missed at 123.1 uVrms and gates nothing. The noise groups and
the hand budgets are recorded in tekra-biquad design notes, Sections 2.10
and 8.5. Power and the stretch goal are specified at tt only. The
project's aim for f0 under mismatch is within +/-4% of 1.6 MHz at every
sample; it is missed at ff_hot by three samples, down to 1.5350 MHz
(-4.06%). Rejection is read at lp with 1 V of AC on vdd, vin and vcm held.
The offset is lp minus vin with vin at 0.9 V DC. Its sigma is about 6 mV
(tekra-biquad design notes, Sections 8.6 and 9.2), so whether the row is
met depends on the draws of its 8 samples. In these runs sample 5 misses
at every corner and crossing (-10.4 to -14.7 mV), and the row stands in
signoff/pending. The 250 mV THD row is the input range of Section 4.4.
Both phase margins are read from the loop gain by double injection at the
break, a 0 V source in series and a current source into the driving side,
so that both sides keep their loading. The X loop is opened between x and
xs with y2 and y3 held at AC ground, and each follower at its sense pin in
the whole filter.

THD at ss_cold over 8 fixed-seed mismatch samples (``make thd-mismatch``,
DDCCTA extracted, the other blocks on the schematic) was 0.53 to 0.66% in
the run of 25 December 2026, after the loop-margin change.

4.2 Crossings
-------------

The crossings of process against passives and supply are ss_lowres (ss,
1.62 V, -40 C, resistors and capacitors low), ff_cold (ff, 1.98 V, -40 C,
resistors and capacitors high), ff_hot_lowv (ff, 1.62 V, 85 C, resistors
and capacitors low), ss_hot (ss, 1.62 V, 85 C, resistors and capacitors
high) and ss_hot_lowres (ss, 1.62 V, 85 C, resistors and capacitors low).
Their figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 9 9 9 9 9 15

   * - figure
     - limit
     - ss_lowres
     - ff_cold
     - ff_hot_lowv
     - ss_hot
     - ss_hot_lowres
     - status
   * - trimmed code
     -
     - 122
     - 5
     - 108
     - 12
     - 122
     -
   * - codes from the nearer end of the bank, project
     - 5 min
     - 5
     - 5
     - 19
     - 12
     - 5
     - met
   * - codes between the transient and .ac searches, project
     - 1 max
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - f0 at the trim condition (MHz)
     - 1.576 to 1.624
     - 1.5842
     - 1.5995
     - 1.5830
     - 1.6057
     - 1.5842
     - met
   * - f0 at the crossing, code held (MHz)
     - 1.52 to 1.68
     - 1.6146
     - 1.6377
     - 1.5353
     - 1.5571
     - 1.5356
     - met
   * - f0 over 8 fixed-seed mismatch samples (MHz)
     - 1.52 to 1.68
     - 1.6108 to 1.6193
     - 1.6369 to 1.6514
     - 1.5313 to 1.5379
     - 1.5534 to 1.5674
     - 1.5303 to 1.5397
     - met
   * - Q at the crossing
     - 0.85 to 1.15
     - 0.961
     - 1.012
     - 0.982
     - 1.002
     - 0.967
     - met
   * - f0 spread from 1.62 to 1.98 V (%), project
     - 0.6 max
     - 0.354
     - 0.133
     - 0.237
     - 0.073
     - 0.274
     - met
   * - lp noise, 1 kHz to 2 MHz (uVrms)
     - 150 max
     - 97.3
     - 116.5
     - 127.1
     - 144.7
     - 124.3
     - met
   * - lp noise, project aim (uVrms)
     - 135 max
     - 97.3
     - 116.5
     - 127.1
     - 144.7
     - 124.3
     - missed at ss_hot, pending
   * - lp THD, 250 mV peak at 500 kHz (%), project
     - 1.0 max
     - 0.510
     - 1.367
     - 0.342
     - 0.331
     - 1.101
     - missed at ff_cold and ss_hot_lowres, pending
   * - rejection from vdd to lp at 100 kHz (dB), project
     - 40 min
     - 55.0
     - 55.6
     - 55.4
     - 55.6
     - 57.9
     - met
   * - rejection from vdd to lp at 1.6 MHz (dB), project
     - 30 min
     - 34.8
     - 32.1
     - 34.6
     - 32.5
     - 35.4
     - met
   * - lp offset, 8 fixed-seed mismatch samples (mV), project
     - -10 to 10
     - -10.4 to 2.1
     - -12.1 to 0.6
     - -13.7 to 1.8
     - -13.3 to 1.5
     - -13.3 to 1.7
     - missed by one sample at each, pending
   * - smallest Vds - Vdsat on the gm path (mV), project
     - 50 min
     - 53.8
     - 58.8
     - 55.3
     - 58.8
     - 53.8
     - met
   * - worst follower phase margin (deg)
     - 55 min
     - 58.3
     - 72.5
     - 64.8
     - 70.3
     - 62.8
     - met
   * - X-loop phase margin in place (deg)
     - 55 min
     - 57.9
     - 70.6
     - 61.9
     - 69.3
     - 61.9
     - met
   * - current from vdd and vccd with en low (uA), project
     - 10 max
     - 0.0004
     - 0.0008
     - 0.0068
     - 0.0040
     - 0.0040
     - met
   * - current with en low, vdd 1.98 V, vccd 0 or 1.62 V (uA), project
     - 10 max
     - 0.0007
     - 0.0008
     - 0.0077
     - 0.0049
     - 0.0049
     - met
   * - first wake, en rising 5 us after the supply ramp, to lp within 1 mV
       of its value at 46 us (us), project
     - 10 max
     - 1.64
     - 2.07
     - 1.89
     - 2.28
     - 1.59
     - met

The project's aim for f0 under mismatch, +/-4%, is missed at ff_hot_lowv
by six samples, down to 1.5313 MHz (-4.29%), and at ss_hot_lowres by four,
down to 1.5303 MHz (-4.36%). The 150 mV THD row, start-up and power are
not rows of the crossing configuration. The block and whole-filter benches
were run once at the crossings on the schematic by ``make crossing``
before the loop-margin change, and their output is recorded in
doc/records/crossing.txt. That record was not re-run after the change.

4.3 Power-down
--------------

With en low every analog leaf is off and draws only leakage. The bias's
pfet gates go to vdd and its nfet gates to vss, its start-up is opened in
series and its internal node clamped, every follower's output stage is
off so that lp, bp and hp are high impedance, and the vcm follower is off.
A pass gate across the 2 MOhm of the reference filter closes and ties
vcm_rc to the vcm pin, so that the first wake after power-on does not wait
for the filter's 20 us time constant. trim_search and the code buffers stay
on vccd and hold the code. A keeper on en, on only while the filter is
off, draws nothing while en is driven high and holds en low when vccd is
down.

The power-down figures of the runs of Section 4 are given in the
following table. The current is taken after a 1 us supply ramp with en
low, averaged from 40 to 50 us, from vdd and vccd together (the bench
prints each supply and the voltage on en). The split-supply case holds vdd
at 1.98 V with vccd at 0 V or 1.62 V, at every corner and crossing.

.. list-table::
   :header-rows: 1
   :widths: 46 14 20 20

   * - figure
     - limit
     - worst corner
     - range over all eight
   * - current with en low at tt (uA)
     - 1 max
     - 0.0014 (tt)
     -
   * - current with en low (uA)
     - 10 max
     - 0.0079 (ff_hot)
     - 0.0004 to 0.0079
   * - current with en low, vdd 1.98 V, vccd 0 or 1.62 V (uA)
     - 10 max
     - 0.0077 (ff_hot)
     - 0.0007 to 0.0077
   * - en with vccd at 0 V (mV)
     -
     - 0.0006
     -
   * - first wake, en rising 5 us after the supply ramp, to lp within 1 mV
       of its value at 46 us, vin at 1.0 V (us)
     - 10 max
     - 2.43 (ss_cold)
     - 1.41 to 2.43
   * - power-on with en high, vdd at 90% to lp within 1 mV (us)
     -
     - 171 (ff_cold)
     - 68 to 171

A power-on with en already high waits for vcm_rc to charge through the
2 MOhm, so en should be held low until vdd and vcm have settled. A wake
after the filter has run and been powered down fails the 10 us row,
because vcm_rc returns to vcm with the reference filter's 20 us time
constant. The off-current budget by branch is in tekra-biquad design
notes, Section 9.1. The planted fault that leaves the start-up
active in power-down raises the off current to 1.5 to 3.6 mA (2.97 mA at tt) and is
caught by the off-current row.

4.4 Input range
---------------

The input range is the largest sine at vin, at 500 kHz about 0.9 V, for
which lp THD stays at 1% or less. The project's row holds 250 mV peak at
every corner and crossing, one transient each. ``make input-range`` finds
the amplitude at 1% by seven bisection steps between 100 and 500 mV peak
at each corner and writes doc/records/input_range.txt, failed runs
included. Its figures (25 December 2026, DDCCTA extracted, the other
leaves on the schematic) come from before the loop-margin change and were
not re-run after it. The THD at 250 mV comes from the runs of Section 4.
Both are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - corner
     - 1% THD at (mV peak)
     - THD at 250 mV (%)
     - 250 mV row
   * - tt
     - 359
     - 0.621
     - met
   * - ss_cold
     - 237
     - 1.083
     - missed
   * - ff_hot
     - 355
     - 0.372
     - met
   * - ss_lowres
     - 309
     - 0.510
     - met
   * - ff_cold
     - 205
     - 1.367
     - missed
   * - ff_hot_lowv
     - 425
     - 0.342
     - met
   * - ss_hot
     - 346
     - 0.331
     - met
   * - ss_hot_lowres
     - 244
     - 1.101
     - missed

The distortion is mostly second harmonic and comes from the two DDCC
pairs working at different operating points. Three sizing passes that
widened the pairs' full scale are recorded in tekra-biquad design notes,
Section 9.4: each either broke the 150 uVrms noise row at ss_hot or the
1.2 mW power row at tt, or did not bring ff_cold under 1%. The row stands
open in signoff/pending at ss_cold, ff_cold and ss_hot_lowres.

The input range holds for tones at 500 kHz. Tones of 250 mV peak at f0
and above, or out of band, fail, because the DDCC fold starves on one
half-cycle when y1 - y2 carries most of the tone. lp then distorts and its
DC level moves, and at ss_cold the response breaks up. At -40 C and 1.62 V
a 150 mV tone at 5 MHz already moves lp's DC level, and at ss_cold a
150 mV tone at f0 exceeds 1% THD.

5. Trim procedure
=================

5.1 Sequence
------------

The part is trimmed once on the production tester at 27 C and 1.8 V. The
tester drives a 1.6 MHz sine of 50 mV peak about 0.9 V into vin through its
pad path (50 Ohm source, then 500 Ohm into 5 pF at vin) and runs
trim_search on its own clock. A larger drive makes bp lag and moves the
code. The tester raises rst_n, drops it and releases it, so that the
asynchronous reset sees a falling edge. It raises start after the first
rising clock edge that follows the reset, because trim_search takes start
only on a 0-to-1 change seen while it is not busy.
The next edge sets the code to 64, and each of the seven edges after it
decides one bit, MSB first. done rises with the seventh decision. Code and
done then hold until the next accepted start, even if start stays high,
and load copies a stored code from code_in while trim_search is idle.

5.2 Flag
--------

The tester senses the vin and bp pins through matched paths and correlates
both against the 1.6 MHz drive in quadrature over two whole cycles. This
rejects offset, and because the phase of bp is taken relative to vin at the
pins, the delay of the pad and cable paths cancels. The flag is 1 when the
phase of bp leads the phase target, which means that f0 is above the
target and more capacitance is needed, so the trial bit is kept. The phase
target is the lag of the typical part at f0 plus half a code step, so that
the one-sided search lands centred. Its terms (benches/tester_target.sp)
are given in the following table.

.. list-table::
   :header-rows: 1

   * - term
     - value (mrad)
   * - lag of the bp follower at f0
     - 47.8
   * - remainder of the core's lag after the lead MIMs
     - 0.7
   * - half a code step
     - 7.2
   * - phase target of bp against vin
     - -55.7

5.3 trim_search
---------------

The ports of trim_search (rtl/trim_search.sv) are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - function
   * - clk
     - input
     - tester clock, decisions on the rising edge
   * - rst_n
     - input
     - asynchronous reset, active low. Leaves code at 0 and busy and done
       low, and a start held through it is not taken as a request.
   * - start
     - input
     - a 0-to-1 change while not busy starts a search and clears done
   * - flag
     - input
     - tester's flag. 1 keeps the trial bit, 0 clears it.
   * - load
     - input
     - copies code_in into code while not busy, and is ignored during a
       search
   * - code_in[6:0]
     - input
     - stored code for load
   * - code[6:0]
     - output
     - trim code to the code pins of the biquad
   * - busy
     - output
     - high from the accepted start until the seventh decision
   * - done
     - output
     - high after the seventh decision, until the next accepted start or
       reset

5.4 Timing
----------

The timing of the trim is given in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - clock period
     - 4 us
   * - decisions
     - 7
   * - settling allowed after each code change (seven time constants of
       2Q / w0)
     - 1.5 us
   * - start of the correlation window after each rising edge, in the
       trim bench
     - 1.6 us
   * - correlation window, two cycles of 1.6 MHz
     - 1.25 us
   * - search, from the edge that takes start to done
     - 28 us

The trim bench clears the correlators 50 ns after each edge, so the flag
that an edge takes was formed from the code set at the edge before it.

5.5 Trim run of the whole circuit
---------------------------------

The figure below shows the code during one run of ``signoff sim
signoff/biquad.toml trim --corner tt --samples 0``, written by
doc/datasheet_plots.py from the run's trim_code.data. The whole circuit is
simulated on transistors in ngspice with the DDCCTA extracted, and
trim_search runs in Icarus Verilog through d_cosim. The tester is the
model of benches/tester.sp, with the drive of Section 5.1. The search ends
on the tt code of Section 4.1, and the run gives the same f0 at the trim
condition, f0 at the corner and Q as that table.

.. image:: datasheet_trim.png
   :alt: trim code against time in the trim run at tt

6. Filter model
===============

6.1 Equations
-------------

The filter model (model/biquad.py) solves the node equations at x, z and o
with the port equations of the DDCCTA after High-Input Impedance
Voltage-Mode Multifunction Filter Using a Single DDCCTA and Grounded
Passive Elements, Sections 3 to 5. To these it adds the X loop's time
constant, the X-terminal resistance and the capacitance at x, the OTA's
excess phase, the conductance and capacitance of z and o, and the lead MIMs
as capacitors between their nodes. Each output reaches its pin through its
follower as one pole. f0 is taken at the peak of the magnitude of bp, as
the trim bench takes it, and Q as f0 over the -3 dB bandwidth of bp. With
ideal ports the denominator is the one of Section 1. The model also gives
the tester's flag at every code, the search on it, and the lp noise of each
source.

The figure below shows the model's responses at tt and its trimmed code.

.. image:: datasheet_responses.png
   :alt: lp, bp and hp magnitude at tt, code 49, from the model

6.2 Parameters
--------------

The parameters come from a port run of the core in place (model/blocks.py).
The top level is simulated with cap_pair removed and z and o forced, and
each of y1, y2, y3, z, o and x is driven in turn at 10 kHz and 1.6 MHz,
once at the corner's supply and temperature and once at the trim
condition. The DDCCTA is its Magic extraction. The lead MIMs sit inside
the DDCCTA, so their currents, from their schematic values, are taken out
of the port values before the fit, and the extracted wiring beside them
stays in the fitted capacitances. The bank, lead MIM and wiring
capacitances are read from the netlists with the PDK's MIM model.
``make model-parameters`` runs the model and noise benches through signoff
at every corner and crossing, adds the model's temperature and noise runs
in the same folders, and writes the generated files of model/parameters.

The files of model/parameters and the figures of Sections 6.3 to 6.6
come from ``make model-parameters`` and ``make model-records`` run on
25 December 2026 on the design of Section 4, at all eight corners and
crossings.

6.3 Agreement with the transistors
----------------------------------

The model bench (``signoff sim signoff/biquad.toml model``) compares the
model's f0 and Q with an .ac run of the whole circuit at the code that the
corner's search finds, with the DDCCTA extracted. The figures of the runs
of ``make model-parameters`` are given in the following table. The
specification's limit on the f0 error is 2% at tt, ss_cold and ff_hot, and
the crossings have no row. The transistor f0 of this bench differs from the
held f0 of the trim bench in Section 4 by up to 0.5% at the same code, and
the two searches end on the same code at every corner and crossing.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - model f0 (MHz)
     - transistor f0 (MHz)
     - f0 error (%)
     - model Q
     - transistor Q
   * - tt
     - 49
     - 1.5871
     - 1.5883
     - 0.08
     - 0.998
     - 0.997
   * - ss_cold
     - 12
     - 1.6316
     - 1.6341
     - 0.15
     - 1.021
     - 1.018
   * - ff_hot
     - 108
     - 1.5346
     - 1.5356
     - 0.06
     - 0.989
     - 0.987
   * - ss_lowres
     - 122
     - 1.6073
     - 1.6106
     - 0.21
     - 0.976
     - 0.968
   * - ff_cold
     - 5
     - 1.6288
     - 1.6299
     - 0.07
     - 1.019
     - 1.025
   * - ff_hot_lowv
     - 108
     - 1.5303
     - 1.5317
     - 0.09
     - 0.992
     - 0.989
   * - ss_hot
     - 12
     - 1.5514
     - 1.5499
     - 0.10
     - 1.012
     - 1.015
   * - ss_hot_lowres
     - 122
     - 1.5303
     - 1.5321
     - 0.12
     - 0.978
     - 0.973

The model is compared with the transistors on f0 and Q only.

6.4 Trim replay
---------------

``make model-records`` replays the tester's search on the model over all
128 codes at 27 C and 1.8 V (doc/records/model_trim_replay.txt). At every
corner and crossing the model's flag falls once with the code. Its own
search ends on the code that the transistors' search finds at seven of the
eight, and one code lower at ff_cold (4 against 5). The code whose model
f0 lies nearest 1.6 MHz differs from it by up to four codes (104 against
108 at ff_hot and ff_hot_lowv, 118 against 122 at ss_lowres and
ss_hot_lowres), because the search aims at the tester's phase
target, which holds the lags of the typical part. The figure below shows f0 against code
at the trim condition, with each corner's trimmed code marked.

.. image:: datasheet_f0_code.png
   :alt: f0 against code at 27 C and 1.8 V at tt, ss_cold and ff_hot, from the model

6.5 Temperature drift
---------------------

The same records hold the model's f0 drift from 27 C at 1.8 V, with the
code held at each corner's trimmed code (doc/records/model_f0_drift.txt).
The totals are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - drift at -40 C (%)
     - drift at 85 C (%)
   * - tt
     - +2.14
     - -2.86
   * - ss_cold
     - +2.19
     - -2.89
   * - ff_hot
     - +2.08
     - -2.84
   * - ss_lowres
     - +2.08
     - -2.86
   * - ff_cold
     - +2.20
     - -2.90
   * - ff_hot_lowv
     - +2.08
     - -2.84
   * - ss_hot
     - +2.19
     - -2.89
   * - ss_hot_lowres
     - +2.08
     - -2.86

R1 with the vcm follower's output impedance moves f0 by +1.49 to +1.54% at
-40 C and by -1.65 to -1.70% at 85 C. The OTA's gm moves the same way, by
+0.56 to +0.72% at -40 C and -1.23 to -1.27% at 85 C. Every other group of
parameters moves f0 by less than 0.06%. The drift of -2.84 to -2.90% at
85 C stays inside the held-f0 row (Section 4). The supply is not moved in
this record.

6.6 Noise by source
-------------------

The model's lp noise by source is an estimate. The density of each source
comes from a .noise run of its block in place with z and o held
(model/blocks.py), and the model refers it to lp through its own
transfer functions. R1 sits inside the DDCCTA, so its noise is part of
the DDCCTA's current at z. The specification's noise row is judged by
.noise on the whole filter (Section 4), and the model's root sum of
squares lies within 0.2 uVrms of that figure at every corner and
crossing. The shares
from 1 kHz to 2 MHz at each corner's trimmed code
(doc/records/model_noise.txt, written by ``make model-records``) are given
in the following table in uVrms.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 9 9

   * - source
     - tt
     - ss_cold
     - ff_hot
     - ss_lowres
     - ff_cold
     - ff_hot_lowv
     - ss_hot
     - ss_hot_lowres
   * - DDCCTA with R1 and bias, at z
     - 84.9
     - 77.4
     - 88.7
     - 66.0
     - 80.0
     - 87.5
     - 100.9
     - 86.0
   * - DDCCTA OTA, at o
     - 79.2
     - 73.2
     - 81.8
     - 62.8
     - 75.6
     - 81.6
     - 92.6
     - 79.3
   * - vcm follower through R1
     - 25.6
     - 24.3
     - 26.0
     - 20.5
     - 24.5
     - 26.3
     - 30.2
     - 25.3
   * - OTA reference filter
     - 19.6
     - 16.2
     - 23.0
     - 18.6
     - 16.2
     - 23.0
     - 20.0
     - 23.0
   * - lp follower
     - 24.6
     - 23.4
     - 24.9
     - 19.6
     - 23.5
     - 25.2
     - 29.3
     - 24.4
   * - model, root sum of squares
     - 123.0
     - 112.9
     - 128.0
     - 97.3
     - 116.4
     - 127.1
     - 144.7
     - 124.3
   * - noise bench, extracted DDCCTA .noise
     - 123.1
     - 113.1
     - 127.9
     - 97.3
     - 116.5
     - 127.1
     - 144.7
     - 124.3

With R1 apart, the records before R1 moved into the core gave 81.9 and
22.4 uVrms at tt for the DDCCTA at z and R1, whose root sum of squares
(84.9 uVrms) is the 84.9 uVrms above.

The figure below shows the density of each source at tt.

.. image:: datasheet_noise.png
   :alt: lp noise density by source at tt, model estimate

7. Trim logic
=============

7.1 Logic bench
---------------

The logic bench (benches/logic.py) runs a self-checking SystemVerilog
testbench (benches/blocks/trim_search_model_tb.sv) around
rtl/trim_search.sv in Icarus Verilog at the tester's clock period. Its flag
tables come from the model at the trim condition of the eight corners and
crossings, and of two parts with R1 at 1.6 and 0.6 times typical and gm
following it, whose searches must end at code 0 and code 127. The expected
code of each case is the highest code whose flag is raised. For each case
the testbench checks the reset state, load while idle after reset and
after done, the search decision by decision against the table, done
rising with the seventh decision and not before, start held high past
done, start pulsed or raised again during a search, load during a search,
reset in the middle of a search with start held through it, and start
raised during reset. Every output is checked for unknown values at each
clock edge and at reset assertion and release.

One run of ``signoff sim signoff/biquad.toml logic --corner tt`` on the
model parameters of Section 6 gave the figures in the following table.
Every case ended on its expected code.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
   * - checks
     -
     - 1024
   * - failures (row logic_bench)
     - 0
     - 0
   * - unknown outputs (row logic_reset)
     - 0
     - 0

7.2 Stock flow
--------------

rtl/trim_search.sv is placed and routed by the stock OpenROAD-flow-scripts
flow on sky130hd (flow/config.mk, flow/constraint.sdc) on a die of 60 um by
60 um. The flow reads the SystemVerilog through the slang frontend of Yosys
and repairs timing at a slow library corner (ss, 1.60 V, 100 C) and a fast
one (ff, 1.95 V, -40 C). The clock on clk has a period of 10 ns, far
shorter than the tester's. Inputs and outputs are given 20% of the period
outside the block, and every cell and net delay is derated by 5% early and
late. The routed layout is timed with its extracted parasitics at both
corners. Both corners use the flow's one nominal extraction (OpenRCX with
the platform's rules), so no RC corner is applied.

One run of ``signoff sim signoff/biquad.toml flow --corner tt`` gave the
figures in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow
     - fast
     - judged
   * - routing and antenna violations
     - 0
     -
     -
     - 0
   * - worst setup slack (ns)
     - 0 min
     - 5.298
     - 6.993
     - 5.298
   * - worst hold slack (ns)
     - 0 min
     - 0.901
     - 0.213
     - 0.213
   * - cells, without fill and taps
     -
     -
     -
     - 95
   * - core utilization
     -
     -
     -
     - 45%

8. Layout
=========

The DDCCTA is drawn in Magic by layout/ddccta.tcl from the PDK's own device
generators (``make layout``). Every width, length and resistor length is
read from ip/ddccta.sp by instance name. The cell holds R1, the two lead
MIMs and the 30 kOhm hp feed with the core, so every passive that sets f0
and Q is matched inside it, and R1 stands beside the OTA's degeneration
resistors. The devices stand in seven rows of
one device type each, and the X stage sits at the right end of the
right-aligned rows. The matched pairs are split into fingers of at most
10 um and interleaved ABBA between shorted dummies. The degeneration
resistors are drawn whole and side by side, because each series piece of a
split resistor adds about 0.9 kOhm of head resistance that LVS does not
compare.

One run of ``signoff run signoff/ddccta.toml`` on the drawn core on
25 December 2026 (extracted layout with capacitance only) gave the figures
in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - DRC violations, KLayout deck and Magic full rules
     - 0
     - 0
     -
     -
   * - LVS against ip/ddccta.sp
     - match
     - match
     -
     -
   * - area (um2)
     -
     - 102760
     -
     -
   * - wiring capacitance (fF)
     -
     - 3855
     -
     -
   * - X-loop phase margin of the extracted cell alone, double injection
       at the xs break (deg)
     - 55 min
     - 72.5
     - 71.0
     - 69.3

The plot below is written by doc/layout_plot.py from build/layout/ddccta.gds
(``make layout-plot``). Labels, markers and implants are hidden.

.. image:: ddccta_layout.png
   :width: 450px
   :alt: layout of the DDCCTA core

9. Plots
========

The plots of this datasheet are generated files, committed beside their
generators. ``make datasheet-plots`` runs the trim bench at tt and then
doc/datasheet_plots.py, which reads model/parameters and the trim run and
stops with an error when an input is missing. CI does not run it. The
sources of each plot are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 20 34 20

   * - plot
     - generator
     - input
     - source
   * - datasheet_responses.png
     - doc/datasheet_plots.py
     - model/parameters at tt (``make model-parameters``)
     - model
   * - datasheet_f0_code.png
     - doc/datasheet_plots.py
     - model/parameters at tt, ss_cold and ff_hot
     - model
   * - datasheet_noise.png
     - doc/datasheet_plots.py
     - model/parameters at tt
     - model estimate
   * - datasheet_trim.png
     - doc/datasheet_plots.py
     - ``signoff sim signoff/biquad.toml trim --corner tt --samples 0``
     - whole circuit on transistors, DDCCTA extracted
   * - ddccta_layout.png
     - doc/layout_plot.py
     - build/layout/ddccta.gds (``make layout``)
     - drawn layout
