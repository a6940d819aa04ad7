Rakwa test input, measures that fail and a missing vector
vi si 0 sin(0 1 1meg)
r1 si a 1k
c1 a 0 1n

.control
set num_threads=1
tran 10n 3u
meas tran vmax max v(a)
meas tran tcross when v(a)=5 cross=1
echo "vmax_copy = $&vmax"
let half = v(nosuch)/2
wrdata missing.dat nosuch
.endc
.end
