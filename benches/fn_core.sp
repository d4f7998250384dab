arbtx915 fn_core: the whole front end from power-up on the extracted core
* The fn bench (benches/fn.sp) on the extracted top cell: the same circuit, drive and figures; the
* top's wiring between the leaves is in the extracted netlist, so no wire loads are added.
.include benches/lib/fn_run.sp
.end
