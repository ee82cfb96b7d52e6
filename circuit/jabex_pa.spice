* jabex_pa: driver, interstage, two power cells, transformer combiner and bias
.include pa_straps.spice

.subckt jabex_pa RFIN_P RFIN_N RFOUT EN VDD VDD_PA VSS
Xdrv RFIN_P RFIN_N drv_p drv_n vbn vbin vddd vssd pa_driver
Xcella drv_p drv_n gpa gna dpa_c dna_c VDD_PA vssa pa_cell
Xcellb drv_p drv_n gpb gnb dpb_c dnb_c VDD_PA vssb pa_cell
Xtanka gpa gna vb VSS pa_tank
Xtankb gpb gnb vb VSS pa_tank
Xnet dpa dna dpb dnb VDD_PA RFOUT VSS pa_xfmr
Xbias EN vbn vbin vb VDD VDD_PA VSS pa_bias

* drain, source and supply straps of the drawn cells
Xstraps dpa_c dna_c dpb_c dnb_c dpa dna dpb dnb vssa vssb vssd vddd VDD VSS pa_straps

* routing from the driver to both cells
XWdp drv_p VSS cparasitic c=80f
XWdn drv_n VSS cparasitic c=80f

* routing from the bias, which sits beside the driver between the two cells
* VB runs about 400 um to each tank's centre tap and VBN and VBIN about 200 um to the driver,
* on 2 um of Metal3 at 86 aF/um (area and perimeter capacitance of Metal3 in the kit's Magic
* extraction rules). No extraction covers these routes.
XWvb vb VSS cparasitic c=70f
XWvbn vbn VSS cparasitic c=20f
XWvbin vbin VSS cparasitic c=20f
.ends jabex_pa
