# The op-amp's input capacitance, not R1, bends the all-pass input

The first fit of R1's own capacitance from the all-pass in place found no positive capacitance at ap_inp for some codes and stopped. It was run on the block runs of the model bench at tt (extracted core).

- Cause: the real part of V(in_i)/V(ap_inp) falls with the square of frequency (-7.4e-3 at 1 MHz) and hardly moves with the code. R1's own capacitance would make it move with C1. The term comes from the input pair's gate capacitance between the op-amp inputs, which carries the small differential voltage that the op-amp's finite gain leaves, in quadrature with the output.
- Fix: each op-amp in the model has a capacitance cin between its inputs. The fit at ap_inp solves C1 for each code and cin together, and searches R1's own capacitance. It finds 0.37 pF for cin at tt, close to the 0.38 pF that the op-amp shows when one input is held, and 2.4 fF for each 10 kohm unit of rppd.
