"""Theta-port's error model: read access as the sum of its path's terms, the held bitline's droop and the bit-error
probability (the plan, section Model; the design review, DR4). equations.py holds the equations; blocks.py, loads.py
and netlist.py the runs and extraction sums that give their terms; macro.py the reference read; bench.py the
`model` bench; show.py what `make model` prints."""
