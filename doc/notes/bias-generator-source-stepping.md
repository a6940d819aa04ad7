# Bias generator and source stepping

Every bench feeds ibias from a kit PMOS mirror output on its own supply, so that the pin can open with en low. The first generator drew its 5 uA reference straight out of the PMOS diode with an ideal current source. At the crossing ss_high (ss, 1.32 V) the trim bench then failed at -40 C in `make crossings`, because 36 of the 64 AC operating points fell back to ngspice's transient op, which the bench refuses.

Source stepping scales every source together. While the generator's rail is low, its PMOS diode cannot carry the reference, so the ideal current has no path and source stepping fails. The same deck with an ideal source on the pin solved every point, and with gmin stepping it solved them too, but 2.7 times slower at tt, 85 C.

We now bring the reference in through an NMOS mirror: the ideal 5 uA flows from the generator's rail into an NMOS diode, and an NMOS output draws it from the PMOS diode. A transistor cannot force its current while the rail is low, so source stepping goes through. The trim bench at ss_high and -40 C then ran with no transient op (`signoff sim crossings/rakwa.toml trim --corner ss_high --at temp=-40 --samples 0`).

The NMOS pair adds its own mirror error, because the sink's drain sits at vdd less the PMOS diode's Vsg while the diode sits at its Vgs. With 4/4 um NMOS the pin took 5.17 uA at tt and 5.40 uA at ff into 0.49 V (one operating point of the generator alone). With 4/12 um NMOS it takes 5.02 uA at tt, 4.87 uA at ss and 5.13 uA at ff, and the PMOS pair stays at 4/4 um.

Source stepping stayed fragile. In a later sign-off run, with the NMOS pair at 4/12 um, the trim bench under the planted Ca patch fell back to the transient op at ss and -40 C, although the patch changes no DC path. So the trim search, the channel search and the model fit now stop ngspice at the first fallback and run the deck again with gmin stepping ahead of source stepping (trim.run_stepped), and print gmin_reruns. In the clean sign-off run none of the 42 bench runs needed it. In CI on a clean clone the same faulted run took the rerun and passed.
