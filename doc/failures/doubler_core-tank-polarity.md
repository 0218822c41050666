# doubler_core: output tank tuned to 47 GHz

The first core testbench put the output tank peak near 47 GHz with 0.375 nH and about 180 fF per side, where 26 GHz was expected. A tank run with no core gave the same peak, so the fault is in `ind_ct` of spice/lumped.spice. Its K element couples L1 (a to ma) and L2 (b to mb) with the dots at a and b, so a differential current sees the mutual inductance subtract. The differential inductance is then l(1-k)/(1+k), a third of l at k = 0.5, and the differential Q is 5 and not 15.

L2 was turned round (`L2 mb b`) in the model, so the mutual inductance now adds for a differential current, and l is the differential inductance for any k.
