import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

FLOW = "violations after detailed routing in the sg13g2_stdcell OpenROAD flow"


def test_rows_without_an_analog_corner_say_where_they_ran():
    origins = {"colqdac": results.sources(ROOT, "colqdac")}
    text = results.render([("colqdac", [(FLOW, "at most 0", "0", "", "tt", "met")])], "abc", origins)
    assert "slow and fast Liberty corners" in text and "- tt" not in text
    assert "standard-cell layout of the OpenROAD flow" in text


def test_transistor_rows_keep_their_corner(tmp_path):
    origins = {"colqdac": results.sources(ROOT, "colqdac")}
    about = next(about for about, (source, place) in origins["colqdac"].items() if place is None)
    text = results.render([("colqdac", [(about, "at most 1", "0.5", "V", "ss_cold", "met")])], "abc", origins)
    assert "- ss_cold" in text


def test_a_garbled_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| head |\n|---|\n| only | three | cells |\n")
    with pytest.raises(ValueError):
        results.rows(table)
