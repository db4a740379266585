tolsar datasheet
================

tolsar is an 8-bit, 10 MS/s differential successive-approximation ADC hard macro on IHP
SG13G2 for the current and position sensing of a motor-control chip. It samples with
bootstrapped NMOS switches onto a top-plate-sampled cap_cmim array that switches
monotonically against an external 1.2 V reference. A PMOS-input double-tail comparator,
whose first stage runs from that reference and whose tail is set by an rppd constant-gm
bias, decides each bit, and asynchronous SAR control on sg13g2_stdcell sequences the
conversion within one period of a 10 MHz clock. A power-down pin stops every static
current, and the first conversion started after its release is valid.

Key figures
-----------

Figures are the worst of the typical (1.20 V, 25 C), slow (1.08 V, -40 C, worst-case
passives) and fast (1.32 V, 125 C, best-case passives) corners unless a corner is named,
from the clean-clone CI run named in the Performance section.
The Source column says whether a figure comes from transistor simulation with the core
(comparator and bias) as its extracted layout, or from the real-number model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     - 8
     -
     - bit
     -
   * - Sample rate
     -
     - 10
     -
     - MS/s
     -
   * - Input range, differential peak-to-peak
     -
     - 2.4
     -
     - V
     -
   * - Input common mode (see Comparator)
     - 0.6
     - 0.6
     - 0.7
     - V
     - extracted core
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
     -
   * - Reference vref
     -
     - 1.20
     -
     - V
     -
   * - DC error, 16 inputs, no mismatch
     -
     - 0
     - 0
     - LSB
     - transistors
   * - SNDR, -1 dBFS near Nyquist
     - 48.64 (ff)
     - 48.67
     -
     - dB
     - model
   * - SNDR, -1 dBFS near Nyquist, at tt
     -
     - 49.04
     -
     - dB
     - transistors
   * - SFDR, -1 dBFS near Nyquist
     - 65.1 (ss)
     - 65.98
     -
     - dB
     - model
   * - Power at 10 MS/s (vdd and vref)
     - 138.8 (ss)
     - 159.1
     - 212.7 (ff)
     - uW
     - transistors
   * - Power-down current, fast corner, 125 C
     -
     -
     - 3.44
     - uA
     - transistors
   * - Conversion time, sampling edge to eoc
     - 31.2 (ff)
     - 39.6
     - 56.4 (ss)
     - ns
     - transistors
   * - Wake time, pd falling to the first code
     -
     - 291
     - 308 (ss)
     - ns
     - transistors
   * - Comparator input-referred noise (estimate from .noise)
     -
     - 0.33
     - 0.50
     - mV rms
     - extracted core
   * - Area of the drawn core (comparator and bias)
     -
     - 4016
     -
     - um2
     - layout

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - 0 to 1.2 V each about a 0.6 V common mode. The source impedance assumed is 200 ohm
       a side. Each input must hold for 1 ns after the rising clk edge.
   * - vref
     - reference
     - 1.2 V at every corner, through at most 10 ohm. It supplies the array's drivers, the
       comparator's first stage and the bias.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, shared by the sampler, the comparator's latch and the logic
   * - clk
     - in
     - 10 MHz. The rising edge is the sampling instant.
   * - pd
     - in
     - High stops the converter and its bias. Its release is taken on a falling clk edge.
   * - dout[7:0]
     - out
     - Offset binary, 0 for the most negative input. Valid while eoc is high, 0 in
       power-down. Specified into 20 fF a pin.
   * - eoc
     - out
     - Rises when dout holds a new code and falls at the next sampling instant.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Sampling instant
     - rising clk edge; the switches open through two gates from clk
     - design
   * - Input hold time after the rising clk edge
     - 1 ns (an input step then costs under 0.1 LSB, sampler_hold)
     - transistors, sampler bench
   * - Tracking time
     - the clk period less the conversion, at least 43 ns at the slow corner
     - transistors
   * - eoc setup after the last dout change
     - at least 0.96 ns (ff)
     - transistors
   * - dout hold after eoc falls
     - none specified: dout is valid only while eoc is high. dout7 can change at the first
       decision of the next conversion, a few ns after eoc falls, and the other bits during
       that conversion.
     - design; the logic testbench fails if dout moves while eoc is high
   * - Wake, pd falling to the first code
     - at most 308 ns at the slow corner, with the worst phase of pd against clk
     - transistors

