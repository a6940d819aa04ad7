# The model fit found no operating point at ss

The model bench's fit deck at ss (1.08 V, -40 C) ended with "source stepping failed" and ngspice's transient operating point, which the bench rejects.

- Cause: the deck started at -40 C with gmin stepping turned off, as the trim search does for speed. The trim search itself first solves at 27 C and then moves the temperature, starting from that point.
- Fix: the fit deck solves at 27 C first and then at the run temperature, as the trim search does. It then converges at every corner.
