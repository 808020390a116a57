"""Raw file reading"""

import numpy as np
import pytest

from wadrota import RawFileError, envelope, read_raw, supply_power, whole_periods

# RC low-pass of the deck
R_OHM = 100.0
C_FARAD = 0.5e-12
F_SINE = 2.4e9


def response(frequency):
    return 1 / (1 + 2j * np.pi * frequency * R_OHM * C_FARAD)


def damaged(tmp_path, source, content):
    path = tmp_path / f"damaged_{source.name}"
    path.write_bytes(content)
    return path


def test_binary_transient_matches_the_source(rc_raw):
    waves = read_raw(rc_raw / "rc_sine.raw", required=["v(in)", "v(out)", "i(vin)"])
    assert waves.analysis == "Transient Analysis"
    assert waves.names == ["time", "v(in)", "v(out)", "i(vin)", "v(vdd)", "i(vdd)"]
    assert len(waves) > 1000
    assert np.allclose(waves["V(IN)"], np.sin(2 * np.pi * F_SINE * waves.time), atol=1e-9)


def test_envelope_of_simulated_rc_output(rc_raw):
    waves = read_raw(rc_raw / "rc_sine.raw")
    points = envelope(waves.time, waves["v(out)"], [10e-9, 15e-9, 20e-9])

    # A sine source is a cosine 90 degrees late
    expected = response(F_SINE) * np.exp(-0.5j * np.pi)
    assert np.allclose(np.abs(points), abs(expected), rtol=1e-3)
    assert np.allclose(np.angle(points, deg=True), np.angle(expected, deg=True), atol=0.02)


def test_source_current_sign_gives_delivered_power(rc_raw):
    waves = read_raw(rc_raw / "rc_sine.raw")

    # 1.8 V across 1.8 kohm
    supply = supply_power(waves.time, waves["v(vdd)"], waves["i(vdd)"], 5e-9, 20e-9)
    assert supply == pytest.approx(1.8e-3, rel=1e-6)

    # Sine source into the RC
    start, stop = whole_periods(20e-9, span=10e-9)
    delivered = supply_power(waves.time, waves["v(in)"], waves["i(vin)"], start, stop)
    impedance = R_OHM + 1 / (2j * np.pi * F_SINE * C_FARAD)
    assert delivered == pytest.approx(0.5 * (1 / impedance).real, rel=1e-3)


def test_ascii_file_matches_binary(rc_raw):
    binary = read_raw(rc_raw / "rc_sine.raw")
    ascii = read_raw(rc_raw / "rc_sine_ascii.raw")
    assert ascii.names == binary.names
    for name in binary.names:
        assert np.allclose(ascii[name], binary[name], rtol=1e-12, atol=1e-20), name


def test_complex_ac_file(rc_raw):
    waves = read_raw(rc_raw / "rc_ac.raw")
    assert waves.analysis == "AC Analysis"
    assert np.allclose(waves.axis, [1.2e9, 2.1e9, 3.0e9, 3.9e9, 4.8e9])
    assert np.allclose(waves["v(out)"], response(waves.axis), rtol=1e-9)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawFileError, match="file not found") as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_missing_vector_fails(rc_raw):
    path = rc_raw / "rc_sine.raw"
    with pytest.raises(RawFileError, match=r"v\(rf_p\)") as caught:
        read_raw(path, required=["v(out)", "v(rf_p)"])
    assert str(path) in str(caught.value)
    waves = read_raw(path)
    with pytest.raises(RawFileError, match=r"no vector 'v\(rf_n\)'"):
        waves["v(rf_n)"]


@pytest.mark.parametrize(
    "name, cut",
    [("rc_sine.raw", 0.5), ("rc_sine.raw", -5), ("rc_sine_ascii.raw", 0.5), ("rc_sine_ascii.raw", -20)],
    ids=["binary half", "binary last row", "ascii half", "ascii last value"],
)
def test_truncated_file_fails(rc_raw, tmp_path, name, cut):
    source = rc_raw / name
    content = source.read_bytes()
    end = int(len(content) * cut) if cut > 0 else len(content) + cut
    with pytest.raises(RawFileError) as caught:
        read_raw(damaged(tmp_path, source, content[:end]))
    print(caught.value)


def test_header_only_fails(rc_raw, tmp_path):
    source = rc_raw / "rc_sine.raw"
    content = source.read_bytes()
    header = content[: content.index(b"Binary:\n") + 8]
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, source, header))


def test_no_points_fails(rc_raw, tmp_path):
    source = rc_raw / "rc_sine.raw"
    content = source.read_bytes()
    header = content[: content.index(b"Binary:\n") + 8]
    points = header.split(b"No. Points: ")[1].split(b"\n")[0]
    empty = header.replace(b"No. Points: " + points, b"No. Points: 0")
    with pytest.raises(RawFileError, match="[Nn]o points"):
        read_raw(damaged(tmp_path, source, empty))


@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Variables: 6", b"No. Variables: x6"),
        (b"Flags: real", b"Flags: rexl"),
        (b"Binary:", b"Bxnary:"),
        (b"Title:", b"\x00\x13\xfe\xff"),
        (b"No. Points: ", b"No. Points: 1"),
    ],
    ids=["variable count", "flags", "section marker", "title", "point count"],
)
def test_garbled_header_fails(rc_raw, tmp_path, old, new):
    source = rc_raw / "rc_sine.raw"
    content = source.read_bytes()
    with pytest.raises(RawFileError) as caught:
        read_raw(damaged(tmp_path, source, content.replace(old, new, 1)))
    print(caught.value)


@pytest.mark.parametrize(
    "name, extra", [("rc_sine.raw", b"\x00" * 16), ("rc_sine_ascii.raw", b"\t0.0\n")], ids=["binary", "ascii"]
)
def test_data_past_the_announced_points_fails(rc_raw, tmp_path, name, extra):
    source = rc_raw / name
    content = source.read_bytes()
    points = int(content.split(b"No. Points: ")[1].split(b"\n")[0])
    fewer = content.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points - 1), 1)
    with pytest.raises(RawFileError, match="announces"):
        read_raw(damaged(tmp_path, source, fewer))
    with pytest.raises(RawFileError, match="announces"):
        read_raw(damaged(tmp_path, source, content + extra))


def test_garbled_data_fails(rc_raw, tmp_path):
    source = rc_raw / "rc_sine.raw"
    content = bytearray(source.read_bytes())
    start = content.index(b"Binary:\n") + 8 + 4000
    noise = np.random.default_rng(3).integers(0, 256, 4000, dtype=np.uint8)
    content[start : start + 4000] = noise.tobytes()
    with pytest.raises(RawFileError, match="not finite and ascending"):
        read_raw(damaged(tmp_path, source, bytes(content)))


def test_garbled_ascii_number_fails(rc_raw, tmp_path):
    source = rc_raw / "rc_sine_ascii.raw"
    content = source.read_bytes()
    marker = content.index(b"Values:\n")
    line_end = content.index(b"\n", marker + 200)
    garbled = content[: line_end - 6] + b"x" + content[line_end - 5 :]
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, source, garbled))
