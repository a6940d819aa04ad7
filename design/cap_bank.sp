.subckt cap_bank top trim0 trim1 trim2 trim3 trim4 vdd vss
.param unit_side=4.52u $ 31.37 fF, one 30.8 fF step after the off residual
.param odd_length=2.46u

* FIXED PART
* Sized on the extracted core so that tt trims to code 13 at 27 C. The drawn bank and
* its wiring add about 90 fF at code 13, and R1, the op-amp input and the core's wiring
* add more on the node. Coarse moves are made by adding or removing fixed units
* (31.4 fF each) and fine ones with odd_length (6.9 fF per um).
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
XCodd top vss cap_cmim w={unit_side} l={odd_length} $ remainder below one unit

* SWITCHED BITS
* Each unit switch is two NMOS in series, and a PMOS pulls their middle node to vdd
* while the bit is off. The device at the bottom plate then leaks only until the
* floating plate has risen enough to turn it hard off, so the off bits stop loading C1.
* A single sg13_lv_nmos left 17 mrad of loss at code 0, ff and 85 C.
* Every unit has its own bottom plate node and switch, drawn under its plate, because
* an off bit's bottom node capacitance sits in series with its units and shrinks the
* step. A bus joining the spread units of a bit put up to 120 fF there.

* BIT 0
XCbit0_1 top bottom0_1 cap_cmim w={unit_side} l={unit_side} $ one step
XMs0_1 bottom0_1 trim0 middle0_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg0_1 middle0_1 trim0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp0_1 middle0_1 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off

* BIT 1
XCbit1_1 top bottom1_1 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit1_2 top bottom1_2 cap_cmim w={unit_side} l={unit_side} $ one step
XMs1_1 bottom1_1 trim1 middle1_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg1_1 middle1_1 trim1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp1_1 middle1_1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs1_2 bottom1_2 trim1 middle1_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg1_2 middle1_2 trim1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp1_2 middle1_2 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off

* BIT 2
XCbit2_1 top bottom2_1 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit2_2 top bottom2_2 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit2_3 top bottom2_3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit2_4 top bottom2_4 cap_cmim w={unit_side} l={unit_side} $ one step
XMs2_1 bottom2_1 trim2 middle2_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg2_1 middle2_1 trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp2_1 middle2_1 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs2_2 bottom2_2 trim2 middle2_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg2_2 middle2_2 trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp2_2 middle2_2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs2_3 bottom2_3 trim2 middle2_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg2_3 middle2_3 trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp2_3 middle2_3 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs2_4 bottom2_4 trim2 middle2_4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg2_4 middle2_4 trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp2_4 middle2_4 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off

* BIT 3
XCbit3_1 top bottom3_1 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_2 top bottom3_2 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_3 top bottom3_3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_4 top bottom3_4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_5 top bottom3_5 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_6 top bottom3_6 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_7 top bottom3_7 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit3_8 top bottom3_8 cap_cmim w={unit_side} l={unit_side} $ one step
XMs3_1 bottom3_1 trim3 middle3_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg3_1 middle3_1 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp3_1 middle3_1 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs3_2 bottom3_2 trim3 middle3_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg3_2 middle3_2 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp3_2 middle3_2 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs3_3 bottom3_3 trim3 middle3_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg3_3 middle3_3 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp3_3 middle3_3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs3_4 bottom3_4 trim3 middle3_4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg3_4 middle3_4 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp3_4 middle3_4 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs3_5 bottom3_5 trim3 middle3_5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg3_5 middle3_5 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp3_5 middle3_5 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs3_6 bottom3_6 trim3 middle3_6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg3_6 middle3_6 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp3_6 middle3_6 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs3_7 bottom3_7 trim3 middle3_7 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg3_7 middle3_7 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp3_7 middle3_7 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs3_8 bottom3_8 trim3 middle3_8 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg3_8 middle3_8 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp3_8 middle3_8 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off

* BIT 4
XCbit4_1 top bottom4_1 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_2 top bottom4_2 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_3 top bottom4_3 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_4 top bottom4_4 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_5 top bottom4_5 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_6 top bottom4_6 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_7 top bottom4_7 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_8 top bottom4_8 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_9 top bottom4_9 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_10 top bottom4_10 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_11 top bottom4_11 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_12 top bottom4_12 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_13 top bottom4_13 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_14 top bottom4_14 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_15 top bottom4_15 cap_cmim w={unit_side} l={unit_side} $ one step
XCbit4_16 top bottom4_16 cap_cmim w={unit_side} l={unit_side} $ one step
XMs4_1 bottom4_1 trim4 middle4_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_1 middle4_1 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_1 middle4_1 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_2 bottom4_2 trim4 middle4_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_2 middle4_2 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_2 middle4_2 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_3 bottom4_3 trim4 middle4_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_3 middle4_3 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_3 middle4_3 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_4 bottom4_4 trim4 middle4_4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_4 middle4_4 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_4 middle4_4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_5 bottom4_5 trim4 middle4_5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_5 middle4_5 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_5 middle4_5 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_6 bottom4_6 trim4 middle4_6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_6 middle4_6 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_6 middle4_6 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_7 bottom4_7 trim4 middle4_7 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_7 middle4_7 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_7 middle4_7 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_8 bottom4_8 trim4 middle4_8 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_8 middle4_8 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_8 middle4_8 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_9 bottom4_9 trim4 middle4_9 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_9 middle4_9 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_9 middle4_9 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_10 bottom4_10 trim4 middle4_10 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_10 middle4_10 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_10 middle4_10 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_11 bottom4_11 trim4 middle4_11 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_11 middle4_11 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_11 middle4_11 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_12 bottom4_12 trim4 middle4_12 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_12 middle4_12 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_12 middle4_12 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_13 bottom4_13 trim4 middle4_13 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_13 middle4_13 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_13 middle4_13 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_14 bottom4_14 trim4 middle4_14 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_14 middle4_14 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_14 middle4_14 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_15 bottom4_15 trim4 middle4_15 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_15 middle4_15 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_15 middle4_15 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off
XMs4_16 bottom4_16 trim4 middle4_16 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair 3.1k at ss, as one 0.3 um device
XMg4_16 middle4_16 trim4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ground side of the pair
XMp4_16 middle4_16 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the middle node at vdd when off

.ends cap_bank
