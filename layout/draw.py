import argparse
import importlib
import sys
from pathlib import Path

LAYOUT = Path(__file__).resolve().parent
sys.path.insert(0, str(LAYOUT))
from rows import Block  # noqa: E402

BLOCKS = sorted(path.stem for path in LAYOUT.glob("*.py") if path.stem not in ("draw", "rows", "netlist"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("block", choices=BLOCKS)
    parser.add_argument("--spice", help="default spice/celgm_BLOCK.spice")
    parser.add_argument("--devices", help="device cells, default build/gds/devices/celgm_BLOCK.gds")
    parser.add_argument("--out", help="default build/gds/celgm_BLOCK.gds")
    arguments = parser.parse_args()
    name = f"celgm_{arguments.block}"
    block = Block(name, arguments.spice or f"spice/{name}.spice",
                  arguments.devices or f"build/gds/devices/{name}.gds")
    importlib.import_module(arguments.block).draw(block)
    library = block.build()
    out = Path(arguments.out or f"build/gds/{name}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (left, bottom), (right, top) = library.top_level()[0].bounding_box()
    print(f"{out}: {right - left:.2f} x {top - bottom:.2f} um")


if __name__ == "__main__":
    main()
