* arbtx915 channel: the LO and baseband frequencies, one place for every bench deck and for the
* measurements (arbtx915.benches.channel reads this file). RF = Re{(I + jQ) e^{j w_LO t}}: the
* wanted line is f_lo + f_bb, CIM3 is f_lo - 3 f_bb (architecture, section 2). The spectra use a
* 500 ns window: both frequencies must be whole multiples of 2 MHz, or every spectrum measurement
* refuses the record. 914 MHz and 2 MHz put the wanted line at 916 MHz.
.param f_lo = 914e6
.param f_bb = 2e6
