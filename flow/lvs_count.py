"""Counts the mismatches in Netgen's LVS result (flow/lvs.sh): devices and nets that did not match, pins that
did not match, and a top-level comparison that did not end in a unique match. Prints lvs_violations = N.
Usage: python3 flow/lvs_count.py lvs.json lvs.out
"""
import json
import sys

with open(sys.argv[1]) as f:
    result = json.load(f)
with open(sys.argv[2]) as f:
    text = f.read()
bad = 0
for circuit in result:
    if "nets" in circuit:
        a, b = circuit["nets"]
        bad += abs(a - b)
    if "devices" in circuit:
        a, b = (dict((k, n) for k, n in side) for side in circuit["devices"])
        bad += sum(abs(a.get(k, 0) - b.get(k, 0)) for k in set(a) | set(b))
    for key in ("badnets", "badelements"):
        bad += len(circuit.get(key, []))
    pins = circuit.get("pins")
    if pins:
        bad += sum(1 for a, b in zip(*pins) if a != b and "(no matching pin)" in (a, b))
top_ok = "Final result: Circuits match uniquely." in text or "Final result: Netlists match uniquely." in text
if not top_ok:
    bad = max(bad, 1)
print("lvs: " + ("netlists match uniquely" if top_ok and not bad else "MISMATCH, see lvs.out"))
print(f"lvs_violations = {bad}")
