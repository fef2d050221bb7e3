GAVIT edges_codes: the edges deck for cases judged by their codes alone
* reltol 1e-3 as in the DC decks: these rows read codes, done and dout, never a device voltage.
.option reltol=1e-3
.include edges.inc
.end
