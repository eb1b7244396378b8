# tekra-biquad

tekra-biquad is a trimmed anti-alias filter for the ADC of a SKY130
microcontroller. One differential difference current conveyor
transconductance amplifier (DDCCTA) with a grounded R1, C1 and C2 gives
lowpass, bandpass and highpass outputs at once, with f0 = 1.6 MHz and Q = 1.
A constant-gm bias makes the OTA's gm track res_high_po, so that Q depends
on resistor ratios alone. Two binary MIM banks on C1 and C2 are trimmed once
on the production tester by a SystemVerilog successive-approximation search,
and three followers drive the ADC.

The IP's datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

```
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
```

Each box is one leaf, one subcircuit in one file of ip/: ddccta, cap_pair,
follower_bp, follower_lp, follower_hp, midrail and bias. ip/biquad.sp holds
only their instances, the kit's code buffers and the estimated loads of its
own wires. The three output followers and the vcm follower bring their
feedback input out as a sense pin, which ip/biquad.sp ties to the output.

The filter obeys D(s) = s² R1 C1 C2 + s C2 + gm, so that
f0 = sqrt(gm / (R1 C1 C2)) / 2π and Q = sqrt(gm R1 C1 / C2), with
R1 = 14.2 kOhm, gm = 60 uS and a node capacitance of about 6.7 pF on z and
o at the trimmed code of the typical part. Two lead MIMs of 0.4 pF, from
vin and from o into z, cancel the X loop's lag at f0 outside that loop, so
that the trim does not move with the process and passive corners.

The en pin (vccd domain, 1 = on) reaches the leaves through two kit
inverters on vdd, which give on and off at vdd levels. With en low the
bias's gates go to their rails and its start-up is opened and clamped,
every follower's output stage is off (lp, bp and hp are high impedance),
and a pass gate across the 2 MOhm holds vcm_rc at the vcm pin, so that the
first wake after power-on does not wait for the reference filter. A keeper
on en, on only while the filter is off, holds en low when vccd is down.
The code stays on vccd and holds through power-down.

## 2. Results

