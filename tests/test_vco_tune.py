from concurrent.futures import ThreadPoolExecutor

import pytest

from opaltank import decks, measure, spice, vco

CODE = 7
VTUNE = 0.9
NS = 1e-9


def held(length_ns, step_ps, code=CODE, vtune=VTUNE):
    """The VCO held at one code and tuning voltage from its own operating point."""
    bits = [(code >> bit) & 1 for bit in range(4)]
    return "\n".join([
        "held state of the VCO",
        ".param supply = {vdd}",
        f"Xdut {decks.VCO_PORTS} vco",
        "Vdd vdd 0 {supply}",
        "Iref ibias 0 100u",
        "Ikick outn outp pwl(0 0 0.1n 200u 0.3n 0)",
        f"Vtune vtune 0 {vtune}",
        *[f"Vb{bit} b{bit} 0 {'{supply}' if level else 0}" for bit, level in enumerate(bits)],
        ".control",
        "set noaskquit",
        "save outp outn",
        f"tran 1p {length_ns:g}n 0 {step_ps:g}p",
        "let vd = v(outp) - v(outn)",
        "wrdata held.txt vd",
        ".endc",
        ".end",
    ])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One run of the tune bench at 0.9 V, and the state held from its operating point at 5 ps and 1.25 ps."""
    folder = tmp_path_factory.mktemp("tune")
    netlist = vco.build(vco.load(), folder / "netlist")
    netlists = [folder / "netlist" / "inductor2.lib", netlist]
    jobs = {
        "bench": (decks.tune(tunes=(VTUNE,)), folder / "bench"),
        "held": (held(140, 5), folder / "held"),
        "fine": (held(40, 1.25), folder / "fine"),
    }

    def simulate(job):
        deck, where = job
        spice.run(deck, netlists, params={"tm2_rsheet_ohm": 0.011}, folder=where, timeout=900)
        return where

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(jobs, pool.map(simulate, jobs.values())))


def state_frequency(folder):
    time, waves = measure.read_wrdata(folder / "tune0.txt", ["vd"])
    code, start, end = decks.code_states()[CODE]
    return measure.frequency(time, waves["vd"], start, end)


def held_frequency(folder, start_ns, end_ns, trapezoidal=True):
    time, waves = measure.read_wrdata(folder / "held.txt", ["vd"])
    return measure.frequency(time, waves["vd"], start_ns * NS, end_ns * NS, trapezoidal=trapezoidal)


def test_bench_state_is_the_held_state(runs):
    # design review S1: code 7 at 0.9 V read 17 MHz high 8 to 12 ns after a step of VTUNE
    bench = state_frequency(runs["bench"])
    settled = held_frequency(runs["held"], 130, 140)
    assert abs(bench - settled) < 2e6, f"{bench / 1e9:.5f} GHz in the bench, {settled / 1e9:.5f} GHz held"


def test_trapezoidal_correction_against_a_finer_step(runs):
    coarse = held_frequency(runs["held"], 30, 40)
    fine = held_frequency(runs["fine"], 30, 40)
    raw = held_frequency(runs["held"], 30, 40, trapezoidal=False)
    assert abs(coarse - fine) < 1e6, f"{coarse / 1e9:.5f} GHz at 5 ps, {fine / 1e9:.5f} GHz at 1.25 ps"
    # uncorrected, the 5 ps run reads about (2 pi f h)^2 / 12 = 0.21 % low
    assert 0.0015 < 1 - raw / fine < 0.0027
