import json
import shutil

from fcoc import cli
from fcoc.sim import first_look

FIGURES = ["low_c", "low_b", "low_a", "high_a", "high_b", "high_c", "iq_ua"]


def test_table_beside_the_predictions(sized, tmp_path, capsys):
    """One run of the proof's threshold deck at tt, 27 C, 1.6 V, every figure within the proof's bounds."""
    assert cli.main(["netlist", str(sized), "--out", str(sized.parent)]) == 0
    capsys.readouterr()
    assert first_look.main([str(sized), "--out", str(tmp_path)]) == 0
    rows = [line.split(" | ") for line in capsys.readouterr().out.splitlines()[2:]]
    assert [row[0].lstrip("| ") for row in rows] == FIGURES
    for row in rows[:-1]:
        assert abs(float(row[3].split()[0])) <= 20, row
    assert abs(float(rows[-1][3].split()[0])) <= 25


def test_report_without_the_point_fails(sized, tmp_path, capsys):
    for name in ("design.json", "report.json"):
        shutil.copy(sized.parent / name, tmp_path / name)
    report = json.loads((tmp_path / "report.json").read_text())
    report["thresholds"] = [row for row in report["thresholds"] if row["temperature"] != 27]
    (tmp_path / "report.json").write_text(json.dumps(report))
    for path in sized.parent.glob("*.spice"):
        shutil.copy(path, tmp_path / path.name)
    assert first_look.main([str(tmp_path / "design.json"), "--out", str(tmp_path / "run")]) == 1
    assert "no prediction at tt, 27 C" in capsys.readouterr().err
