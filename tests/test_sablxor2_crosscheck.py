# ------------------------------------------------------------------------------------------
# test_sablxor2_crosscheck.py   ks_sablxor2's Liberty against other ngspice runs
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from pathlib import Path

import pytest

from kappa_slice import energy, libread, simulation

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crosscheck import DECK_HEAD, check, corner_of, models, run_deck  # noqa: E402

# These checks share no code with characterise.py or liberty.py, so that they can catch their
# errors. The delay deck is written here; the energy figure comes from the 16-transition bench.

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/ks_sablxor2.spice"
LIBS    = {"tt": ROOT / "lib/kslib__tt_025C_1v80.lib", "ss": ROOT / "lib/kslib__ss_100C_1v60.lib"}
CELL    = "ks_sablxor2"

# CLK to X with A = 1 and B_N = 1, which evaluates X
WHEN                 = "A&!A_N&!B&B_N"
SLEW_I, LOAD_I       = 3, 3            # delay point
ENERGY_I, ENERGY_J   = 2, 3            # energy point
X_DATA_ARCS          = {"A": "!A_N&!B&B_N&CLK", "A_N": "!A&B&!B_N&CLK", "B": "!A&A_N&!B_N&CLK",
                        "B_N": "A&!A_N&!B&CLK"}

# CLK rises at T1 and falls at T2; each edge has 30 ns to settle.
T1, T2, TSTOP = 1e-9, 31e-9, 61e-9     # s
TMAX          = 1e-12                  # s

DECK = """\
* kslib crosscheck: ks_sablxor2 CLK to X at {corner} ({process}, {vdd} V, {temp} C), slew {slew} ns
{head}* A and B_N high, A_N and B low: X evaluates while CLK is high
vpwr pwr 0 {vdd}
va a 0 {vdd}
van an 0 0
vb b 0 0
vbn bn 0 {vdd}
vclk clk 0 pwl(0 0 {t1:.6e} 0 {t1e:.6e} {vdd} {t2:.6e} {vdd} {t2e:.6e} 0)
xd a an b bn clk 0 0 pwr pwr x y ks_sablxor2
cx x 0 {cx}p
.tran 1p {tstop:.6e} 0 {tmax:.6e}
.meas tran tplh trig v(clk) val={v50} rise=1 targ v(x) val={v50} rise=1
.meas tran tphl trig v(clk) val={v50} fall=1 targ v(x) val={v50} fall=1
.meas tran tr trig v(x) val={v20} rise=1 targ v(x) val={v80} rise=1
.meas tran tf trig v(x) val={v80} fall=1 targ v(x) val={v20} fall=1
.meas tran x_high find v(x) at={t2:.6e}
.meas tran x_low find v(x) at={tstop:.6e}
.end
"""
MEASURES = ("tplh", "tphl", "tr", "tf", "x_high", "x_low")


@pytest.fixture(scope="module", params=["tt", "ss"])
def corner(request):
    """(corner name, its limits entry, the models, the Liberty cell)."""
    name = request.param
    entry = corner_of(name)
    model_file = models()
    for path, how in ((model_file, "the kit's models"),
                      (NETLIST, "`make gds`, then `signoff extract signoff/kslib.toml ks_sablxor2`"),
                      (LIBS[name], "`make lib`")):
        if not path.is_file():
            pytest.fail(f"{path} does not exist ({how})")
    lib = libread.read(LIBS[name])
    assert float(lib.attrs["nom_voltage"]) == pytest.approx(float(entry["vdd"])), lib.path
    if CELL not in lib.cells:
        pytest.fail(f"{lib.path} has no cell {CELL}")
    return name, entry, model_file, lib.cells[CELL]


# --- CLK to X -----------------------------------------------------------------------------

