# doubler_core layout: the narrower sin quads unbalance the outputs

With the final sizes drawn, the extracted I outputs carried 0.336 fF more than the Q outputs (20.35 and 20.33 fF on OIP and OIN, 20.02 fF on OQP and OQN), over the 0.2 fF of core_output_balance. The run was `signoff sim signoff/doubler_core.toml core --corner typ`, on the extracted layout.

Every switch on an I output is 6 um wide and every switch on a Q output 5.7 um, because the sin quads are 5 % narrower by design. Each finger of a Q switch is 0.1 um shorter, so its drain stripes, contacts and their coupling to VSS are smaller. The track stacks and the exits are the same for all four outputs, so the whole difference comes from the switches.

Each Q exit now carries a Metal2 pad of 3.8 x 3.0 um over the substrate, between the output stack and its damping resistor. It adds the missing capacitance to VSS only, and the largest difference between the four outputs is 0.025 fF.
