* Ideal shifter for test inputs, not the design
.subckt shifter si sq out cm
* I path, all-pass with x = 1 at 1 MHz
rsi si ii 1k
r1 ii mid 10k
c1 mid 0 15.91549431p
eneg neg 0 ii 0 -1
eap ap neg mid 0 2
* Q path, inverting buffer with 10 kohm input resistance
rsq sq qq 1k
rq qq 0 10k
ebuf buf 0 qq 0 -1
* summer around cm
esum out sum ap 0 -1
ebufsum sum cm buf 0 -1
.ends
