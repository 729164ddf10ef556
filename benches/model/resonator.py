# ----------------------------------------------------------------------------
# resonator.py    Resonator, trim and comparator decks of the model bench
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent))

from buntune import measure, model, plant  # noqa: E402
from benches.model.spice import Conditions, DeckError, need, run  # noqa: E402

FREQUENCIES = (6500.0, 9500.0)   # ends of a five-point sweep
CROSSING_SWEEP = "lin 101 6000 11000"
TONE_PEAK = 0.5e-3               # 1 mVpp test tone, differential
SWEEP = 0.15                     # differential bp swing of the DC curves
INJECTIONS = {
    "filter_bp":  "ifbp",
    "filter_lp":  "ifbl",
    "replica_bp": "irbp",
    "replica_lp": "irlp",
}
NODES = {
    "filter":  ("v(outp)-v(outn)", "v(flpp)-v(flpn)"),
    "replica": ("v(rbp_p)-v(rbp_n)", "v(rlpp)-v(rlpn)"),
}

LONG_STEP = "optran 1 1 1 2u 12m 0"   # the trim mirror's gate line settles slowest at 0 C
STATE_NODES = ["outp", "outn", "flpp", "flpn", "fvcm", "rbp_p", "rbp_n", "rlpp", "rlpn", "rvcm"]
PAIRS = {"f": [("outp", "outn"), ("flpp", "flpn")], "r": [("rbp_p", "rbp_n"), ("rlpp", "rlpn")]}

# ---- Resonators from itot ------------------------------------------------------
# itot is an ideal source, so the V-to-I stays out of the resonators' figures. The
# comparators and every load sit on the bp nodes as in the macro.
# Supply, itot and the trim pins at code 8, shared with the trim deck
SUPPLY_AND_PINS = """
vdd    vdd   0  {vdd}
vfeed  feed  0  {vdd}
iitot  feed  itot  {itot}
vtrim3 trim3 0  {vdd}
vtrim2 trim2 0  0
vtrim1 trim1 0  0
vtrim0 trim0 0  0
vcode3 code3 0  0
vcode2 code2 0  0
vcode1 code1 0  0
vcode0 code0 0  0
vtest  test_en 0 0
"""

RESONATORS = SUPPLY_AND_PINS + """
iiref  0     iref  20n
vaz    az    0  0

* ---- Trim outputs through sense sources --------------------------------------------
xtrim  itot ibf_t ibr_t trim3 trim2 trim1 trim0 code3 code2 code1 code0 test_en vdd 0 trim_mirror
vibf   ibf_t ibf  0
vibr   ibr_t ibr  0

* ---- Resonators, comparators and loads ---------------------------------------------
xcore  outp outn flpp flpn fctlbp fctllp fvbn fvpc fvcm
+      rbp_p rbp_n rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd 0 core
xbq    inp inn outp outn ibf flpp flpn fctlbp fctlbp fctllp fvbn fvpc fvcm vdd 0 biquad
xrep   rbp_p rbp_n ibr rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd 0 replica
xcmpv  rbp_p rbp_n vco ibcmpv 0 0 hold vdd 0 comparator
xcmpt  outp outn lead ibcmpt test_en az holdt vdd 0 comparator
xbias  iref ibcmpv ibcmpt vdd vdd vdd vdd vdd vdd 0 bias
cloadp outp  0  2p
cloadn outn  0  2p

* ---- Tone through 50 kohm legs ---------------------------------------------------
ecm    cm    0  vdd 0 0.5
vtone  srcp  cm dc 0 ac 0
etonen srcn  cm srcp cm -1
rinp   srcp  inp  50k
rinn   srcn  inn  50k

* ---- Test currents into the resonator nodes ------------------------------------------
ifbp   outn  outp  dc 0 ac 0
ifbl   flpn  flpp  dc 0 ac 0
irbp   rbp_n rbp_p dc 0 ac 0
irlp   rlpn  rlpp  dc 0 ac 0
"""


