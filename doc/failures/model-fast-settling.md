# model: the wake-up fit failed at fast on the bias current

The model bench took the supply current of the bias cell through the same settling fit as buffer13 and buffer26, which looks for the 10, 50 and 90 % points after EN crosses half the supply. At fast the bias current rises as the EN buffer starts to switch, before its output reaches half the supply, and overshoots to twice its final value. No 10 % point lay after the EN crossing, and the bench exited with "a settling record never reaches 10 %" (`signoff sim signoff/lo_doubler.toml model --corner typ,slow,fast,cold -j 4`, at fast only).

The bias cell has no delay of its own in the model, so the bench now takes only its levels before EN and at the end of the record. Only buffer13 and buffer26 are fitted with a delay and a lag. The same run then finished at fast.
