.subckt feedback in_i in_q ap_inn ap_out buf_inn buf_out vss

* ALL-PASS INPUT RESISTOR RA, 10 x 10 kohm
* 1 um rppd keeps the end capacitance at ap_inn small, 38.65 um gives 10.0 kohm
xra1 in_i ra1 vss rppd w=1u l=38.65u b=0
xra2 ra1 ra2 vss rppd w=1u l=38.65u b=0
xra3 ra2 ra3 vss rppd w=1u l=38.65u b=0
xra4 ra3 ra4 vss rppd w=1u l=38.65u b=0
xra5 ra4 ra5 vss rppd w=1u l=38.65u b=0
xra6 ra5 ra6 vss rppd w=1u l=38.65u b=0
xra7 ra6 ra7 vss rppd w=1u l=38.65u b=0
xra8 ra7 ra8 vss rppd w=1u l=38.65u b=0
xra9 ra8 ra9 vss rppd w=1u l=38.65u b=0
xra10 ra9 ap_inn vss rppd w=1u l=38.65u b=0

* ALL-PASS FEEDBACK RESISTOR RB, 10 x 10 kohm
xrb1 ap_inn rb1 vss rppd w=1u l=38.65u b=0
xrb2 rb1 rb2 vss rppd w=1u l=38.65u b=0
xrb3 rb2 rb3 vss rppd w=1u l=38.65u b=0
xrb4 rb3 rb4 vss rppd w=1u l=38.65u b=0
xrb5 rb4 rb5 vss rppd w=1u l=38.65u b=0
xrb6 rb5 rb6 vss rppd w=1u l=38.65u b=0
xrb7 rb6 rb7 vss rppd w=1u l=38.65u b=0
xrb8 rb7 rb8 vss rppd w=1u l=38.65u b=0
xrb9 rb8 rb9 vss rppd w=1u l=38.65u b=0
xrb10 rb9 ap_out vss rppd w=1u l=38.65u b=0

* ALL-PASS COMPENSATION
* Cb, 10 x 75 fF, holds the feedback factor near 1/2 up to the loop crossover.
* Every MIM has its top plate on ap_inn, whose capacitance sets the path gain, and
* its Metal5 bottom plate on the driven node, in_i or ap_out.
xcb1 ap_inn ap_out cap_cmim w=7.07u l=7.07u
xcb2 ap_inn ap_out cap_cmim w=7.07u l=7.07u
xcb3 ap_inn ap_out cap_cmim w=7.07u l=7.07u
xcb4 ap_inn ap_out cap_cmim w=7.07u l=7.07u
xcb5 ap_inn ap_out cap_cmim w=7.07u l=7.07u
xcb6 ap_inn ap_out cap_cmim w=7.07u l=7.07u
xcb7 ap_inn ap_out cap_cmim w=7.07u l=7.07u
xcb8 ap_inn ap_out cap_cmim w=7.07u l=7.07u
xcb9 ap_inn ap_out cap_cmim w=7.07u l=7.07u
xcb10 ap_inn ap_out cap_cmim w=7.07u l=7.07u
* Ca is Cb plus the node capacitance Cn of ap_inn, so the path factor
* (1 + s R (Cb + Cn))/(1 + s R Cb) is the same in both paths
xca1 ap_inn in_i cap_cmim w=7.07u l=7.07u
xca2 ap_inn in_i cap_cmim w=7.07u l=7.07u
xca3 ap_inn in_i cap_cmim w=7.07u l=7.07u
xca4 ap_inn in_i cap_cmim w=7.07u l=7.07u
xca5 ap_inn in_i cap_cmim w=7.07u l=7.07u
xca6 ap_inn in_i cap_cmim w=7.07u l=7.07u
xca7 ap_inn in_i cap_cmim w=7.07u l=7.07u
xca8 ap_inn in_i cap_cmim w=7.07u l=7.07u
xca9 ap_inn in_i cap_cmim w=7.07u l=7.07u
xca10 ap_inn in_i cap_cmim w=7.07u l=7.07u
* Cn is the capacitance that ap_inn drives to AC ground, about 47 fF. The
* op-amp's input capacitance is mostly bootstrapped here, because both inputs
* follow V+, so Cn is far below the 0.38 pF that the op-amp shows differentially.
* The size comes from a scan of the trim bench's gain error at tt on the extracted core.
xcan ap_inn in_i cap_cmim w=5.5u l=5.5u  ; Cn, 47 fF

