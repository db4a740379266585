# tolsar

tolsar is an 8-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2 for the
phase-current and position-sensor channel of a motor-control chip. It samples with
bootstrapped NMOS switches onto a top-plate-sampled cap_cmim array that switches
monotonically against a 1.2 V reference, decides with a PMOS-input double-tail comparator
whose first stage runs from that reference and whose tail is set by an rppd constant-gm
bias, and is sequenced by asynchronous SAR control on sg13g2_stdcell. A power-down pin
stops every static current, and the first conversion started after its release is valid.
The comparator with its bias (tolsar_core) is drawn by hand placement, and every
simulation of it, alone or in the converter, runs on its extracted layout. The bias
hands the comparator a current and has a second leg and power-down input for the
comparator of a second channel.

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
sample can be wrong (sampler_powerup_first, open), so pd should be held high while the
supplies ramp.

## Results

The datasheet (doc/datasheet.rst) gives the ports, their timing and every row of the
specification and of the project with its limit, its figure at tt, ss and ff, its source
and the run that made it. Transistor figures come from runs with the core (comparator
and bias) as its extracted layout and the sampler, array and logic as schematics; model
figures from the real-number model, whose parameters come from block simulations at the
same corner. Noise is an estimate from .noise on the first stage at its integration bias
over its equivalent noise bandwidth, since ngspice has no periodic noise analysis and its
devices are silent in a transient.

Every code of the 16 DC inputs is exact on transistors at tt, ss and ff, the first
conversion after a wake too, and the model's codes agree with them exactly at all three
corners. A -1 dBFS sine near Nyquist gives 49.04 dB SNDR on transistors at tt, and the
model gives 48.64 to 48.84 dB SNDR and at least 65.1 dB SFDR at every corner. A
conversion takes 39.6 ns at tt and 56.4 ns at ss, with bit cycles of at most 7.64 ns at
ss, and a wake from power-down 308 ns at most. The converter draws 159.1 uW at tt (77.6
uW from vdd, 81.4 uW from vref), 138.8 uW at ss and 212.7 uW at ff, and 3.44 uA in
power-down at ff and 125 C. The logic bench finds no failure and no unknown output after
reset, and the routed SAR control has 0.14 ns of setup and 0.13 ns of hold slack with no
routing violation.

The comparator decides a mid-scale 1 mV input in at most 2.83 ns (ss), a 2 mV input at
0.05 V common mode in at most 2.57 ns, and a 1 mV input at 0.7 V common mode in at most
4.75 ns, against the 18 ns MSB slot. Its first stage's current at 0.6 V common mode is
0.889 to 0.985 of that at 0.1 V. With no mismatch its offset is at most 0.238 mV (ff, 0.1
V common mode). Over fixed-seed mismatch samples the worst offset shift of 16 is 0.99 mV
(ff) against 4.7, and the mean plus and minus three sigma of the signed shift over 30
samples spans -0.50 to 0.43 mV at tt, -0.37 to 0.31 mV at ss and -1.42 to 1.24 mV at ff
against +-4.7 mV (seed 1, the CI run); a second seed (`signoff sim
signoff/tolsar.toml offset --samples 30 --seed 2`) gave -0.45 to 0.42 mV at tt, -0.32
to 0.30 mV at ss and -1.48 to 1.32 mV at ff. Its noise, an estimate, is at most 0.50 mV
rms (ff). With a second comparator on its bias clocked every 8 ns or powered down, one
channel's decision time moves by at most 0.034% and its offset by less than the search's
12 uV step, and it decides with the other channel down. The bias starts with at least
2.7 uA and settles within 98 ns (ss), and the core draws 0.22 uA in power-down at ff.

The long records on the model (linearity, spectra, mismatch yield) are in
doc/records.rst, and the rows at the crossings of the specification's ranges in
doc/crossings.rst, each with the revision that it ran on.

