# Test inputs

`wrdata_op.txt`, `wrdata_tran.txt` and `wrdata_ac.txt` are generated files. `ngspice -b wrdata_cases.sp`, run in this folder, writes them, so they show exactly how ngspice 45 lays out an operating point, a transient and a complex AC table with `wr_vecnames` and `wr_singlescale`. The tests build their garbled inputs from these tables at run time.

`network_a.txt` and `network_b.txt` are generated the same way by `network_a.sp` and `network_b.sp`. Each drives the four drains of a small network of resistors, inductors and capacitors whose impedances and efficiency can be worked out by hand, and `network_b.sp` is `network_a.sp` with its two primaries exchanged, so the tests see unequal primaries in both orders.

`fingers.spice` is written by hand in the form of Magic's extraction: twelve single fingers of one hv device, one of them drawn with drain and source exchanged, one lv finger and one wiring capacitor, for the tests of `layout/merge_fingers.py`.

`equivalence_op.txt` and `equivalence_sp.txt` are written by hand in the layout that `bench/equivalence.sp` gives them: an operating point with the two supply currents, and a three-port S table at three frequencies whose entries follow a simple formula chosen so that no mixed-mode parameter is zero. The tests of `measure/equivalence.py` scale single entries of these tables at run time to get known differences.
