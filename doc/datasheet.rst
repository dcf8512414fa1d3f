orpine-sigma datasheet
======================

orpine-sigma is a monitor ADC hard macro for an optical transceiver. It converts a differential
sense voltage (receive power or laser bias) into a 1-bit bitstream at 3.072 MHz, for a 24 kHz
band after decimation (OSR 64). The modulator is a second-order continuous-time CIFF loop on
the IHP SG13G2 sg13_hv devices. Its first integrator is fed back through a 4-tap FIR DAC, so
that clock jitter and the first OTA's slew stay harmless, and a compensation DAC into the
second integrator restores the loop to the noise transfer function (1 - z^-1)^2. You supply
the clock, the references and a decimation filter.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - AVDD, AVSS
     - supply
     - 3.0 to 3.6 V
     - analogue core, comparator, flip-flops and DAC switches
   * - DVDD, DVSS
     - supply
     - 1.08 to 1.32 V
     - wake-up sequencer and digital pins
   * - INP, INN
     - input
     - 1.5 V common mode
     - differential input, full scale +-1.0 V
   * - VREFP, VREFN
     - input
     - 2.0 V, 1.0 V
     - references, full scale = VREFP - VREFN
   * - CLK
     - input
     - DVDD
     - 3.072 MHz clock
   * - PD
     - input
     - DVDD
     - 1 powers the macro down, asynchronous
   * - BS
     - output
     - DVDD
     - bitstream, 1 means +FS, changes after the delayed clock
   * - READY
     - output
     - DVDD
     - 1 once the integrators are released

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
     - note
   * - AVDD
     - 3.0 to 3.6 V
     - corners at 3.0 (ss, -40 C), 3.3 (tt, 27 C) and 3.6 V (ff, 95 C)
   * - DVDD
     - 1.08 to 1.32 V
     - 1.08, 1.2 and 1.32 V at those corners
   * - temperature
     - -40 to 95 C
     -
   * - CLK
     - 3.072 MHz
     - benches drive 1 ns edges through 50 ohm
   * - input
     - +-1.0 V differential at 1.5 V common mode
     - benches drive 1 kohm a side
   * - references
     - VREFP 2.0 V, VREFN 1.0 V
     - benches drive 100 ohm a side; each side sinks or sources the FIR and compensation tap currents
   * - loads
     - 50 fF on BS and READY
     -

Normal operation
----------------

Hold PD low and run CLK. Each rising CLK edge samples the loop. BS carries the decision about
one delayed-clock interval after the edge (8.1 to 15.6 ns from CLK to the DAC edge over the
corners, schematic, block runs of the ``model`` bench in the CI run of commit 30122b8; 8.4 to
13.6 ns at the six crossing corners, ``make crossings`` on the working tree of 981d0a8), so you
can read it on the next rising CLK edge. The mean of BS is the input as a fraction of full scale: a bit
of 1 counts as +1 and a bit of 0 as -1. The macro has no decimator, so you filter BS yourself,
for example with a sinc3 filter of length 64.

Input, references and power-up
------------------------------

The input is resistive. Each side of INP and INN drives R_in, 125 kohm at tt, into the first
integrator's virtual ground, so your source resistance divides the signal. Each kohm of source
resistance a side lowers the gain by 0.79 %. The references load VREFP and VREFN with every
FIR and compensation tap, 14.8 uS a side, and each 100 ohm of reference source resistance a
side raises the gain by 0.15 %. With the benches' 1 kohm and 100 ohm the gain is low by about
0.64 %, which is the error of the ``dc_error`` rows at +-0.5 FS. The model figures R_in and
the tap load from block runs at tt (working tree, 2026-12-24, schematic), and the DC error
budget (doc/dc_error_budget.rst) books the gain error against the 1 % limit.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - note
   * - input resistance, each side
     - 125 kohm
     - to the virtual ground at about 1.5 V, tt
   * - gain error from source resistance
     - -0.79 % per kohm a side
     - R_s / (R_in + R_s)
   * - gain error from reference resistance
     - +0.15 % per 100 ohm a side
     - load of 14.8 uS a side

INP, INN, VREFP and VREFN must stay between AVSS and AVDD, and VREFN at or below VREFP, also
while AVDD ramps up or down. INP and INN reach the first integrator's reset switches through
R_in, and those switches' PMOS wells sit on AVDD, so an input above AVDD forward-biases them
(in the whole-circuit bench, an input and references applied at full value ahead of AVDD
stopped the run 86 ns into the supply ramp). The DAC switches' PMOS wells sit on VREFP, and
their power-down isolation holds only while VREFP stays below AVDD. Derive the input and the
references from AVDD, or apply them only once AVDD is up. The benches ramp all four with AVDD.

Power-down and wake-up
----------------------

With PD high the bias, both OTAs, the comparator and the clock generator are off, every DAC
switch is open and the sequencer's clock is stopped. Leakage is then at most 1.32 uA at 95 C
(``pd_current`` at ff_hot, schematic with int1 and int2 extracted and the routed sequencer,
the CI run of commit 42fb719; 0.35 to 1.33 uA at the six crossing corners with int2 as
schematic, ``doc/crossings.rst``).

