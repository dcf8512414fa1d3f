DC error budget
===============

The DC error of the bitstream mean must stay within 1 % of full scale (10 mV at the input, with
full scale VREFP - VREFN = 1.0 V) at every corner. The budget below shares that limit at
+0.5 FS, the input of the mismatch row ``dc_error_mismatch``, where the gain error and the
offsets both show. It sets the limits of the offset rows, which are judged as 3-sigma figures
over 30 fixed-seed mismatch samples at typical (``ota_offset``, ``comp_offset``).

Gain error
----------

The macro's input is a resistor, so the source that drives it divides the input current. Each
side of the input sees R_in of 125.0 kohm (the transfer resistance of the input rppd at tt,
block runs of the ``model`` bench on the working tree, 2026-12-24, schematic), and a source of
R_s a side lowers the gain by R_s / (R_in + R_s), 0.79 % for each kohm. The reference pins load
the references with every tap of the FIR and compensation DACs, 14.8 uS a side (model,
nominal), so a reference source of R_ref a side lowers the span by R_ref times that load and
raises the gain by 0.15 % for each 100 ohm. The benches drive 1 kohm a side at the input and
100 ohm a side at the references, so the gain is low by about 0.64 %, and at +0.5 FS the mean
falls short by about 0.32 % FS. The whole-circuit runs at +0.5 FS and -0.5 FS gave 0.25 to
0.31 % FS over the three corners, and the five mismatch samples at +0.5 FS 0.13 to 0.52 % FS
(``dc_error`` and ``dc_error_mismatch``, the CI run of commit 30122b8, 2026-12-25, schematic
with int1 extracted). The model takes both resistances from the whole-circuit deck, so
``model_agree`` compares the model with the circuit under the same drive.

Budget at +0.5 FS
-----------------

The gain error and the window are systematic and add. The offsets and the ratio of R_in to the
FIR taps are random, so their 3-sigma shares add in quadrature.

.. list-table::
   :header-rows: 1

   * - source
     - kind
     - share at the input
     - limit at the block
   * - gain error from the 1 kohm source and the 100 ohm references
     - systematic
     - 0.33 % FS
     - none, set by the bench
   * - triangular window of 256 bits
     - systematic
     - 0.03 % FS
     - none, set by the window
   * - R_in against the four FIR taps, rppd mismatch
     - random, 3-sigma
     - 0.15 % FS
     - none, set by the resistor areas
   * - OTA1 offset
     - random, 3-sigma
     - 0.62 % FS (6.2 mV)
     - 3.1 mV
   * - OTA2 offset
     - random, 3-sigma
     - 0.01 % FS (0.1 mV)
     - 50 mV
   * - comparator offset
     - random, 3-sigma
     - 0.01 % FS (0.1 mV)
     - 100 mV

The random shares give sqrt(0.62^2 + 0.15^2 + 0.01^2 + 0.01^2) = 0.64 % FS, and with the
systematic 0.36 % FS the sum is 1.00 % FS.

OTA1's offset counts twice at the input, because R_in (125 kohm) equals the four FIR taps in
parallel, so 6.2 mV at the input allows 3.1 mV at OTA1. The kit gives rppd a sheet-resistance
mismatch of 1.5 % for one square micrometre, so R_in (0.5 um by 246 um) has a sigma of about
0.14 % and the four taps in parallel (each 0.5 um by 984 um) about 0.03 %. Across the two sides
that is about 0.10 % of gain, 3-sigma 0.30 %, or 0.15 % FS at +0.5 FS. OTA2's offset is referred
to the input through OTA1's DC gain, which the ``ota1_gain`` row holds at 60 dB or more, so 50
mV at OTA2 is 0.1 mV at the input after the same factor of two. The comparator's offset is
referred through the DC gains of both integrators and is negligible at the input. Its limit is
set by the swing of q instead: at 100 mV it stays under an eighth of the 0.8 V peak that the
architecture allows q.

The offsets are measured untrimmed. ``ota_offset`` takes the differential virtual-ground
voltage of each integrator at the operating point, with the loop-gain benches' DC servos holding
both outputs near zero. ``comp_offset`` ramps the comparator's input up and down once through
+-100 mV at 2 mV a clock cycle and takes the mean of the two decision points.