The figures below come from one `signoff sim` run of every bench of
signoff/biquad.toml and of signoff/crossing.toml on 25 December 2026,
after the loop-margin change, with the DDCCTA simulated from its Magic
extraction and
the bias, cap_pair, followers, midrail and code buffers on the schematic.
signoff labels these runs "on the schematic", because not every block is
drawn; the run folders hold the extracted DDCCTA. The phase-margin and
offset rows are taken from the clean-clone CI run of the same day, after
the stability deck was put on one circuit and the offset rows were moved
to the trim runs; the offsets there equal those of the earlier offset
deck sample for sample. The corners of the
specification are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and
cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The code is
found at 27 C and 1.8 V at each corner and then held. A mismatch sample
takes its code from the single-point .ac search of Section 5. Rows marked
"project" are the project's own, beyond the specification. The figures
are given in the following table.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trimmed code | | 49 | 12 | 108 | |
| codes from the nearer end of the bank, project | 5 or more | 49 | 12 | 19 | met |
| codes between the transient and .ac searches, project | 1 | 0 | 0 | 0 | met |
| f0 at the trim condition (MHz) | 1.576 to 1.624 | 1.5937 | 1.6057 | 1.5830 | met |
| f0 at the corner, code held (MHz) | 1.52 to 1.68 | 1.5937 | 1.6425 | 1.5389 | met |
| f0 over 8 mismatch samples, code held (MHz); project aim +/-4% | 1.52 to 1.68 | 1.5899 to 1.5992 | 1.6404 to 1.6575 | 1.5350 to 1.5416 | met; aim missed at ff_hot (3 of 8, down to -4.06%) |
| Q at the corner | 0.85 to 1.15 | 0.987 | 1.004 | 0.980 | met |
| Q over 8 mismatch samples, range | 0.85 to 1.15 | 0.977 to 0.999 | 0.996 to 1.016 | 0.971 to 0.991 | met |
| f0 spread, 1.62 to 1.98 V, code held (%), project | 0.6 | 0.183 | 0.084 | 0.237 | met |
| lp noise, 1 kHz to 2 MHz (uVrms) | 150 | 123.1 | 113.1 | 127.9 | met |
| lp noise, project aim (uVrms) | 135 | 123.1 | 113.1 | 127.9 | met |
| lp noise, stretch goal (uVrms) | 80 | 123.1 | | | missed, stretch |
| lp THD, 150 mV at 500 kHz (%) | 1.0 | 0.414 | 0.586 | 0.284 | met |
| lp THD, 250 mV at 500 kHz (%), project | 1.0 | 0.621 | 1.083 | 0.372 | missed at ss_cold, pending |
| vdd to lp rejection at 100 kHz (dB), project | 40 | 55.5 | 54.9 | 54.8 | met |
| vdd to lp rejection at 1.6 MHz (dB), project | 30 | 33.6 | 32.0 | 35.0 | met |
| lp offset, vin at 0.9 V, 8 mismatch samples (mV), project | +/-10 | -12.6 to 1.2 | -10.5 to 1.9 | -14.7 to 0.8 | missed by one sample at each, pending |
| smallest Vds - Vdsat on the gm path at 1.62 V, -40 and 85 C (mV), project | 50 | 57.3 | 58.8 | 55.3 | met |
| worst follower phase margin, double injection (deg) | 55 | 68.3 | 68.4 | 64.9 | met |
| X-loop phase margin, double injection (deg) | 55 | 66.6 | 65.4 | 64.9 | met |
| bias settling after a 1 us or 100 us ramp, en high (us) | 20 | 0.95 | 1.23 | 0.79 | met |
| current with en low, vdd and vccd (uA), project | 1 at tt, 10 | 0.0014 | 0.0004 | 0.0079 | met |
| current with en low, vdd 1.98 V, vccd 0 or 1.62 V (uA), project | 10 | 0.0017 | 0.0007 | 0.0077 | met |
| first wake, en rising 5 us after the supply ramp, to lp within 1 mV of its value at 46 us (us), project | 10 | 1.77 | 2.43 | 1.41 | met |
| idle power (mW) | 1.2 | 1.138 | | | met |

The crossings of process against passives and supply are ss_lowres (ss,
1.62 V, -40 C, res and cap low), ff_cold (ff, 1.98 V, -40 C, res and cap
high), ff_hot_lowv (ff, 1.62 V, 85 C, res and cap low), ss_hot (ss,
1.62 V, 85 C, res and cap high) and ss_hot_lowres (ss, 1.62 V, 85 C, res
and cap low). Their figures from the same kind of run are given in the
following table.

