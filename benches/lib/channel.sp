* arbtx915 channel: the LO and baseband frequencies, one place for every bench deck and for the
* measurements (arbtx915.benches.channel reads this file). RF = Re{(I + jQ) e^{j w_LO t}}: the
* wanted line is f_lo + f_bb, CIM3 is f_lo - 3 f_bb (architecture, section 2). The spectra use a
* 500 ns window: both frequencies must be whole multiples of 2 MHz, or every spectrum measurement
* refuses the record. 914 MHz and 2 MHz put the wanted line at 916 MHz.
*
* Another channel for one row: at = {f_lo = 900e6} (or signoff's --at f_lo=900e6). signoff
* repeats the parameter after a plain deck, where it wins over the line below; the command
* benches write their decks after signoff's header, where this file would win, so they and the
* post scripts take the channel from SIGNOFF_F_LO and SIGNOFF_F_BB (arbtx915.benches.channel)
* and the command benches write it into their decks themselves.
.param f_lo = 914e6
.param f_bb = 2e6

* The channel as run, in MHz, for a post script to check against the one it measures at
Vchan_lo chan_lo 0 {f_lo/1e6}
Vchan_bb chan_bb 0 {f_bb/1e6}
