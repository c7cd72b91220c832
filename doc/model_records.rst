Model records
=============

These records come from the column model, whose parameters are taken from block runs at each corner
(the pixel, column load and test levels as schematics, the readout core extracted from its layout).
They were made by ``make model-records`` at commit 67ed83a, and this file is written by
zebcolumn/records.py from those runs. Neither record is part of CI.

Linearity
---------

The double-sampled output is computed at 256 photodiode swings from 0 to 250 mV below the dark
level of the corner's mid-scale line, with that line's timing. INL is the largest distance from the
line through the end points, as a share of the output span, against the specification's 0.5 %.

.. list-table:: Model INL over 256 levels
   :header-rows: 1

   * - Corner
     - Span (mV)
     - INL (%)
     - At swing (mV)
     - Status
   * - tt
     - 215.90
     - 0.0693
     - 145.1
     - met
   * - ss_cold
     - 212.75
     - 0.1811
     - 136.3
     - met
   * - ff_hot
     - 216.48
     - 0.2078
     - 83.3
     - met

Read-noise budget
-----------------

Each source is given as rms noise at the double-sampled output at mid-scale. A hold samples kT/C, the
pixel follower and column load are band-limited by the column and hold capacitance, and each PMOS
follower with its current source is band-limited by the next stage's sampling capacitor. Channel noise
takes the long-channel factor of 2/3. The last row is the noise bench's estimate from .noise in the
same run, for comparison.

.. list-table:: Read noise by source (uV rms)
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
   * - signal hold kT/C
     - 61.7
     - 53.4
     - 71.6
   * - pixel follower and column load, signal sample
     - 27.5
     - 24.5
     - 31.2
   * - signal follower and its source, next-stage sample
     - 75.3
     - 64.8
     - 87.7
   * - reset hold kT/C
     - 61.8
     - 53.5
     - 71.8
   * - pixel follower and column load, reset sample
     - 27.6
     - 24.5
     - 31.3
   * - reset follower and its source, next-stage sample
     - 75.3
     - 64.8
     - 87.7
   * - model total
     - 143.2
     - 123.8
     - 166.2
   * - noise bench, .noise estimate
     - 171.1
     - 141.3
     - 206.7
