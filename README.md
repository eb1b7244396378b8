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
vin ──► y1 ┌──────────────── ddccta ─────────────────┐
           │ y2 ◄─ z ─┬─ C1 bank ── follower ──► bp   │  (bp follower at twice the bias)
           │ y3 ◄─ o ─┼─ C2 bank ── follower ──► lp   │
           │       x ─┼─ R1 ── vcm_buf                │
           │          └──────── follower ──► hp       │
           │ ref ◄── vcm_rc (8 kHz RC from vcm)       │
           └──────────────────────────────────────────┘
vcm ──► follower ──► vcm_buf (return of R1 only)
bias (beta multiplier, start-up) ──► every block
trim_search ──► code[6:0] ──► kit buffers on vccd ──► C1 bank, C2 bank
```

The filter obeys D(s) = s² R1 C1 C2 + s C2 + gm, so that
f0 = sqrt(gm / (R1 C1 C2)) / 2π and Q = sqrt(gm R1 C1 / C2), with
R1 = 14.2 kOhm, gm = 60 uS and a node capacitance of 6.7 pF on z and o at
the trimmed code of the typical part. Two lead MIMs of 0.4 pF, from vin
and from o into z, cancel the X loop's lag at f0 outside that loop, so
that the trim does not move with the process and passive corners.

## 2. Results

The figures below come from one run each of `signoff run
signoff/biquad.toml` and `signoff run signoff/crossing.toml` on
24 December 2026, with the DDCCTA simulated from its Magic extraction and
the bias, banks, followers and code buffers on the schematic. signoff
labels these runs "on the schematic", because not every block is drawn;
the run folders hold the extracted DDCCTA. The corners of the
specification are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and
cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The code is
found at 27 C and 1.8 V at each corner and then held. A mismatch sample
takes its code from the single-point .ac search of Section 5. Rows marked
"project" are the project's own, beyond the specification. The figures
are given in the following table.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trimmed code | | 44 | 7 | 102 | |
| codes between the transient and .ac searches, project | 1 | 0 | 0 | 0 | met |
| f0 at the trim condition (MHz) | 1.576 to 1.624 | 1.5944 | 1.6124 | 1.5846 | met |
| f0 at the corner, code held (MHz) | 1.52 to 1.68 | 1.5944 | 1.6492 | 1.5405 | met |
| f0 over 8 mismatch samples, code held (MHz); project aim +/-4% | 1.52 to 1.68 | 1.5893 to 1.6054 | 1.6346 to 1.6650 | 1.5377 to 1.5470 | met; aim missed at ss_cold (+4.06%) |
| Q at the corner | 0.85 to 1.15 | 0.990 | 1.008 | 0.983 | met |
| Q over 8 mismatch samples, range | 0.85 to 1.15 | 0.982 to 1.012 | 0.990 to 1.034 | 0.974 to 1.003 | met |
| f0 spread, 1.62 to 1.98 V, code held (%), project | 0.6 | 0.188 | 0.094 | 0.240 | met |
| lp noise, 1 kHz to 2 MHz (uVrms) | 150 | 123.1 | 113.2 | 128.0 | met |
| lp noise, project aim (uVrms) | 135 | 123.1 | 113.2 | 128.0 | met |
| lp noise, stretch goal (uVrms) | 80 | 123.1 | | | missed, stretch |
| lp THD, 150 mV at 500 kHz (%) | 1.0 | 0.414 | 0.586 | 0.282 | met |
| vdd to lp rejection at 100 kHz (dB), project | 40 | 58.1 | 57.1 | 57.7 | met |
| vdd to lp rejection at 1.6 MHz (dB), project | 30 | 35.3 | 33.6 | 36.7 | met |
| lp offset, vin at 0.9 V, 8 mismatch samples (mV), project | +/-10 | -5.5 to 13.4 | -6.3 to 12.6 | -4.6 to 14.2 | missed, pending |
| smallest Vds - Vdsat on the gm path at 1.62 V, -40 and 85 C (mV), project | 50 | 57.3 | 58.8 | 55.3 | met |
| worst follower phase margin (deg) | 55 | 70.3 | 69.6 | 66.8 | met |
| X-loop phase margin (deg) | 55 | 67.4 | 65.3 | 66.5 | met |
| bias settling after a 1 us or 100 us ramp (us) | 20 | 0.95 | 1.23 | 0.76 | met |
| idle power (mW) | 1.2 | 1.138 | | | met |

The crossings of process against passives and supply are ss_lowres (ss,
1.62 V, -40 C, res and cap low), ff_cold (ff, 1.98 V, -40 C, res and cap
high), ff_hot_lowv (ff, 1.62 V, 85 C, res and cap low), ss_hot (ss,
1.62 V, 85 C, res and cap high) and ss_hot_lowres (ss, 1.62 V, 85 C, res
and cap low). Their figures from the same kind of run are given in the
following table.

| row | limit | ss_lowres | ff_cold | ff_hot_lowv | ss_hot | ss_hot_lowres | status |
|---|---|---|---|---|---|---|---|
| trimmed code | | 115 | 0 | 102 | 7 | 115 | |
| codes between the transient and .ac searches, project | 1 | 1 | 0 | 0 | 0 | 1 | met |
| f0 at the trim condition (MHz) | 1.576 to 1.624 | 1.5904 | 1.6078 | 1.5846 | 1.6124 | 1.5904 | met |
| f0 at the crossing, code held (MHz) | 1.52 to 1.68 | 1.6210 | 1.6463 | 1.5368 | 1.5637 | 1.5417 | met |
| f0 over 8 mismatch samples (MHz); project aim +/-4% | 1.52 to 1.68 | 1.6120 to 1.6245 | 1.6115 to 1.6537 | 1.5339 to 1.5433 | 1.5546 to 1.5710 | 1.5335 to 1.5438 | met; aim missed at ff_hot_lowv (-4.13%) and ss_hot_lowres (-4.16%) |
| Q at the crossing | 0.85 to 1.15 | 0.963 | 1.017 | 0.984 | 1.006 | 0.969 | met |
| f0 spread, 1.62 to 1.98 V (%), project | 0.6 | 0.357 | 0.141 | 0.240 | 0.077 | 0.276 | met |
| lp noise (uVrms) | 150 | 97.3 | 116.7 | 127.2 | 144.9 | 124.3 | met |
| lp noise, project aim (uVrms) | 135 | 97.3 | 116.7 | 127.2 | 144.9 | 124.3 | missed at ss_hot, pending |
| vdd to lp rejection at 100 kHz (dB), project | 40 | 57.7 | 58.2 | 58.3 | 57.8 | 60.8 | met |
| vdd to lp rejection at 1.6 MHz (dB), project | 30 | 36.4 | 33.8 | 36.3 | 34.0 | 37.2 | met |
| lp offset, 8 mismatch samples (mV), project | +/-10 | -5.9 to 12.6 | -5.9 to 13.0 | -5.2 to 13.9 | -5.6 to 14.1 | -5.0 to 14.1 | missed, pending |
| smallest Vds - Vdsat on the gm path (mV), project | 50 | 53.8 | 58.8 | 55.3 | 58.8 | 53.8 | met |
| worst follower phase margin (deg) | 55 | 60.3 | 74.1 | 67.2 | 72.7 | 64.8 | met |
| X-loop phase margin (deg) | 55 | 58.6 | 71.3 | 63.5 | 69.7 | 63.0 | met |

The two rows that miss stand in signoff/pending with their best figures,
after three recorded attempts each (tekra-biquad design notes, Sections
8.5 and 8.6). With those rows listed, both configurations end SIGNOFF OPEN,
which is not a sign-off; the configuration of the drawn core,
signoff/ddccta.toml, ends SIGNOFF PASS.
The trimmed codes span 0 (ff_cold) to 115 (ss_lowres, ss_hot_lowres), so
five codes from each end of the bank are not kept at ff_cold (R21 of the
tekra-biquad design review record, answered with the bank array).

THD at ss_cold over 8 fixed-seed mismatch samples (`make thd-mismatch`,
extracted DDCCTA) was 0.50 to 0.64% on the landed core of the previous
revision; it has not been re-run on this core.

The Python model in model/ takes its parameters from a port run of the
core in place at the same corner (model/blocks.py) and its capacitors from
the netlists. The model bench (`signoff sim signoff/biquad.toml model`)
compares its f0 with the whole circuit's .ac at the code that the corner's
search finds. Its errors in the biquad run above are given in the
following table.

| corner | code | model f0 (MHz) | transistor f0 (MHz) | error (%) | limit (%) |
|---|---|---|---|---|---|
| tt | 44 | 1.59162 | 1.58903 | 0.16 | 2 |
| ss_cold | 7 | 1.64332 | 1.64076 | 0.16 | 2 |
| ff_hot | 102 | 1.53926 | 1.53719 | 0.13 | 2 |

The model's own search found the transistors' code at all three. `make
model-parameters` and `make model-records` were re-run on this core at
all eight corners and crossings on 24 December 2026 (model/parameters,
doc/records/model_*.txt): the model's own search ends on the model
bench's code at every one, f0 errors are 0.00 to 0.39%, and the model's
lp noise lies within 0.4 uVrms of the noise bench. The logic bench (`make
logic`) then gave 0 failures and 0 unknown outputs on the flag tables of
the eight and of the two parts beyond the code range.

The planted faults are patches in tests/faults that signoff applies to a
copy of the project, each named in a [[fault]] entry with the row that
must catch it. They are given in the following table.

| fault | configuration | caught by |
|---|---|---|
| start-up kick of the bias removed | biquad | startup |
| OTA degeneration resistors at half length (layout rebuilt); Q 1.283 at tt, 1.314 at ss_cold, 1.281 at ff_hot on the transistors | biquad | q |
| trunk via of the DDCCTA layout missing | ddccta | lvs |
| trim_search keeps a trial bit on a flag of 0 | biquad | function_typical, logic_bench |
| reset leaves done unknown | biquad | logic_reset |

All five were caught in the biquad and ddccta runs of 24 December 2026.
The Q figures of the OTA fault are those of the fault's own run inside
`signoff run signoff/biquad.toml` (extracted DDCCTA); the model's Q of the
patched copy was not re-measured on this core.

## 3. DDCCTA layout

The DDCCTA is drawn in Magic by layout/ddccta.tcl from the kit's own device
generators (`make layout`, which writes build/layout/ddccta.gds). The script
reads every width, length and resistor length from ip/ddccta.sp by instance
name, so a resized netlist needs no edit of the layout. It stops with an
error when an instance of the netlist is not placed, or a placed instance is
not in the netlist.

The devices stand in seven rows of one device type each: resistors, the
lvt tails and bias, the nfet cascodes, mirrors and X sink, the pfet X stage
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
24 December 2026, extracted layout with capacitance only) gave the figures in the following table. Its
X-loop row runs benches/blocks/ddccta_xloop.sp on the cell.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DRC violations, KLayout deck and Magic full rules | 0 | 0 | | |
| LVS against ip/ddccta.sp | match | match | | |
| area (um2) | | 99463 | | |
| wiring capacitance (fF) | | 3572 | | |
| X-loop phase margin, extracted (deg) | 55 | 69.5 | 70.0 | 66.4 |

The area grew from 45529 to 99463 um2 with the margins work: the rows are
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
margin, noise aim); the mismatch rows (f0 and offset over 8 samples) are
written in each. signoff/ddccta.toml signs off the drawn DDCCTA.

On this machine (8 cores) `.ci/run` took 11 min 18 s on a clean clone in
the run of 24 December 2026, of which about 6 min for the biquad
configuration (faults included) and 5 min for the crossing configuration.
Restricted to two cores, the run before the last change to the trim bench
took 31 min 55 s.

The noise, THD, stability, supply-rejection and offset decks find the
corner's code themselves before their analysis. Each runs the tester's
successive-approximation search as single-point .ac runs at 27 C and 1.8 V,
then restores the corner's supply and temperature and prints the code that
it holds. The search is one .control block in benches/code_search.sp, which
each deck includes. The trim bench runs the tester's transient search with
the logic under Icarus on the nominal part of each corner, and the
single-point search beside it (row search_match holds the two within one
code). Its mismatch samples take their code from the single-point search.
The tester's phase target is kept in benches/tester_target.sp, which the
trim bench reads too.

The stock flow of the trim search, with its figures (run folder
build/flow):

    make flow

One bench at one corner, while working:

    signoff sim signoff/biquad.toml noise --corner ss_cold --samples 0
    tools/topsim stability ff_hot_lowv

Longer runs are make targets whose output is recorded under doc/records:
`make crossing` runs every block and whole-filter bench at the five
crossings on the schematic, and `make thd-mismatch` runs THD over 8
fixed-seed mismatch samples at ss_cold. `make model-parameters` runs the
model and noise benches at every corner and crossing, adds the model's
temperature and noise runs in the same folders, and writes
model/parameters. `make model-records` then writes the trim search
replayed over all 128 codes, the f0 drift from -40 to 85 C term by term
and the lp noise by source from those parameters.

## 6. Files

The files of the IP are listed in the following table.

| path | contents |
|---|---|
| ip/ddccta.sp | DDCCTA core: two degenerated DDCC pairs, class-AB X stage, cascoded Z copy, common-tail degenerated OTA |
| ip/bias.sp | beta-multiplier bias with start-up and mirrored outputs |
| ip/cap_bank.sp | seven-bit MIM trim bank, generated by ip/cap_bank.py |
| ip/follower.sp | two-stage Miller unity follower with a folded first stage |
| ip/biquad.sp | top level: R1, the lead MIMs, the vcm follower and filter, banks, followers, code buffers, wire loads |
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
| benches/code_search.sp | trim search of the noise, thd and stability decks |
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
