import pytest

from inis_dual import antenna

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>integrator1</top-cell>
 <categories>
  <category><name>'Ant.b_Metal3'</name></category>
  <category><name>'Ant.b_Metal4'</name></category>
 </categories>
 <cells><cell><name>integrator1</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""


def item(rule):
    return f"  <item><category>'{rule}'</category><cell>integrator1</cell><values/></item>"


def write(tmp_path, rules):
    path = tmp_path / "integrator1_integrator1_antenna.lyrdb"
    path.write_text(REPORT.format(items="\n".join(item(rule) for rule in rules)))
    return str(path)


def test_counts_by_rule(tmp_path):
    counts = antenna.count_items(write(tmp_path, ["Ant.b_Metal3", "Ant.b_Metal4", "Ant.b_Metal3"]))
    assert counts == {"Ant.b_Metal3": 2, "Ant.b_Metal4": 1}


def test_clean_report_counts_zero(tmp_path):
    assert sum(antenna.count_items(write(tmp_path, [])).values()) == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.count_items(str(tmp_path / "none.lyrdb"))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "bad.lyrdb"
    path.write_text("<report-database><items><item>")
    with pytest.raises(antenna.AntennaError):
        antenna.count_items(str(path))


def test_report_without_items_fails(tmp_path):
    path = tmp_path / "empty.lyrdb"
    path.write_text("<report-database><categories/></report-database>")
    with pytest.raises(antenna.AntennaError):
        antenna.count_items(str(path))


def test_missing_layout_fails(tmp_path):
    assert antenna.main([str(tmp_path / "none.gds"), "integrator1", "--run-dir", str(tmp_path / "run")]) == 1
