"""Corner headers for design runs outside signoff"""
import os
import sys

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK, "libs.tech", "ngspice", "osdi")
STDCELL = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# name: process, vdd, temp, res, cap, hbt
CORNERS = {
    "typ_1p20V_27C": ("tt", 1.20, 27, "typ", "typ", "typ"),
    "slow_1p14V_125C": ("ss", 1.14, 125, "wcs", "wcs", "wcs"),
    "fast_1p26V_m40C": ("ff", 1.26, -40, "bcs", "bcs", "bcs"),
    # crossings, run once outside sign-off
    "slow_1p14V_m40C": ("ss", 1.14, -40, "wcs", "wcs", "wcs"),
    "fast_1p14V_125C": ("ff", 1.14, 125, "bcs", "bcs", "bcs"),
    "fast_wcs_1p14V_125C": ("ff", 1.14, 125, "wcs", "wcs", "wcs"),
    "slow_bcs_1p14V_125C": ("ss", 1.14, 125, "bcs", "bcs", "bcs"),
}


def header(name, seed=None):
    """Models of a corner; a seed of 1 or more draws one mismatch sample, as sign-off's samples do"""
    process, vdd, temp, res, cap, hbt = CORNERS[name]
    mos = "mos_" + process
    end = "_mismatch" if seed else ""
    lines = [
        f"* {name}" + (f", mismatch sample {seed}" if seed else ""),
        f".lib {MODELS}/cornerMOSlv.lib {mos}{end}",
        f".lib {MODELS}/cornerMOShv.lib {mos}{end}",
        f".lib {MODELS}/cornerRES.lib res_{res}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{end}",
        f".lib {MODELS}/cornerDIO.lib dio_{'tt' if process == 'tt' else process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {OSDI}/{model}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CORNERS:
        sys.exit("usage: corners.py {" + ",".join(CORNERS) + "}")
    sys.stdout.write(header(sys.argv[1]))
