# Wire loads of the drawn core

The schematic blocks carried estimated wire loads as ideal capacitors, the op-amp and the C1 bank on their own pins. LVS refuses ideal elements, and once the core is drawn its extraction gives the real wiring, so those loads must not stay in the core.

- Fix: the op-amp and the bank have no loads of their own. While the core was a schematic, their pin loads sat at their instances in `design/core.sp`. They came out when the core was drawn, and `design/core.sp` now holds devices only.
- The open-loop op-amp bench puts the same pin loads on the op-amp that it tests.
- Once the whole block was drawn, the networks, the summer, the bias tree and the side select lost their marked loads the same way. The top level's wires are estimated in `design/top_wires.sp` from the whole extraction, and only the benches of the leaves include it.

The extracted core (`make pex`, Magic, capacitance only) puts these totals on the nets that the schematic had estimated. The op-amp input nets are largely bootstrapped, because the tail and the other input follow them.

| Net | Schematic estimate | Extracted | Largest parts |
|---|---|---|---|
| ap_inp (R1, bank top, all-pass + input) | 18 fF | 112 fF | 65 fF to vss, mostly the bank's top plates and straps, 19 fF to the op-amp tail |
| ap_inn | 6 fF | 37 fF | 21 fF to the tail, 5.3 fF to the mirror node, 3.7 fF to vss |
| buf_inn | 6 fF | 37 fF | as ap_inn |
| ap_out, buf_out | 10 fF | 28 fF | 15 fF to vss, 5 fF to the bias line |
