* jabex_pa: driver, interstage, two power cells, transformer combiner and bias
.subckt jabex_pa RFIN_P RFIN_N RFOUT EN VDD VDD_PA VSS
Xdrv RFIN_P RFIN_N drv_p drv_n vbn vbin VDD VSS pa_driver
Xcella drv_p drv_n gpa gna dpa dna VDD_PA VSS pa_cell
Xcellb drv_p drv_n gpb gnb dpb dnb VDD_PA VSS pa_cell
Xtanka gpa gna vb pa_tank
Xtankb gpb gnb vb pa_tank
Xnet dpa dna dpb dnb VDD_PA RFOUT VSS pa_xfmr
Xbias EN vbn vbin vb VDD VDD_PA VSS pa_bias

* routing from the driver to both cells
XWdp drv_p VSS cparasitic c=80f
XWdn drv_n VSS cparasitic c=80f
.ends jabex_pa
