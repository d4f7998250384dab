* arbtx915 top-level wiring between the leaves, as loads to vss: what the drawn top cell adds on
* each net between blocks, from its extraction (the top's net total less what the leaves' own
* extractions put on the net; make extracted on commit 17b4713, 2026-12-20, extracted). Benches
* that simulate the extracted leaves under the schematic top (cells/arbtx915.sp), or that wire
* the leaves themselves, add these; a bench of the extracted top has them in its netlist
* already. Coupling to other nets is taken to vss here: a slight overestimate of the load.
.subckt top_wires rf ld1 vb1 vb3 vb4 vlob bbcm vss
Cw_rf rf vss 16.4f
Cw_ld1 ld1 vss 37.1f
Cw_vb1 vb1 vss 26.0f
Cw_vb3 vb3 vss 43.0f
Cw_vb4 vb4 vss 27.7f
Cw_vlob vlob vss 7.5f
Cw_bbcm bbcm vss 9.1f
.ends top_wires
