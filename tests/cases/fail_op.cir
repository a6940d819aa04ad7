Rakwa test input, floating node so the operating point falls back to transient op
vi a 0 dc 1
r1 a b 1k
c1 b c 1n
c2 c 0 1n

.control
set num_threads=1
tran 1n 10n
.endc
.end
