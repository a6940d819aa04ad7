# A figure split by a note on stderr

At the crossing ss_bcs the trim bench stopped with `figure sense_search is not a number: sense_search = 0.0001Note: Starting dynamic gmin stepping`.

- Cause: the run read ngspice's stdout and stderr through one pipe. ngspice writes stdout in blocks and its notes to stderr at once, so a note fell inside the printed line. A cut at a line end would have given a wrong number with no error.
- Fix: `rakwa.spice.run` reads the two streams apart, checks both for errors, takes figures from stdout only and keeps stderr in the log after a marker line. A test with a stand-in ngspice writes a note inside a figure's line and checks that the figure stays whole.
- The rerun at ss_bcs passes (`signoff sim crossings/rakwa.toml trim --corner ss_bcs`, schematic).
