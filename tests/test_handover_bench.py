import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim"))
import ngspice  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCH = os.path.join(ROOT, "benches", "blocks", "handover.sp")
STAND_IN = os.path.join(os.path.dirname(__file__), "cases", "handover_stand_in.cir")
KICKS = ".param kick_step=300 early_kick=1m late_kick=-1.5m hold_step=-1"


def run_stand_in(folder, replacements=()):
    """The bench's measurement on the stand-in's known waveforms"""
    with open(BENCH) as handle:
        bench = handle.read()
    with open(STAND_IN) as handle:
        circuit = handle.read()
    for old, new in replacements:
        assert old in circuit
        circuit = circuit.replace(old, new)
    control = bench[bench.index("\n.control"):]
    print(f"stand-in run in {folder}", flush=True)
    return ngspice.figures(ngspice.run(circuit + control, str(folder), "handover"))


# known answers
def test_settled_change_and_charge_of_the_late_kick(tmp_path):
    figures = run_stand_in(tmp_path)
    assert figures["vctrl_early_300_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["vctrl_late_300_mv"] == pytest.approx(-3.0, abs=0.01)
    assert figures["vctrl_early_500_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["handover_vctrl_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["handover_charge_fc"] == pytest.approx(75.0, abs=0.3)
    assert figures["handover_worst_phase_ps"] == pytest.approx(300.0, abs=1.0)


def test_edges_skew_and_pulse_widths(tmp_path):
    figures = run_stand_in(tmp_path)
    assert figures["phase_early_650_ps"] == pytest.approx(650.0, abs=1.0)
    assert figures["phase_late_0_ps"] == pytest.approx(0.0, abs=1.0)
    assert figures["off_late_400_ps"] == pytest.approx(550.0, abs=1.0)
    assert figures["reference_off_early_ps"] == pytest.approx(2150.0, abs=1.0)
    assert figures["skew_early_ps"] == pytest.approx(-20.0, abs=1.0)
    assert figures["skew_late_ps"] == pytest.approx(20.0, abs=1.0)
    assert figures["up_early_ps"] == pytest.approx(420.0, abs=1.0)
    assert figures["dn_late_ps"] == pytest.approx(520.0, abs=1.0)


# worst of both orders
def test_worst_taken_from_the_early_side(tmp_path):
    figures = run_stand_in(tmp_path, [(KICKS, ".param kick_step=700 early_kick=-2m late_kick=0.5m hold_step=-1")])
    assert figures["vctrl_early_700_mv"] == pytest.approx(-4.0, abs=0.01)
    assert figures["vctrl_late_700_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["handover_vctrl_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["handover_charge_fc"] == pytest.approx(100.0, abs=0.4)
    assert figures["handover_worst_phase_ps"] == pytest.approx(700.0, abs=1.0)


# inputs that must fail
@pytest.mark.parametrize("old, new", [
    (KICKS, ".param kick_step=300 early_kick=1m late_kick=-1.5m hold_step=450"),
    ("Xfilter vctrl vss loop_filter", "Xplate vctrl vss loop_filter"),
    ("Vup up vss pulse(0 1.2 2.2n", "Vup up vss pulse(0 0 2.2n"),
    ("Vfb fb vss pulse(0 1.2", "Vfb fb vss pulse(1.2 1.2"),
    ("{7.02n+delay+phase_ps*1p} 1.2)", "{7.02n+delay+phase_ps*1p} 0)"),
], ids=["helper_en_never_falls", "filter_not_found", "no_up_pulse", "no_fb_edge", "pump_never_off"])
def test_missing_waveform_fails(tmp_path, old, new):
    with pytest.raises(ngspice.SimulationError):
        run_stand_in(tmp_path, [(old, new)])
