DC error budget
===============

The DC error of the bitstream mean must stay within 1 % of full scale (10 mV at the input, with
full scale VREFP - VREFN = 1.0 V) at every corner. The budget below shares that limit between
the errors that reach the input, and it sets the limits of the offset rows, which are judged as
3-sigma figures over 30 fixed-seed mismatch samples at typical (``ota_offset``,
``comp_offset``).

.. list-table::
   :header-rows: 1

   * - source
     - share at the input
     - limit at the block
   * - input source (1 kohm a side) and references (100 ohm)
     - 0.15 % FS
     - none, set by the bench
   * - triangular window of 256 bits
     - 0.03 % FS
     - none, set by the window
   * - OTA1 offset
     - 0.80 % FS (8 mV)
     - 4.0 mV, 3-sigma
   * - OTA2 offset
     - 0.01 % FS (0.1 mV)
     - 50 mV, 3-sigma
   * - comparator offset
     - 0.01 % FS (0.1 mV)
     - 100 mV, 3-sigma

OTA1's offset counts twice at the input, because R_in (125 kohm) equals the four FIR taps in
parallel, so 8 mV at the input allows 4 mV at OTA1. OTA2's offset is referred to the input
through OTA1's DC gain, which the ``ota1_gain`` row holds at 60 dB or more, so 50 mV at OTA2 is
0.1 mV at the input after the same factor of two. The comparator's offset is referred through
the DC gains of both integrators and is negligible at the input. Its limit is set by the swing
of q instead: at 100 mV it stays under an eighth of the 0.8 V peak that the architecture allows q.

The offsets are measured untrimmed. ``ota_offset`` takes the differential virtual-ground
voltage of each integrator at the operating point, with the loop-gain benches' DC servos holding
both outputs near zero. ``comp_offset`` ramps the comparator's input up and down once through
+-100 mV at 2 mV a clock cycle and takes the mean of the two decision points.
