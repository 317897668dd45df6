"""What the tool takes from each kit: its corners, its corner library, and the
geometry of its drawn devices."""
from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# DIODE DEVICE
DIODE = {"sky130": "sky130_fd_pr__nfet_01v8_lvt", "sg13g2": "sg13_lv_nmos"}
DIODE_RATED_V = {"sky130": 1.8, "sg13g2": 1.2}
# The share of a p-well's perimeter that the kit's junction model does not count, um:
# SG13G2's dpwdnw gives its sidewall diode pj = pws - 3 (diodes.lib).
WELL_PERIMETER_LESS_UM = {"sky130": 0.0, "sg13g2": 3.0}
# The least finger width and channel length of the diode device, in um.
DIODE_LEAST_UM = {"sky130": (0.42, 0.15), "sg13g2": (0.15, 0.13)}
# How a diode's fingers are netlisted: one finger a device with the diffusion that the
# layout draws (kits.finger_diffusion), or one device of ng fingers whose diffusion the
# kit's subcircuit works out.
DIODE_FINGERS = {"sky130": "drawn", "sg13g2": "ng"}
CAPACITOR = {"sky130": "sky130_fd_pr__cap_mim_m3_1", "sg13g2": "cap_cmim"}
# The capacitor's size parameters and their unit suffix: SKY130's models take um, SG13G2's metres.
CAPACITOR_SIZE = {"sky130": ("W", "L", ""), "sg13g2": ("w", "l", "u")}
# F/um2 of area and F/um of perimeter of a capacitor unit: SKY130's Magic generator
# figures, and the typical CJ and CJSW of SG13G2's cmim_core (capacitors_mod.lib).
CAPACITOR_DENSITY = {"sky130": (2.0e-15, 0.19e-15), "sg13g2": (1.5e-15, 40e-18)}
# The sides that a square capacitor unit may take, in um. SG13G2's least side is the
# rule Mim_a, and its largest keeps the unit within the 5625 um2 of rule Mim_g.
CAPACITOR_SIDE_UM = {"sky130": (2.0, 30.0), "sg13g2": (1.14, 75.0)}

# DEVICE RATINGS
# The largest voltage that the kit rates across each pair of a device's terminals, V, by the
# model name that Magic's extraction writes and the pair as the noload bench names it (d, g, s,
# b; a and b for a capacitor and a resistor, whose third terminal is its body). Every figure is
# read from the SkyWater SKY130 PDK documentation, page "Device Details", in the device's own
# section (named beside it) under "Operating Voltages where SPICE models are valid". The bench
# records magnitudes, so each figure bounds a magnitude, and the forward limit of the body
# junction (+0.3 V for an nfet, -0.1 V for a pfet) is not checked.
# A MOSFET's drain and source are checked alike because Magic names the two diffusions in no
# particular order: d-g takes the V_GS figure and d-b the V_BS figure. The kit rates no voltage
# from gate to body, so g-b is left out. It is at most |V_GS| + |V_BS|, and both are checked.
MOSFET_PAIRS = ("d-g", "d-s", "d-b", "g-s", "s-b")
RATED_V = {
    # "1.8V NMOS FET", "1.8V low-VT NMOS FET", "1.8V PMOS FET", "1.8V low-VT PMOS FET": 1.95 V
    "sky130_fd_pr__nfet_01v8": dict.fromkeys(MOSFET_PAIRS, 1.95),
    "sky130_fd_pr__nfet_01v8_lvt": dict.fromkeys(MOSFET_PAIRS, 1.95),
    "sky130_fd_pr__pfet_01v8": dict.fromkeys(MOSFET_PAIRS, 1.95),
    "sky130_fd_pr__pfet_01v8_lvt": dict.fromkeys(MOSFET_PAIRS, 1.95),
    # "5.0V native NMOS FET": 5.5 V
    "sky130_fd_pr__nfet_05v0_nvt": dict.fromkeys(MOSFET_PAIRS, 5.5),
    # "MiM Capacitor": |V_c0 - V_c1| to 5.0 V, the only pair that the section rates. The section
    # names sky130_fd_pr__model__cap_mim, the kit's model file that holds cap_mim_m3_1.
    "sky130_fd_pr__cap_mim_m3_1": {"a-b": 5.0},
    # "P- poly precision resistors", under "Operating ranges where SPICE models are valid":
    # |V_r0 - V_r1| to 5.0 V, in the generic model and each fixed width. The section rates no
    # voltage from the poly to the body under it, so a-body and b-body are left out.
    **{f"sky130_fd_pr__res_xhigh_po{width}": {"a-b": 5.0}
       for width in ("", "_0p35", "_0p69", "_1p41", "_2p85", "_5p73")},
}
# The well junctions that the benches add from the drawn wells (wellbench.PW2DN and PS2DN).
# The "Diodes" section gives these models a valid range of 0 to 5.0 V, but they stand for the
# wells themselves, not for a device that the design draws or sizes. The check names each one
# with its largest voltage and leaves it out of the margin.
WELL_JUNCTIONS = ("sky130_fd_pr__model__parasitic__diode_pw2dn",
                  "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor",
                  "sky130_fd_pr__model__parasitic__diode_ps2dn")

