"""rppd resistance of the kit's model against ngspice op."""

import pytest

from epitas import kit, spice

CORNER_LIB = spice.model_dir() / "cornerRES.lib"


def test_sheet_of_each_section():
    assert [kit.rppd_sheet(res, CORNER_LIB) for res in ("typ", "bcs", "wcs")] == [260, 234, 286]


def test_missing_section_or_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no rsh_rppd in section res_nokit"):
        kit.rppd_sheet("nokit", CORNER_LIB)
    garbled = tmp_path / "cornerRES.lib"
    garbled.write_text(".LIB res_typ\n  .param rsh_rppd  = 2x60\n.ENDL\n")
    with pytest.raises(ValueError, match="no rsh_rppd"):
        kit.rppd_sheet("typ", garbled)
    with pytest.raises(OSError):
        kit.rppd_sheet("typ", tmp_path / "nothing.lib")


def test_length_inverts_resistance():
    length = kit.rppd_length(6000.0, 0.5, 260.0)
    assert kit.rppd_resistance(0.5, length, 260.0) == pytest.approx(6000.0, rel=1e-12)
    with pytest.raises(ValueError, match="below the heads"):
        kit.rppd_length(140.0, 0.5, 260.0)


# (res, temperature, width, length): short and long, narrow and wide, hot and cold
CASES = [("typ", 27, 0.5, 2.0), ("typ", 27, 0.5, 20.0), ("wcs", 120, 0.5, 10.0),
         ("bcs", -20, 1.0, 5.0)]


def test_resistance_against_ngspice(tmp_path):
    pairs = []
    for index, (res, temp, width, length) in enumerate(CASES):
        deck = "\n".join([
            f"* rppd unit {index}", f".lib cornerRES.lib res_{res}", f".temp {temp}",
            "v1 a 0 1", f"xr a 0 0 rppd w={width}u l={length}u",
            ".control", "op", "print -1/i(v1)", ".endc", ".end", ""])
        result = spice.run(deck, tmp_path / f"unit{index}", name="rppd", figures=["-1/i(v1)"])
        sheet = kit.rppd_sheet(res, CORNER_LIB)
        expected = kit.rppd_resistance(width, length, sheet, temp)
        pairs.append((result.figures["-1/i(v1)"], expected))
    for simulated, expected in pairs:
        assert simulated == pytest.approx(expected, rel=0.005)
    # the wide unit at bcs and -20 C is far from the typical one
    assert pairs[3][0] < 0.6 * pairs[2][0]
