# The bank's bits are not independent

The first model read C1 as a fixed part plus one weight a bit. On the extracted core at tt it was 0.18 degree off the transistors at code 0 and 0.12 degree at code 31, against 0.01 degree at the trimmed code 13. This came from the fit and the model run on the block runs of `signoff sim signoff/rakwa.toml model --corner tt`.

- Cause: the capacitance at ap_inp, fitted code by code from the all-pass in place, does not add up bit by bit. After a least-squares fit with one weight a bit it is left with a bow of -3 fF at codes 0 and 31 and up to +1.7 fF in the middle, the same for a code and its complement. An off unit's bottom node floats and couples to the grounded bottom node of an on neighbour, so a pair of bits adds capacitance whenever exactly one of them is on. The largest pair is bits 3 and 4 (2.7 fF).
- Fix: the model carries a coupling for each pair of bits, counted through a smooth exclusive or of the two bit levels. The fit leaves under 0.01 fF at every code, and the model is within 0.023 degree of the transistors at every code and corner.
