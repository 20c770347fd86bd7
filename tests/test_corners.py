import json

import pytest

from upwave import UpwaveError, reports

CORNERS = ["tt_025C_1v80", "ff_n40C_1v95"]


def report(tmp_path, name, medians):
    figures = {f"kit_median_error_{corner}_extracted_pct": {"value": value, "recorded": False, "scale": None}
               for corner, value in medians.items()}
    items = [{"name": f"{corner}/extracted", "status": "pass" if value <= 10 else "fail", "gate": True,
              "text": f"{value:.4g} % (at most 10), the median of 99 entries; sky130_fd_sc_hd__lpflow_cell_{corner[:2]} "
                      f"is furthest, at {2 * value:.1f}%"} for corner, value in medians.items()]
    path = tmp_path / name / "report.json"
    path.parent.mkdir()
    path.write_text(json.dumps({"checks": {"reference": {"status": "fail", "items": items, "figures": figures}}}))
    return path


def test_corner_table_from_both_sets(tmp_path):
    paths = {"combined": report(tmp_path, "combined", {"tt_025C_1v80": 6.34, "ff_n40C_1v95": 13.09}),
             "discrete": report(tmp_path, "discrete", {"tt_025C_1v80": 4.69, "ff_n40C_1v95": 5.98})}

    text = reports.corner_study(CORNERS, paths, {"ff_n40C_1v95": "kit median over 10%"})

    lines = text.splitlines()
    assert lines[-2] == "| tt_025C_1v80 | 6.34% (lpflow_cell_tt 12.7%) | 4.69% (lpflow_cell_tt 9.4%) | build/lib |"
    assert lines[-1] == "| ff_n40C_1v95 | 13.09% (lpflow_cell_ff 26.2%) | 5.98% (lpflow_cell_ff 12.0%) | left out: kit median over 10% |"


def test_corner_missing_from_a_report_fails(tmp_path):
    paths = {"combined": report(tmp_path, "combined", {"tt_025C_1v80": 6.34})}

    with pytest.raises(UpwaveError, match="the combined report gives no kit median at ff_n40C_1v95"):
        reports.corner_study(CORNERS, paths, {})


@pytest.mark.parametrize("text, reason", [
    (None, "is missing; run signoff first"),
    ("{not json", "has no reference check with figures and items"),
    (json.dumps({"checks": {"logic": {}}}), "has no reference check with figures and items"),
    (json.dumps({"checks": {"reference": {"items": [], "figures": {}}}}), "the reference check gives no kit median"),
    (json.dumps({"checks": {"reference": {"items": [], "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": {"value": 6.3}}}}}),
     "has a median figure but no item"),
])
def test_missing_or_garbled_report_fails(tmp_path, text, reason):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)

    with pytest.raises(UpwaveError, match=reason):
        reports.kit_medians(path)
