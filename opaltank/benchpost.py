import argparse
import os
import sys
from pathlib import Path

from . import decks, measure


def _code_runs(folder, files, columns):
    """Each run's waveforms, read once."""
    return {key: measure.read_wrdata(Path(folder) / name, columns) for name, key in files}


def tune(folder, tunes=None):
    tunes = tunes or decks.TUNE["tunes"]
    runs = _code_runs(folder, decks.tune_files(tunes), ["vd"])
    freq, amplitude = {}, {}
    for vtune, (time, waves) in runs.items():
        for code, start, end in decks.code_states():
            freq[(code, vtune)] = measure.frequency(time, waves["vd"], start, end)
            amplitude[(code, vtune)] = measure.swing(time, waves["vd"], start, end)
    figures = measure.tune_figures({k: v for k, v in freq.items() if k[1] in decks.TUNES},
                                   amplitude, tunes=decks.TUNES)
    kvco = measure.kvco(freq, tunes)
    for code in range(decks.CODES):
        text = ", ".join(f"{freq[(code, v)] / 1e9:.4f}" for v in tunes)
        least, largest = kvco[code]
        print(f"code {code:2d}: {text} GHz at VTUNE {', '.join(f'{v:g}' for v in tunes)} V; "
              f"least swing {min(amplitude[(code, v)] for v in tunes):.3f} Vpp; "
              f"Kvco {least:.0f} to {largest:.0f} MHz/V")
    figures = {k: v for k, v in figures.items() if not isinstance(v, list)}
    figures["swing_min_vpp"] = min(amplitude.values())
    for code, (least, largest) in kvco.items():
        figures[f"kvco_min_{code:02d}_mhz_per_v"] = least
        figures[f"kvco_max_{code:02d}_mhz_per_v"] = largest
    figures["kvco_min_mhz_per_v"] = min(least for least, _ in kvco.values())
    figures["kvco_max_mhz_per_v"] = max(largest for _, largest in kvco.values())
    return figures


def supply(folder):
    runs = _code_runs(folder, decks.supply_files(), ["vd", "idd"])
    freq, current = {}, {}
    for offset, (time, waves) in runs.items():
        for code, start, end in decks.code_states():
            freq[(code, offset)] = measure.frequency(time, waves["vd"], start, end)
            current[(code, offset)] = measure.mean_over(time, waves["idd"], start, end)
    low, mid, high = decks.SUPPLY["offsets"]
    pushing = [abs(freq[(c, high)] - freq[(c, low)]) / (high - low) / 1e6 for c in range(decks.CODES)]
    own = [current[(c, mid)] * 1e3 for c in range(decks.CODES)]
    for code in range(decks.CODES):
        print(f"code {code:2d}: {own[code]:.3f} mA, {freq[(code, mid)] / 1e9:.4f} GHz, {pushing[code]:.1f} MHz/V")
    if min(own) <= 0:
        raise measure.MeasureError(f"the supply delivers no current at some code ({min(own):.3f} mA)")
    return {"i_core_ma": max(own), "pushing_mhz_per_v": max(pushing)}


def startup(folder):
    time, waves = measure.read_wrdata(Path(folder) / "startup.txt", ["vd0", "vd1"])
    figures = {}
    failed = []
    step = decks.STARTUP["step_ns"] * 1e-9
    for index, code in enumerate(decks.STARTUP["codes"]):
        amplitude, t90 = measure.startup(time, waves[f"vd{index}"], step)
        print(f"code {code:2d}: settled {amplitude:.4g} Vpp, t90 {t90 * 1e9 if t90 else float('nan'):.2f} ns")
        figures.setdefault("amplitude_vpp", []).append(amplitude)
        if amplitude < measure.STARTUP_MIN_VPP or t90 is None:
            failed.append(code)
        else:
            figures.setdefault("t90_ns", []).append(t90 * 1e9)
    for value in figures["amplitude_vpp"]:
        print(f"amplitude_vpp = {value:.6g}")
    if failed:
        raise measure.MeasureError(f"code {failed} settles under {measure.STARTUP_MIN_VPP} Vpp; no t90 is given")
    return {"t90_ns": max(figures["t90_ns"])}


def tune_full(folder):
    return tune(folder, decks.TUNE["full"])


BENCHES = {"tune": tune, "tune_full": tune_full, "supply": supply, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.benchpost")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](args.folder)
    except measure.MeasureError as error:
        print(f"error: {args.bench}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
