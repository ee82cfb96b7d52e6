* pa_driver: resistive-load differential driver
.subckt pa_driver INP INN OUTP OUTN VBN VBIN VDD VSS

* input coupling, 5.4 pF, 12 ohm at 2.4 GHz
XCip INP gp cap_cmim w=60u l=60u
XCin INN gn cap_cmim w=60u l=60u

* 50 ohm terminations to the input common mode
XRtp gp VBIN VSS rppd w=10u l=1.65u
XRtn gn VBIN VSS rppd w=10u l=1.65u
XCbin VBIN VSS cap_cmim w=75u l=75u

* input pair, 120 x 5 um, 50 uA/um at 30 mA, gm/ID near 7 S/A (between the 10 and 5 S/A
* points of sg13_lv_nmos_typ), so 5 dBm (0.4 V peak per side at the gates) switches it fully
XMp OUTN gp tail VSS sg13_lv_nmos w=600u l=0.13u ng=120
XMn OUTP gn tail VSS sg13_lv_nmos w=600u l=0.13u ng=120

* tail, 560 units of the VBN device in pa_bias, about 60 mA
* The gates of four power devices need 0.35 V peak per side, and the load pole sits near
* 1.9 GHz, so the tail is set by swing rather than by gm.
XMt tail VBN VSS VSS sg13_lv_nmos w=2800u l=0.26u ng=560

* loads, three rppd units per side (19.6 ohm), the same unit as the tail reference string
XRlp1 VDD OUTP VSS rppd w=10u l=2u
XRlp2 VDD OUTP VSS rppd w=10u l=2u
XRlp3 VDD OUTP VSS rppd w=10u l=2u
XRln1 VDD OUTN VSS rppd w=10u l=2u
XRln2 VDD OUTN VSS rppd w=10u l=2u
XRln3 VDD OUTN VSS rppd w=10u l=2u

* wire loads
XWgp gp VSS cparasitic c=30f
XWgn gn VSS cparasitic c=30f
XWt tail VSS cparasitic c=50f
XWop OUTP VSS cparasitic c=60f
XWon OUTN VSS cparasitic c=60f
.ends pa_driver
