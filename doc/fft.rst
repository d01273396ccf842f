Model spectra
=============

The model of the stage was run with longer records than CI takes, by
``make fft-all`` (one corner: ``make fft CORNER=...``). Each corner's
parameters come from the model bench's own block simulations at that
corner, exactly as in CI, and only the record is longer. The input is a
coherent sine at -0.5 dBFS near 2 MHz and near 9.9 MHz, with the model's
noise. This page is written by doc/fft.tcl from those runs and is not
edited by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - Points
     - Input (MHz)
     - SNDR (dB)
     - ENOB (bit)
     - Input (MHz)
     - SNDR (dB)
     - Gain error (%)
     - Commit
     - Note
   * - typical
     - 16384
     - 2.0007
     - 60.41
     - 9.74
     - 9.9011
     - 60.44
     - 0.0291
     - 3526ba7
     - ran
   * - slow_cold
     - 16384
     - 2.0007
     - 60.89
     - 9.82
     - 9.9011
     - 60.90
     - 0.0264
     - 3526ba7
     - ran
   * - slow_hot
     - 16384
     - 2.0007
     - 60.29
     - 9.72
     - 9.9011
     - 60.31
     - 0.0417
     - 3526ba7
     - ran
   * - fast_hot
     - 16384
     - 2.0007
     - 60.05
     - 9.68
     - 9.9011
     - 60.08
     - 0.0531
     - 3526ba7
     - ran
