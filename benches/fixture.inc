* PIN FIXTURE
* VIN comes from the node supply through 0.1 Ohm. Every control pin sees 1 kOhm from the node
* PIN_drive, which each bench ties to supply or to 0, or drives from its own source. The trim code is 1000.
rsupply supply vin 0.1
rsel sel_drive sel 1k
rtrim3 supply trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rtest_en test_en_drive test_en 1k
rtest_sel1 test_sel1_drive test_sel1 1k
rtest_sel0 test_sel0_drive test_sel0 1k

* TESTER
* The tester reads atest through 1 GOhm and 100 pF returned to tester_force, its forcing level.
rtester atest tester_force 1g
ctester atest tester_force 100p
