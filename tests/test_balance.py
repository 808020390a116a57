"""Tank balance from the extraction"""

import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("balance", ROOT / "layout" / "balance.py")
balance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(balance)

FOLDER = CASES / "balance"


def test_known_totals():
    totals, coupling = balance.wiring((FOLDER / "core.spice").read_text())
    assert totals["outp"] == pytest.approx(20 + 10 + 0.15)
    assert totals["outn"] == pytest.approx(20.5 + 10 + 0.25)
    assert coupling[frozenset(("outn", "inj"))] == pytest.approx(0.25)
    assert coupling[frozenset(("inj", "outp"))] == pytest.approx(0.15)


def test_units():
    assert balance.farads("2p") == pytest.approx(2e-12)
    assert balance.farads("3.5e-15") == pytest.approx(3.5e-15)
    assert balance.farads("40A") == pytest.approx(40e-18)


def test_verdict_in_both_orders(tmp_path, capsys):
    # outn 0.6 fF heavier passes, 1.6 fF fails, and either side heavier counts alike
    for extra, expected in ((0.6, 0), (1.6, 1), (-1.6, 1)):
        deck = tmp_path / "core.spice"
        heavier, lighter = ("outn", "outp") if extra > 0 else ("outp", "outn")
        deck.write_text(f"* test\nC0 {heavier} vss {10 + abs(extra)}f\nC1 {lighter} vss 10f\n")
        assert balance.main(deck) == expected
        capsys.readouterr()


@pytest.mark.parametrize("name", ["short.spice", "garbled.spice"])
def test_broken_lines_fail(name):
    with pytest.raises(ValueError):
        balance.wiring((FOLDER / name).read_text())


def test_missing_file_fails(tmp_path):
    assert balance.main(tmp_path / "none.spice") == 1
