# ==============================================================================
# test_crossings.py: reading signoff sim's output for the crossings table
# ==============================================================================

from benches.crossings import parse

MET = """$ signoff sim benches/crossings_cells.toml lvlshift --corner slow_cold
exit 0
lvlshift slow_cold temp=-40.0: mod_delay_ps=110.46, mod_swing_v=0.27847
row lvlshift_mod_delay, met on the schematic: 110.461 ps (at most 300) at slow_cold temp=-40.0
Not a sign-off. Schematic of lvlshift; runs in build/crossings/slow_cold-lvlshift/spec
"""

MISSED = """$ signoff sim benches/crossings_cells.toml cml23 --corner fast_hot_low
exit 0
cml23 fast_hot_low temp=125.0: count_errors=23, cycles_counted=24, input_peak_v=0.2
row cml23_count, missed on the schematic: 23 (at most 0) at fast_hot_low temp=125.0
"""

FAILED = """$ signoff sim benches/crossings.toml vco --corner slow_cold
exit 1
vco slow_cold temp=-40.0: the command of bench vco exited with 1: bench failed: band 3: only 2 rising crossings; see x.log
Not a sign-off.
"""


def test_met_row_and_figures():
    code, figures, rows, failure = parse(MET, "lvlshift")
    assert code == 0 and failure is None
    assert figures == {"mod_delay_ps": "110.46", "mod_swing_v": "0.27847"}
    assert rows == {"lvlshift_mod_delay": ("met", "110.461 ps", "at most 300")}


def test_missed_row():
    _, figures, rows, failure = parse(MISSED, "cml23")
    assert failure is None
    assert figures["count_errors"] == "23"
    assert rows["cml23_count"][0] == "missed"


def test_failed_bench_keeps_its_reason():
    code, figures, rows, failure = parse(FAILED, "vco")
    assert code == 1 and not figures and not rows
    assert "only 2 rising crossings" in failure


def test_figures_of_another_bench_are_ignored():
    _, figures, rows, _ = parse(MET, "cml23")
    assert figures == {} and "lvlshift_mod_delay" in rows
