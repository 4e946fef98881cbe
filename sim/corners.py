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


def header(name):
    process, vdd, temp, res, cap, hbt = CORNERS[name]
    mos = "mos_" + process
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{'tt' if process == 'tt' else process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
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
