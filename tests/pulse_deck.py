"""Pulse trains for the decks' measure includes"""
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "sim"))
import ngspice  # noqa: E402

PERIOD = 156.25e-12
RAMP = 4e-12


def deck(title, include, edges, prints, event, start_high=False, node="out"):
    """An output toggling at the edge mid-points, with the include measuring it after event"""
    low, high = (1.2, 0.0) if start_high else (0.0, 1.2)
    points = [(0.0, low)]
    level = low
    for edge in edges:
        other = high if level == low else low
        points += [(edge - RAMP / 2, level), (edge + RAMP / 2, other)]
        level = other
    source = " ".join(f"{time:.6g} {value:g}" for time, value in points)
    event_line = f"let event = {event}\n" if event is not None else ""
    return (f"{title}\nVout {node} 0 pwl({source})\nRout {node} 0 1k\n"
            f".csparam period={PERIOD}\n.control\ntran 0.5p 1.2n 0 0.5p\nlet half = 0.6\n{event_line}"
            f".include {include}\n"
            f"print {prints}\n.endc\n.end\n")


def figures(text, folder, name):
    return ngspice.figures(ngspice.run(text, str(folder), name))