| row | limit | ss_lowres | ff_cold | ff_hot_lowv | ss_hot | ss_hot_lowres | status |
|---|---|---|---|---|---|---|---|
| trimmed code | | 122 | 5 | 108 | 12 | 122 | |
| codes from the nearer end of the bank, project | 5 or more | 5 | 5 | 19 | 12 | 5 | met |
| codes between the transient and .ac searches, project | 1 | 0 | 0 | 0 | 0 | 0 | met |
| f0 at the trim condition (MHz) | 1.576 to 1.624 | 1.5842 | 1.5995 | 1.5830 | 1.6057 | 1.5842 | met |
| f0 at the crossing, code held (MHz) | 1.52 to 1.68 | 1.6146 | 1.6377 | 1.5353 | 1.5571 | 1.5356 | met |
| f0 over 8 mismatch samples (MHz); project aim +/-4% | 1.52 to 1.68 | 1.6108 to 1.6193 | 1.6369 to 1.6514 | 1.5313 to 1.5379 | 1.5534 to 1.5674 | 1.5303 to 1.5397 | met; aim missed at ff_hot_lowv (6 of 8, down to -4.29%) and ss_hot_lowres (4 of 8, down to -4.36%) |
| Q at the crossing | 0.85 to 1.15 | 0.961 | 1.012 | 0.982 | 1.002 | 0.967 | met |
| f0 spread, 1.62 to 1.98 V (%), project | 0.6 | 0.354 | 0.133 | 0.237 | 0.073 | 0.274 | met |
| lp noise (uVrms) | 150 | 97.3 | 116.5 | 127.1 | 144.7 | 124.3 | met |
| lp noise, project aim (uVrms) | 135 | 97.3 | 116.5 | 127.1 | 144.7 | 124.3 | missed at ss_hot, pending |
| lp THD, 250 mV at 500 kHz (%), project | 1.0 | 0.510 | 1.367 | 0.342 | 0.331 | 1.101 | missed at ff_cold and ss_hot_lowres, pending |
| vdd to lp rejection at 100 kHz (dB), project | 40 | 55.0 | 55.6 | 55.4 | 55.6 | 57.9 | met |
| vdd to lp rejection at 1.6 MHz (dB), project | 30 | 34.8 | 32.1 | 34.6 | 32.5 | 35.4 | met |
| lp offset, 8 mismatch samples (mV), project | +/-10 | -10.4 to 2.1 | -12.1 to 0.6 | -13.7 to 1.8 | -13.3 to 1.5 | -13.3 to 1.7 | missed by one sample at each, pending |
| smallest Vds - Vdsat on the gm path (mV), project | 50 | 53.8 | 58.8 | 55.3 | 58.8 | 53.8 | met |
| worst follower phase margin, double injection (deg) | 55 | 58.3 | 72.5 | 64.8 | 70.3 | 62.8 | met |
| X-loop phase margin, double injection (deg) | 55 | 57.9 | 70.6 | 61.9 | 69.3 | 61.9 | met |
| current with en low (uA), project | 10 | 0.0004 | 0.0008 | 0.0068 | 0.0040 | 0.0040 | met |
| current with en low, vdd 1.98 V, vccd 0 or 1.62 V (uA), project | 10 | 0.0007 | 0.0008 | 0.0077 | 0.0049 | 0.0049 | met |
| first wake, en rising 5 us after the supply ramp, to lp within 1 mV of its value at 46 us (us), project | 10 | 1.64 | 2.07 | 1.89 | 2.28 | 1.59 | met |

The rows that miss stand in signoff/pending with their figures, after
three recorded attempts each (tekra-biquad design notes, Sections 8.5,
8.6 and 9.4). With those rows listed, both configurations end SIGNOFF
OPEN, which is not a sign-off; the configuration of the drawn core,
signoff/ddccta.toml, ends SIGNOFF PASS. The offset's sigma is about 6 mV
(design notes, Sections 8.6 and 9.2), so the row is met or missed by the
draws of its 8 samples. The bypass MIMs of the X stage's sinks gave every
sample new draws, and the same sample misses at every corner (seed 2
gives -6.4 to +7.6 mV at tt).

The current with en low is leakage, a few nA at every corner (0.0079 uA at
ff_hot). The bench prints it by supply branch (vdd, vccd) for three cases:
the corner's own supplies, and vdd at 1.98 V with vccd at 0 V or at
1.62 V. With vccd at 0 V the en driver is unpowered and en stays under
0.001 mV. A power-on with en already high settles lp within 1 mV in 68 to
171 us (wake bench), set by the reference filter. A wake after the filter
has run and been powered down fails the 10 us row, because vcm_rc returns
to vcm with the reference filter's 20 us time constant.

The largest input for 1% lp THD at 500 kHz is recorded by `make
input-range` in doc/records/input_range.txt, from before the loop-margin
change; it was not re-run after it. This input range holds for
tones at 500 kHz only. Tones of 250 mV peak at f0 and above, or out of
band, fail (tekra-biquad datasheet, Section 4.4). THD at ss_cold over 8
fixed-seed mismatch samples (`make thd-mismatch`, extracted DDCCTA, run
on 25 December 2026, after the loop-margin change) was 0.53 to 0.66%.
`make crossing` re-ran every block and whole-filter bench at the five
crossings on the schematic on the same day, before the loop-margin change
(doc/records/crossing.txt), and was not re-run after it. The offset
probe's record (doc/records/offset_shares.txt, schematic, also from before
the change) predicts an lp offset sigma of 5.96 mV at tt.

