# One open-loop op-amp left the model 0.06 degree off

With the three op-amps of the model taken from one open-loop run of the op-amp schematic into 50 kohm and 0.77 pF, the model lagged the transistors by 0.05 to 0.07 degree at every code (model bench, tt, extracted core). The all-pass path was 0.08 degree late and the buffer path 0.02 degree.

- Cause: in a loop of noise gain two, an op-amp of 32 MHz leaves about 3.6 degrees of lag in each path, and the two paths cancel it only as far as their op-amps agree. The op-amps in place do not agree with the open-loop run or with each other. At 1 MHz their gain is 33.0, 32.3 and 32.2 with 89.2, 89.5 and 90.7 degrees of lag (all-pass, buffer and summer), against 32.3 and 89.4 degrees open loop. The drawn op-amps are extracted, the summer's is a schematic, and each sees its own load.
- Fix: each op-amp's GBW and second pole are fitted from its own output and inputs in place, the all-pass over every code and the buffer and summer in the Q run. Only A0 comes from the open-loop run, since a closed loop shows it only below the band. The model then agrees within 0.023 degree at every code and corner.
