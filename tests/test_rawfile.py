# ----------------------------------------------------------------------------
# test_rawfile.py: raw-file reader against a known RC response
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kabsar.rawfile import RawFileError, read

TAU = 1e-6


def step_response(time):
    """Response of the 1 kOhm, 1 nF low-pass to the ramp of the deck (1 ns to 1.001 us, 0 to 1 V)."""
    start, ramp = 1e-9, 1e-6
    ramp_part = lambda t: np.where(t > 0, t - TAU * (1 - np.exp(-t / TAU)), 0.0) / ramp
    return ramp_part(time - start) - ramp_part(time - start - ramp)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_transient_matches_rc(rc_raw, name):
    plot = read(rc_raw / name)[-1]
    assert plot.scale == "time"
    time, output = plot["time"], plot["v(b)"]
    assert len(time) > 100
    assert np.max(np.abs(output - step_response(time))) < 2e-3
    assert plot["v(a)"][-1] == pytest.approx(1.0, abs=1e-9)


def test_binary_and_ascii_agree(rc_raw):
    binary, text = read(rc_raw / "rc_binary.raw")[-1], read(rc_raw / "rc_ascii.raw")[-1]
    assert np.allclose(binary["v(b)"], text["v(b)"], rtol=1e-6, atol=1e-9)


def test_complex_corner_frequency(rc_raw):
    plot = read(rc_raw / "rc_ac.raw")[-1]
    frequency, gain = np.real(plot["frequency"]), np.abs(plot["v(b)"])
    corner = 1 / (2 * np.pi * TAU)
    assert np.interp(corner, frequency, gain) == pytest.approx(2 ** -0.5, rel=0.02)
    assert np.all(np.diff(np.angle(plot["v(b)"])) <= 1e-12)


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_truncated_file_fails(rc_raw, tmp_path, keep):
    data = (rc_raw / "rc_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(RawFileError, match="truncated"):
        read(cut)


def test_truncated_ascii_fails(rc_raw, tmp_path):
    lines = (rc_raw / "rc_ascii.raw").read_text().splitlines(keepends=True)
    cut = tmp_path / "cut.raw"
    cut.write_text("".join(lines[: len(lines) - 7]))
    with pytest.raises(RawFileError, match="truncated"):
        read(cut)


def test_header_cut_fails(rc_raw, tmp_path):
    data = (rc_raw / "rc_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: data.find(b"Variables:") + 20])
    with pytest.raises(RawFileError):
        read(cut)


def test_garbled_value_fails(rc_raw, tmp_path):
    text = (rc_raw / "rc_ascii.raw").read_text()
    head, values = text.split("Values:\n")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(head + "Values:\n" + values.replace("e-0", "x-0", 1))
    with pytest.raises(RawFileError, match="garbled"):
        read(garbled)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        read(empty)
