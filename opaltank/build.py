import argparse
import sys
import tomllib
from pathlib import Path

from . import netlists, pcells, prims, tech


class ConfigError(ValueError):
    pass


def cells_of(config):
    config = Path(config)
    if not config.is_file():
        raise ConfigError(f"no configuration file {config}")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{config}: {error}") from None
    library = data.get("library", {})
    rows = data.get("cell", [])
    if not isinstance(library, dict) or not isinstance(rows, list):
        raise ConfigError(f"{config}: [library] or [[cell]] is malformed")
    cells = list(library.get("cells", []))
    cells += [c["name"] for c in rows if isinstance(c, dict) and "name" in c]
    if not cells:
        raise ConfigError(f"{config} lists no cells")
    if not all(isinstance(c, str) and c for c in cells):
        raise ConfigError(f"{config}: every cell must be a name")
    return cells


def layout_of(name):
    generator = prims.generator_of(name)
    layout = pcells.new_layout()
    cell, record = generator.draw(layout, **generator.parse(name))
    return layout, cell, record


def chosen(config, names):
    """The cells to build: every cell of the configuration, or the named ones, each of which it must list."""
    cells = cells_of(config)
    for name in names or cells:
        try:
            generator = prims.generator_of(name)
            generator.parse(name)
        except ValueError as error:
            raise ConfigError(f"{config}: {error}" if name in cells else str(error)) from None
        if name not in cells:
            raise ConfigError(f"{name} is not a cell of {config}")
    return names or cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.build")
    parser.add_argument("config", help="signoff configuration whose cells are built")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", help="only these cells, each listed in the configuration")
    args = parser.parse_args(argv)

    try:
        cells = chosen(args.config, args.cells)
        pcells.library()
    except (ConfigError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "schematic").mkdir(parents=True, exist_ok=True)
    for name in cells:
        try:
            layout, cell, _ = layout_of(name)
        except tech.KitError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        layout.write(str(out / "gds" / f"{name}.gds"))
        (out / "schematic" / f"{name}.spice").write_text(netlists.schematic(name))
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