def _ac_lines(tag, sources, sweep):
    """One AC run with the given test currents on, written to TAG.data."""
    lines = [f"alter @{name}[acmag]={1 if name in sources else 0}" for name in INJECTIONS.values()]
    lines += ["alter @vtone[acmag]=0", f"ac {sweep}",
              f"wrdata {tag}.data " + " ".join(NODES["filter"] + NODES["replica"])]
    return lines


def _op_lines(tag, temp, vdd, test_mode=False):
    return [f"option temp={temp}", f"alter vdd dc = {vdd}", f"alter vfeed dc = {vdd}",
            f"alter vtrim3 dc = {0 if test_mode else vdd}", f"alter vcode3 dc = {vdd if test_mode else 0}",
            f"alter vtest dc = {vdd if test_mode else 0}", "op",
            f"echo PROBE {tag}_ibf $&i(vibf)", f"echo PROBE {tag}_ibr $&i(vibr)",
            f"echo PROBE {tag}_gp $&v(xcmpt.gp)", f"echo PROBE {tag}_gn $&v(xcmpt.gn)"] + [
            f"echo PROBE {tag}_{node} $&v({node})" for node in STATE_NODES]


def _matrix_lines(tag):
    """Four AC runs, one test current each, for both impedance matrices."""
    lines = []
    for source in INJECTIONS.values():
        lines += _ac_lines(f"{tag}_{source}", (source,), f"lin 5 {FREQUENCIES[0]} {FREQUENCIES[1]}")
    return lines


def _crossing_lines(tag):
    """Two AC runs, one into each resonator's bp, for the frequencies where bp is real."""
    return (_ac_lines(f"{tag}_filter", ("ifbp",), CROSSING_SWEEP)
            + _ac_lines(f"{tag}_replica", ("irbp",), CROSSING_SWEEP))


def _tone_lines(tag):
    """The tone alone, for the test amplitude, and the output noise over the filter's band."""
    lines = [f"alter @{name}[acmag]=0" for name in INJECTIONS.values()]
    return lines + ["alter @vtone[acmag]=0.5", "ac lin 1 8000 8000", f"wrdata {tag}_tone.data v(outp)-v(outn)",
                    "noise v(outp,outn) vtone dec 20 1k 64k", f"echo PROBE {tag}_noise_v $&onoise_total"]


def _deck(itot, lines):
    return RESONATORS.format(vdd=1.8, itot=itot) + "\n.control\n" + "\n".join(lines) + "\n.endc\n"


def _admittances(folder, tag):
    """Resonator parameters of filter and replica from the four AC runs.

    Each column of the impedance matrix comes from one test current, and the
    admittance matrix is its inverse. Filter and replica are driven in separate
    runs, because the drawn core couples the replica's response near its own
    resonance into the filter's nodes. The two ends of the sweep lie on either
    side of that resonance, and their mean gives the 8 kHz value.
    """
    runs = {}
    for source in INJECTIONS.values():
        table = measure.read_wrdata(folder / f"{tag}_{source}.data", 12)
        frequency = table[:, 0]
        if frequency.size != 5 or abs(frequency[0] - FREQUENCIES[0]) > 1 or abs(frequency[-1] - FREQUENCIES[1]) > 1:
            raise DeckError(f"{tag}_{source}.data: sweep {frequency} is not the one asked for")
        runs[source] = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(4)]
    result = {}
    for index, name in enumerate(("filter", "replica")):
        bp_source, lp_source = (("ifbp", "ifbl"), ("irbp", "irlp"))[index]
        matrices = []
        for point, freq in ((0, FREQUENCIES[0]), (-1, FREQUENCIES[1])):
            column_bp = [runs[bp_source][2 * index][point], runs[bp_source][2 * index + 1][point]]
            column_lp = [runs[lp_source][2 * index][point], runs[lp_source][2 * index + 1][point]]
            matrices.append((freq, np.linalg.inv(np.array([column_bp, column_lp]).T)))
        result[name] = model.Resonator.from_admittances(matrices)
    return result


