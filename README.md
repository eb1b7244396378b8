# tekra-biquad

tekra-biquad is a trimmed anti-alias filter for the ADC of a SKY130
microcontroller. One differential difference current conveyor
transconductance amplifier (DDCCTA) with a grounded R1, C1 and C2 gives
lowpass, bandpass and highpass outputs at once, with f0 = 1.6 MHz and Q = 1.
A constant-gm bias makes the OTA's gm track res_high_po, so that Q depends
on resistor ratios alone. Two binary MIM banks on C1 and C2 are trimmed once
on the production tester by a SystemVerilog successive-approximation search,
and three followers drive the ADC.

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
C1 = C2 = 4 pF, gm = 40 uS and R1 = 25 kOhm.

## 2. Results

The figures below come from one run of `signoff run signoff/biquad.toml`
on the schematic, made before the DDCCTA was drawn, at the corners of the
specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap
high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The code is found at
27 C and 1.8 V at each corner and then held. They are given in the
following table.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0 at the trim condition (MHz) | 1.576 to 1.624 | 1.6064 | 1.6141 | 1.5896 | met |
| f0 at the corner, code held (MHz) | 1.52 to 1.68 | 1.6064 | 1.5875 | 1.5856 | met |
| Q at the corner | 0.85 to 1.15 | 1.026 | 0.984 | 1.050 | met |
| Q over 8 mismatch samples, range | 0.85 to 1.15 | 0.996 to 1.040 | 0.944 to 1.006 | 1.025 to 1.060 | met |
| lp noise, 1 kHz to 2 MHz (uVrms) | 150 | 273 | 235 | 294 | missed, pending |
| lp THD, 150 mV at 500 kHz (%) | 1.0 | 0.25 | 0.31 | 0.12 | met |
| worst follower phase margin (deg) | 55 | 65.1 | 65.3 | 62.9 | met |
| X-loop phase margin (deg) | 55 | 73.7 | 72.6 | 72.2 | met |
| bias settling after a 1 us or 100 us ramp (us) | 20 | 1.05 | 1.26 | 0.82 | met |
| idle power (mW) | 1.2 | 1.093 | | | met |

One trim run (the whole circuit in one transient with trim_search under
Icarus, then four .ac analyses) took 27.4 s of CPU at tt on this machine
(`time make`, user time), so the 27 runs of a sign-off fit in CI; the whole
sign-off run above took about 4 minutes on 8 cores.
The Python model, the logic bench, the OpenROAD flow and the datasheet are
not built yet, and their rows stand in
signoff/pending with the noise row.

## 3. DDCCTA layout

The DDCCTA is drawn in Magic by layout/ddccta.tcl from the kit's own device
generators (`make layout`, which writes build/layout/ddccta.gds). The script
reads every width, length and resistor length from ip/ddccta.sp by instance
name, so a resized netlist needs no edit of the layout. It stops with an
error when an instance of the netlist is not placed, or a placed instance is
not in the netlist.

The devices stand in seven rows of one device type each: resistors, the
lvt tails and bias, the nfet cascodes, mirrors and X sink, the pfet X stage
and cascodes, the pfet fold and bias, the lvt input pairs, and the two MIMs.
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
compare, so the degeneration resistors are drawn whole and side by side.

The sign-off of the drawn core (`signoff run signoff/ddccta.toml`, extracted
layout with capacitance only) gave the figures in the following table.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DRC violations, KLayout deck and Magic full rules | 0 | 0 | | |
| LVS against ip/ddccta.sp | match | match | | |
| area (um2) | | 29805 | | |
| wiring capacitance (fF) | | 1676 | | |
| X-loop phase margin, extracted (deg) | 55 | 67.9 | 67.2 | 65.3 |
| X-loop phase margin, schematic (deg) | 55 | 74.6 | 70.5 | 73.4 |

The schematic margins come from `signoff sim signoff/ddccta.toml xloop
--schematic` on benches/ddccta_xloop.sp. signoff/biquad.toml simulates the
extracted DDCCTA in every whole-filter bench. With the layout above, one
`signoff sim signoff/biquad.toml BENCH --samples 0` run for each bench and
corner gave the figures in the following table, beside the schematic ones
of Section 2.

| row | limit | tt | ss_cold | ff_hot | tt, schematic |
|---|---|---|---|---|---|
| f0 at the trim condition (MHz) | 1.576 to 1.624 | 1.5970 | 1.6181 | 1.5830 | 1.6064 |
| Q at the corner | 0.85 to 1.15 | 1.045 | 1.009 | 1.070 | 1.026 |
| X-loop phase margin (deg) | 55 | 65.4 | 67.2 | 62.2 | 73.7 |
| lp noise, 1 kHz to 2 MHz (uVrms) | 150 | 277.8 | 238.1 | 299.4 | 273 |

A plot of the layout, doc/ddccta_layout.png, is written by
doc/layout_plot.py (`make layout-plot`).

## 4. Use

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
signoff/crossing.toml holds the crossings of process against passives and
supply (ss_lowres, ff_cold and ff_hot_lowv) with the rows that missed
there. Both include the cells and benches of signoff/benches.toml.

The noise, THD and stability decks find the corner's code themselves before
their analysis. Each runs the tester's successive-approximation search as
single-point .ac runs at 27 C and 1.8 V, then restores the corner's supply
and temperature and prints the code that it holds. The tester's phase
target is kept in benches/tester_target.sp, which the trim bench reads too.

One bench at one corner, while working:

    signoff sim signoff/biquad.toml noise --corner ss_cold --samples 0
    tools/topsim stability ff_hot_lowv

Longer runs are make targets whose output is recorded under doc/records:
`make crossing` runs every block and whole-filter bench at ss_lowres,
ff_cold and ff_hot_lowv, and `make thd-mismatch` runs THD over 8
fixed-seed mismatch samples at ss_cold.

## 5. Files

The files of the IP are listed in the following table.

| path | contents |
|---|---|
| ip/ddccta.sp | DDCCTA core: two degenerated DDCC pairs, class-AB X stage, cascoded Z copy, degenerated OTA |
| ip/bias.sp | beta-multiplier bias with start-up and mirrored outputs |
| ip/cap_bank.sp | seven-bit MIM trim bank, generated by ip/cap_bank.py |
| ip/follower.sp | two-stage Miller unity follower with a folded first stage |
| ip/biquad.sp | top level: R1, the vcm follower and filter, banks, followers, code buffers, wire loads |
| rtl/trim_search.sv | successive-approximation trim search |
| benches/ | sign-off benches, the tester model and their measurement scripts |
| benches/tester_target.sp | phase target of the tester's trim flag |
| benches/blocks/ | block benches, run by tools/blocksim |
| tools/ | corner headers and run folders for runs outside signoff (tools/rundeck.sh) |
| layout/ddccta.tcl | Magic script that draws the DDCCTA from the kit's generators |
| doc/layout_plot.py | writes the layout plot doc/ddccta_layout.png |
| signoff/biquad.toml | sign-off configuration at the locked corners, with the planted faults |
| signoff/crossing.toml | crossing corners and the rows held there |
| signoff/benches.toml | cells, benches and simulator settings included by both |
| signoff/ddccta.toml | the drawn DDCCTA alone: DRC, LVS, extraction and its X loop |
| signoff/ | locked limits and the pending list |
| doc/ | design review record, design notes and recorded runs |