# COMPARATOR DEVICES
# The wake-up comparator's devices by role, with the least W and L and the longest L
# of the kit's model bins, in um.
COMPARATOR_DEVICES = {
    "sky130": {
        "pair": "sky130_fd_pr__nfet_05v0_nvt",
        "mirror": "sky130_fd_pr__pfet_01v8_lvt",
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8",
        "resistor": "sky130_fd_pr__res_xhigh_po",
    },
}
DEVICE_RANGES = {
    "sky130_fd_pr__nfet_05v0_nvt": (0.42, 0.9, 25.25),
    "sky130_fd_pr__pfet_01v8_lvt": (0.42, 0.35, 20.2),
    "sky130_fd_pr__nfet_01v8": (0.42, 0.15, 20.2),
    "sky130_fd_pr__pfet_01v8": (0.42, 0.15, 20.2),
}
# The widths that the kit's xhigh_po resistor is drawn in, um.
RESISTOR_WIDTHS_UM = {"sky130": (0.35, 0.69, 1.41, 2.85, 5.73)}
# The gate voltage that the design's input range allows the comparator's input pair, V: the
# device's 5 V class, under the 5.5 V to which the documentation's RATED_V figure runs.
GATE_RATED_V = {"sky130_fd_pr__nfet_05v0_nvt": 5.0}
# The kit's parameter of threshold mismatch of each matched device, in V um (Pelgrom's A_VT,
# read from models_global.spice of the kit's continuous models).
MISMATCH_PARAMETER = {
    "sky130_fd_pr__nfet_05v0_nvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat",
    "sky130_fd_pr__pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
}

# The compatibility mode that signoff sets for ngspice on each kit. The kit's models differ
# under it: nfet_05v0_nvt at L = 1 um fails its parameter check at ff only in this mode.
NGSPICE_BEHAVIOR = {"sky130": "hsa"}

# Source and drain strips of the kit generator's nfet, as Magic extracts them: a
# strip between two gates is shared by both fingers, an end strip belongs to one.
STRIP_SHARED_UM = 0.33
STRIP_END_UM = 0.31
STRIP_SINGLE_UM = 0.29


# The passive corner of a corner that names none.
PASSIVE_DEFAULT = {"sky130": "nom", "sg13g2": "typ"}
# SG13G2's models in ngspice: the kit's PSP and other OSDI models, loaded as the kit's
# own .spiceinit loads them, and the corner files that its corner libraries hold.
OSDI = {"sg13g2": ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")}
SG13G2_LIBRARIES = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
                    ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}"),
                    ("cornerHBT.lib", "hbt_{hbt}"), ("cornerDIO.lib", "dio_{diode}"))
SG13G2_PASSIVES = ("typ", "bcs", "wcs")


