"""Run one block bench deck at one corner outside sign-off"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corners  # noqa: E402
import ngspice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def expand(deck_text, corner):
    """Put the corner header under the title line and resolve $ROOT, $STDCELL"""
    title, _, body = deck_text.partition("\n")
    body = body.replace("$ROOT", ROOT).replace("$STDCELL", corners.STDCELL)
    body = body.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return title + "\n" + corners.header(corner) + body


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ_1p20V_27C", choices=sorted(corners.CORNERS))
    parser.add_argument("--folder", help="run folder (default runs/DECK/CORNER)")
    args = parser.parse_args()

    name = os.path.splitext(os.path.basename(args.deck))[0]
    folder = args.folder or os.path.join(ROOT, "runs", name, args.corner)
    with open(args.deck) as handle:
        text = expand(handle.read(), args.corner)
    try:
        log = ngspice.run(text, folder, name)
    except ngspice.SimulationError as error:
        sys.exit(str(error))
    for key, value in ngspice.figures(log).items():
        if key != "stack":
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
