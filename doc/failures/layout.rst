Layout failures
===============

Error amplifier
---------------

- Cp was one 100 um by 100 um cap_cmim in the schematic, 10,000 um². The kit allows at most 5,625 um² for one MIM device (rule MIM.g), so we split it into four 50 um by 50 um units in the schematic and the layout. The area and so the 15 pF stay the same, and the model's edge term adds about 16 fF.
- The noise bench summed the EA's noise device by device under the schematic's instance names. Magic's netlist renumbers the devices, so with the extracted EA those vectors did not exist and ngspice voided the run. The bench now keeps the EA in the rest with the bandgap and splits out only the divider and the filter resistor, whose cells stay schematics.
- The first ea_open bench held its output with a DC servo through 1 GOhm, and the output settled 81 mV from its target because about 80 pA flowed into the inn node across that resistor. We did not find where that current goes, since the 100 GOhm shunts account for only a small part of it. A 1 MOhm servo resistor with a 1 F capacitor put the operating point on target.

- Magic's netlist of the EA has an instance for each gate finger, eight for each input device, and the kit draws length and width mismatch once per instance with a fixed sigma. The extracted input pair thus averaged eight draws where the schematic has one, and its length-mismatch offset fell from about 0.45 to 0.16 mV. ``layout/merge_fingers.py`` now merges the EA's fingers into one instance for each schematic device and copies its MIM units, and the regulator benches simulate that netlist.

Pass and sense array
--------------------

- The first DRC run reported one Slt.c.TM2 error, because the solid 259 um by 163 um TopMetal2 source plate was wider than the kit's 30 um without slits. We added 3 um by 3 um slits on the kit's slit layer in every row's drain band, about 23.6 um apart and clear of the TopVia2 arrays. The slits add about 2% to the plate's resistance in each row that they cross, and the printed bus resistances include them.
- The Kelvin tap was labelled vout on Metal2 beside the TopMetal2 vout pin, 37 Ohm from the plate through single vias, so LVS could not tell it from the power pin. To signoff's LVS two port labels on one metal net are shorted ports, and Magic extracts the kit's metal resistor marker as an ideal resistor, which signoff takes for a wire. The tap is now a port of its own, kelvin, behind a 6 um by 0.5 um rsil of about 2 Ohm under the array, and its route has via arrays and a 2.4 um Metal2 line, 5.2 Ohm in all.
- The sense ratio row forced the sense and pass sources to one voltage with no mismatch and read 0.00002%, so it could not fail on matching. It now takes 3 sigma of 30 samples with the routes' resistances and the divider's current in, and misses its ±1% at both loads. It stands in ``signoff/pending`` with its figures.
- The first bench of the sampled rows counted the load's current alone as the pass current. The divider's 5 uA also leaves the pass units, through the tap, and read as +0.5% at 1 mA. The bench now adds it.
