# The all-pass carries no current at low frequency

The model bench first read Ra and Rb from a 10 Hz AC run of the IP in place, as the source current over the voltage across each resistor. It found Ra = 113 + 26j kohm and stopped.

- Cause: at low frequency C1 is open, so V+ equals the input and the all-pass is a unity follower. Almost no current flows in Ra and Rb, and what the source gives is the residue of R1's path and the op-amp.
- Fix: the bench runs the feedback networks and the summer on their own at DC, with 0.1 V across each resistor, at the run corner. Each resistor is read from its source current. R1 has no pin in the drawn core and is taken as 8/10 of Ra, the same rppd units. It sets only the source loading, because the fit at ap_inp finds R1 C1 itself.