The clean-clone run of `.ci/run` (`make test`) on revision 2497a33, with an empty HOME,
took 29 minutes on 8 cores with nothing else running and 129 CPU minutes (user and
system time of the whole run), and exited 0: SIGNOFF OPEN for signoff/tolsar.toml, where
the two rows that failed (stress, sampler_powerup_first) stand in signoff/pending, and
SIGNOFF OPEN for signoff/tolsar_core.toml, where inner_wiring does. DRC, LVS and the
extraction of the core passed, all four planted faults were caught, and the 215 Tcl tests
passed (217 since, with two tests of the datasheet's table writer added after the run).
The datasheet's row tables come from that run.

These rows and items are still open, each in signoff/pending with its best figure:

| Row or item | Limit | Best figure | Reason |
|---|---|---|---|
| stress (project) | 1.32 V | 1.372 V at ff | control-node overshoot of the sampler's vdd-domain inverters; three attempts |
| sampler_powerup_first (project) | 0.1 LSB | 4.2 LSB at ff, 85 at ss | after a power-up with pd low the first hold charges the boost capacitor; pd must be held high while the supplies ramp |
| inner_wiring (project, core) | 5 fF | 7.18 fF on latchp | the drawn wiring of the latch nodes and first-stage drains; three attempts |
| well_capacitance | | | tool: Magic's extraction for this kit has no n-well capacitance; a capacitor from the drawn well stands in |
| crossings | | | the misses at the crossings of the specification's ranges (doc/crossings.rst) |
| review F4, F6, F7, F8 | | | findings of the design review not built yet |
| power_by_block | | | the metered convert run stops at the wake; power is given by supply only |

Power by supply, from the CI run at tt: 77.6 uW from vdd and 81.4 uW from vref. The power
by block is not measured yet: `make power`, the convert bench at tt with a 0 V meter in
each block's supply pins, stopped on revision 2497a33 at 598.5 ns, at the wake, with
'timestep too small' on vref after 69 CPU minutes, where the same deck without meters
runs to its end in about 13 (power_by_block in signoff/pending).

## Set-up

The converter at the typical corner, printing each conversion with its code:

    make convert

Every test, then `signoff run` on each configuration in signoff/ (the command CI runs):

    make test

Outside CI, the convert bench at tt with each block's supply pins metered, for the power
by block, in build/power; the meters cost CPU time, so CI's convert runs without them,
and the run does not yet reach its end (see Results):

    make power

Outside CI, each block's shortest bench and the whole converter at the crossings of the
specification's ranges, written to doc/crossings.rst:

    make crossings

Outside CI, the long records on the real-number model (linearity, spectra at several
frequencies and levels, mismatch yield), written to doc/records.rst, and the datasheet's
plots from the model runs and from convert runs in build/convert_tt, build/convert_ss
and build/convert_ff (`signoff sim signoff/tolsar.toml convert --corner C --out
build/convert_C`):

    make records
    make plots

The core's layout, written by Magic to build/layout/tolsar_core.gds, and its extraction
with the input well's junction added, build/extracted/tolsar_core_well.spice, which every
simulating target makes first; outside CI, the layout's picture
doc/tolsar_core_layout.png:

    make layout
    make extracted
    make layout-picture

make convert, make test (through .ci/run), make crossings, make records, make plots and
make power ran on fresh clones of revision 2497a33 with an empty HOME, each building the
logic, the layout and the extraction first; all ended with status 0 but make power, whose
simulation stopped. make layout-picture ran in a working checkout.

## Core layout

![tolsar_core layout](doc/tolsar_core_layout.png)

scripts/layout.tcl draws tolsar_core by placing each device from the kit's Magic device
generators and drawing each wire; it reads every width, length and finger count from the
schematic. The comparator's rows are mirror images about a centre line, each inside its
own guard ring: from the south the clock and tail row, the input pair as a cross quad
over two rows in one n-well tied to the common source, with a dummy at each end of each
row, the latch's input pair and its resets, the cross-coupled pair with the output NMOS,
and the PMOS of the latch and output stage. The latch's two NMOS rows face each other
across the hold nodes, and the cross-coupled row faces the PMOS row with its gates, so
that each latch and fallen node crosses the centre line once. Straps are Metal2 and run
east-west, risers Metal3 and run north-south, and a grounded strap runs between the two
nets of each pair. clk and reset reach both sides from the centre line. The two 7.5 fF
integration capacitors lie over the input pair's upper row. The bias's two rows and its
60 um rppd lie below the comparator. Metal5 and TopMetal1 serve only the capacitors.

The drawing is 4,016 um2 (tolsar_core.area_um2). signoff/tolsar_core.toml checks it: zero
errors in the kit's KLayout DRC deck, an LVS match against ip/tolsar_core.spice (58
devices, 11 ports), a capacitance-only extraction, the wiring bench, and the mid-scale
MSB decision of the core alone at the slow corner. The wiring bench sums the extracted
capacitance of each inner node: the worst signal node, latchp, carries 7.18 fF of wiring
against the 5 fF row (open, signoff/pending), the first-stage drains 6.7 fF, and the two
sides of every pair differ by at most 0.21% (figures of the run named under Results).
Magic's extraction rules for this kit hold no n-well capacitance, so `make extracted`
adds the input pair's well junction, about 26 fF from its drawn area and perimeter and
the kit's junction data, to common (scripts/well.tcl); this too stands in
signoff/pending. Its planted fault moves the first input row's n-well to vref, which LVS
must catch. Magic leaves the rppd's EXTBlock layer out of the GDS, so the script adds that
rectangle to the written file (scripts/gds.tcl). The script is about 1,050 lines, most
of them the wiring of each net.

