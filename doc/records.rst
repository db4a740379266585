Long records on the model
=========================

These records run the real-number model of tolsar in Icarus, with its parameters taken
from the model bench at each corner. The bench simulates the sampler and array schematics
and the extracted comparator core. The records are too long for CI and are run by make
targets. Each section below is written by the command that it names and holds the misses
as well as the passes. All sections below come from `make records` on revision 2497a33
(2026-12-22), on a fresh clone with an empty HOME.

.. records linearity begin

Linearity
---------

Written by ``tclsh scripts/records.tcl linearity`` from the model runs
build/records/model_tt, build/records/model_ss, build/records/model_ff. The input is a
ramp of 64 conversions a code that starts and ends two LSB outside the range, converted
with the seeded comparator noise on (seed 1). DNL and INL are in LSB from the code density
of codes 1 to 254, with the mean hit count as one LSB and the INL as the running sum of
the DNL.

+--------+-------------+-------------------+-------------------+---------------+
| Corner | Conversions | Worst DNL (LSB)   | Worst INL (LSB)   | Missing codes |
+========+=============+===================+===================+===============+
| tt     | 16640       | -0.061 (code 120) | +0.056 (code 76)  | none          |
+--------+-------------+-------------------+-------------------+---------------+
| ss     | 16640       | +0.064 (code 19)  | +0.067 (code 198) | none          |
+--------+-------------+-------------------+-------------------+---------------+
| ff     | 16640       | -0.123 (code 127) | -0.118 (code 133) | none          |
+--------+-------------+-------------------+-------------------+---------------+

.. records linearity end

.. records spectra begin

Spectra
-------

Written by ``tclsh scripts/records.tcl spectra`` from the model runs
build/records/model_tt, build/records/model_ss, build/records/model_ff. Each record is a
coherent sine of 1024 conversions at 10 MS/s without a window, with the seeded comparator
noise on (seed 1). SNDR counts every bin but DC and the signal up to Nyquist, and the ENOB
is (SNDR - 1.76 dB) / 6.02 dB at the level applied. The specification's SNDR of at least
45.0 dB and its SFDR goal of 58.0 dB apply to the -1 dBFS record near Nyquist.

+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| Corner | Input (MHz) | Level (dBFS) | SNDR (dB) | SFDR (dB) | ENOB | Judged                  |
+========+=============+==============+===========+===========+======+=========================+
| tt     | 0.107       | -1           | 48.95     | 65.12     | 7.84 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 0.107       | -6           | 43.82     | 59.21     | 6.99 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 0.107       | -20          | 30.11     | 42.59     | 4.71 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 1.006       | -1           | 48.79     | 65.27     | 7.81 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 1.006       | -6           | 43.83     | 59.86     | 6.99 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 1.006       | -20          | 30.13     | 41.62     | 4.71 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 2.510       | -1           | 48.79     | 64.54     | 7.81 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 2.510       | -6           | 43.81     | 60.69     | 6.98 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 2.510       | -20          | 30.16     | 41.65     | 4.72 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 4.990       | -1           | 48.67     | 65.98     | 7.79 | SNDR met, SFDR goal met |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 4.990       | -6           | 43.73     | 60.94     | 6.97 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| tt     | 4.990       | -20          | 30.16     | 41.97     | 4.72 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 0.107       | -1           | 48.93     | 64.36     | 7.84 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 0.107       | -6           | 43.82     | 59.99     | 6.99 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 0.107       | -20          | 30.17     | 42.02     | 4.72 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 1.006       | -1           | 48.87     | 64.27     | 7.83 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 1.006       | -6           | 43.81     | 60.02     | 6.99 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 1.006       | -20          | 30.15     | 42.04     | 4.72 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 2.510       | -1           | 48.74     | 66.11     | 7.80 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 2.510       | -6           | 43.76     | 59.69     | 6.98 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 2.510       | -20          | 30.18     | 41.61     | 4.72 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 4.990       | -1           | 48.84     | 65.10     | 7.82 | SNDR met, SFDR goal met |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 4.990       | -6           | 43.66     | 59.13     | 6.96 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ss     | 4.990       | -20          | 30.21     | 41.35     | 4.73 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 0.107       | -1           | 48.87     | 65.45     | 7.83 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 0.107       | -6           | 43.80     | 61.11     | 6.98 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 0.107       | -20          | 29.92     | 42.99     | 4.68 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 1.006       | -1           | 48.83     | 66.11     | 7.82 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 1.006       | -6           | 43.81     | 59.05     | 6.99 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 1.006       | -20          | 29.89     | 42.68     | 4.67 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 2.510       | -1           | 48.74     | 66.88     | 7.80 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 2.510       | -6           | 43.79     | 59.64     | 6.98 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 2.510       | -20          | 29.97     | 42.68     | 4.69 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 4.990       | -1           | 48.64     | 67.97     | 7.79 | SNDR met, SFDR goal met |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 4.990       | -6           | 43.70     | 60.32     | 6.97 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+
| ff     | 4.990       | -20          | 29.96     | 43.44     | 4.69 | -                       |
+--------+-------------+--------------+-----------+-----------+------+-------------------------+

.. records spectra end

.. records yield begin

Mismatch yield
--------------

Written by ``tclsh scripts/records.tcl yield -draws 50`` from the model runs
build/records/model_tt, build/records/model_ss, build/records/model_ff. Each draw perturbs
the per-bit steps of both sides and the comparator offset, and passes when the 16 inputs
of the convert bench convert within 1 LSB of their ideal codes, a -1 dBFS sine of 511
cycles in 1024 conversions reaches an SNDR of 45.0 dB, and a ramp of 4 conversions a code
leaves no code without a hit. The sine is applied as held levels, one a conversion. A code
narrower than about 1/4 LSB can read as missing, so that count errs towards failure. Draw
n uses seed n for the perturbation and for the comparator noise, and all three checks come
from one run of the model a draw.

The capacitor sigma follows the kit's cap_cmim mismatch model, a relative sigma of 0.01
over the square root of the area in um2. The SG13G2 Process Specification (section 2.12,
MIM Capacitor) names this matching coefficient KCMIM but gives no value in its open
release. The unit of 26.21 um2 thus has a sigma of 0.195 %. The offset sigma of 2.20 mV is
that of the input PMOS pair alone (2.00 um2 a device), from the threshold matching of 2.2
mV um a device in the kit's low-voltage MOS mismatch model. The latch stage adds a little
to it.

+--------+-------+--------------+------------------+--------------+--------------+------------+----------------------+------------------+
| Corner | Draws | Passing      | dc_error > 1 LSB | SNDR < 45 dB | Missing code | Run failed | Worst dc_error (LSB) | Lowest SNDR (dB) |
+========+=======+==============+==================+==============+==============+============+======================+==================+
| tt     | 50    | 50 (100.0 %) | 0                | 0            | 0            | 0          | 1                    | 48.77            |
+--------+-------+--------------+------------------+--------------+--------------+------------+----------------------+------------------+
| ss     | 50    | 50 (100.0 %) | 0                | 0            | 0            | 0          | 1                    | 48.75            |
+--------+-------+--------------+------------------+--------------+--------------+------------+----------------------+------------------+
| ff     | 50    | 50 (100.0 %) | 0                | 0            | 0            | 0          | 1                    | 48.66            |
+--------+-------+--------------+------------------+--------------+--------------+------------+----------------------+------------------+

.. records yield end
