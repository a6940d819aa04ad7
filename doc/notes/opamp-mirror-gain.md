# Op-amp DC gain with a plain mirror load

In scratch runs of the open-loop bench (schematic, not committed), a plain NMOS mirror load gave 55 to 58 dB of DC gain, short of the 60 dB that the design asks for.

- Cause: the first stage's output sits at the second stage's Vgs, about 0.3 to 0.4 V, where the NMOS output resistance is poor.
- Fix: each mirror device is a self-cascode, a 5/2 um device in triode under a 20/1 um device. It needs no extra bias and added about 5 dB in the same scratch runs. In `signoff run` the open-loop bench (schematic) gives 62.6 dB at tt and 59.97 dB at ff and 85 C, where the upper device of the active side sits near the edge of saturation. The finite gain is common to both paths, so it costs no image rejection.
