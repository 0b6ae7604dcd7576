from pathlib import Path

import pytest

from cusp_transit import pair_caps
from cusp_transit.pair_caps import NetlistError, compare, read_caps, within

CASES = Path(__file__).resolve().parent / "cases"
FEMTO = 1e-15


def rows_of(path):
    return {(first, rail): (one, other, good) for first, second, rail, one, other, good in
            compare(read_caps(path.read_text()))}


def test_known_answer(capsys):
    rows = rows_of(CASES / "pair_caps_known.spice")
    assert rows["in_p", "total"][:2] == pytest.approx((43 * FEMTO, 43.5 * FEMTO), rel=1e-9)
    assert rows["in_p", "vdd"][:2] == pytest.approx((2 * FEMTO, 2 * FEMTO), rel=1e-9)
    assert rows["xota_n1", "total"][:2] == pytest.approx((165 * FEMTO, 166.5 * FEMTO), rel=1e-9)
    assert rows["outp", "vbn"][:2] == pytest.approx((10.6 * FEMTO, 10.6 * FEMTO), rel=1e-9)
    assert rows["vcmfb_out", "vbn"][:2] == (0.0, 0.0)
    assert all(good for one, other, good in rows.values())
    assert len(rows) == 20

    assert pair_caps.main([str(CASES / "pair_caps_known.spice")]) == 0
    printed = capsys.readouterr().out
    assert "in_p in_n" in printed and "OUTSIDE" not in printed


def test_tolerance_is_two_percent_or_one_femtofarad():
    assert within(100 * FEMTO, 101.5 * FEMTO)
    assert within(10 * FEMTO, 10.9 * FEMTO)
    assert not within(10 * FEMTO, 11.5 * FEMTO)
    assert not within(10 * FEMTO, 20 * FEMTO)
    assert not within(20 * FEMTO, 10 * FEMTO)


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_pair_caught_in_both_orders(tmp_path, capsys, swap):
    text = (CASES / "pair_caps_unequal.spice").read_text()
    if swap:
        text = text.replace("in_p", "in_x").replace("in_n", "in_p").replace("in_x", "in_n")
    path = tmp_path / "unequal.spice"
    path.write_text(text)

    rows = rows_of(path)
    one, other, good = rows["in_p", "vdd"]
    assert not good
    assert (one - other) / FEMTO == pytest.approx(-2.0 if swap else 2.0)
    assert not rows["in_p", "total"][2]
    assert rows["in_p", "vss"][2] and rows["outp", "total"][2]

    assert pair_caps.main([str(path)]) == 1
    assert "2 of 20 rows outside" in capsys.readouterr().out


def test_missing_net_fails(capsys):
    with pytest.raises(NetlistError, match="xota_x2"):
        compare(read_caps((CASES / "pair_caps_missing.spice").read_text()))
    assert pair_caps.main([str(CASES / "pair_caps_missing.spice")]) == 2
    assert "xota_x2" in capsys.readouterr().err


def test_garbled_line_fails(capsys):
    with pytest.raises(NetlistError, match="line 18"):
        read_caps((CASES / "pair_caps_garbled.spice").read_text())
    assert pair_caps.main([str(CASES / "pair_caps_garbled.spice")]) == 2
    assert "not a number" in capsys.readouterr().err


def test_short_line_and_empty_netlist_fail(tmp_path):
    with pytest.raises(NetlistError, match="line 1"):
        read_caps("Cw0 in_p vss\n")
    with pytest.raises(NetlistError, match="no capacitors"):
        read_caps("* nothing\n.end\n")
    assert pair_caps.main([str(tmp_path / "absent.spice")]) == 2