def test_clock_delay_and_slew(corner, tmp_path):
    """CLK to X under A&!A_N&!B&B_N at slew index 3 and load index 3, both edges, in ns."""
    name, entry, model_file, cell = corner
    vdd = float(entry["vdd"])
    tables = cell.pins["X"].timing("CLK", WHEN).tables
    slew = tables["cell_rise"].index_1[SLEW_I]
    ramp = slew / 0.6 * 1e-9
    head = DECK_HEAD.format(models=model_file, process=entry["process"], netlist=NETLIST, temp=entry["temp"])
    deck = DECK.format(head=head, corner=name, process=entry["process"], vdd=vdd, temp=entry["temp"], slew=slew,
                       cx=tables["cell_rise"].index_2[LOAD_I],
                       t1=T1, t1e=T1 + ramp, t2=T2, t2e=T2 + ramp, tstop=TSTOP, tmax=TMAX,
                       v50=0.5 * vdd, v20=0.2 * vdd, v80=0.8 * vdd)
    m = run_deck(deck, tmp_path, MEASURES)
    assert m["x_high"] > 0.999 * vdd and m["x_low"] < 0.001 * vdd, f"{name}: X did not settle: {m}"

    # The bound is 3% or 1 ps, well below the 50 to 100% of a factor of 2.
    bound = lambda x: max(0.03 * abs(x), 1e-3)       # ns
    i, j = SLEW_I, LOAD_I
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        ra, rb = tables[a].at(i, j), tables[b].at(i, j)
        # The two tables must differ by more than either bound, so that a swap of them is caught.
        assert abs(ra - rb) > max(bound(ra), bound(rb)), f"{name}: {a} {ra} and {b} {rb} too close"
    rows = [("cell_rise (CLK rise, X rise)", tables["cell_rise"].at(i, j), m["tplh"] * 1e9),
            ("cell_fall (CLK fall, X fall)", tables["cell_fall"].at(i, j), m["tphl"] * 1e9),
            ("rise_transition", tables["rise_transition"].at(i, j), m["tr"] * 1e9),
            ("fall_transition", tables["fall_transition"].at(i, j), m["tf"] * 1e9)]
    check([(f, lib, ours, bound(lib)) for f, lib, ours in rows], name)


# --- precharge after a whole evaluation ---------------------------------------------------

# Each output's precharge edge under the side state that evaluates it, at the two fastest slews and
# the smallest load. CLK stays high for half of the 20 ns cycle, so that every internal node has
# settled before it falls; the other output carries 1 fF.
PRECHARGE_WHEN   = {"X": "A&!A_N&!B&B_N", "Y": "!A&A_N&!B&B_N"}
PRECHARGE_POINTS = ((0, 0), (1, 0))
EVALUATE         = 10e-9               # s, CLK high
PRECHARGE_TAIL   = 5e-9                # s, after CLK falls

PRECHARGE_DECK = """\
* kslib crosscheck: ks_sablxor2 CLK to {out} falling at {corner} ({process}, {vdd} V, {temp} C), slew {slew} ns
{head}vpwr pwr 0 {vdd}
va a 0 {a}
van an 0 {an}
vb b 0 0
vbn bn 0 {vdd}
vclk clk 0 pwl(0 0 {t1:.6e} 0 {t1e:.6e} {vdd} {t2:.6e} {vdd} {t2e:.6e} 0)
xd a an b bn clk 0 0 pwr pwr x y ks_sablxor2
cx x 0 {cx:.6e}
cy y 0 {cy:.6e}
.tran 1p {tstop:.6e} 0 {tmax:.6e}
.meas tran tphl trig v(clk) val={v50} fall=1 targ v({node}) val={v50} fall=1
.meas tran high find v({node}) at={t2:.6e}
.meas tran low find v({node}) at={tstop:.6e}
.end
"""


@pytest.mark.parametrize("corner", ["ss"], indirect=True)
@pytest.mark.parametrize("out,i,j", [(out, i, j) for out in PRECHARGE_WHEN for i, j in PRECHARGE_POINTS])
def test_precharge_after_evaluation(corner, out, i, j, tmp_path):
    """cell_fall of CLK to X and to Y after a 10 ns evaluation, within 5% or 2 ps, in ns."""
    name, entry, model_file, cell = corner
    vdd = float(entry["vdd"])
    table = cell.pins[out].timing("CLK", PRECHARGE_WHEN[out]).tables["cell_fall"]
    slew, load = table.index_1[i], table.index_2[j] * 1e-12
    ramp = slew / 0.6 * 1e-9
    t1 = 1e-9
    t2 = t1 + ramp + EVALUATE
    head = DECK_HEAD.format(models=model_file, process=entry["process"], netlist=NETLIST, temp=entry["temp"])
    deck = PRECHARGE_DECK.format(
        head=head, out=out, corner=name, process=entry["process"], vdd=vdd, temp=entry["temp"], slew=slew,
        a=vdd if out == "X" else 0, an=0 if out == "X" else vdd, node=out.lower(),
        cx=load if out == "X" else 1e-15, cy=load if out == "Y" else 1e-15,
        t1=t1, t1e=t1 + ramp, t2=t2, t2e=t2 + ramp, tstop=t2 + ramp + PRECHARGE_TAIL, tmax=TMAX,
        v50=0.5 * vdd)
    m = run_deck(deck, tmp_path, ("tphl", "high", "low"))
    assert m["high"] > 0.98 * vdd and m["low"] < 0.02 * vdd, (
        f"{name}: {out} did not evaluate and precharge: {m}")

    liberty = table.at(i, j)
    check([(f"CLK to {out} cell_fall [{i}][{j}]", liberty, m["tphl"] * 1e9, max(0.05 * liberty, 2e-3))], name)