* BUFFER INPUT RESISTOR RIN
* The same units as Ra plus a short segment. With the 1 kohm source and the side
* switch in front, Rf/(Rin + 1 kohm + Ron) then matches the all-pass path's source
* division at 1 MHz. Ron is about 12 ohm at tt, which asks about 1.7 ohm more of Rin,
* since the all-pass path is 0.14% per kohm more sensitive to source resistance.
xri1 in_q ri1 vss rppd w=1u l=38.65u b=0
xri2 ri1 ri2 vss rppd w=1u l=38.65u b=0
xri3 ri2 ri3 vss rppd w=1u l=38.65u b=0
xri4 ri3 ri4 vss rppd w=1u l=38.65u b=0
xri5 ri4 ri5 vss rppd w=1u l=38.65u b=0
xri6 ri5 ri6 vss rppd w=1u l=38.65u b=0
xri7 ri6 ri7 vss rppd w=1u l=38.65u b=0
xri8 ri7 ri8 vss rppd w=1u l=38.65u b=0
xri9 ri8 ri9 vss rppd w=1u l=38.65u b=0
xri10 ri9 ri10 vss rppd w=1u l=38.65u b=0
xrix ri10 buf_inn vss rppd w=1u l=0.505u b=0  ; about 200 ohm with contacts, 5 nm for the side switch

* BUFFER FEEDBACK RESISTOR RF, 10 x 10 kohm
xrf1 buf_inn rf1 vss rppd w=1u l=38.65u b=0
xrf2 rf1 rf2 vss rppd w=1u l=38.65u b=0
xrf3 rf2 rf3 vss rppd w=1u l=38.65u b=0
xrf4 rf3 rf4 vss rppd w=1u l=38.65u b=0
xrf5 rf4 rf5 vss rppd w=1u l=38.65u b=0
xrf6 rf5 rf6 vss rppd w=1u l=38.65u b=0
xrf7 rf6 rf7 vss rppd w=1u l=38.65u b=0
xrf8 rf7 rf8 vss rppd w=1u l=38.65u b=0
xrf9 rf8 rf9 vss rppd w=1u l=38.65u b=0
xrf10 rf9 buf_out vss rppd w=1u l=38.65u b=0

* BUFFER COMPENSATION, the same Ca and Cb as the all-pass
xcf1 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xcf2 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xcf3 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xcf4 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xcf5 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xcf6 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xcf7 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xcf8 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xcf9 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xcf10 buf_inn buf_out cap_cmim w=7.07u l=7.07u
xci1 buf_inn in_q cap_cmim w=7.07u l=7.07u
xci2 buf_inn in_q cap_cmim w=7.07u l=7.07u
xci3 buf_inn in_q cap_cmim w=7.07u l=7.07u
xci4 buf_inn in_q cap_cmim w=7.07u l=7.07u
xci5 buf_inn in_q cap_cmim w=7.07u l=7.07u
xci6 buf_inn in_q cap_cmim w=7.07u l=7.07u
xci7 buf_inn in_q cap_cmim w=7.07u l=7.07u
xci8 buf_inn in_q cap_cmim w=7.07u l=7.07u
xci9 buf_inn in_q cap_cmim w=7.07u l=7.07u
xci10 buf_inn in_q cap_cmim w=7.07u l=7.07u
xcin buf_inn in_q cap_cmim w=5.5u l=5.5u  ; Cn, as in the all-pass

.ends feedback