def _crossings(folder, tag):
    """Frequencies at which each resonator's bp admittance turns from inductive to capacitive."""
    result = {}
    for index, name in enumerate(("filter", "replica")):
        table = measure.read_wrdata(folder / f"{tag}_{name}.data", 12)
        frequency = table[:, 0]
        admittance = 1 / (table[:, 6 * index + 1] + 1j * table[:, 6 * index + 2])
        rising = np.nonzero((admittance.imag[:-1] < 0) & (admittance.imag[1:] >= 0))[0]
        if rising.size != 1:
            raise DeckError(f"{tag}_{name}.data: {rising.size} resonances in the sweep")
        k = rising[0]
        low, high = admittance.imag[k], admittance.imag[k + 1]
        result[f"f_{name}"] = frequency[k] + (frequency[k + 1] - frequency[k]) * (-low) / (high - low)
    return result


def _bias(figures, tag, name, itot):
    """Trim outputs and comparator offset of an operating point that is checked first.

    A state off the filter's common modes or off the code's trim ratio is not the
    working state, and its small-signal figures would be meaningless.
    """
    ibf, ibr, gp, gn = need(figures, [f"{tag}_ibf", f"{tag}_ibr", f"{tag}_gp", f"{tag}_gn"], name)
    level = dict(zip(STATE_NODES, need(figures, [f"{tag}_{node}" for node in STATE_NODES], name)))
    try:
        for side in ("f", "r"):
            pairs = {f"{plus}/{minus}": (level[plus], level[minus]) for plus, minus in PAIRS[side]}
            measure.check_common_mode(pairs, level[f"{side}vcm"], plant.COMMON_MODE_BAND)
        expected = 79.5 / 80 if tag.endswith("_test") else 1.0
        measure.check_ratio("trim mirror ratio ibf/ibr", abs(ibf), abs(ibr), expected, plant.RATIO_BAND)
    except measure.MeasureError as error:
        raise DeckError(f"{name}, {tag}: {error}") from None
    return {"ibf": abs(ibf), "ibr": abs(ibr), "itot": itot, "offset": gp - gn}


def nominal_die(folder, conditions_list, itot):
    """The nominal die at each condition (temp, vdd), in one session.

    Each condition gives the admittance matrices and the bp crossings in normal
    mode. The first is also run in test mode (code 8, half a unit less) with the
    tone, for the search's phase, amplitude and noise.
    """
    folder = pathlib.Path(folder)
    label = f"nominal_{itot * 1e9:.2f}n"
    tags = [f"{label}_c{k}" for k in range(len(conditions_list))]
    lines = []
    for tag, (temp, vdd) in zip(tags, conditions_list):
        lines += _op_lines(tag, temp, vdd) + _matrix_lines(tag) + _crossing_lines(tag)
    test = f"{label}_test"
    lines += _op_lines(test, *conditions_list[0], test_mode=True) + _matrix_lines(test) + _tone_lines(test)

    def read(figures):
        results = []
        for tag in tags:
            entry = _bias(figures, tag, label, itot)
            entry.update(_admittances(folder, tag))
            entry.update(_crossings(folder, tag))
            results.append(entry)
        entry = _bias(figures, test, label, itot)
        entry.update(_admittances(folder, test))
        tone = measure.read_wrdata(folder / f"{test}_tone.data", 3)
        entry["tone_gain"] = complex(tone[0, 1], tone[0, 2])
        entry["noise_v"] = need(figures, [f"{test}_noise_v"], label)[0]
        return results, entry
    return _checked(folder, label, Conditions(*conditions_list[0]), itot, lines, read)


