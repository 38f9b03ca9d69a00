* pattern_guess: the pattern's bench at its operating point, from which scripts/gen_guess.py writes
* benches/pattern_guess.inc, Newton's first guess of the pattern's own operating point at every corner.
* Run at tt 27 C on the pre-layout core (`make rebuilt`: signoff sim ... pattern_guess --corner tt --at temp=27
* --schematic), where the idle macro's operating point converges directly from the guess of the logic's phase nets
* alone (pattern_ic.inc). The same start as the pattern's: the cells, the write flops and the RD latches held by
* .ic, so that every state of the macro is the one the pattern starts from; at other corners only the levels of
* the nodes that no state holds move (leakage-set internal nodes), which a guess scaled to the supply covers.
* No row judges this bench; the sign-off run does not run it.
.include pattern_bench.inc
.include pattern_ic.inc
* Every node of the macro, for the guess (pattern_ic.inc saves the cells' Q, which alone would limit the file).
.save all
.options vntol=5e-5 abstol=1e-9
* One step after the operating point: the raw file's first point is the operating point.
.tran 1p 2p
.control
run
rusage time trantime totiter traniter
set filetype=binary
write pattern_guess.raw
.endc
.end
