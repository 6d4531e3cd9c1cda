"""The bias block's vhp line: its replica of one booster unit keeps its drain at a pad-like level, so
the density it sets is the booster's own at the pads' levels (transistors, schematic, one operating
point a corner; the bias block alone, as the benches feed it: 100 uA into iref)."""
from __future__ import annotations

import pytest

from bandboost import spice

# The pads' quiescent levels below vdd with the booster at rest (drv_op, code 7, each corner's
# termination code): the high pad about 20 mV, the low pad about 175 mV below vdd.
HIGH_PAD_DROP_V = 0.02
LOW_PAD_DROP_V = 0.175
UNIT_FINS = 100

DECK = """* vhp replica against a booster unit at the pads' levels
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
viref vref 0 {{vdd}}
iref vref iref dc 100u
vidle idle 0 {idle}
Xb iref idle vbn_cml vbn_dc vbn_bst vhp vdd 0 bias
vhi dhi 0 {{vdd-{hi}}}
vlo dlo 0 {{vdd-{lo}}}
Nu1 dhi vhp us 0 nmos_slvt l=20n nfin={n}
Nu2 dlo vhp us 0 nmos_slvt l=20n nfin={n}
Nuw us vdd 0 0 nmos_slvt l=20n nfin={n}
.options noopiter
.control
op
let vh = v(vhp)
let yd = v(xb.yd)
let rep = @n.xb.nhpr[ids]/250
let unit = (@nu1[ids] + @nu2[ids])/(2*{n})
echo "vhp_v = $&vh"
echo "yd_v = $&yd"
echo "replica_a_fin = $&rep"
echo "unit_a_fin = $&unit"
echo "bias_vhp_done = 1"
.endc
.end
"""


def run_point(tmp_path, corner: str, idle: bool) -> dict[str, float]:
    folder = spice.prepare(tmp_path / f"{corner}_{int(idle)}", corner, ["bias"])
    text = DECK.format(idle="{vdd}" if idle else "0", hi=HIGH_PAD_DROP_V, lo=LOW_PAD_DROP_V, n=UNIT_FINS)
    spice.place_deck(folder, "bias_vhp.sp", text)
    log = spice.run(folder, "bias_vhp.sp", timeout_s=120, expect=["bias_vhp_done"])
    return spice.figures(log)


@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_the_replica_density_is_the_booster_units(tmp_path, corner):
    f = run_point(tmp_path, corner, idle=False)
    # the replica's drain sits near the pads (0.35 to 0.45 V), not at vhp as a diode's would
    assert 0.35 < f["yd_v"] < 0.45
    assert f["yd_v"] - f["vhp_v"] > 0.15
    # a unit at the pads' levels carries the replica's density within 25 % (DIBL between the
    # replica's drain and the pads: 8 to 16 % in the runs) ...
    assert f["unit_a_fin"] == pytest.approx(f["replica_a_fin"], rel=0.25)
    # ... and 2 x 2248 fins at that density rest far below the former 2.6 to 2.9 mA
    assert 0.1e-6 < f["unit_a_fin"] < 0.5e-6


def test_idle_pulls_vhp_down(tmp_path):
    f = run_point(tmp_path, "tt", idle=True)
    assert abs(f["vhp_v"]) < 1e-3
    assert abs(f["yd_v"]) < 1e-3
