"""measure/rawfile.py on a binary and an ASCII raw file that ngspice writes, at test time, from
tests/cases/measure/pwl.sp (a PWL source into a 1 k / 1 k divider, linearized to a 0.1 ns grid), and on broken
copies of them. The raw files are made once a test session by tests/cases/measure/make_cases.py into a scratch
folder; no waveform is committed."""
import functools
import tempfile
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))
from measure.rawfile import RawError, read  # noqa: E402
import make_cases  # noqa: E402

KINDS = ("binary", "ascii")
NAMES = ["time", "v(in)", "v(mid)", "i(vin)"]
POINTS = 41          # 0 to 4 ns by 0.1 ns
# The deck's PWL: (time in ns, volts).
PWL_NS = [0, 1, 2, 3, 4]
PWL_V = [0.0, 1.0, 1.0, -0.5, 0.0]


@functools.lru_cache(maxsize=None)
def _made():
    """Runs the writer once (ngspice must be on PATH: a missing ngspice fails these tests)."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="rawfile_cases_"))
    make_cases.generate(folder)
    return folder


def raw(kind):
    return _made() / f"pwl_{kind}.raw"


@pytest.mark.parametrize("kind", KINDS)
def test_names_in_file_order(kind):
    assert list(read(raw(kind))) == NAMES


@pytest.mark.parametrize("kind", KINDS)
def test_point_count_and_grid(kind):
    w = read(raw(kind))
    assert all(w[name].shape == (POINTS,) for name in NAMES)
    assert w["time"] == pytest.approx(np.arange(POINTS) * 0.1e-9, abs=1e-21)


@pytest.mark.parametrize("kind", KINDS)
def test_values_follow_the_pwl(kind):
    w = read(raw(kind))
    vin = np.interp(w["time"] * 1e9, PWL_NS, PWL_V)
    assert w["v(in)"] == pytest.approx(vin, abs=1e-12)
    assert w["v(mid)"] == pytest.approx(vin / 2, abs=1e-12)
    assert w["i(vin)"] == pytest.approx(-vin / 2e3, abs=1e-15)


@pytest.mark.parametrize("kind", KINDS)
def test_values_at_the_pwl_corners(kind):
    w = read(raw(kind))
    # points 0, 10, 20, 30, 40 are the PWL's corners; point 25 is halfway down the 1 V to -0.5 V ramp
    assert w["v(in)"][[0, 10, 20, 25, 30, 40]] == pytest.approx([0, 1, 1, 0.25, -0.5, 0], abs=1e-12)
    assert w["i(vin)"][30] == pytest.approx(0.25e-3, abs=1e-15)


def test_binary_and_ascii_agree():
    b, a = read(raw("binary")), read(raw("ascii"))
    for name in NAMES:
        assert a[name] == pytest.approx(b[name], rel=1e-14, abs=1e-24)


def _without_date(data):
    return b"\n".join(line for line in data.split(b"\n") if not line.startswith(b"Date:"))


def test_cases_carry_the_writers_title():
    for kind in KINDS:
        assert raw(kind).read_bytes().split(b"\n", 1)[0] == b"Title: " + make_cases.TITLE.encode()


def test_cases_are_small():
    assert all(raw(kind).stat().st_size < 8192 for kind in KINDS)


def _copy(tmp_path, data, name="broken.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("cut", [3, 100], ids=lambda n: f"less{n}bytes")
def test_truncated_data_raises(tmp_path, kind, cut):
    # 3 bytes: the ASCII file ends inside its last number ("...e+0"), the binary one inside its last double
    data = raw(kind).read_bytes()
    with pytest.raises(RawError):
        read(_copy(tmp_path, data[:-cut]))


@pytest.mark.parametrize("kind", KINDS)
def test_no_data_section_raises(tmp_path, kind):
    data = raw(kind).read_bytes()
    marker = b"Binary:\n" if kind == "binary" else b"Values:\n"
    with pytest.raises(RawError):
        read(_copy(tmp_path, data[:data.index(marker)]))


def test_empty_file_raises(tmp_path):
    with pytest.raises(RawError):
        read(_copy(tmp_path, b""))


def test_cut_inside_variable_list_raises(tmp_path):
    # Cut at the end of the last variable's line, before its newline. Run apart, with a time-out: a reader
    # that takes a failed search for the newline as position -1 restarts at the file's head and loops.
    data = raw("binary").read_bytes()
    cut = data.index(b"\ti(vin)\tcurrent") + len(b"\ti(vin)\tcurrent")
    path = _copy(tmp_path, data[:cut])
    code = ("import sys; sys.path.insert(0, sys.argv[1]); from measure.rawfile import read, RawError\n"
            "try:\n    read(sys.argv[2])\nexcept RawError:\n    sys.exit(3)\n")
    result = subprocess.run([sys.executable, "-c", code, str(ROOT), str(path)], timeout=60,
                            capture_output=True, text=True)
    assert result.returncode == 3, result.stderr


def test_missing_value_in_ascii_raises(tmp_path):
    # One value line of point 5 taken out: the words no longer line up with the variables.
    lines = raw("ascii").read_bytes().split(b"\n")
    at = lines.index(b" 5\t5.000000000000000e-10")
    with pytest.raises(RawError):
        read(_copy(tmp_path, b"\n".join(lines[:at + 1] + lines[at + 2:])))


def test_complex_data_raises(tmp_path):
    data = raw("binary").read_bytes().replace(b"Flags: real", b"Flags: complex")
    with pytest.raises(RawError):
        read(_copy(tmp_path, data))


def test_missing_file_raises_oserror(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "nothing.raw")
