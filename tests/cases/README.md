# Test inputs

`wrdata_op.txt`, `wrdata_tran.txt` and `wrdata_ac.txt` are generated files. `ngspice -b wrdata_cases.sp`, run in this folder, writes them, so they show exactly how ngspice 45 lays out an operating point, a transient and a complex AC table with `wr_vecnames` and `wr_singlescale`. The tests build their garbled inputs from these tables at run time.