def seed_die(folder, conditions_list, itot, seed=None):
    """One die of the kit's mismatch at each condition: trim outputs, offset and bp crossings."""
    folder = pathlib.Path(folder)
    label = f"seed{seed}_{itot * 1e9:.2f}n" if seed is not None else f"nominal_{itot * 1e9:.2f}n_crossings"
    tags = [f"{label}_c{k}" for k in range(len(conditions_list))]
    lines = []
    for tag, (temp, vdd) in zip(tags, conditions_list):
        lines += _op_lines(tag, temp, vdd) + _crossing_lines(tag)

    def read(figures):
        results = []
        for tag in tags:
            entry = _bias(figures, tag, label, itot)
            entry.update(_crossings(folder, tag))
            results.append(entry)
        return results
    return _checked(folder, label, Conditions(*conditions_list[0], seed=seed), itot, lines, read)


def _checked(folder, label, conditions, itot, lines, read):
    """Run a resonator deck until every operating point passes its check.

    The DC search can land on a state off the filter's common modes (seen at
    ss_cold, 0 C). The deck is then run again with a power-up search in force for
    every operating point: a 12 ms supply step, since the plant's 3 ms step leaves
    the trim mirror's gate line unsettled at 0 C, then the plant's own searches.
    """
    causes = []
    for name, setting in [("dc", None), ("long supply step", LONG_STEP)] + plant.OP_SEARCHES[1:]:
        body = _deck(itot, ([setting] if setting else []) + lines)
        try:
            figures, _ = run(folder, label, conditions, body, parents=("biquad", "replica"))
            return read(figures)
        except (DeckError, measure.MeasureError) as error:
            causes.append(f"{name}: {error}")
    raise DeckError(f"{label}: no checked operating point; " + "; ".join(causes))


# ---- Large-signal curves -------------------------------------------------------------
# The core is extracted with capacitors only, so its DC behaviour is that of its
# schematic devices, and gm2's curve comes from one ota_gm2 cell. Its outputs are
# held at vcm, with the load line set by a cmfb cell that senses them. The replica's
# gm4 copy and cross-coupled pair share the same swept bp nodes.
CURVES = """
vdd    vdd   0  {vdd}
iibr   vdd   ibr  {ibr}
xbias  ibr vbn vbn4 vbp vbp4 vpc vcm vdd 0 gmc_bias
vswing swing 0  dc 0
bdp    dp    0  v = v(vcm) + v(swing) / 2
bdn    dn    0  v = v(vcm) - v(swing) / 2

* ---- gm2 with its outputs held ---------------------------------------------------
vop    xop   0  dc 0
bop    op    xop v = v(vcm)
von    xon   0  dc 0
bon    on    xon v = v(vcm)
xgm2   dp dn op on ctl vbn vpc vcm vdd 0 ota_gm2
xcm    op on vcm ctl vbn vdd 0 cmfb

* ---- Nonlinear conductance on bp -------------------------------------------------------
vbpp   dp    bpp  dc 0
vbpn   dn    bpn  dc 0
xgm4   bpp bpn bpp bpn vbp4 vbn4 vpc vcm vdd 0 ota_gm4
xngl   bpp bpn bpn bpp vbn vdd 0 ngl_pair

.control
dc vswing {low} {high} {step}
wrdata curves.data i(vop) i(von) i(vbpp) i(vbpn)
.endc
"""


def large_signal_curves(folder, conditions, ibr):
    """gm2's DC curve and the replica's nonlinear bp conductance, per side.

    Each curve is (bp volts, current), the current being the difference of the
    two sides' currents, the per-side unit of model.Resonator.
    """
    folder = pathlib.Path(folder) / f"curves_{conditions.label}"
    body = CURVES.format(vdd=conditions.vdd, ibr=ibr, low=-SWEEP, high=SWEEP, step=SWEEP / 30)
    run(folder, "curves", conditions, body, parents=("ota_gm2",))
    table = measure.read_wrdata(folder / "curves.data", 8)
    volts = table[:, 0]
    gm2 = table[:, 3] - table[:, 1]
    conductance = table[:, 5] - table[:, 7]
    return (volts, gm2), (volts, conductance)
