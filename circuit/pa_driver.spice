* pa_driver: resistive-load differential driver into the interstage
.subckt pa_driver INP INN OUTP OUTN VBN VBIN VDD VSS

* input coupling, 5.4 pF, 12 ohm at 2.4 GHz
XCip INP gp cap_cmim w=60u l=60u
XCin INN gn cap_cmim w=60u l=60u

* 50 ohm terminations to the input common mode
XRtp gp VBIN VSS rppd w=10u l=1.65u
XRtn gn VBIN VSS rppd w=10u l=1.65u
XCbin VBIN VSS cap_cmim w=75u l=75u

* input pair, 24 single fingers of 5 um a side, counted by m as the lv model needs
* 5 dBm puts 0.4 V peak per side on the gates, which switches 14 mA fully.
XMp OUTN gp tail VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=48
XMn OUTP gn tail VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=48

* tail, 230 units of the VBN device in pa_bias, about 14 mA at typ
* The interstage input sits near the load resistance, where a switched tail gives
* the most gate swing for its current.
XMt tail VBN VSS VSS sg13_lv_nmos w=5u l=0.26u ng=1 m=230

* loads, one 85 ohm rppd per side, the width and sheet of the tail reference string
XRlp VDD OUTP VSS rppd w=10u l=3u
XRln VDD OUTN VSS rppd w=10u l=3u
.ends pa_driver
