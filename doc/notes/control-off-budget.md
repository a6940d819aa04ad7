# Off budget of the control leaf

The control leaf holds the only gates that the CMOS pins reach: the en buffer (two inverters) and, for each of trim0 to trim4 and side, a NAND with enable and an inverter behind it. Every device is 0.3/0.5 um. At ff and 85 C the off current has little room under the 200 nA of idd_off, so we keep its budget per gate from a kit run.

The run is a single operating point of `design/control.sp` alone at ff (mos_ff, res_bcs, 1.32 V, 85 C) with en at 0 V, taken once with the full leaf, once with the en buffer alone and once with the buffer and one pin gate (build/scratch/control, not committed):

| Part | Pins at 0 V | Pins at vdd/2 |
|---|---|---|
| en buffer | 6.65 nA | 6.65 nA |
| one pin gate (NAND and inverter) | 2.93 nA | 5.11 nA |
| whole leaf, six pin gates | 24.3 nA | 37.3 nA |

The pull-down on en is a resistor, so it adds nothing from vdd. A long NMOS with its gate on vdd would have added gate leakage, which the tool notes put at about 5 nA a square micron of gate at this corner.

The pins at vdd/2 cost 2.2 nA more a gate. The run does not split that by device. No gate crowbars, since the NMOS stack carries enable's device in series.

With the leaf in place the bank's bits are held off in power-down, whatever the code on the pins. On the extracted leaves (`signoff run signoff/rakwa.toml`) the off bench reads 141.6 nA at ff against 128.1 nA before the leaf, and the pins bench reads 144.8 nA there with every pin other than en at vdd/2. The plan puts the landed inverters' 0.5/1 um at about 5.5 nA a gate, which was not run here.
