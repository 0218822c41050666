# model: an enable threshold that followed VDD stalled the model run

The first model compared EN and TRIM with half of its own VDD pin. In the chain fixture the model's supply comes through the bench's two bondwires, and its supply current steps with EN. The threshold then moved with the supply at the very moment EN crossed it, so the supply current depended steeply on the supply voltage. ngspice stopped with "Timestep too small" 55 ps after EN rose in the model run at typ (`python3 -m lodoubler.model` by hand on the typ header and cell netlist of the sign-off run at ddff4de, model with v_edge 0.02 V), and at the first time point with v_edge 0.1 V. A deck with ideal sources and no bondwires ran.

The model now compares its logic pins with a fixed level, v_logic, which the model bench sets to half the corner's supply. The same run finished and the model woke in 6.5 ns at typ.
