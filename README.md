# tolsar

tolsar is an 8-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2 for the
phase-current and position-sensor channel of a motor-control chip. It samples with
bootstrapped NMOS switches onto a top-plate-sampled cap_cmim array that switches
monotonically against a 1.2 V reference, decides with a PMOS-input double-tail comparator
whose first stage runs from that reference and whose tail is set by an rppd constant-gm
bias, and is sequenced by asynchronous SAR control on sg13g2_stdcell. A power-down pin
stops every static current, and the first conversion started after its release is valid.
The comparator with its bias (tolsar_core) is drawn, and every simulation of it, alone or
in the converter, runs on its extracted layout.

```
            vref ──────────┬──────────────────────────────────┐
                           │ first stage supply               │
 vinp ──► tolsar_sampler ──► top_p ┐                     tolsar_cdac
 vinn ──► tolsar_sampler ──► top_n ┤◄── bottom plates ─── 64..1 units of 40 fF a side,
                  ▲                │                       vref-domain drivers,
                  │ track          ▼                       vref decoupling
                  │         tolsar_core                         ▲ dout[7:1], decided[6:0],
                  │   double-tail comparator, rppd bias         │ dac_n[6:0]
                  │           │ comp_p/comp_n ▲ comp_clk        │
                  └───────────┴───────────────┴── tolsar_logic ─┘
 clk ─────────────────────────────────────────► asynchronous SAR ──► dout[7:0], eoc
 pd  ─────────────────────────────────────────► control, 50 cells, 700 MOS
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 0 to 1.2 V each about a 0.6 V common mode, 2.4 V peak-to-peak differential; held for 1 ns after the rising clk edge |
| vref | reference | 1.2 V at every corner |
| vdd, vss | supply | 1.08 to 1.32 V, shared by analog and logic |
| clk | in | 10 MHz; the rising edge is the sampling instant |
| pd | in | high stops the converter and its bias |
| dout[7:0] | out | offset binary, 0 is the most negative input; valid while eoc is high, 0 in power-down; 20 fF load a pin |
| eoc | out | rises when dout holds a new code, at least 0.75 ns after its last change, and falls at the next sampling instant |

One LSB is 9.375 mV. A conversion starts on the rising clk edge, which opens the sampling
switches through two gates, and ends after eight comparisons, each of which pulls one
bottom plate on the higher side from vref to ground. The release of pd is synchronised to
a falling clk edge, where tracking starts, and the first sample is taken on the first
rising edge one clk period later, so no sample is ever taken on a settling bias. Rising
edges that arrive during a conversion are ignored. After a power-up with pd low the first
sample can be wrong (see Open items), so pd should be held high while the supplies ramp.

## Results

All figures are from the schematic (no block is drawn yet) and come from one run of
`.ci/run` (`make test`) on a clean clone of this revision's circuits and benches, whose
`signoff run signoff/tolsar.toml` simulated every bench at tt, ss and ff. It ended in
SIGNOFF FAIL only because signoff/pending still listed sine_sndr, which that run met, and
the stretch row model_sfdr, which gates nothing; both rows are removed. Noise is an
estimate from .noise on the first stage at its integration bias over its equivalent noise
bandwidth, since ngspice has no periodic noise analysis and its devices are silent in a
transient.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| dc_error | 1 LSB | 0 | 0 | 0 | convert | met |
| wake_error | 1 LSB | 0 | 0 | 0 | convert | met |
| wake_time | 500 ns | 292 | 309 | 284 | convert | met |
| pd_current | 10 uA | | | 3.30 | convert | met |
| power | 300 uW | 132 | | | convert | met |
| sine_sndr | 45 dB | 48.46 | | | sine | met |
| noise_cm600 | 1.5 mV | 0.367 | 0.259 | 0.539 | noise | met |
| noise_cm100 | 1.5 mV | 0.420 | 0.312 | 0.607 | noise | met |
| offset_shift, worst of 16 samples | 4.7 mV | 0.745 | 0.720 | 0.818 | offset | met |
| bias_settle | 300 ns | 43.8 | 54.0 | 37.2 | startup | met |
| bias_start | at least 1 uA | 2.95 | 2.30 | 4.08 | startup | met |
| wake_bias_settle (project) | 150 ns | 43.8 | 54.0 | 37.2 | startup | met |
| held_error (project) | 0.3 LSB | 0.196 | 0.191 | 0.208 | convert | met |
| array_residue (project) | 0.1 LSB | 0.106 | 0.091 | 0.109 | convert | missed at tt and ff, pending |
| array_settle (project) | 2 ns | 1.21 | 1.57 | 1.13 | array | met |
| bit_cycle (project) | 8 ns | 5.44 | 7.72 | 4.40 | convert | met |
| conversion_time (project) | 75 ns | 41.0 | 58.4 | 32.5 | convert | met |
| stress (project) | 1.32 V | 1.272 | 1.215 | 1.372 | convert | missed at ff, pending |
| stress_bulk (project) | 1.6 V | 1.272 | 1.215 | 1.372 | convert | met |
| double_event_plates (project) | 0.25 of vdd | 0.009 | 0.007 | 0.012 | double_event | met |
| double_event_code (project) | 0 LSB | 0 | 0 | 0 | double_event | met |
| msb_decision (project) | 20 ns | 3.01 | 4.88 | 1.96 | decision | met |
| small_decision (project) | 20 ns | 3.66 | 6.44 | 2.45 | decision | met |
| lsb_decision (project) | 4 ns | 2.00 | 2.72 | 1.48 | decision | met |
| loser_share (project) | 0.25 of vdd | 0.012 | 0.017 | 0.024 | decision | met |
| core_pd_current (project) | 1 uA | | | 0.150 | startup | met |
| sampler_ron (project) | 300 ohm | 99 | 124 | 107 | sampler | met |
| sampler_hold (project) | 0.1 LSB | 0.000 | 0.000 | 0.012 | sampler | met |
| sampler_powerup (project) | 0.1 LSB | 0.000 | 0.001 | 0.000 | sampler | met |
| sampler_powerup_first (project) | 0.1 LSB | 45.7 | 84.7 | 4.2 | sampler | out of reach, pending |
| sampler_stress_bulk (project) | 1.6 V | 1.273 | 1.214 | 1.372 | sampler | met |
| model_sndr, model_agreement, logic_bench, logic_reset, flow rows | see limits | | | | | not built, pending |

The sine record's 32 codes at tt are 241 16 232 34 207 65 170 106 127 151 83 191 46 223
22 239 14 239 23 222 48 190 85 149 128 104 172 63 209 32 233 16. Every open row stands in
signoff/pending with its reason, together with the model, the logic and flow benches and
the core's layout, which come later.

Other figures of the same run: the eoc setup after the last dout change is 1.13, 1.56 and
0.96 ns at tt, ss and ff (convert), and 1.09, 1.72 and 0.75 ns in the gate-level logic
testbench at the typical, slow and fast Liberty corners; the switch turns off 238, 384
and 170 ps after track falls (sampler). The SAR control is 50 cells and 700 MOS.

## Set-up

The converter at the typical corner, printing each conversion with its code:

    make convert

Every test, then `signoff run` on each configuration in signoff/ (the command CI runs):

    make test

Outside CI, each block's shortest bench and the whole converter at the crossings of the
specification's ranges, written to doc/crossings.rst:

    make crossings

The core's layout, written by Magic to build/layout/tolsar_core.gds (`make test` makes it
too), and, outside CI, its picture doc/tolsar_core_layout.png:

    make layout
    make layout-picture

## Core layout

![tolsar_core layout](doc/tolsar_core_layout.png)

scripts/layout.tcl draws tolsar_core from the kit's Magic device generators in rows, one
well a row, each inside its own guard ring. The rows that hold both sides of the
comparator are mirror images about a centre line, with every device east of it flipped.
The input pair (1.5 um by 0.35 um a unit) is a cross quad over two rows that share one
n-well tied to the common source, with a dummy at each end of each row. The latch's input
pair is a cross quad too, and the latch's cross-coupled pair is interdigitated between
dummies. The two 2 by 2 um integration capacitors lie side by side over the centre line,
and the 60 um rppd stands beside the rows. Pins rise on Metal2 into a channel of Metal3
tracks above each row, and nets leave their channel on Metal4 spines near the centre
line, where every port is labelled. Metal5 and TopMetal1 serve only the capacitors.

The drawing is 6,420 um2. signoff/tolsar_core.toml checks it: zero errors in the kit's
KLayout DRC deck, an LVS match against ip/tolsar_core.spice (49 devices, 9 ports), a
capacitance-only extraction, and the mid-scale MSB decision of the core alone at the slow
corner. Its planted fault moves the first input row's n-well to vref, which LVS must
catch. Magic leaves the rppd's EXTBlock layer out of the GDS, so the script adds that
rectangle to the written file (scripts/gds.tcl).

The drawn wiring adds 12 to 24 fF to each inner node of the comparator, against the 1 fF
that the schematic once estimated. The tail is therefore 24 times the bias reference, the
latch pair and the output stage's PMOS devices twice as wide as in the first cut, and the
integration capacitors 2 by 2 um. The bias lost its decoupling device, whose part the
larger tail gate now takes, and its pull-up is 20 um long instead of 40. Every device
drawn in fingers carries its ng in the schematic, since the layout's matched fingers set
a reference about a third lower than one wide device did (doc/failures.rst, Core
layout).

## Tools

The project needs ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus
Verilog, OpenSTA (`sta`, for the logic testbench's delays), tclsh with tcllib, Magic with
the kit's technology (layout and extraction), netgen and KLayout (LVS and the kit's DRC
deck, run by signoff), the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), and
`signoff`, the sign-off command. The layout picture, outside CI, needs ImageMagick. Only
the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints.

## CPU time

Single-thread CPU time of one run at the typical corner, from `signoff sim` runs of this
revision.

| Bench | CPU time |
|---|---|
| sampler | 27 s |
| noise | 6 s |
| startup | 18 s |
| offset | 17 s a sample, 16 samples a corner |
| decision | 55 s |
| array | 31 s |
| double_event | 100 s |
| convert | about 29 minutes (28 to 32 at tt, ss and ff) |
| sine | about 57 minutes |

A conversion costs about 95 CPU seconds: about 2400 time points of about 3.9 Newton
iterations each, at 9.6 ms an iteration for the converter's 830 MOS, 700 of them in the
logic. convert and sine therefore miss the budgets of 20 and 40 CPU minutes; this stands
in signoff/pending. The whole of `make test` is about 175 CPU minutes, and CI takes about
60 minutes on 8 cores, with sine on its critical path.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block and the top level tolsar.spice |
| rtl/ | the SAR control in SystemVerilog |
| scripts/ | synthesis (Yosys Tcl), the netlist writer, the SDF writer, the crossings table, the core's layout (Magic Tcl), a GDS reader and the layout picture (Tcl) |
| benches/ | ngspice decks, their shared includes and their Tcl measurement code |
| tests/ | Tcl tests of the measurement code, known-answer decks, the logic testbench, planted faults |
| signoff/ | the converter's and the drawn core's configurations, the locked limits and corners, the crossing corners and the pending list |
| doc/ | design review, design failures, departures from the plan, crossings, the layout picture |
