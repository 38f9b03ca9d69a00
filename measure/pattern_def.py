"""The pattern of the `pattern` bench: what is written and read each cycle, and what RD must show.

One cycle a row: edge n rises at t0 + n*tck. The inputs of cycle n change 0.5 ns after edge n-1 (a hold
time after the previous edge, as a user's flops would), are registered (write) or latched (read) for edge n,
and RD is compared just before edge n+1.

Order (the specification: the words, then their inverses, each read back in a later cycle while another
row is written; the plan, section Benches and rows, with DR3 and DR5; the second review's cases 1 and 2):
  cycles 0-15   write row r with W(r), no read: every word is written before any read (DR5);
  cycle 16      read row 15 (W(15) = 0xFFFF), no write;
  cycle 17      RE low, no write: RD must hold 0xFFFF over the whole cycle (DR3), while RA moves and the
                next cycle's RE reaches the read latches as this cycle closes (second review, case 1);
  cycles 18-32  read row k, k = 14 down to 0, while row k+1, the row read last (in cycle 16 for row 15,
                before the RE-low cycle), is written with its own inverse ~W(k+1) (second review, case 2);
  cycle 33      read row 0 and write its inverse in the same cycle: the read returns the old word
                (the plan, section Interface and cycle, step 3);
  cycle 34      read row 0: the new word, with no write;
  cycles 35-49  read row k's inverse, k = 1 up to 15, while row k-1, the row read last, is written back
                with W(k-1);
  cycle 50      read row 15's inverse and write W(15) back in the same cycle.
Every cell is read both as 0 and as 1, and every write after the first 16 changes every cell of its row.

Why this order (DR5): a write decoder that adds a stray write into a row b beside the addressed row a is
caught when b is read before its own next write, with a word other than the one b should hold. In cycles
0-15 a stray into a row below a (already written) is read in cycles 16-32 before that row is rewritten.
In cycles 18-33 the rows above a have all been read and rewritten with their inverses, so a stray into one
of them is read in cycles 34-50; a stray into a row below a other than the row read in that cycle is read
later in cycles 18-33. The one row not covered in a phase, the row read in the same cycle (read but not
yet rewritten), lies below a in cycles 18-33 and is covered by cycles 0-15. A read decoder that opens
the wrong row returns another row's word or inverse, which differs from the expected word.

Why the words: W(r) holds r in its low nibble, r rotated by one and by two bits in the next two nibbles,
and max(r, 15 - r) in the top nibble, so W(15) = 0xFFFF (DR3) and no inverse ~W(a) equals any word W(b):
with rotations alone, ~W(r) would equal W(15 - r), and a stray write of an inverse could land on a row
already holding that value.
"""

import dataclasses

WORDS_N, BITS = 16, 16
MASK = (1 << BITS) - 1
HOLD_NS = 0.5        # inputs change this long after the previous rising edge
COMPARE_NS = 0.1     # RD is compared this long before the next rising edge


def _rotl4(value, n):
    return ((value << n) | (value >> (4 - n))) & 0xF


def word(row):
    """The address-unique word of a row (see the module's text): no word is another word's inverse."""
    return row | _rotl4(row, 1) << 4 | _rotl4(row, 2) << 8 | max(row, 15 - row) << 12


@dataclasses.dataclass(frozen=True)
class Cycle:
    we: int = 0
    wa: int = 0
    wd: int = 0
    re: int = 0
    ra: int = 0
    expect: int = None     # RD just before the next edge; None: not compared
    read_row: int = None   # the row whose cells this compare reads (None for a held word)


def cycles():
    inv = lambda r: ~word(r) & MASK
    out = [Cycle(we=1, wa=r, wd=word(r)) for r in range(16)]
    out.append(Cycle(re=1, ra=15, expect=word(15), read_row=15))
    out.append(Cycle(re=0, ra=0, expect=word(15)))
    out += [Cycle(we=1, wa=k + 1, wd=inv(k + 1), re=1, ra=k, expect=word(k), read_row=k) for k in range(14, -1, -1)]
    out.append(Cycle(we=1, wa=0, wd=inv(0), re=1, ra=0, expect=word(0), read_row=0))
    out.append(Cycle(re=1, ra=0, expect=inv(0), read_row=0))
    out += [Cycle(we=1, wa=k - 1, wd=word(k - 1), re=1, ra=k, expect=inv(k), read_row=k) for k in range(1, 16)]
    out.append(Cycle(we=1, wa=15, wd=word(15), re=1, ra=15, expect=inv(15), read_row=15))
    return out


def edge_ns(n, tck_ns):
    """Time of rising edge n."""
    return tck_ns / 2 + n * tck_ns


def stop_ns(tck_ns):
    return edge_ns(len(cycles()), tck_ns)
