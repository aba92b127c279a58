# ==========================================================================
# test_crossings.py    table of the crossing corners
# ==========================================================================
from lna import crossings

CORNERS = list(crossings.CORNERS)


def write_runs(spec, s21_by_corner):
    for corner in CORNERS:
        for bench, text in (
            ("sp_hg", f"s21_min_db = {s21_by_corner[corner]}\ns11_max_db = -20\nk_min = 5\ndelta_max = 0.9\n"),
            ("sp_lg", "s21_min_db = 5\ns11_max_db = -18\nk_min = 50\ndelta_max = 0.9\n"),
            ("step", "step_min_db = 10\nstep_max_db = 10.5\n"),
            ("noise_hg", "nf_max_db = 3.1\n"),
            ("tran", "hg_gain_db = 15\nstep_db = 10\niref_max = 0.9\n"),
            ("powerdown", "pd_current = 0.05\npd_gate = 0.001\n"),
            ("step_vlg", "step_min_db = 10\nstep_max_db = 10.4\n"),
            ("supply", "s21_shift_db = 0.1\nstep_shift_db = 0.1\nk_min = 20\ndelta_max = 0.97\n"
                       "dump_headroom_v = 0.45\n"),
        ):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(text)
        (spec / "tran" / corner / "run.log").write_text(
            "core_hg_ma          =  2.47e+00 from=  3.8e-07 to=  4.2e-07\ncore_shift_pct = 4.2e-01\n")


def test_every_row_met(tmp_path):
    write_runs(tmp_path, {corner: 15.0 for corner in CORNERS})
    text, missed = crossings.table(tmp_path, "test")
    assert missed == []
    assert "15.00" in text and "0.420" in text


def test_missed_row_named_at_its_corner(tmp_path):
    values = {corner: 15.0 for corner in CORNERS}
    values["ff_hot_lowvdd"] = 11.5
    write_runs(tmp_path, values)
    _, missed = crossings.table(tmp_path, "test")
    assert missed == ["hg_s21 at ff_hot_lowvdd: missed"]


def test_run_without_figures_is_not_measured(tmp_path):
    write_runs(tmp_path, {corner: 15.0 for corner in CORNERS})
    (tmp_path / "noise_hg" / "ss_cold_fastrc" / "post.log").write_text("measure error: no file\n")
    _, missed = crossings.table(tmp_path, "test")
    assert missed == ["hg_nf at ss_cold_fastrc: not measured"]


def test_missing_folder_fails(tmp_path):
    assert crossings.main(["crossings", str(tmp_path / "absent"), str(tmp_path / "out.rst"), "test", "abc1234",
                           "2026-12-24"]) == 2