When PD falls, the bias starts and raises its bias-good flag once its reference current has
settled. The sequencer synchronises the release (two CLK edges), holds both integrators in
reset for 32 more edges, then releases them on a CLK edge and raises READY at the same time.
During reset each integrator's outputs are shorted together and its virtual grounds are
shorted together, so the loop starts from zero with every node at its operating common mode,
and the FIR delay line holds a pattern whose taps cancel. READY rose 11.7 to 12.7 us after PD
fell in the runs of the table below, against a limit of 20 us. The bitstream is usable from
READY: over the 256 cycles after it, its mean was within one step of a +0.5 FS input at every
corner (``wake_mean``: 0 at tt and ss_cold, 0.78 % FS at ff_hot, against 2 % FS). A mean of
256 bits moves in steps of 0.78 % FS, so "0.00 %" says only that the error was under one step.
Discard 32 bits after READY when you need the full DC accuracy, as the ``dc_error`` row does.
If DVDD fails while AVDD stays up, a detector forces power-down within about 50 ns and clears
the release: AVDD then draws 0.03 to 1.33 uA, and READY rises again 37 to 40 cycles after DVDD
returns (``dvdd_loss_current`` and ``dvdd_return``, schematic with int1 extracted, in the
main configuration of the clean-clone CI run of 981d0a8, 2026-12-25; the rows now run by
``make long``). After an input of +-1.2 FS for 64 cycles, the mean of 256 bits after 32
discarded at +0.5 FS is within 0.30 % FS (``overload_wake``, tt, same run).

The wake-up from PD release, the integrator outputs x1 and q and the bitstream at +0.5 FS:

.. image:: plots/wake_up.png

Performance
-----------

Every row of the specification at every corner is in the table below, with the source of
each figure (model, schematic or extracted layout) and the run that made it. The limits are
the specification's. The SNDR rows are not met: NTF (1 - z^-1)^2 with one bit allows about
70 dB at -6 dBFS at OSR 64, and the analysis and three attempts are in the design notes
(Model and SNDR).

.. include:: results.rst
   :start-line: 3

The model's spectrum at tt, eight records of 16384 cycles averaged, and its DC transfer:

.. image:: plots/model_spectrum.png

.. image:: plots/dc_transfer.png

Both come from ``make model_sweep`` with the block figures of a ``model`` run at tt (on the
working tree that became commit 5185acc, 2026-12-24, model). The DC transfer takes 4096
bits after 512 at each of 41 inputs from -1 to +1 FS, and its error stays within 0.06 % FS.
At +-1 FS every bit is equal, in the model as in the whole circuit (``doc/dc_sweep.rst``), so
the loop stands at the edge of overload there and shows no error only because the mean cannot
pass full scale. The eight segments of
the long tone record give 68.26 to 71.22 dB, 69.77 dB on average.

OTA1's differential loop gain in its integrator, extracted layout, tt:

.. image:: plots/ota1_loop_gain.png

How SNDR is computed
--------------------

The SNDR is computed from a record of 16384 bitstream cycles (5.33 ms at 3.072 MHz), taken 512
cycles after release, with the bits mapped to -1 and +1 and multiplied by a periodic Hann
window. The input is a 4.3125 kHz sine at -6 dBFS (half of full scale), which completes exactly
23 cycles in the record, so its power falls in bins 22 to 24 of the 187.5 Hz grid and is
summed there as the signal. Bins 0 and 1, into which the window spreads the DC level, are
excluded. Every other bin from 2 up to the 24 kHz band edge at bin 128 (124 bins in all) is
summed as noise and distortion, so the harmonics at bins 46, 69, 92 and 115 count against the
result. The ``model`` bench takes eight records, at tone phases k pi/4 with noise seeds k + 1,
from the reset state, and reports their mean (``sndr_db``) and the worst (``sndr_worst_db``).

The model takes its block figures from block simulations at the same corner: loaded gain,
GBW, offset and swing of both OTAs (extracted int1 and int2), the comparator's offset
and delay, the clock-to-DAC timing, every resistor path as a two-port with its delay, the
capacitors, and the noise of the first integrator. That noise is an estimate from
``.noise``, because ngspice's devices are silent in transient, and it enters the model as
seeded white noise at the input. The same record through the ideal loop (infinite gain and
bandwidth, no offset or noise) gives ``sndr_ideal_db``, and the difference is held to 1 dB
by the project's own row ``sndr_loss``.

Offsets
-------

The offsets are untrimmed. Over 30 fixed-seed mismatch samples at tt, OTA1's input offset
is 2.52 mV (3-sigma), OTA2's 2.84 mV and the comparator's 58.6 mV (schematic with int1 and
int2 extracted, the CI run of commit 42fb719). OTA1's counts twice at the input, because R_in equals
the four FIR taps in parallel, and the other two are divided by the integrators' gains. In
the whole-circuit mismatch samples at +0.5 FS, where the gain error shows too, the DC error
is 0.13 to 0.50 % FS (``dc_error_mismatch``, the five samples of the same run).

Area
----

Both integrators are drawn. The first (OTA1, its CMFB, R_in and C1) measures 66731 um2 and
the second (OTA2, its CMFB, R2, C2 and C_ff) 72456 um2, as drawn (signoff's ``int1.area_um2``
and ``int2.area_um2`` for ``signoff/orpine_sigma_int1.toml`` and
``signoff/orpine_sigma_int2.toml``, the CI run of commit 42fb719, 2026-12-25). The rest
of the macro is not drawn, and its area is an estimate:
``scripts/area_estimate.py`` sums a footprint for every device of the netlists (303 MOS, 106
rppd and 21 cap_cmim), scales the footprints of the blocks not drawn by the drawn integrators'
ratio of area to their own device footprints (0.76), and adds the sequencer's standard cells
at 50 % utilisation (1266 um2). That gives 53302 um2 for the blocks not drawn and 0.19 mm2
(193755 um2) for the whole macro, of which 139187 um2 is drawn (run on the working tree of
2bfef94). The rppd resistors are 90 % of the device footprint.

.. image:: int1_layout.png

.. image:: int2_layout.png
