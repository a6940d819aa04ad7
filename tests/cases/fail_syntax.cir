Rakwa test input, call of an undefined subcircuit
vi a 0 dc 1
r1 a b 1k
xmissing b 0 nosub

.control
set num_threads=1
op
print v(b)
.endc
.end