The Python model in model/ takes its parameters from a port run of the
core in place at the same corner (model/blocks.py) and its capacitors from
the netlists. With the lead MIMs inside the core, their known currents are
taken out of the port values before the fit. The model bench (`signoff
sim signoff/biquad.toml model`) compares its f0 with the whole circuit's
.ac at the code that the corner's search finds. Its errors in the biquad
run above were 0.079% at tt, 0.150% at ss_cold and 0.064% at ff_hot
(limit 2%). `make model-parameters` and `make model-records` were re-run
on this design at all eight corners and crossings on 25 December 2026
(model/parameters, doc/records/model_*.txt): the model's own search ends on
the model bench's code at seven of the eight and one code lower at ff_cold,
f0 errors are 0.06 to 0.21%, and the model's lp noise lies within
0.2 uVrms of the noise bench.

The planted faults are patches in tests/faults that signoff applies to a
copy of the project, each named in a [[fault]] entry with the row that
must catch it. They are given in the following table.

| fault | configuration | caught by |
|---|---|---|
| start-up kick of the bias removed | biquad | startup |
| start-up left active in power-down (series switch held on, st clamp removed) | biquad | off_ua |
| OTA degeneration resistors at half length (layout rebuilt) | biquad | q |
| trunk via of the DDCCTA layout missing | ddccta | lvs |
| trim_search keeps a trial bit on a flag of 0 | biquad | function_typical, logic_bench |
| reset leaves done unknown | biquad | logic_reset |

All six were caught in the biquad and ddccta runs of 25 December 2026.

## 3. DDCCTA layout

The DDCCTA is drawn in Magic by layout/ddccta.tcl from the kit's own device
generators (`make layout`, which writes build/layout/ddccta.gds). The script
reads every width, length and resistor length from ip/ddccta.sp by instance
name, so a resized netlist needs no edit of the layout. It stops with an
error when an instance of the netlist is not placed, or a placed instance is
not in the netlist.

The cell holds R1, the two lead MIMs and the 30 kOhm hp feed with the core,
so that every passive that sets f0 and Q is matched inside it. R1 stands
beside the OTA's degeneration resistors. The devices stand in seven rows of
one device type each: resistors, the lvt tails and bias, the nfet cascodes, mirrors and X sink, the pfet X stage
and cascodes, the pfet fold and bias, the lvt input pairs, and the MIMs.
The DDCC pairs, the OTA pair, the X and Z copies with their cascodes and the
other matched pairs are split into fingers of at most 10 um and interleaved
ABBA between shorted dummies. Rows are aligned on the right, where the X
stage sits. Each terminal rises on metal2 to its net's metal3 track in the
channel above its row. A net of two neighbouring rows drops from the upper
row into the channel below, and other nets shared between channels run on
metal2 trunks at the side nearer their terminals. The supplies join on the
left, and vss is the only net that taps the substrate.

Resistors are split in series only above 28 um. Each piece carries its own
head resistance in the kit's model (about 0.9 kOhm), which LVS does not
compare, so the degeneration resistors are drawn whole and side by side and
are not interleaved.

The sign-off of the drawn core (`signoff run signoff/ddccta.toml` on
25 December 2026, extracted layout with capacitance only) gave the figures
in the following table. Its X-loop row runs benches/blocks/ddccta_xloop.sp
on the cell, with R1 returned through r1_return.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DRC violations, KLayout deck and Magic full rules | 0 | 0 | | |
| LVS against ip/ddccta.sp | match | match | | |
| area (um2) | | 102760 | | |
| wiring capacitance (fF) | | 3855 | | |
| X-loop phase margin, extracted, double injection (deg) | 55 | 72.5 | 71.0 | 69.3 |

The area grew from 45529 to 99463 um2 with the margins work, to
101745 um2 with R1, the lead MIMs and the hp feed, and to 102760 um2 with
the bypass MIMs of the X stage's sinks: the rows are
right-aligned, and the DDCC fold-source row (two devices of 24 fingers,
with their dummies) now sets the width of the cell, so most of it is empty.
Compacting the rows belongs to the drawing of the macro.

A plot of the layout, doc/ddccta_layout.png, is written by
doc/layout_plot.py (`make layout-plot`).

