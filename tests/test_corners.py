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


def lists(tmp_path, sets, left_out=None):
    """A list of cells left out for each set and corner, empty but where left_out names one."""
    left_out = left_out or {}
    found = {}
    for models in sets:
        for corner in CORNERS:
            path = tmp_path / "study" / models / corner / f"sky130_ring__{corner}.left_out.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(left_out.get((models, corner), [])))
            found.setdefault(models, {})[corner] = path
    return found


def test_corner_table_from_both_sets(tmp_path):
    paths = {"combined": report(tmp_path, "combined", {"tt_025C_1v80": 6.34, "ff_n40C_1v95": 13.09}),
             "discrete": report(tmp_path, "discrete", {"tt_025C_1v80": 4.69, "ff_n40C_1v95": 5.98})}

    text = reports.corner_study(CORNERS, paths, {"ff_n40C_1v95": "kit median over 10%"}, lists(tmp_path, paths))

    lines = text.splitlines()
    assert lines[4] == "| tt_025C_1v80 | 6.34% (lpflow_cell_tt 12.7%) | 4.69% (lpflow_cell_tt 9.4%) | build/lib |"
    assert lines[5] == "| ff_n40C_1v95 | 13.09% (lpflow_cell_ff 26.2%) | 5.98% (lpflow_cell_ff 12.0%) | left out: kit median over 10% |"
    assert lines[-1] == "No cell is left out of any study library."


def test_cell_left_out_named_with_its_reason(tmp_path):
    paths = {"combined": report(tmp_path, "combined", {"tt_025C_1v80": 6.34, "ff_n40C_1v95": 13.09}),
             "discrete": report(tmp_path, "discrete", {"tt_025C_1v80": 4.69, "ff_n40C_1v95": 5.98})}
    reasons = ["A->X rise input cell_rise: 1.20 of the bound at 5 ps, 0.5 fF",
               "A->X fall input cell_fall: 1.05 of the bound at 5 ps, 2 fF"]
    left_out = {("discrete", "ff_n40C_1v95"): [{"cell": "sky130_fd_sc_hd__lpflow_inputiso1p_1", "reasons": reasons}]}

    text = reports.corner_study(CORNERS, paths, {}, lists(tmp_path, paths, left_out))

    lines = text.splitlines()
    assert lines[-3:-1] == ["| models | corner | cell | reason |", "|---|---|---|---|"]
    assert lines[-1] == ("| discrete | ff_n40C_1v95 | lpflow_inputiso1p_1 | A->X rise input cell_rise: 1.20 of the bound at 5 ps, "
                         "0.5 fF; A->X fall input cell_fall: 1.05 of the bound at 5 ps, 2 fF |")
    assert "No cell is left out" not in text


@pytest.mark.parametrize("text, reason", [
    (None, "is missing; run upwave liberty again"),
    ("", "is not a list of cells left out"),
    ("[{not json", "is not a list of cells left out"),
    (json.dumps({"cell": "sky130_fd_sc_hd__lpflow_inputiso1p_1", "reasons": ["past the bound"]}), "is not a list of cells left out"),
    (json.dumps([{"cell": "sky130_fd_sc_hd__lpflow_inputiso1p_1"}]), "is not a list of cells left out"),
    (json.dumps([{"cell": "sky130_fd_sc_hd__lpflow_inputiso1p_1", "reasons": []}]), "is not a list of cells left out"),
    (json.dumps([{"cell": "sky130_fd_sc_hd__lpflow_inputiso1p_1", "reasons": "past the bound"}]), "is not a list of cells left out"),
    (json.dumps([{"cell": "", "reasons": ["past the bound"]}]), "is not a list of cells left out"),
])
def test_missing_or_garbled_list_of_cells_left_out_fails(tmp_path, text, reason):
    paths = {"combined": report(tmp_path, "combined", {"tt_025C_1v80": 6.34, "ff_n40C_1v95": 13.09})}
    found = lists(tmp_path, paths)
    if text is None:
        found["combined"]["ff_n40C_1v95"].unlink()
    else:
        found["combined"]["ff_n40C_1v95"].write_text(text)

    with pytest.raises(UpwaveError, match=reason):
        reports.corner_study(CORNERS, paths, {}, found)


def test_corner_without_a_list_of_cells_left_out_fails(tmp_path):
    paths = {"combined": report(tmp_path, "combined", {"tt_025C_1v80": 6.34, "ff_n40C_1v95": 13.09})}
    found = lists(tmp_path, paths)
    del found["combined"]["ff_n40C_1v95"]

    with pytest.raises(UpwaveError, match="no list of cells left out is given for the combined library at ff_n40C_1v95"):
        reports.corner_study(CORNERS, paths, {}, found)


def test_corner_missing_from_a_report_fails(tmp_path):
    paths = {"combined": report(tmp_path, "combined", {"tt_025C_1v80": 6.34})}

    with pytest.raises(UpwaveError, match="the combined report gives no kit median at ff_n40C_1v95"):
        reports.corner_study(CORNERS, paths, {}, lists(tmp_path, paths))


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
