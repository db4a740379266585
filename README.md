# tolsar

tolsar is an 8-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2 for the
phase-current and position-sensor channel of a motor-control chip. It samples with
bootstrapped NMOS switches onto a top-plate-sampled cap_cmim array that switches
monotonically against a 1.2 V reference, decides with a PMOS-input double-tail comparator
whose first stage runs from that reference and whose tail is set by an rppd constant-gm
bias, and is sequenced by asynchronous SAR control on sg13g2_stdcell. A power-down pin
stops every static current, and the first conversion started after its release is valid.

```
            vref ──────────┬──────────────────────────────────┐
                           │ first stage supply               │
 vinp ──► tolsar_sampler ──► top_p ┐                     tolsar_cdac
 vinn ──► tolsar_sampler ──► top_n ┤◄── bottom plates ─── 64..1 units of 40 fF a side,
                  ▲                │                       vref-domain drivers,
                  │ track          ▼                       vref decoupling
                  │         tolsar_core                         ▲
                  │   double-tail comparator, rppd bias         │ dac_p[6:0], dac_n[6:0]
                  │           │ comp_p/comp_n ▲ comp_clk        │
                  └───────────┴───────────────┴── tolsar_logic ─┘
 clk ─────────────────────────────────────────► asynchronous SAR ──► dout[7:0], eoc
 pd  ─────────────────────────────────────────► control, 55 cells
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 0 to 1.2 V each about a 0.6 V common mode, 2.4 V peak-to-peak differential |
| vref | reference | 1.2 V at every corner |
| vdd, vss | supply | 1.08 to 1.32 V, shared by analog and logic |
| clk | in | 10 MHz; the rising edge is the sampling instant |
| pd | in | high stops the converter and its bias |
| dout[7:0] | out | offset binary, 0 is the most negative input |
| eoc | out | rises when dout holds a new code, falls at the next sampling instant |

One LSB is 9.375 mV. A conversion starts on the rising clk edge and ends after eight
comparisons, each of which pulls one bottom plate on the higher side from vref to ground.
The release of pd is synchronised to a falling clk edge, where tracking starts, and the
first sample is taken on the first rising edge one clk period later, so no sample is
ever taken on a settling bias.

## Results

All figures are from the schematic (no block is drawn yet) and come from one run of
`make test` on a clean clone, whose `signoff run signoff/tolsar.toml` simulated every
bench at tt, ss and ff. Noise is an estimate from .noise on the first stage at its
integration bias over its equivalent noise bandwidth, since ngspice has no periodic
noise analysis and its devices are silent in a transient.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| noise_cm600 | 1.5 mV | 0.370 | 0.265 | 0.547 | noise | met |
| noise_cm100 | 1.5 mV | 0.423 | 0.314 | 0.616 | noise | met |
| offset_shift, worst of 16 samples | 4.7 mV | 0.842 | 0.879 | 0.903 | offset | met |
| bias_settle | 300 ns | 47.2 | 58.5 | 39.9 | startup | met |
| wake_bias_settle (project row) | 150 ns | 47.2 | 58.5 | 39.9 | startup | met |
| bias_start | at least 1 uA | 2.95 | 2.30 | 4.08 | startup | met |
| msb_decision (project row) | 20 ns | 2.63 | 4.37 | 1.61 | decision | met |
| sampler_ron (project row) | 300 ohm | 137 | 212 | 127 | sampler | met |
| stress (project row), sampler bench | 1.32 V | 1.27 | 1.21 | 1.37 | sampler | the convert figure is not measured |
| dc_error, wake_error, wake_time, pd_current, power | see limits | | | | convert | not measured |
| sine_sndr | 45 dB | | | | sine | not measured |

The whole converter converts in ngspice, but ngspice stops with 'timestep too small'
within the first one to seven conversions at every corner, so no row of the convert or
sine deck is measured yet. In the longest convert run (tt, stopped at 1.47 us) the first
seven conversions after the wake, at the centres of codes 2, 253, 19, 236, 36, 219 and 53,
came out exact, and the first code was out 182 ns after pd fell (282 ns with the one clk
period that the bench adds for the opposite phase). That run was `signoff sim signoff/tolsar.toml convert --corner tt` with the tolerances
that the convert deck now sets. Design failures, Whole converter, has
what was tried. Every open row stands in signoff/pending with its reason, together with
the model, the logic and flow benches and the core's layout, which come later.

Block figures beyond the rows, from the same run: the latest comparator decision (2 mV
at 0.05 V common mode) takes 1.71, 2.45 and 1.16 ns at tt, ss and ff, and the boost
capacitor droops by 0.003, 0.024 and 0.004 mV over 2 us of power-down.

## Set-up

The converter at the typical corner, printing each conversion with its code:

    make convert

Every test, then `signoff run` on each configuration in signoff/ (the command CI runs):

    make test

## Tools

The project needs ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus
Verilog, tclsh with tcllib, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), and
`signoff`, the sign-off command. Only the last line SIGNOFF PASS of `signoff run` is a
sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints.

## CPU time

Single-thread CPU time of one run at the typical corner, from `signoff sim` runs of the
same decks.

| Bench | CPU time |
|---|---|
| sampler | 5 s |
| noise | 7 s |
| startup | 16 s |
| offset | 17 s a sample, 16 samples a corner |
| decision | 30 s |
| convert | stops after 1.5 to 4 minutes; about 45 s a conversion before that |
| sine | stops after about 2 minutes |

The 55 logic cells hold 1114 of the converter's 1240 MOS, so they set the cost of every
whole-converter step.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block and the top level tolsar.spice |
| rtl/ | the SAR control in SystemVerilog |
| scripts/ | synthesis (Yosys Tcl) and the netlist writer (Tcl) |
| benches/ | ngspice decks and their Tcl measurement code |
| tests/ | Tcl tests of the measurement code, the logic testbench, planted faults |
| signoff/ | the configuration, the locked limits and corners, and the pending list |
| doc/ | design review, design failures |
