import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim"))
import corners  # noqa: E402
import ngspice  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCH = os.path.join(ROOT, "benches", "blocks", "sampler_balance.sp")
STAND_IN = os.path.abspath(os.path.join(os.path.dirname(__file__), "cases", "balance_stand_in.spice"))
LOADS = ".param ctrack=10f cdummy=10.4f"


def run_stand_in(folder, replacements=()):
    """The balance testbench on ideal track-and-holds whose loads are known"""
    with open(BENCH) as handle:
        title, _, body = handle.read().partition("\n")
    with open(STAND_IN) as handle:
        stand_in = handle.read()
    for old, new in replacements:
        assert old in stand_in
        stand_in = stand_in.replace(old, new)
    with open(os.path.join(folder, "stand_in.spice"), "w") as handle:
        handle.write(stand_in)
    kept = [line for line in body.split("\n") if not line.startswith(".include")]
    header = "\n".join(line for line in corners.header("typ_1p20V_27C").split("\n")
                       if line.startswith((".lib " + corners.MODELS + "/cornerCAP", ".temp", ".param")))
    deck = "\n".join([title, header, ".include stand_in.spice", *kept])
    print(f"stand-in run in {folder}", flush=True)
    return ngspice.figures(ngspice.run(deck, str(folder), "balance"))


# known answers, in both orders
@pytest.mark.parametrize("loads, track, dummy", [
    (LOADS, 10.0, 10.4),
    (".param ctrack=10.4f cdummy=10f", 10.4, 10.0),
], ids=["dummy_heavier", "sampler_heavier"])
def test_loads_and_their_difference(tmp_path, loads, track, dummy):
    figures = run_stand_in(tmp_path, [(LOADS, loads)])
    assert figures["c_track_ff"] == pytest.approx(track, abs=0.02)
    assert figures["c_dummy_ff"] == pytest.approx(dummy, abs=0.02)
    assert figures["load_difference_ff"] == pytest.approx(0.4, abs=0.02)
    assert abs(figures["held_mv"]) < 30


def test_equal_loads_read_no_difference(tmp_path):
    figures = run_stand_in(tmp_path, [(LOADS, ".param ctrack=10f cdummy=10f")])
    assert figures["load_difference_ff"] == pytest.approx(0.0, abs=0.02)


# inputs that must fail
@pytest.mark.parametrize("old, new", [
    ("Bgate_d gate_d vss V=v(vdd, vss) - v(ref, vss)", "Bgate_d gate_d vss V=0"),
    ("Bout drive VSS V=v(VDD, VSS)/(1 + exp(40*(v(A, VSS) - v(VDD, VSS)/2)))\nRout drive Y 100\n.ends sg13g2_inv_8",
     "Bout drive VSS V=0\nRout drive Y 100\n.ends sg13g2_inv_8"),
    ("Ssample_p tank_p sample_p gate_d vss track", "Ssample_p tank_n sample_p gate_d vss track"),
], ids=["dummy_gate_stuck", "no_reference_edge", "sampler_on_one_side"])
def test_missing_waveform_fails(tmp_path, old, new):
    with pytest.raises(ngspice.SimulationError):
        run_stand_in(tmp_path, [(old, new)])
