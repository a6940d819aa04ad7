.subckt summer ap_out buf_out vcm out amp bias_sum en vdd vss

* AMPLIFIER
* Its output is a port of its own, joined to out by one wire in the top cell, so a
* loop probe between amp and out sits inside the summer's loop.
xamp vcm sum_inn amp bias_sum en vdd vss opamp

* INPUT RESISTOR FROM THE ALL-PASS, 10 x 10 kohm
* the two inputs weight the paths, so they use the feedback pair's units
xrp1 ap_out rp1 vss rppd w=1u l=38.65u b=0
xrp2 rp1 rp2 vss rppd w=1u l=38.65u b=0
xrp3 rp2 rp3 vss rppd w=1u l=38.65u b=0
xrp4 rp3 rp4 vss rppd w=1u l=38.65u b=0
xrp5 rp4 rp5 vss rppd w=1u l=38.65u b=0
xrp6 rp5 rp6 vss rppd w=1u l=38.65u b=0
xrp7 rp6 rp7 vss rppd w=1u l=38.65u b=0
xrp8 rp7 rp8 vss rppd w=1u l=38.65u b=0
xrp9 rp8 rp9 vss rppd w=1u l=38.65u b=0
xrp10 rp9 sum_inn vss rppd w=1u l=38.65u b=0

* INPUT RESISTOR FROM THE BUFFER, 10 x 10 kohm
xrq1 buf_out rq1 vss rppd w=1u l=38.65u b=0
xrq2 rq1 rq2 vss rppd w=1u l=38.65u b=0
xrq3 rq2 rq3 vss rppd w=1u l=38.65u b=0
xrq4 rq3 rq4 vss rppd w=1u l=38.65u b=0
xrq5 rq4 rq5 vss rppd w=1u l=38.65u b=0
xrq6 rq5 rq6 vss rppd w=1u l=38.65u b=0
xrq7 rq6 rq7 vss rppd w=1u l=38.65u b=0
xrq8 rq7 rq8 vss rppd w=1u l=38.65u b=0
xrq9 rq8 rq9 vss rppd w=1u l=38.65u b=0
xrq10 rq9 sum_inn vss rppd w=1u l=38.65u b=0

* FEEDBACK RESISTOR, 10 x 10 kohm
xrs1 sum_inn rs1 vss rppd w=1u l=38.65u b=0
xrs2 rs1 rs2 vss rppd w=1u l=38.65u b=0
xrs3 rs2 rs3 vss rppd w=1u l=38.65u b=0
xrs4 rs3 rs4 vss rppd w=1u l=38.65u b=0
xrs5 rs4 rs5 vss rppd w=1u l=38.65u b=0
xrs6 rs5 rs6 vss rppd w=1u l=38.65u b=0
xrs7 rs6 rs7 vss rppd w=1u l=38.65u b=0
xrs8 rs7 rs8 vss rppd w=1u l=38.65u b=0
xrs9 rs8 rs9 vss rppd w=1u l=38.65u b=0
xrs10 rs9 out vss rppd w=1u l=38.65u b=0

* LEAD CAPACITOR
* 0.29 pF, about half the summing node's estimated capacitance. The stability
* bench gives at least 65.7 degrees with it and 51 degrees with 75 fF. Its pole
* is common to both paths. The top plate faces the summing node, so the bottom
* plate's capacitance to substrate sits on the driven output.
xcl sum_inn out cap_cmim w=14u l=14u

.ends summer
