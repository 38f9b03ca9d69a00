Theta-port: cases from the second review of the plan
=====================================================

The second review read the plan and the specification (nothing was simulated). Each case below held for
the plan as it was written; each entry says what was wrong, what the design does now, and which test or
run shows it. Figures name their run.

Case 1: read latches opening while the previous read is still closing
---------------------------------------------------------------------

The plan held RE and RA in latches "open while CLK is low". A latch that opens at CLK fall passes the next
cycle's RE or RA while the read word line and the RD latch enable of the cycle that is ending are still
closing (about 1.4 ns at ss for the word line, by the budget). A new RE could then pulse RLE and load a
precharged read bitline into RD (0xFFFF becoming 0x0000 after an RE-low cycle), and a new RA could open a
second row on the same read bitlines. The plan's windows protected only the write address, and the
`pattern` bench did not say when RA and RE change or when RD is compared.

Now: the read latches are open only while both CLK and CLK_D (CLK delayed by two kit delay cells) are
low, and REN and RLE are gated by the buffered CLK itself, so RLE cannot pulse on a late RE. The opening
is a measured window: `pattern` prints ``gap_rlatch_ns``, from the last of RWL below 10 %, RLE below 10 %
and the clock term of REN and RLE closing, to the first read-latch output that changes, in every cycle
where RA or RE changes (the project row ``gap_rlatch``, 0.1 ns or more at every corner). In `pattern`
the inputs change 0.5 ns after CLK rise and RD is compared 0.1 ns before the next rise; in the RE-low
cycle RD must hold its word over the whole cycle. Measured in the sign-off run of 2026-12-25 13:18 UTC
(README, section Results): the smallest ``gap_rlatch_ns`` is 0.256 ns (ff, -40 C) over every corner at
-40 and 85 C, and no bit is read wrong at any of them.

Case 2: inverses written into other rows leave cells unchanged
--------------------------------------------------------------

The plan wrote "row k read while its inverse goes into a row already read". Read as "row k's inverse into
row k-1", with words built from rotated copies of the address, row r ends with the inverse of row r+1's
word, which equals its own word in about half of its bits: 120 of the 256 cells were rewritten with their
old value, so a cell that cannot flip, or reads right at one value only, could pass.

Now: each row is rewritten with its own inverse in the next cycle that reads a row (the RE-low cycle comes first for row 15), while the
next row is read (rows read from 15 down to 0), and later written back with its word the same way (rows
read from 0 up to 15). So every write after the first 16 changes every cell of its row, every cell is read
both as 0 and as 1 (``cells_read_both`` = 256, the project row ``pattern_cells_both``), and each read
happens while another row is written, as the specification's pattern asks. The order was checked against
DR5: with the inverses written into row k-1 while rows are read upwards, a stray write from row k-1 into
row k lands after row k's read and is overwritten by row k's own write in the next cycle, in every phase;
reading downwards while the inverses are written, and upwards while the words are restored, leaves no
write alias and no read alias unseen. The words were also changed so that no inverse equals another
row's word (with rotated copies of the address alone, the inverse of W(r) was W(15-r), so a stray write of
an inverse could land on a row already holding that value). These properties are checked without
simulation by ``tests/test_pattern_def.py``; ``cells_read_both`` is 256 at every corner at -40 and 85 C in
the same sign-off run.
