"""The plain decks that ladlux.bench runs twice: the operating point, then the deck from its nodeset."""
import pytest

from ladlux.bench import nodeset_deck, operating_point_deck, range_halves
from ladlux.spice import SimulationError, figure_lines, node_voltages

DECK = """* Ladlux test deck
.include header.spice
vin in 0 1
.control
set num_threads=1
ac dec 1 1k 1meg
echo "psrr_db = 40"
.endc
.end
"""

PRINTED = """Circuit: * Ladlux test deck
tia_pm_deg = 61.2
tia_pm_deg = 58.4
note = ready
rejection_pm_deg = 52.1
"""


# Read the printed figures
def test_every_printed_line_is_kept_in_order():
    found = figure_lines(PRINTED, ["tia_pm_deg", "rejection_pm_deg"])
    assert found == [("tia_pm_deg", 61.2), ("tia_pm_deg", 58.4), ("rejection_pm_deg", 52.1)]


def test_a_figure_that_was_never_printed_fails():
    with pytest.raises(SimulationError, match="cm_pm_deg"):
        figure_lines(PRINTED, ["tia_pm_deg", "cm_pm_deg"])


def test_a_figure_that_is_no_number_fails():
    with pytest.raises(SimulationError, match="not a number"):
        figure_lines("tia_pm_deg = nan(ind)\n", ["tia_pm_deg"])
    with pytest.raises(SimulationError, match="not finite"):
        figure_lines("tia_pm_deg = inf\n", ["tia_pm_deg"])


# Read the operating point
def test_node_voltages_skip_device_nodes():
    text = "vc = 1.773\nn.xm1.nsg13_hv_pmos#gp = 2.4\nout_p = 8.92e-01\n"
    assert node_voltages(text) == {"vc": 1.773, "out_p": 0.892}


def test_an_operating_point_with_no_voltage_fails():
    with pytest.raises(SimulationError):
        node_voltages("Error: no such vector\n")


# Build the two runs
def test_operating_point_deck_replaces_the_control_block():
    deck = operating_point_deck(DECK)
    assert "ac dec" not in deck and "echo" not in deck
    assert "\nop\n" in deck and "print all" in deck
    assert deck.startswith("* Ladlux test deck\n") and deck.rstrip().endswith(".end")


def test_nodeset_deck_keeps_the_analyses_and_allows_newton_iteration():
    deck = nodeset_deck(DECK, "run/psrr_nodeset.inc")
    assert ".include run/psrr_nodeset.inc\n.control\noption noopiter=0\n" in deck
    assert "ac dec 1 1k 1meg" in deck


def test_a_deck_with_no_control_block_fails():
    for build in (operating_point_deck, lambda deck: nodeset_deck(deck, "x.inc")):
        with pytest.raises(SimulationError, match="no .control"):
            build("* deck\nvin in 0 1\n.end\n")


# Split a deck into its two ranges
TWO_RANGES = """* Ladlux two-range deck
vin in 0 1
.control
set num_threads=1
save v(out_p) v(out_n)
let dv = @vdvdd[dc]
ac dec 1 100k 1meg
set gain_s = 40
echo "psrr_db = 40"

* fast range: the static control lines change
alter v.xfe.xctl.vcrs dc=0
alter v.xfe.xctl.vcrf dc=$&dv
ac dec 1 100k 1meg
echo "psrr_db = 50"

* fast range, second case
op
.endc
.end
"""


def test_a_deck_without_a_fast_half_runs_whole():
    assert range_halves(DECK) == [(DECK, [])]


def test_each_range_keeps_its_own_analyses():
    (sensitive, no_change), (fast, change) = range_halves(TWO_RANGES)
    assert no_change == []
    assert 'echo "psrr_db = 40"' in sensitive and "vcrf" not in sensitive
    assert 'echo "psrr_db = 40"' not in fast and 'echo "psrr_db = 50"' in fast
    assert "save v(out_p) v(out_n)" in fast and "* fast range, second case" in fast
    assert "set num_threads=1" in fast and "set gain_s" not in fast
    assert change == ["let dv = @vdvdd[dc]", "alter v.xfe.xctl.vcrs dc=0", "alter v.xfe.xctl.vcrf dc=$&dv"]


def test_the_fast_operating_point_sees_the_range_change():
    _, (fast, change) = range_halves(TWO_RANGES)
    deck = operating_point_deck(fast, change)
    assert deck.index("alter v.xfe.xctl.vcrf") < deck.index("\nop\n")
    assert 'echo "psrr_db = 50"' not in deck


def test_a_fast_half_that_changes_nothing_fails():
    deck = TWO_RANGES.replace("alter v.xfe.xctl.vcrs dc=0\nalter v.xfe.xctl.vcrf dc=$&dv\n", "")
    with pytest.raises(SimulationError, match="changes no control line"):
        range_halves(deck)
