# Model fit block runs
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import fit  # noqa: E402


class Setting:
    header = "* nokit header\n.param vdd=1.2\n"
    netlist = ["/netlist/all_blocks.spice"]
    vdd = 1.2
    corner = "test"


def edit_bench(monkeypatch, old, new):
    """Make the fit read its block bench with old replaced by new"""
    real = fit.block_deck
    monkeypatch.setattr(fit, "block_deck", lambda setting, bench, edits=(): real(setting, bench, edits).replace(old, new))


def recording(figures_by_name, decks):
    """A stand-in for fit.run that keeps each deck and answers with the figures given for its name"""
    def run(text, folder, name):
        decks[name] = text
        return dict(figures_by_name[name]), ""
    return run


# analysis time
def test_analysis_text_of_a_log_with_two_runs_and_of_one_without():
    print("analysis time of a log with two runs, and of an empty one")
    log = ("Total analysis time (seconds) = 1.5\nother line\n"
           "Total analysis time (seconds) = 2.25\nTotal elapsed time (seconds) = 9.0\n")
    assert fit.analysis_text(log) == "analysis 3.8 s"
    assert fit.analysis_text("") == "no analysis time in its log"


# reference buffer
def test_ref_buffer_runs_only_its_delays_and_averages_them(monkeypatch):
    print("the reference buffer deck keeps the six delay measures and stops at REF_STOP")
    decks = {}
    monkeypatch.setattr(fit, "run", recording({"fit_ref": {"delay_ps_0p6": 280.0, "delay_ps_1p2": 250.0}}, decks))
    assert fit.ref_buffer(Setting(), "unused") == pytest.approx(265e-12)
    text = decks["fit_ref"]
    assert f".tran 5p {fit.REF_STOP * 1e9:g}n 0 5p" in text and "35n" not in text
    measures = [line.split()[2] for line in text.splitlines() if line.startswith(".meas")]
    assert sorted(measures) == sorted(f"{kind}_{swing}" for kind in ("cross", "rise", "delay_ps")
                                      for swing in ("0p6", "1p2"))
    assert "29.5n" not in text


def test_ref_buffer_without_a_delay_raises(monkeypatch):
    monkeypatch.setattr(fit, "run", recording({"fit_ref": {"delay_ps_0p6": 280.0}}, {}))
    with pytest.raises(fit.FitError, match="delay_ps_1p2"):
        fit.ref_buffer(Setting(), "unused")


def test_ref_buffer_bench_without_its_measures_raises(monkeypatch):
    edit_bench(monkeypatch, ".meas tran rise_1p2", "* rise_1p2")
    monkeypatch.setattr(fit, "run", recording({"fit_ref": {"delay_ps_0p6": 280.0, "delay_ps_1p2": 250.0}}, {}))
    with pytest.raises(fit.FitError, match="found 5 lines"):
        fit.ref_buffer(Setting(), "unused")


# divider
def test_divider_adds_the_buffer_and_the_walk_and_stops_at_divider_stop(monkeypatch):
    print("divider delay: output buffer plus clock to fb, from a walk that stops at DIVIDER_STOP")
    decks = {}
    figures = {"fit_buffer": {"delay_ps_f6400_a550": 70.0}, "fit_divider": {"delay_fb_ps": 850.0}}
    monkeypatch.setattr(fit, "run", recording(figures, decks))
    assert fit.divider(Setting(), "unused") == pytest.approx(920e-12)
    walk = decks["fit_divider"]
    assert f".tran {{1/fclk/50}} {fit.DIVIDER_STOP * 1e9:g}n 0 {{1/fclk/50}}" in walk
    assert walk.index("run\nrusage time") < walk.index("meas tran t_fb")
    assert "delay_clk100_ps" not in walk
    assert "foreach case 1\n" in decks["fit_buffer"] and "rusage time" in decks["fit_buffer"]


