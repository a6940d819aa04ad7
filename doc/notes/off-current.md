# Off current above the review's estimate

The review put the off current at ff, 85 C under 80 nA (9.3 nA an op-amp and 1.0 to 1.6 nA a bank stack). The off bench reads 128.5 nA there on the extracted core (`make corners`), under the 200 nA of idd_off but well above the estimate.

We split the vdd pin of each block behind a 0 V meter in the off bench's deck at ff (1.32 V, 85 C, en low, side low) and took one operating point:

| Block | Current from vdd |
|---|---|
| core (two op-amps, the bank's 31 pull-ups) | 80.4 nA |
| summer op-amp | 20.3 nA |
| side select (inverter, and the gates of the two straight switches at vdd) | 18.1 nA |
| bias tree (enable inverter) | 9.7 nA |
| total | 128.5 nA |

So an op-amp leaks about 20 nA, twice the estimate, and the two static inverters and the side switches' gates add 28 nA that the estimate left out. At tt the total is 4.4 nA against 10 nA. We left the devices as they are, since both rows hold. A longer L in the inverters is the first step if the off current must come down.
