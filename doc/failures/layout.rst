Layout failures
===============

Error amplifier
---------------

- Cp was one 100 um by 100 um cap_cmim in the schematic, 10,000 um². The kit allows at most 5,625 um² for one MIM device (rule MIM.g), so we split it into four 50 um by 50 um units in the schematic and the layout. The area and so the 15 pF stay the same, and the model's edge term adds about 16 fF.
- The noise bench summed the EA's noise device by device under the schematic's instance names. Magic's netlist renumbers the devices, so with the extracted EA those vectors did not exist and ngspice voided the run. The bench now keeps the EA in the rest with the bandgap and splits out only the divider and the filter resistor, whose cells stay schematics.
- The first ea_open bench held its output with a DC servo through 1 GOhm, and the output settled 81 mV from its target because about 80 pA flowed into the inn node across that resistor. We did not find where that current goes, since the 100 GOhm shunts account for only a small part of it. A 1 MOhm servo resistor with a 1 F capacitor put the operating point on target.

Pass and sense array
--------------------

- The first DRC run reported one Slt.c.TM2 error, because the solid 259 um by 163 um TopMetal2 source plate was wider than the kit's 30 um without slits. We added 3 um by 3 um slits on the kit's slit layer in every row's drain band, about 23.6 um apart and clear of the TopVia2 arrays. The slits add about 2% to the plate's resistance in each row that they cross, and the printed bus resistances include them.
