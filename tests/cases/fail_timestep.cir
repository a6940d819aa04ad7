Rakwa test input, stiff diode that stops the transient with timestep too small
vi a 0 pulse(0 1 0 1f 1f 1n 2n)
d1 a b dstiff
c1 b 0 1f
d2 b 0 dstiff
.model dstiff d is=1e-30 n=0.01

.control
set num_threads=1
tran 1p 10n
.endc
.end
