"""The current of the kit's ddnwpsub over its reverse bias: python3 studies/sg13g2_ddnwpsub/run.py"""
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from discus_pump import kits, ngspice  # noqa: E402

BOX_UM = (10.09, 11.88)


def main() -> int:
    corner = kits.corners("sg13g2")[0]
    deck = "\n".join([
        "* ddnwpsub of one isolbox, nBuLay swept above the substrate",
        *kits.corner_lines("sg13g2", corner),
        "Vn n 0 0",
        "XS 0 n ddnwpsub l={:g}u w={:g}u".format(*BOX_UM),
        ".control",
        "dc Vn 0 2 0.25",
        "print -i(Vn)",
        ".endc",
        ".end",
    ]) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        out = ngspice.run(deck, Path(folder), kits.ngspice_init("sg13g2"))
    print(f"reverse_V current_A (tt, 27 C, one isolbox of {BOX_UM[0]:g} x {BOX_UM[1]:g} um)")
    for line in out.splitlines():
        m = re.match(r"^\d+\s+(\S+)\s+(\S+)\s*$", line)
        if m:
            print(f"{float(m.group(1)):.2f} {float(m.group(2)):.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