## Tools

The project needs ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus
Verilog (the logic bench and the real-number model), OpenSTA (`sta`, for the logic
bench's delays), tclsh with tcllib, Magic with the kit's technology (layout and
extraction), netgen and KLayout (LVS and the kit's DRC deck, run by signoff), OpenROAD
with the stock OpenROAD flow under FLOW_HOME (the logic's flow bench), the IHP SG13G2 kit
under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command. The layout
picture, outside CI, needs ImageMagick, and the datasheet's plots need gnuplot. Only
the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints.

## CPU time

Time of one run at the typical corner in the clean-clone CI run named under Results,
from its run folders (first file written to last), where at most eight single-thread
runs shared the 8 cores, so that each run's time is its CPU time within a few percent.
Every bench takes the tolerances of the configuration's [spice] options: gear, reltol
1e-4, chgtol 1e-14, KLU and a 1 Tohm shunt.

| Bench | Time a run | Budget |
|---|---|---|
| convert | 14.7 minutes at tt (15.6 at ss, 14.1 at ff), with the model's block runs and conversions | 20 a corner, 25 with the model |
| sine | 25.6 minutes | 40 |
| model | 78 s | 5 minutes |
| sampler | 16 s | |
| array | 21 s | |
| noise | 7 s | |
| startup | 22 s | |
| offset | 20 s a sample; 30 samples a corner | |
| decision | 88 s | |
| share | 109 s | |
| double_event | 52 s | |
| logic | 13 s for its three Liberty corners | |
| flow | 71 s | |
| the whole of make test | 129 CPU minutes, 29 minutes on 8 cores | 180 CPU minutes |

The metered run of `make power` costs more (see Results).

The convert deck simulates 2.8 us: power-down, a wake and 16 conversions. Its transistor
run of about 13 CPU minutes makes about 50 CPU seconds a conversion, for the 894 MOS
instances of the converter with its extracted core (102 in the core, 700 in the logic).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block and the top level tolsar.spice |
| rtl/ | the SAR control in SystemVerilog, and under rtl/model the real-number model of the sampler, array and comparator |
| scripts/ | synthesis (Yosys Tcl), the netlist writer, the SDF writer, the crossings table, the core's layout (Magic Tcl), the input well's junction for the extraction, a GDS reader and the layout picture, the model's block runs and bench, the spectrum, the stock-flow run, the datasheet's row table |
| benches/ | ngspice decks, their shared includes and their Tcl measurement code; benches/model holds the model's block decks, benches/logic the SAR control's Icarus testbench and its runner |
| flow/ | the stock OpenROAD flow's configuration and SDC for the SAR control |
| tests/ | Tcl tests of the measurement code, known-answer decks, planted faults |
| signoff/ | the converter's and the drawn core's configurations, the locked limits and corners, the crossing corners, the configuration of Magic's own extraction (signoff/extract) and the pending list |
| doc/ | design review, design failures, departures from the plan, crossings, the layout picture |
