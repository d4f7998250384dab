* arbtx915: 902-928 MHz transmit front end, top cell

.subckt arbtx915 vdd vss bbip bbin bbqp bbqn loip loin loqp loqn ld1 ld2 lout rfout ls1 ls2
* Signal chain and bias
* Keep the drawn wiring's parasitics out of this cell, because it is also the top's LVS
* schematic. The benches add them from the top's extraction (benches/lib/top_wires.sp).
Xmix bbip bbin bbqp bbqn loip loin loqp loqn vlob bbcm rf vss mixer_iq
Xcas rf vb1 ld1 ls1 vdd vss cascode
Xdrv ld1 vb3 vb4 ld2 ls2 lout rfout vdd vss driver
Xbias vdd vss bbcm vb1 vb3 vb4 vlob bias
.ends arbtx915
