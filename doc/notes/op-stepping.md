# Slow and heavy trim searches on the extracted core

With the extracted core the trim bench took 140 to 290 s a run, and two runs of a `make test` that shared the machine with `make mismatch` were killed by the kernel for want of memory. Each ngspice run of the search held 1.6 GB at 27 C and about 3 GB when it also measured at -40 or 85 C.

- Cause of the memory: ngspice keeps every AC run in memory, with every node of the extracted netlist, and the search makes 64 or 128 of them.
- Cause of the time: every AC analysis recomputes the operating point, and plain Newton iteration does not converge from ngspice's starting point on this circuit, so each one fell back on gmin stepping, which is slow here. This was already so on the schematic.
- Fix: the search saves only the vectors that it writes (the sources, ap_out, buf_out, out and the temperature sense current), which took one trim deck at tt, rerun by hand from its sign-off folder, from 1.6 GB to 45 MB. It also sets `gminsteps=0`, so ngspice goes to source stepping, which converges at once. The same deck went from 71.5 to 28.8 s, and its 64 AC tables differ from the old ones by at most 3.6e-5 of a value, inside reltol. A test checks that the search saves every vector that it reads.
- The option stays in the search. Set for every deck, it left the stability bench's operating point to ngspice's transient fallback at one corner, which signoff reported, so the other benches keep ngspice's default stepping.

## The plain Newton attempt, with the control leaf

With the control leaf in place two planted-fault runs of the sign-off (ca_without_cn_flatness at ff and 85 C, miller_cap_oversized_model at ff) stopped on "singular matrix" at the bank's bottom plates, where the clean runs had passed. The trim searches had also grown slower.

- Cause: ngspice still tries plain Newton iteration before source stepping at every operating point. In the failed logs the singular matrix came in that attempt, which then failed as it does everywhere here, and source stepping went on to converge. The measurement package refuses every log with that line. Why the control leaf makes the attempt meet a singular matrix at the bottom plates was not pinned down. The attempt also cost about half of the iterations of each operating point.
- Fix: the search sets `noopiter` beside `gminsteps=0`, so ngspice goes straight to source stepping. Four codes of the tt search, rerun by hand from the sign-off folder, took 917 iterations in place of 1826 (5.4 s of analysis in place of 8.1 s), and the AC tables differ by at most 5.4e-8 of a value. The gmin fallback of the trim bench drops both options, so it steps as before.

The off bench took 10 ns steps, because ngspice caps the step at the print step. At 100 ns it reads the same off current to 0.1% (5.34 nA at tt, 141.6 nA at ff, 0.396 nA at ss) in about a quarter of the time.

## Source stepping at ss and -40 C

With the control leaf, source stepping no longer reached the operating point at ss and -40 C (the trim bench there, and the model bench's fit and trim decks at ss), and those runs fell back on gmin stepping, which took about 12 minutes of wall time each in a sign-off run. Neither the control leaf's en buffer nor its pin gates alone stop it (each tried with the other part ideal, by hand, on the operating points of the trim deck), only the two together, and of the nine corner and temperature pairs tried only ss at -40 C fails. The cause was not pinned down.

- Fix: the first fallback is source stepping again with gmin at 1e-11 in place of 1e-12, and gmin stepping stays as the last. Ten times the gmin moved the all-pass phase by 0.0035 degree and the path gain by 2e-5 at ss and 27 C (three codes, by hand), and the trim bench at ss and -40 C gives 40.651 dB in place of 40.648 dB with gmin_reruns = 1, in about a third of the time.
