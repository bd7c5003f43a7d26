Comparator offset at the corners
================================

The stage comparator's offset was simulated on the schematic with the comp
testbench at each corner, 30 fixed-seed mismatch samples a corner, by
``make comp-corners``, which also wrote this page. The offset is the shift of
the +150 mV threshold. A stage tolerates a threshold shift of -67 mV to
+58 mV, and the lower comparator, drawn as the mirror image, tolerates
-58 mV to +67 mV. The margin is the distance of the worst sample inside
the upper comparator's window, and the last column holds every sample
against the tighter end (58 mV), as a comparator of either polarity must be.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Lowest (mV)
     - Highest (mV)
     - Worst sample (mV)
     - Margin (mV)
     - Margin, either comparator (mV)
   * - tt
     - 8.05
     - -11.00
     - 24.72
     - 24.72
     - 33.28
     - 33.28
   * - ss_cold
     - 8.53
     - -11.11
     - 27.85
     - 27.85
     - 30.15
     - 30.15
   * - ss_hot
     - 8.63
     - -12.26
     - 27.65
     - 27.65
     - 30.35
     - 30.35
   * - ff_hot
     - 7.90
     - -12.01
     - 22.45
     - 22.45
     - 35.55
     - 35.55
