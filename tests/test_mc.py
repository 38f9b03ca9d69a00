"""scripts/mc.py: its reading of the mean and sigma rows that `signoff sim --samples` prints, and mean - 4 sigma
worked from them, on printed text with hand-worked answers. Nothing is simulated.

The text below is as `signoff sim signoff/theta_port.toml cell_hold --corner tt --at vdd=1.62 --at temp=85
--samples 3` printed it (2026-12-25), with a write-trip pair added in the same form:
  hold_snm    614.5333 - 4 * 6.741909 = 587.565664 mV
  write_trip  546.945 - 4 * 44.17556 = 370.24276 mV
"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mc", ROOT / "scripts" / "mc.py")
mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc)

PRINTED = """\
cell_hold tt temp=85.0 vdd=1.62 mismatch: snm_mv=607.4..620.8(sigma 6.74)
row hold_snm_mean, met on the schematic: 614.5333 mV (at least 200) at tt temp=85.0 vdd=1.62, mean of 3 samples
row hold_snm_sigma, met on the schematic: 6.741909 mV (at most 152) at tt temp=85.0 vdd=1.62, sigma of 3 samples
row write_trip_mean, met on the schematic: 546.945 mV (at least 200) at ss temp=-40.0 vdd=1.62, mean of 3 samples; 4 values from 546.95 to 604.93
row write_trip_sigma, met on the schematic: 44.17556 mV (at most 355) at tt temp=85.0 vdd=1.62, sigma of 3 samples; 4 values from 41.438 to 44.176
Not a sign-off. Schematic of rf_bitcell; runs in /tmp/x/spec
"""


def test_rows_read_from_the_printed_text():
    found = mc.rows(PRINTED)
    assert found == {"hold_snm": {"unit": "mV", "mean": 614.5333, "sigma": 6.741909},
                     "write_trip": {"unit": "mV", "mean": 546.945, "sigma": 44.17556}}


def test_four_sigma_from_the_printed_figures():
    found = mc.rows(PRINTED)
    assert mc.less_k_sigma(**{k: found["hold_snm"][k] for k in ("mean", "sigma")}) == pytest.approx(587.565664)
    assert mc.less_k_sigma(found["write_trip"]["mean"], found["write_trip"]["sigma"]) == pytest.approx(370.24276)


@pytest.mark.parametrize("text", [
    "",                                                                     # nothing printed
    "\n".join(PRINTED.splitlines()[:2]),                                    # a mean row alone
    PRINTED.replace("614.5333 mV", "nan? mV"),                              # a value that is no number
    PRINTED + PRINTED.splitlines()[1] + "\n",                               # a row printed twice
])
def test_unreadable_rows(text):
    with pytest.raises(mc.Unread):
        mc.rows(text)
