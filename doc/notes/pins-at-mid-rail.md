# Trim pins at mid-rail

A receiver's controller may hold its outputs at any level while it is in reset or powers up. With every trim pin at vdd/2, the bank's switch stacks of the landed design, driven straight from the pins, conducted from vdd to vss: 314 uA at tt and 630 uA at ff with en high, and 127 uA at tt and 435 uA at ff with en low, against 330 uA and 200 nA. An open CMOS pin has no defined level at all.

The cause is that every gate behind a pin saw the pin's own level, so a mid-rail pin crowbarred 31 stacks at once, and en gated nothing.

The fix is the control leaf (`design/control.sp`). It takes every CMOS pin, and no other block sees one. en has a pull-down of about 1 Mohm of rhigh, so an open en powers the IP down. Every other pin enters a NAND with enable whose NMOS stack holds enable's device in series, followed by an inverter, so the bank and the side select always see rail levels. With en low the outputs are fixed (bank bits off, straight routes on) and no pin level draws current from vdd. With en high a pin at vdd/2 crowbars only its own 0.3/0.5 um NAND. The inverters of the bias tree and the side select moved into the leaf.

The `pins` bench holds the fix at every corner with rows pins_midrail_off, pins_midrail_on and en_open. On the extracted leaves it reads 5.5 nA, 202.1 uA and 5.4 nA at tt, and 144.8 nA, 224.0 uA and 141.6 nA at ff (`signoff run signoff/rakwa.toml`).
