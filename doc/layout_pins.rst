.. Written by python3 layout/pins.py (make layout-pins) from the GDS of make layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Layer
     - x, y from the lower-left corner
   * - ea
     - vin
     - Metal3
     - 6.90, 154.10 um
   * - ea
     - vss
     - Metal3
     - 1.50, 158.70 um
   * - ea
     - inp
     - Metal2
     - 26.79, 119.00 um
   * - ea
     - inn
     - Metal2
     - 29.85, 120.20 um
   * - ea
     - out
     - Metal3
     - 4.20, 126.70 um
   * - ea
     - ibias
     - Metal3
     - 8.85, 46.20 um
   * - pass_sense
     - gate
     - Metal2
     - 257.46, 1.00 um
   * - pass_sense
     - vss
     - Metal1
     - 13.00, 10.20 um
   * - pass_sense
     - vin
     - TopMetal1
     - 1.00, 92.00 um
   * - pass_sense
     - vout
     - TopMetal2
     - 135.73, 1.00 um
   * - pass_sense
     - kelvin
     - Metal2
     - 135.73, 0.50 um
   * - pass_sense
     - sense
     - Metal3
     - 135.73, 4.50 um
