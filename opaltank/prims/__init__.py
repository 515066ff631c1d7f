from dataclasses import dataclass
from typing import Callable


@dataclass(frozen=True)
class Generator:
    prefix: str
    parse: Callable
    draw: Callable
    schematic: Callable
    bench_name: str = ""
    bench: Callable = None


def generators():
    """Every primitive's generator, by the prefix of its cell names."""
    from .. import netlists
    from . import bank4, bankhalf, mim, mirror, pairs, rings, switch, tankpair, tunebias, varactor

    return [
        Generator("xpair_", pairs.parse_pair_name, pairs.cross_coupled_pair, netlists.cross_coupled_pair),
        Generator(bank4.NAME_PREFIX, bank4.parse_name, bank4.draw, bank4.schematic, bank4.BENCH_NAME, bank4.bench),
        Generator(bankhalf.NAME_PREFIX, bankhalf.parse_name, bankhalf.draw, bankhalf.schematic),
        Generator(mirror.NAME_PREFIX, mirror.parse_name, mirror.draw, mirror.schematic, "mirror", mirror.bench),
        Generator(mim.NAME_PREFIX, mim.parse_name, mim.draw, mim.schematic, "mim_cap", mim.bench),
        Generator(switch.NAME_PREFIX, switch.parse_name, switch.draw, switch.schematic, "swcell_rf", switch.bench),
        Generator(rings.NAME_PREFIX, rings.parse_name, rings.draw, rings.schematic),
        Generator(tankpair.NAME_PREFIX, tankpair.parse_name, tankpair.draw, tankpair.schematic, tankpair.BENCH_NAME,
                  tankpair.bench),
        Generator(tunebias.NAME_PREFIX, tunebias.parse_name, tunebias.draw, tunebias.schematic),
        Generator(varactor.NAME_PREFIX, varactor.parse_name, varactor.draw, varactor.schematic, "varactor",
                  varactor.bench),
        Generator(varactor.ACCUMULATION_PREFIX, varactor.parse_accumulation_name, varactor.draw_accumulation,
                  varactor.accumulation_schematic, "varactor_acc", varactor.accumulation_bench),
    ]


def generator_of(name):
    matches = [g for g in generators() if name.startswith(g.prefix)]
    if len(matches) != 1:
        raise ValueError(f"no layout generator for {name!r}")
    return matches[0]
