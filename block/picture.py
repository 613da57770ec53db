"""Picture of the routed block, drawn with KLayout's layout view."""

import argparse
import sys
from pathlib import Path

from klayout import lay


def draw(gds: Path, layer_properties: Path, picture: Path, size: int) -> None:
    for path in (gds, layer_properties):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()

    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), size, size)
    if not picture.is_file() or picture.stat().st_size == 0:
        raise RuntimeError(f"KLayout wrote no picture to {picture}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--layers", type=Path, required=True, help="KLayout layer properties (.lyp)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--size", type=int, default=1600)
    arguments = parser.parse_args(argv)

    try:
        draw(arguments.gds, arguments.layers, arguments.out, arguments.size)
    except (OSError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
