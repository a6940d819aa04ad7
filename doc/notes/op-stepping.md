# Slow and heavy trim searches on the extracted core

With the extracted core the trim bench took 140 to 290 s a run, and two runs of a `make test` that shared the machine with `make mismatch` were killed by the kernel for want of memory. Each ngspice run of the search held 1.6 GB at 27 C and about 3 GB when it also measured at -40 or 85 C.

- Cause of the memory: ngspice keeps every AC run in memory, with every node of the extracted netlist, and the search makes 64 or 128 of them.
- Cause of the time: every AC analysis recomputes the operating point, and plain Newton iteration does not converge from ngspice's starting point on this circuit, so each one fell back on gmin stepping, which is slow here. This was already so on the schematic.
- Fix: the search saves only the vectors that it writes (the sources, ap_out, buf_out, out and the temperature sense current), which took one trim deck at tt, rerun by hand from its sign-off folder, from 1.6 GB to 45 MB. It also sets `gminsteps=0`, so ngspice goes to source stepping, which converges at once. The same deck went from 71.5 to 28.8 s, and its 64 AC tables differ from the old ones by at most 3.6e-5 of a value, inside reltol. A test checks that the search saves every vector that it reads.
- The option stays in the search. Set for every deck, it left the stability bench's operating point to ngspice's transient fallback at one corner, which signoff reported, so the other benches keep ngspice's default stepping.
