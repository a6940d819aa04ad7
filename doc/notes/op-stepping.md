# Slow operating points on the extracted core

With the extracted core the trim bench took 140 to 290 s a run in `signoff run`, about twice the schematic's time, and CI was heading past its 30 minutes. Every AC analysis recomputes the operating point, and the log showed that each of the 64 went through dynamic gmin stepping.

- Cause: plain Newton iteration does not converge from ngspice's starting point on this circuit, so each operating point fell back on gmin stepping, which is slow here. This was already so on the schematic.
- Fix: every simulation runs with `gminsteps=0` in `[spice] options`, so ngspice goes to source stepping, which converges at once. One trim run at tt (extracted core, 27 C) went from 71.5 to 28.8 s, and its 64 AC tables differ from the old ones by at most 3.6e-5 of a value, inside reltol. A failed source stepping still fails the run, because the benches refuse a log with a failed operating point.
