# R1 resistor choice by drift

R1 sets the all-pass corner together with C1, and the code is trimmed once at 27 C. The 30 dB row from -40 to 85 C allows about 700 ppm/K on R1C1, so R1 is chosen by its temperature coefficient.

| Resistor | tc1 (ppm/K) | tc2 (ppm/K2) | R at -40 C | R at 85 C |
|---|---|---|---|---|
| rppd | 170 | 0.4 | -0.96 % | +1.12 % |
| rhigh | -2300 | 2.1 | +16.4 % | -12.6 % |
| rsil | 3100 | 0.3 | -20.6 % | +18.1 % |

The coefficients are the body coefficients of the kit's ngspice models, and the changes are calculated from them about 27 C. The cap_cmim adds 3.6 ppm/K. At x = 1 a 1 % change of R1C1 moves the all-pass phase by 0.57 degree, so rhigh would leave 7 to 9 degrees and about 23 dB of image rejection at the ends. We use rppd for R1 and for every 100 kohm resistor, so the ratios also hold over temperature.

The drift run is the trim bench with the code found at 27 C and the figures taken at -40 and 85 C, in the same ngspice run. On the schematic at tt the phase moves from 90.32 degrees at 27 C to 90.89 at -40 C and 89.67 at 85 C (+0.57 and -0.65 degree), which matches the calculation. The worst image rejection over temperature is 40.2 dB (ss at 85 C), against the 30 dB limit.
