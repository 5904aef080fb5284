import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fillband import rawfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(CASES / "rc_ladder.sp")], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_reads_both_plots(raws, name):
    ac = rawfile.plot(raws / name, "AC")
    tran = rawfile.plot(raws / name, "Transient")
    assert ac.complex and not tran.complex
    freq = ac.scale.real
    # Two 1k/1p sections: flat at low frequency, well down by 10 GHz
    assert abs(ac["v(out)"][0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(ac["v(out)"][-1]) < 0.01
    assert freq[0] == pytest.approx(1e6) and freq[-1] == pytest.approx(10e9)
    assert tran["time"][-1] == pytest.approx(4e-9)
    assert np.all(np.diff(tran["time"]) >= 0)


def test_binary_and_ascii_agree(raws):
    binary = rawfile.plot(raws / "rc_binary.raw", "Transient")
    ascii_ = rawfile.plot(raws / "rc_ascii.raw", "Transient")
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], atol=1e-12)


def test_truncated_binary_fails(raws, tmp_path):
    whole = (raws / "rc_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) - 1000])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(cut)


def test_truncated_ascii_fails(raws, tmp_path):
    whole = (raws / "rc_ascii.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(rawfile.RawFileError, match="truncated|garbled"):
        rawfile.read(cut)


def test_garbled_header_fails(raws, tmp_path):
    text = (raws / "rc_binary.raw").read_bytes().replace(b"No. Points:", b"No. Pxints:", 1)
    bad = tmp_path / "bad.raw"
    bad.write_bytes(text)
    with pytest.raises(rawfile.RawFileError, match="unexpected header"):
        rawfile.read(bad)


def test_garbled_ascii_value_fails(raws, tmp_path):
    lines = (raws / "rc_ascii.raw").read_text().split("\n")
    start = lines.index("Values:") + 3
    lines[start] = "\t1.0e-1x3"
    bad = tmp_path / "bad.raw"
    bad.write_text("\n".join(lines))
    with pytest.raises(rawfile.RawFileError, match="not a number"):
        rawfile.read(bad)


def test_missing_file_and_missing_vector_fail(raws, tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such"):
        rawfile.read(tmp_path / "none.raw")
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        rawfile.plot(raws / "rc_binary.raw", "AC")["v(nowhere)"]
