.subckt opamp inp inn out bias en vdd vss

* BIAS
xmbias bias bias vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u  ; 5 uA diode, long L for mirror accuracy
xmtail tail bias vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u  ; 4x diode, 20 uA
xmload out bias vdd vdd sg13_lv_pmos w=70u l=2u ng=14 as=13.6p ad=11.9p ps=85.44u pd=74.76u  ; 7x diode, 35 uA

* POWER-DOWN
* With en low the bias line goes to vdd, which turns off the diode, the tail and the
* output load together. The mirror load then pulls x low and the output NMOS is off,
* so the output is high impedance and rests where the networks hold it.
xmpd bias en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long L keeps off leakage into the 5 uA line small

* INPUT PAIR
* The pair bulk is tied to the tail node. Body effect would raise the source
* by about 50 mV and eat the tail headroom at ss, -40 C, 1.08 V.
xmin1 x inp tail tail sg13_lv_pmos w=128u l=1u ng=16 as=24.48p ad=21.76p ps=150.1u pd=133.4u  ; weak inversion, low Vsg
xmin2 mir inn tail tail sg13_lv_pmos w=128u l=1u ng=16 as=24.48p ad=21.76p ps=150.1u pd=133.4u  ; weak inversion, low Vsg

* SELF-CASCODE MIRROR LOAD
* The NMOS output resistance is poor at 0.3 V drain voltage, so each mirror
* device is split into a narrow bottom device in triode and a wide top device.
* The bottom device degenerates the top one and raises rout about four times.
* At ff, 85 C the top device of xmact sits close to saturation edge. The fingers
* are those of the layout (1.25 um bottom, 5 um top), because narrow bottom fingers
* shift the mirror's balance and with it the op-amp's offset.
xmmirb mirs mir vss vss sg13_lv_nmos w=5u l=2u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u  ; triode degeneration
xmmirt mir mir mirs vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; 8x bottom W/L
xmactb xs mir vss vss sg13_lv_nmos w=5u l=2u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u  ; matches xmmirb
xmactt x mir xs vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; matches xmmirt

* OUTPUT STAGE
xmout out x vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  ; Vgs keeps xmactt saturated

* COMPENSATION
xrz x zc vss rppd w=0.5u l=9u  ; about 4.8 kohm, zero near the output pole
xcc zc out cap_cmim w=27u l=27u  ; 1.1 pF, sets GBW

.ends opamp
