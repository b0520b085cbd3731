# ---------------------------------------------------------------------------
# bins.py: kit model bins of the cells' transistors at ss
# ---------------------------------------------------------------------------
"""Each distinct transistor geometry of the cells, alone, through ngspice's
model parameter check at the ss corner of the kit under PDK_ROOT. The kit's
own set-up skips that check (ng_nomodcheck), so a device in a bin with a
parameter that the check refuses would still simulate; this keeps the design
out of such bins. Prints one line per refused geometry and fails if any is.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s.*?\b(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\s", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)")
LIBRARY = "libs.tech/combined/sky130.lib.spice"


class BinError(Exception):
    pass


def geometries(paths):
    """(model, W, L) of every transistor line, with the instances that use it."""
    found = {}
    for path in paths:
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            match = DEVICE.match(line)
            if not match:
                continue
            sizes = dict(SIZE.findall(line.lower()))
            if "w" not in sizes or "l" not in sizes:
                raise BinError(f"{path}:{number}: transistor without W and L")
            key = (match.group(2), float(sizes["w"]), float(sizes["l"]))
            found.setdefault(key, []).append(f"{Path(path).name}:{match.group(1)}")
    if not found:
        raise BinError("no transistor found")
    return found


def refusals(devices, corner="ss"):
    """Lines of ngspice's parameter check that refuse any of the devices, or an empty list."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BinError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / LIBRARY
    if not library.is_file():
        raise BinError(f"{library}: no such file")
    lines = [f"XM{index} d g 0 0 {model} w={width} l={length}"
             for index, (model, width, length) in enumerate(devices)]
    deck = (f"bin check\n.lib {library} {corner}\n" + "\n".join(lines)
            + "\nvd d 0 0.9\nvg g 0 0.9\n.control\nop\nprint v(d)\n.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "bin.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                cwd=folder, timeout=120)
    text = result.stdout + result.stderr
    fatal = [line for line in text.splitlines() if "Fatal" in line]
    if not fatal and "v(d) = " not in text:
        raise BinError(f"{len(devices)} devices: ngspice gave no operating point")
    return fatal


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model-bin check of the cells' transistors.")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        found = geometries(args.netlists)
        refused = 0
        # one deck for all; only when it is refused, one deck for each
        if refusals(sorted(found)):
            for (model, width, length), users in sorted(found.items()):
                lines = refusals([(model, width, length)])
                if lines:
                    refused += 1
                    print(f"{model} W {width:g} L {length:g}: {lines[0]} ({', '.join(sorted(set(users)))})")
            if not refused:
                raise BinError("the whole set was refused, but no single device")
    except (BinError, OSError, subprocess.SubprocessError) as error:
        print(f"bins: {error}", file=sys.stderr)
        return 2
    print(f"{len(found)} geometries at ss, {refused} refused")
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
