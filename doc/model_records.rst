Model records
=============

These records come from the column model, whose parameters are taken from block runs at each corner
(the pixel, column load and test levels as schematics, the readout core extracted from its layout).
They were made by ``make model-records`` at commit 15b0000, and this file is written by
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
     - 215.82
     - 0.0394
     - 165.7
     - met
   * - ss_cold
     - 213.00
     - 0.1588
     - 134.3
     - met
   * - ff_hot
     - 214.45
     - 0.5774
     - 85.3
     - missed

Read-noise budget
-----------------

Each source is given as rms noise at the double-sampled output at mid-scale. A hold samples kT/C, the
pixel follower and column load are band-limited by the column and hold capacitance, and each PMOS
follower with its current source is band-limited by the next stage's sampling capacitor. Channel noise
takes the long-channel factor of 2/3. The next stage's own kT/C is counted in the budget, since the
noise bench reads at the next stage's capacitor and holds it too. The last row is the noise bench's
estimate from .noise in the same run, for comparison.

.. list-table:: Read noise by source (uV rms)
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
   * - signal hold kT/C
     - 61.6
     - 53.4
     - 71.4
   * - pixel follower and column load, signal sample
     - 25.4
     - 22.6
     - 28.7
   * - signal follower and its source, next-stage sample
     - 75.3
     - 64.9
     - 87.6
   * - signal next-stage kT/C
     - 65.2
     - 56.3
     - 75.9
   * - reset hold kT/C
     - 61.8
     - 53.5
     - 71.6
   * - pixel follower and column load, reset sample
     - 25.4
     - 22.6
     - 28.7
   * - reset follower and its source, next-stage sample
     - 75.3
     - 64.9
     - 87.6
   * - reset next-stage kT/C
     - 65.2
     - 56.3
     - 75.9
   * - model total
     - 169.5
     - 146.6
     - 196.8
   * - noise bench, .noise estimate
     - 202.8
     - 166.2
     - 243.2
