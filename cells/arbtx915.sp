* arbtx915: 902-928 MHz IEEE 802.15.4 transmit front end, top cell (architecture, section 2).
* mixer_iq -> cascode -> (ld1, L1 off chip) -> driver -> (lout, rfout) ; bias feeds all.
* Benches include this file and the board harness (benches/lib/board.sp). The drawn top's
* wiring between the leaves is not here (this is also the top's LVS schematic, which holds no
* ideal element): benches/lib/top_wires.sp carries it, from the top's extraction.

.subckt arbtx915 vdd vss bbip bbin bbqp bbqn loip loin loqp loqn ld1 ld2 lout rfout ls1 ls2
Xmix bbip bbin bbqp bbqn loip loin loqp loqn vlob bbcm rf vss mixer_iq
Xcas rf vb1 ld1 ls1 vdd vss cascode
Xdrv ld1 vb3 vb4 ld2 ls2 lout rfout vdd vss driver
Xbias vdd vss bbcm vb1 vb3 vb4 vlob bias
.ends arbtx915