# --- evaluation energy against the energy bench -------------------------------------------

# The bench's cycle opens in precharge with the data at the spacer; CLK rises half a period in, and
# the data follow DATA_AFTER_CLK_NS later. These lines split each cycle's supply energy at the
# data's arrival, into the precharge part (epre) and the evaluation part (e).
SPLIT = [("  let e = sb - sa\n",
          "  let tm = ta + {start}\n  meas tran sm find e_sup at=$&tm\n  let e = sb - sm\n"
          "  let epre = sm - sa\n"),
         ('  echo "KS $&c e=$&e ', '  echo "KS $&c epre=$&epre e=$&e ')]


def test_evaluation_energy(corner, tmp_path, monkeypatch):
    """rise_power of X's data arcs against the bench's evaluation energy less C V^2, in fJ."""
    name, entry, model_file, cell = corner
    vdd, i, j = float(entry["vdd"]), ENERGY_I, ENERGY_J
    x = cell.pins["X"]
    power = {pin: x.power(pin, when).tables["rise_power"] for pin, when in X_DATA_ARCS.items()}
    slew, load = power["A"].index_1[i], power["A"].index_2[j]
    liberty_fj = sum(t.at(i, j) for t in power.values()) / len(power) * 1e3

    # bench deck at the table's slew and load
    monkeypatch.setattr(energy, "EDGE_NS", slew / 0.6)
    template = (ROOT / energy.TEMPLATE).read_text()
    start = (energy.PERIOD_NS["differential"] / 2 + energy.DATA_AFTER_CLK_NS) * 1e-9
    for old, new in SPLIT:
        assert template.count(old) == 1, f"{energy.TEMPLATE} no longer holds {old!r}"
        template = template.replace(old, new.format(start=f"{start:.6e}"))
    pins = energy.pins_of(simulation.subckt_ports(NETLIST, CELL), CELL, energy.kind_of(CELL))
    header = [f'.lib "{model_file}" {entry["process"]}', f'.include "{NETLIST}"', f".temp {entry['temp']}"]
    deck = energy.cell_deck(template, CELL, pins, header, vdd, load * 1e-12, f"crosscheck at {name}")
    text = simulation.run_ngspice(deck, tmp_path, "bench")
    records = simulation.read_records(text, energy.CYCLES, ["epre", "e", "v_X", "v_Y"],
                                      str(tmp_path / "bench.log"))

    # cycles in which X evaluates to 1, after the warm-up and the first value
    values = energy.cycle_values()
    rising = [c for c in range(2, energy.CYCLES) if values[c] in ("01", "10")]
    assert len(rising) >= 4 and all(records[c]["v_X"] > 0.9 * vdd for c in rising), name
    cv2 = load * vdd * vdd * 1e3                                                   # fJ
    evaluation = sum(records[c]["e"] for c in rising) / len(rising) * 1e15 - cv2
    precharge = sum(records[c]["epre"] for c in rising) / len(rising) * 1e15

    # The bound is 5%. The bench raises both rails of X's data together, where each Liberty arc
    # raises one with the other already high. A factor of 2 would be 50 to 100% off.
    bound = 0.05 * liberty_fj
    # The bench's two parts must differ by more than the bound, so that booking the precharge for
    # the evaluation is caught.
    assert abs(evaluation - precharge) > bound, (
        f"{name}: the bench's evaluation {evaluation:.4g} fJ and precharge {precharge:.4g} fJ are too "
        "close to tell them apart")
    check([("X data arcs' rise_power", liberty_fj, evaluation, bound)], name)