## 4. Trim search on sky130hd

rtl/trim_search.sv is placed and routed by the stock OpenROAD-flow-scripts
flow on sky130hd, configured in flow/config.mk and flow/constraint.sdc. The
flow reads the SystemVerilog through Yosys's slang frontend and repairs
timing at two library corners, slow (ss, 1.60 V, 100 C) and fast (ff,
1.95 V, -40 C). The die is 60 um by 60 um.

The clock on clk has a period of 10 ns, far shorter than the tester's
4 us. Inputs and outputs are given 20% of the period outside the block,
and every cell and net delay is derated by 5% early and late. benches/flow.py
runs the flow, then times the final routed layout with its extracted
parasitics at both corners (flow/figures.tcl) and prints the worst setup
and hold slack over the two. Routing violations are the DRC markers that
detailed routing leaves in the final database plus the nets that fail the
antenna check.

One run of `signoff sim signoff/biquad.toml flow --corner tt` gave the
figures in the following table. The flow took about 75 s on 2 cores.

| figure | limit | slow | fast | judged |
|---|---|---|---|---|
| routing and antenna violations | 0 | | | 0 |
| worst setup slack (ns) | 0 | 5.298 | 6.993 | 5.298 |
| worst hold slack (ns) | 0 | 0.901 | 0.213 | 0.213 |
| cells, without fill and taps | | | | 95 |
| core utilization | | | | 45% |

Both corners are timed with the flow's one nominal extraction (OpenRCX
with the platform's rules), so no RC corner is applied.

## 5. Use

The sign-off command `signoff` must be installed on the machine; it is a tool
that the project needs, not part of it. Only a run whose last line reads
SIGNOFF PASS is signed off. The kit is sky130A under `$PDK_ROOT`, with
ngspice 45 (d_cosim with Icarus Verilog) and Icarus Verilog 13.

The trim search of the whole circuit at typical, with its figures:

    make

The whole check, as CI runs it (unit tests, the logic testbench, the
DDCCTA layout, then `signoff run` on each configuration of CONFIGS in the
Makefile):

    make test

