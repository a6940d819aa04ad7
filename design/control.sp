.subckt control en side trim0 trim1 trim2 trim3 trim4 enable enable_b side_hi side_lo bit0 bit1 bit2 bit3 bit4 vdd vss

* EN PULL-DOWN, 8 x 125 kohm rhigh
* An open en powers the IP down. A resistor leaks nothing into vdd, where a long NMOS
* with its gate on vdd would leak about 5 nA a square micron of gate at ff and 85 C.
xrpull1 en pull1 vss rhigh w=0.5u l=42u b=0  ; about 1 Mohm in all, 1.1 uA from the controller with en high at tt
xrpull2 pull1 pull2 vss rhigh w=0.5u l=42u b=0  ; one of the eight 125 kohm units in series
xrpull3 pull2 pull3 vss rhigh w=0.5u l=42u b=0  ; one of the eight 125 kohm units in series
xrpull4 pull3 pull4 vss rhigh w=0.5u l=42u b=0  ; one of the eight 125 kohm units in series
xrpull5 pull4 pull5 vss rhigh w=0.5u l=42u b=0  ; one of the eight 125 kohm units in series
xrpull6 pull5 pull6 vss rhigh w=0.5u l=42u b=0  ; one of the eight 125 kohm units in series
xrpull7 pull6 pull7 vss rhigh w=0.5u l=42u b=0  ; one of the eight 125 kohm units in series
xrpull8 pull7 vss vss rhigh w=0.5u l=42u b=0  ; one of the eight 125 kohm units in series

* EN BUFFER
* Every control gate is 0.3/0.5 um, because the off current at ff and 85 C has little
* room: 2.9 nA a pin gate and 6.7 nA for this buffer with en low (doc/notes/control-off-budget.md).
xmenp1 enable_b en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, leakage only
xmenn1 enable_b en vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, leakage only
xmenp2 enable enable_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, 76 fF of gates and wire in the whole extraction
xmenn2 enable enable_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, as its PMOS

* PIN GATES
* Each pin enters a NAND with enable, whose NMOS stack holds enable's device in series,
* so with en low no pin level draws current from vdd. The inverter behind it gives the
* block a rail level at every pin level away from the NAND's own threshold.

* TRIM0
xmtrim0_pp bit0_b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; the NAND's pin PMOS, leakage only with en low
xmtrim0_pe bit0_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the NAND's output high with en low
xmtrim0_np bit0_b trim0 stack0 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; at vdd/2 with en high, about 1.7 uA at tt
xmtrim0_ne stack0 enable vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; opens the stack with en low
xmtrim0_ip bit0 bit0_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, into the bank bit's switch gates
xmtrim0_in bit0 bit0_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, as its PMOS

* TRIM1
xmtrim1_pp bit1_b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; the NAND's pin PMOS, leakage only with en low
xmtrim1_pe bit1_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the NAND's output high with en low
xmtrim1_np bit1_b trim1 stack1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; at vdd/2 with en high, about 1.7 uA at tt
xmtrim1_ne stack1 enable vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; opens the stack with en low
xmtrim1_ip bit1 bit1_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, into the bank bit's switch gates
xmtrim1_in bit1 bit1_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, as its PMOS

* TRIM2
xmtrim2_pp bit2_b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; the NAND's pin PMOS, leakage only with en low
xmtrim2_pe bit2_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the NAND's output high with en low
xmtrim2_np bit2_b trim2 stack2 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; at vdd/2 with en high, about 1.7 uA at tt
xmtrim2_ne stack2 enable vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; opens the stack with en low
xmtrim2_ip bit2 bit2_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, into the bank bit's switch gates
xmtrim2_in bit2 bit2_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, as its PMOS

* TRIM3
xmtrim3_pp bit3_b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; the NAND's pin PMOS, leakage only with en low
xmtrim3_pe bit3_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the NAND's output high with en low
xmtrim3_np bit3_b trim3 stack3 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; at vdd/2 with en high, about 1.7 uA at tt
xmtrim3_ne stack3 enable vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; opens the stack with en low
xmtrim3_ip bit3 bit3_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, into the bank bit's switch gates
xmtrim3_in bit3 bit3_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, as its PMOS

* TRIM4
xmtrim4_pp bit4_b trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; the NAND's pin PMOS, leakage only with en low
xmtrim4_pe bit4_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the NAND's output high with en low
xmtrim4_np bit4_b trim4 stack4 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; at vdd/2 with en high, about 1.7 uA at tt
xmtrim4_ne stack4 enable vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; opens the stack with en low
xmtrim4_ip bit4 bit4_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, into the bank bit's switch gates
xmtrim4_in bit4 bit4_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, as its PMOS

* SIDE
* side_lo is the NAND's output, high in power-down, so the straight routes stay on.
xmside_pp side_lo side vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; the NAND's pin PMOS, leakage only with en low
xmside_pe side_lo enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds the NAND's output high with en low
xmside_np side_lo side stack_side vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; at vdd/2 with en high, about 1.7 uA at tt
xmside_ne stack_side enable vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; opens the stack with en low
xmside_ip side_hi side_lo vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, into two 100 um switch gates
xmside_in side_hi side_lo vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, as its PMOS

.ends control
