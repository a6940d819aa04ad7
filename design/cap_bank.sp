.subckt cap_bank top trim0 trim1 trim2 trim3 trim4 vss
.param unit_side=4.52u $ 31.37 fF, one 31.05 fF step after the off residual
.param odd_length=3.18u

* FIXED PART
* The fixed part was sized so that code 13 gives 1.92 pF at tt and 27 C, leaving about
* 80 fF for R1, the op-amp input and wiring to make 2.00 pF on the node. Coarse moves are
* made by adding or removing fixed units (31.4 fF each) and fine ones with odd_length
* (6.9 fF per um).
XCfixed1 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed2 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed3 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed4 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed5 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed6 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed7 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed8 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed9 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed10 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed11 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed12 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed13 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed14 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed15 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed16 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed17 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed18 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed19 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed20 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed21 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed22 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed23 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed24 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed25 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed26 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed27 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed28 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed29 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed30 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed31 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed32 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed33 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed34 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed35 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed36 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed37 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed38 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed39 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed40 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed41 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed42 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed43 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed44 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed45 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed46 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCfixed47 top vss cap_cmim w={unit_side} l={unit_side} $ same unit as the bits
XCodd top vss cap_cmim w={unit_side} l={odd_length} $ remainder below one unit

* SWITCHED BITS
* Off switches leak enough at ff and 85 C to load the node (loss tangent 17 mrad at code 0).
* The unit switch is kept at 0.3 um and minimum length because narrower or longer sg13_lv_nmos
* devices leak more, and its on resistance is still well inside the phase budget.

* BIT 0
XCbit0_1 top bottom0 cap_cmim w={unit_side} l={unit_side} $ one step
XMbit0_1 bottom0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit

* BIT 1
XCbit1_1 top bottom1 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit1_2 top bottom1 cap_cmim w={unit_side} l={unit_side} $ one step
XMbit1_1 bottom1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit1_2 bottom1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit

* BIT 2
XCbit2_1 top bottom2 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit2_2 top bottom2 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit2_3 top bottom2 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit2_4 top bottom2 cap_cmim w={unit_side} l={unit_side} $ one step
XMbit2_1 bottom2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit2_2 bottom2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit2_3 bottom2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit2_4 bottom2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit

* BIT 3
XCbit3_1 top bottom3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_2 top bottom3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_3 top bottom3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_4 top bottom3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_5 top bottom3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_6 top bottom3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_7 top bottom3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_8 top bottom3 cap_cmim w={unit_side} l={unit_side} $ one step
XMbit3_1 bottom3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit3_2 bottom3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit3_3 bottom3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit3_4 bottom3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit3_5 bottom3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit3_6 bottom3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit3_7 bottom3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit3_8 bottom3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit

* BIT 4
XCbit4_1 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_2 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_3 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_4 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_5 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_6 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_7 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_8 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_9 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_10 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_11 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_12 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_13 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_14 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_15 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_16 top bottom4 cap_cmim w={unit_side} l={unit_side} $ one step
XMbit4_1 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_2 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_3 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_4 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_5 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_6 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_7 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_8 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_9 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_10 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_11 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_12 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_13 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_14 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_15 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit
XMbit4_16 bottom4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Ron 3.2k at ss, 0.7 mrad per unit

* WIRE LOAD
Cwire_top top vss 10f $ wire load, counted in the 1.92 pF
Cwire_trim0 trim0 vss 2f $ wire load
Cwire_trim1 trim1 vss 2f $ wire load
Cwire_trim2 trim2 vss 2f $ wire load
Cwire_trim3 trim3 vss 2f $ wire load
Cwire_trim4 trim4 vss 2f $ wire load
.ends cap_bank