class KitError(Exception):
    """A kit, corner or library that can't be used; the message is one line."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str
    cap: str
    params: dict
    hbt: str = "typ"


def finger_diffusion(w_um: float, fingers: int) -> dict[str, float]:
    """ad, as, pd, ps of one finger of a device of `fingers` gate fingers, each the
    mean over the fingers, in um2 and um (Magic's convention: a strip's perimeter
    leaves out its gate edges, and a shared strip is split down its middle)."""
    if fingers < 1:
        raise KitError(f"fingers: must be at least 1, got {fingers}")
    if fingers == 1:
        area, perimeter = w_um * STRIP_SINGLE_UM, 2 * (w_um + STRIP_SINGLE_UM)
    else:
        area = w_um * ((fingers - 1) * STRIP_SHARED_UM + 2 * STRIP_END_UM) / (2 * fingers)
        perimeter = ((fingers - 1) * (w_um + STRIP_SHARED_UM) + 2 * (w_um + STRIP_END_UM)) / fingers
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


# CORNERS
def limits_file(kit: str) -> Path:
    return ROOT / "signoff" / f"frontend_{kit}.limits.toml"


def corners(kit: str, path: Path | None = None) -> list[Corner]:
    """The specification's corners of a kit, in its own order."""
    path = limits_file(kit) if path is None else path
    if kit not in PASSIVE_DEFAULT:
        raise KitError(f"kit {kit!r}: no corners are known to the tool")
    passive = PASSIVE_DEFAULT[kit]
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"no specification {path} for kit {kit!r}") from None
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise KitError(f"{path} can't be read: {e}") from None
    found = []
    for i, c in enumerate(data.get("corner", [])):
        try:
            name, process, temp = c["name"], c["process"], c["temp"]
        except (KeyError, TypeError):
            raise KitError(f"{path}: corner {i} needs name, process and temp") from None
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise KitError(f"{path}: corner {name} has no numeric temp")
        params = c.get("params", {})
        if not isinstance(params, dict):
            raise KitError(f"{path}: corner {name} has params that are not a table")
        found.append(Corner(str(name), str(process), float(temp), str(c.get("res", passive)),
                            str(c.get("cap", passive)), dict(params), str(c.get("hbt", passive))))
    if not found:
        raise KitError(f"{path} names no corner")
    return found


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; the kit's corner library is read from it")
    return Path(root)


def ngspice_init(kit: str) -> list[str]:
    """The .spiceinit lines that a kit's models need besides one thread."""
    if kit not in OSDI:
        return []
    folder = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = []
    for name in OSDI[kit]:
        if not (folder / name).is_file():
            raise KitError(f"the kit has no {folder / name}")
        lines.append(f"osdi '{folder / name}'")
    return lines


def corner_lines(kit: str, corner: Corner) -> list[str]:
    """The lines that load the kit's models at a corner: its corner library's
    section for the process, with the corner's resistor and capacitor files."""
    if kit == "sg13g2":
        return sg13g2_lines(corner)
    if kit != "sky130":
        raise KitError(f"kit {kit!r}: no corner library is known to the tool yet")
    lib = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = lib.read_text(errors="replace")
    except OSError:
        raise KitError(f"the kit has no {lib}") from None
    section = re.search(rf"^\.lib\s+{re.escape(corner.process)}\s*$(.*?)^\.endl\s+{re.escape(corner.process)}\s*$",
                        text, re.M | re.S)
    if section is None:
        raise KitError(f"{lib} has no section {corner.process!r} for corner {corner.name}")
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    for what, value in (("res", corner.res), ("cap", corner.cap)):
        if value not in rescap:
            raise KitError(f"corner {corner.name}: {what} {value!r} is not one of nom, high, low")
    swaps = {
        "parameters_res_nom": f"parameters_res_{corner.res}",
        "parameters_cap_nom": f"parameters_cap_{corner.cap}",
        "res_typical__cap_typical": f"res_{rescap[corner.res]}__cap_{rescap[corner.cap]}",
    }
    lines = []
    for line in section.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        m = re.match(r"\.include\s+(\S+)$", line)
        if m:
            name = m.group(1)
            for old, new in swaps.items():
                name = name.replace(old, new)
            path = lib.parent / name
            if not path.is_file():
                raise KitError(f"the kit has no {path} for corner {corner.name}")
            line = f'.include "{path}"'
        lines.append(line)
    return lines + [f".temp {corner.temp:g}"]


def sg13g2_lines(corner: Corner) -> list[str]:
    """SG13G2's corner libraries as signoff loads them: the MOS corner for the process,
    res, cap and hbt as the corner gives them, the diodes at ss, ff or else tt."""
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"corner {corner.name}: process {corner.process!r} is not a MOS corner of SG13G2")
    for what in ("res", "cap", "hbt"):
        if getattr(corner, what) not in SG13G2_PASSIVES:
            raise KitError(f"corner {corner.name}: {what} {getattr(corner, what)!r} is not one of "
                           f"{', '.join(SG13G2_PASSIVES)}")
    folder = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    names = {"process": corner.process, "res": corner.res, "cap": corner.cap, "hbt": corner.hbt,
             "diode": corner.process if corner.process in ("ss", "ff") else "tt"}
    lines = []
    for file, section in SG13G2_LIBRARIES:
        path = folder / file
        section = section.format(**names)
        try:
            text = path.read_text(errors="replace")
        except OSError:
            raise KitError(f"the kit has no {path}") from None
        if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.M | re.I):
            raise KitError(f"{path} has no section {section!r} for corner {corner.name}")
        lines.append(f'.lib "{path}" {section}')
    return lines + [f".temp {corner.temp:g}"]