def test_divider_without_its_walk_figure_raises(monkeypatch):
    figures = {"fit_buffer": {"delay_ps_f6400_a550": 70.0}, "fit_divider": {}}
    monkeypatch.setattr(fit, "run", recording(figures, {}))
    with pytest.raises(fit.FitError, match="delay_fb_ps"):
        fit.divider(Setting(), "unused")


# phase frequency detector
@pytest.mark.parametrize("up, down", [(0.50e-9, 0.62e-9), (0.62e-9, 0.50e-9)])
def test_pfd_takes_the_shorter_pulse_in_either_order(monkeypatch, up, down):
    decks = {}
    monkeypatch.setattr(fit, "run", recording({"fit_pfd": {"up_width": up, "dn_width": down}}, decks))
    assert fit.pfd(Setting(), "unused") == pytest.approx(0.50e-9)
    assert f"tran 1p {fit.PFD_STOP * 1e9:g}n 0 1p\nrusage time" in decks["fit_pfd"]


def test_pfd_with_a_long_reset_pulse_raises(monkeypatch):
    monkeypatch.setattr(fit, "run", recording({"fit_pfd": {"up_width": 2.6e-9, "dn_width": 2.7e-9}}, {}))
    with pytest.raises(fit.FitError, match="reset pulses"):
        fit.pfd(Setting(), "unused")


# monitors
def test_monitor_decks_print_their_analysis_time(monkeypatch):
    print("tune and phase monitor decks report their analysis time")
    decks = {}
    figures = {"fit_monitor": {"delay_max_ns": 19.46},
               "fit_phase": {"early_edge": -1.031e-9, "early_outside": -1.138e-9, "late_edge": 0.925e-9,
                             "late_outside": 1.031e-9, "skew": -1e-12}}
    monkeypatch.setattr(fit, "run", recording(figures, decks))
    assert fit.tune_monitor(Setting(), "unused") == pytest.approx(19.46e-9)
    assert fit.phase_monitor(Setting(), "unused") == pytest.approx(0.924e-9)
    monitor = decks["fit_monitor"]
    assert "rusage time\n.endc" in monitor and "enable on at 200 ns" not in monitor
    assert "input load with the monitor" not in monitor and "\nac lin" not in monitor
    assert "tran 2n 82.8u 0 2n" in monitor and "let delay_max_ns = vecmax(delays)" in monitor
    assert decks["fit_phase"].count("tran 2p 12.5n 0 25p\n  rusage time") == 2


# helper pump
def test_helper_current_is_the_mean_of_up_and_down_at_the_operating_point(monkeypatch):
    print("helper pump currents from the operating point of the static cells")
    decks = {}
    monkeypatch.setattr(fit, "run", recording({"fit_helper": {"up_mid": 200e-6, "dn_mid": -210e-6}}, decks))
    assert fit.helper_pump(Setting(), "unused") == pytest.approx(205e-6)
    text = decks["fit_helper"]
    assert "\nop\n" in text and ".tran" not in text
    assert "let dn_mid = i(v.xdn.vc)" in text


@pytest.mark.parametrize("up, down", [(-200e-6, -210e-6), (200e-6, 210e-6)])
def test_helper_current_of_the_wrong_sign_raises(monkeypatch, up, down):
    monkeypatch.setattr(fit, "run", recording({"fit_helper": {"up_mid": up, "dn_mid": down}}, {}))
    with pytest.raises(fit.FitError, match="must both be positive"):
        fit.helper_pump(Setting(), "unused")


def test_tune_monitor_bench_whose_load_runs_leave_ctrl_ac_on_raises(monkeypatch):
    edit_bench(monkeypatch, "alterparam ctrl_ac = 0", "alterparam ctrl_ac = 1")
    monkeypatch.setattr(fit, "run", recording({"fit_monitor": {"delay_max_ns": 19.46}}, {}))
    with pytest.raises(fit.FitError, match="ctrl_ac"):
        fit.tune_monitor(Setting(), "unused")
