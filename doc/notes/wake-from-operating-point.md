# Wake bench started from a powered-down operating point

The first wake bench held en low from t = 0 and raised it at 3 us, so its transient began at the operating point of the powered-down IP. With every op-amp's bias line at vdd, the first-stage and tail nodes hang on leakage alone, and signoff noted that this operating point converged only by ngspice's transient fallback, which can leave a node unsettled.

The bench now starts with the IP running, takes en low at 1 us and raises it again at 21 us, so the off state is reached as in the receiver and no operating point has to find it. Before en rises, the bench checks that the supply current has fallen below 1 uA. It reads 4.5 nA at tt and 129 nA at ff, the off bench's figures, so the off state is settled. The wake time stayed at 1.6 to 1.7 us (`make corners`, extracted core).
