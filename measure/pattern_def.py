"""The pattern of the `pattern` bench: what is written and read each cycle, and what RD must show.

One cycle a row: edge n rises at t0 + n*tck. The inputs of cycle n change 0.5 ns after edge n-1 (a hold
time after the previous edge, as a user's flops would), are registered (write) or latched (read) for edge n,
and RD is compared just before edge n+1.

Order (the plan, section Benches and rows, with DR3 and DR5, and the second review's case 2):
  cycles 0-15   write row r with W(r), no read: every word is written before any read (DR5);
  cycle 16      read row 0;
  cycles 17-31  read row k while row k-1 is rewritten with its own inverse;
  cycle 32      RE low after reading W(15) = 0xFFFF, while row 15 gets its inverse: RD must hold (DR3);
  cycles 33-48  read row k (its inverse) while row k-1 is rewritten with W(k-1);
  cycle 49      read row 15 while row 15 is written: the read returns the old word;
  cycle 50      read row 15: the new word.
Every cell is read both as 0 and as 1, and every write changes the cell's value.
"""

import dataclasses

WORDS_N, BITS = 16, 16
MASK = (1 << BITS) - 1
HOLD_NS = 0.5        # inputs change this long after the previous rising edge
COMPARE_NS = 0.1     # RD is compared this long before the next rising edge


def _rotl4(value, n):
    return ((value << n) | (value >> (4 - n))) & 0xF


def word(row):
    """The address-unique word of a row: its address in the low nibble and rotated copies above, so that
    W(0) = 0x0000, W(15) = 0xFFFF, and columns j and j+4 differ in some rows."""
    return row | _rotl4(row, 1) << 4 | _rotl4(row, 2) << 8 | _rotl4(row, 3) << 12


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
    out = [Cycle(we=1, wa=r, wd=word(r)) for r in range(16)]
    out.append(Cycle(re=1, ra=0, expect=word(0), read_row=0))
    out += [Cycle(we=1, wa=k - 1, wd=~word(k - 1) & MASK, re=1, ra=k, expect=word(k), read_row=k) for k in range(1, 16)]
    out.append(Cycle(we=1, wa=15, wd=~word(15) & MASK, re=0, ra=0, expect=word(15)))
    out.append(Cycle(re=1, ra=0, expect=~word(0) & MASK, read_row=0))
    out += [Cycle(we=1, wa=k - 1, wd=word(k - 1), re=1, ra=k, expect=~word(k) & MASK, read_row=k) for k in range(1, 16)]
    out.append(Cycle(we=1, wa=15, wd=word(15), re=1, ra=15, expect=~word(15) & MASK, read_row=15))
    out.append(Cycle(re=1, ra=15, expect=word(15), read_row=15))
    return out


def edge_ns(n, tck_ns):
    """Time of rising edge n."""
    return tck_ns / 2 + n * tck_ns


def stop_ns(tck_ns):
    return edge_ns(len(cycles()), tck_ns)