A conversion starts at the rising clk edge, which opens the sampling switches. The
comparator starts one delay cell later, and each of its decisions sets one bit and pulls
one bottom plate on the higher side from vref to ground, so both top plates fall and the
comparator's common mode moves from 0.6 V toward ground. The next comparison starts a
fixed number of delay cells after each decision, which leaves the array its settling
time. After the eighth decision the code is latched into dout, eoc rises, the plates
return to vref and tracking starts again. Rising clk edges that arrive during a
conversion are ignored.

Power-down and wake
-------------------

With pd high the comparator, the bias and every static path are off, the logic is held
in reset with dout at 0 and eoc low, and the sampler is open with its boost capacitors
on their charge phase, so nothing leaks away during a long power-down and the input may
move freely. The release of pd is synchronised to a falling clk edge, where tracking
starts. The first sample is taken on the rising edge one clk period later, after the
bias has settled (at most 98 ns after pd falls, against the 150 ns that the shortest
wait leaves). The first conversion after the release is valid at every corner
(wake_error 0 LSB).

Hold pd high while the supplies ramp. After a power-up with pd low the boost capacitor
is charged only by the first hold, and the first sample can be wrong by up to 85 LSB at
the slow corner (sampler_powerup_first, open). Every later sample is right.

Comparator
----------

The comparator's first stage runs from vref through a 1 um long tail six times the
bias's reference leg, on a wide input pair near weak inversion, so its current is set by
the bias at every common mode: at 0.6 V common mode the first stage draws within 15% of
its current at 0.1 V (cm_current), and a 1 mV input at 0.7 V common mode is decided well
inside the 18 ns MSB slot at every corner (msb_decision_cm700). A conversion starts at
the input common mode and moves both top plates toward ground, and the decision bench
covers the common modes from 0.05 V, where the last comparisons of a 0.6 V input fall,
to 0.7 V. The input common mode may therefore be 0.6 to 0.7 V; a lower one takes the
last comparisons below the range that the runs show.

The bias hands the comparator a current through a leg of its own, and a second leg
(ishare) serves a second channel's comparator, whose own pd (pdshare) keeps the bias
running. With a second comparator on the same bias clocked every 8 ns or powered down,
one channel's decision time and offset at 0.1 V common mode move by at most 5% and 0.1 mV
(share bench, rows share_time and share_offset).

Performance
-----------

Every row of the specification and of the project, its limit, the corners it holds at,
its figure at tt, ss and ff (the worst of its samples where it has any), and the source of
the figure. All come from the run named at the head of the table. Transistor figures are
simulated with the core as its extracted layout and the sampler, array and logic as
schematics; model figures come from the model bench, whose parameters come from block
simulations at the same corner. A row marked open stands in signoff/pending with its
reason.

.. include:: datasheet_rows.rst

The drawn core's own rows: its wiring from the extracted netlist, and its MSB decision
alone at the slow corner.

.. include:: datasheet_core_rows.rst

Curves
------

The curves were made by `make plots` on revision 2497a33, from the model runs of `make
records` and from convert runs at tt, ss and ff (`signoff sim signoff/tolsar.toml convert
--corner C --out build/convert_C`) on that revision.

.. image:: model_spectrum.png

The model's output spectrum at its worst corner, -1 dBFS near Nyquist, 1024 samples
(model bench).

.. image:: linearity.png

DNL and INL of the model from a code-density record (doc/records.rst).

.. image:: codes.png

Transistor-level codes of the 16 inputs of the convert bench at tt, ss and ff against
their ideal codes.

.. image:: wake.png

Wake at tt: pd falls just before a falling clk edge, the first sample is taken one
period later, and eoc rises with the first code.

.. image:: comparator.png

The comparator's input-referred noise and offset against common mode on the extracted
core, as the model takes them.

.. image:: tolsar_core_layout.png

The drawn core (comparator and bias), 4,016 um2.
