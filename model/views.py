import argparse
import json
import sys
from pathlib import Path

from model import ami, ibis

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = {"typ": "typ", "slow": "min", "fast": "max"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.views",
                                     description="IBIS and AMI files from the model bench's runs at typ, slow and fast")
    parser.add_argument("runs", type=Path, help="folder holding ibis_CORNER.json and tia_CORNER.json of each corner")
    parser.add_argument("--out", type=Path, default=ROOT / "views")
    args = parser.parse_args(argv)

    corners = {name: ibis.read_corner(args.runs / f"ibis_{name}.json") for name in COLUMNS}
    fits = {}
    for name, column in COLUMNS.items():
        path = args.runs / f"tia_{name}.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such file")
        fits[column] = json.loads(path.read_text())

    source = "tram-line model bench, typ, slow and fast corners"
    text = ibis.write_ibis(corners, "tram_line.ibs", source)
    ibis.check_ibis(text)
    parameters = ami.ami_text(fits, f"tram-line receive tia, pad voltage to slicer input; written by {ami.GENERATOR}")
    ami.check_ami(parameters)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "tram_line.ibs").write_text(text)
    (args.out / "tram_line_rx.ami").write_text(parameters)
    print(f"wrote {args.out / 'tram_line.ibs'} and {args.out / 'tram_line_rx.ami'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"views failed: {error}", file=sys.stderr)
        sys.exit(1)
