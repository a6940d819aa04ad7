# A Miller capacitor of twice its area was not caught everywhere

The second circuit fault was first a Miller capacitor entered at twice its area (38.2 um square for 27 um). Its run in `signoff run signoff/rakwa.toml` caught it on opamp_gbw, but only 3 of the 9 runs fell below 15 MHz (12.4 MHz at ss and 85 C). At -40 C the GBW stayed at 24 MHz.

- Cause: the GBW that the op-amp bench measures is the unity-gain frequency, which the output pole holds up, so doubling the capacitor took it only to 0.6 to 0.7 of its value. The model's figure runs at each corner's own temperature (27, -40 and 85 C) and would have had one corner near the limit.
- Fix: the slip is now a capacitor entered with its side doubled (54 um square), four times its area, which a designer can do by doubling W and L. The op-amp bench (schematic, `signoff sim` on a patched copy of the project) then gives 9.4, 9.0 and 10.0 MHz at 27 C and 7.3, 6.8 and 8.0 MHz at 85 C (tt, ss, ff), and about 15 MHz at -40 C.
