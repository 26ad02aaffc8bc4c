# ------------------------------------------------------------------------------
# test_pin_cap.py  charge over swing against small-signal capacitance
# ------------------------------------------------------------------------------

import subprocess

import jinja2
import pytest
from conftest import CASES, ROOT

from udspine import constraints

CELL      = "sky130_fd_sc_hd__buf_2"
PIN       = "A"
OUTPUT    = "X"
POINTS    = 180
FREQUENCY = 1e6
AGREEMENT = 0.25

# Same compatibility settings the sessions use, so both runs read the models alike.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def small_signal_pf(kit, folder):
    """Mean of Im(I) / (2 pi f V) over bias points spread evenly from 0 to vdd."""
    step = kit.vdd / POINTS
    biases = [f"{(k + 0.5) * step:.6f}" for k in range(POINTS)]
    source = jinja2.Template((CASES / "pin_cap_ac.sp").read_text(), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    deck = source.render(model_file=kit.model_file, section=kit.model_section,
                         netlist=kit.netlist_path(CELL), temp=kit.temp, vdd=kit.vdd, cell=CELL,
                         ports=kit.ports(CELL), pin=PIN, output=OUTPUT, biases=biases,
                         frequency=f"{FREQUENCY:g}")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    farads = [float(line.split()[2]) for line in result.stdout.splitlines()
              if line.startswith("bias_capacitance ")]
    assert result.returncode == 0 and len(farads) == POINTS, \
        f"ngspice gave {len(farads)} of {POINTS} bias points:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return sum(farads) / len(farads) * 1e12


@pytest.mark.spice
def test_charge_over_swing_matches_small_signal(kit, tmp_path):
    reference = small_signal_pf(kit, tmp_path)
    measured = constraints.pin_caps(str(ROOT), "tt", CELL, cache=False)["pins"][PIN]
    for name in ("rise_capacitance", "fall_capacitance"):
        ratio = measured[name] / reference
        assert abs(ratio - 1) <= AGREEMENT, \
            f"{CELL}/{PIN} {name} {measured[name]:.6f} pF against {reference:.6f} pF small-signal"