signoff/biquad.toml holds the locked specification at its three corners.
signoff/crossing.toml holds the crossings of process against passives,
supply and temperature (ss_lowres, ff_cold, ff_hot_lowv, ss_hot and
ss_hot_lowres) with the trim, noise and stability rows. Both include the
cells and benches of signoff/benches.toml and the project's rows of an ADC
front end in signoff/front_end.toml (supply spread, rejection, gm-path
margin, noise aim, input range, power-down and the bank's ends); the
mismatch rows (f0 and offset over 8 samples) are written in each.
signoff/ddccta.toml signs off the drawn DDCCTA.

On this machine (8 cores) `.ci/run` took 16 min 43 s on a clean clone
with an empty HOME in the run of 25 December 2026, of which 10 min for
the biquad configuration (5 min of rows, 5 min of faults), 6 min for the
crossing configuration and under a minute for the drawn core. The row
simulations of the two whole-filter configurations added up to 84 min of
processor time, half of it in the trim runs (each mismatch sample repeats
the code search, ten operating points in all). CI was not run restricted
to two cores; from those sums it would take about 50 min there.

The noise, THD, stability and supply-rejection decks find the corner's
code themselves before their analysis. Each runs the tester's
successive-approximation search as single-point .ac runs at 27 C and 1.8 V,
then restores the corner's supply and temperature and prints the code that
it holds. The search is one .control block in benches/code_search.sp, which
each deck includes. The trim bench runs the tester's transient search with
the logic under Icarus on the nominal part of each corner, and the
single-point search beside it (row search_match holds the two within one
code). Its mismatch samples take their code from the single-point search.
At the corner, with the code held, the trim bench also prints the offsets
of lp against vin and of bp and hp against vcm, which the offset rows read.
The tester's phase target is kept in benches/tester_target.sp, which the
trim bench reads too.

The stability deck places the leaves as biquad.sp does, with a 0 V
source in series and a current source into the driving side of every
loop. With all of them at AC 0 the circuit is the whole filter, on which
the search and a 50 mV step run. Each pair is then driven in turn, and
benches/stability.py takes the loop gain from the two runs by double
injection (T = (Tv Ti - 1) / (Tv + Ti + 2)), which keeps the loading of
both sides. The X loop is opened between x and xs with y2 and
y3 held at AC ground, and each follower at its sense pin in the whole
filter. The drawn core's X-loop bench reads its margin the same way.

The stock flow of the trim search, with its figures (run folder
build/flow):

    make flow

One bench at one corner, while working:

    signoff sim signoff/biquad.toml noise --corner ss_cold --samples 0
    tools/topsim stability ff_hot_lowv

Longer runs are make targets whose output is recorded under doc/records:
`make crossing` runs every block and whole-filter bench at the five
crossings on the schematic, `make thd-mismatch` runs THD over 8
fixed-seed mismatch samples at ss_cold, and `make input-range` finds the
largest input at 500 kHz for 1% lp THD at every corner and crossing by
bisection. `make model-parameters` runs the model and noise benches at
every corner and crossing, adds the model's temperature and noise runs in
the same folders, and writes model/parameters. `make model-records` then writes the trim search
replayed over all 128 codes, the f0 drift from -40 to 85 C term by term
and the lp noise by source from those parameters.

## 6. Files

The files of the IP are listed in the following table.

| path | contents |
|---|---|
| ip/ddccta.sp | DDCCTA leaf: two degenerated DDCC pairs, class-AB X stage, cascoded Z copy, common-tail degenerated OTA, R1, the lead MIMs and the hp feed |
| ip/bias.sp | beta-multiplier bias with start-up, mirrored outputs, power-down switches, the en level buffer and keeper |
| ip/cap_pair.sp | both seven-bit MIM trim banks as one common-centroid array, generated by ip/cap_bank.py |
| ip/follower_bp.sp, ip/follower_lp.sp, ip/follower_hp.sp | two-stage Miller unity followers with a folded first stage and power-down, one per output |
| ip/midrail.sp | vcm follower, its decoupling, the 2 MOhm and 10 pF reference filter and its pass gate |
| ip/biquad.sp | top level: leaf instances, code buffers, wire loads |
| rtl/trim_search.sv | successive-approximation trim search |
| flow/config.mk | stock OpenROAD flow of trim_search on sky130hd |
| flow/constraint.sdc | clock, port delays and derate of trim_search |
| flow/figures.tcl | routing and slack figures of the final layout |
| benches/flow.py | runs the flow and prints its judged figures |
| model/biquad.py | filter model: port equations, f0, Q, responses and lp noise by source |
| model/blocks.py, model/netlist.py | port and noise runs of the core in place, capacitors from the netlists |
| model/search.py, model/trim_cases.py | tester flag and search on the model, flag tables of the logic bench |
| model/records.py | model parameters (model/parameters, generated) and records |
| benches/model_f0.py | model bench: model f0 against the whole circuit |
| benches/logic.py | logic bench: trim_search testbench on the model's flag tables |
| benches/ | sign-off benches, the tester model and their measurement scripts |
| benches/tester_target.sp | phase target of the tester's trim flag |
| benches/code_search.sp | trim search of the noise, thd, stability and supply-rejection decks |
| benches/input_range.py | largest input for 1% lp THD by corner (`make input-range`) |
| benches/blocks/ | block benches, run by tools/blocksim |
| tools/ | corner headers and run folders for runs outside signoff (tools/rundeck.sh) |
| layout/ddccta.tcl | Magic script that draws the DDCCTA from the kit's generators |
| doc/layout_plot.py | writes the layout plot doc/ddccta_layout.png |
| doc/datasheet.rst | datasheet of the IP, with plots written by doc/datasheet_plots.py |
| signoff/biquad.toml | sign-off configuration at the locked corners, with the planted faults |
| signoff/crossing.toml | crossing corners and the rows held there |
| signoff/benches.toml | cells, benches and simulator settings included by both |
| signoff/ddccta.toml | the drawn DDCCTA alone: DRC, LVS, extraction and its X loop |
| signoff/ | locked limits and the pending list |
| doc/ | design review record, design notes and recorded runs |
