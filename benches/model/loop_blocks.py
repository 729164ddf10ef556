# ----------------------------------------------------------------------------
# loop_blocks.py    Tuning-loop blocks measured for the model
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent))

from benches.model.spice import DeckError, need, run  # noqa: E402

PARENTS = ["biquad", "replica", "buntune"]

# ---- Sweeps and fit ranges ----------------------------------------------------
VTOI_START = 0.25            # V
VTOI_STOP = 1.5              # V
VTOI_STEP = 0.025            # V

# Filter fit points. C1 and C2 are read where each dominates: far below the
# zero (near 114 Hz) the admittance is s(C1+C2), between the zero and the C2
# pole (near 4.5 kHz) C1 is a short and the branch is R, and above the pole
# vctrl sees C2. Each reading is corrected for the other two elements.
FILTER_TOTAL_HZ = 1.0
FILTER_R_HZ = 500.0
FILTER_C2_HZ = 10e3
FILTER_CHECK_HZ = (10.0, 10e3)

# The tail transfer is fitted up to about the gate line's natural frequency,
# well above the loop's -180 degree point. Above it the terms that one pole
# and one pair leave out reach a few percent at ss_cold.
TAIL_FIT_HZ = (10.0, 6e3)
TAIL_POINTS_PER_DECADE = 20

MAGNITUDE_TOLERANCE = 0.03   # fitted against measured, relative
PHASE_TOLERANCE = 3.0        # degrees
CONVERGED_BAND = 0.01        # tail diode against its pass device


# ============================================================================
# Deck text
# ============================================================================

BIAS_LINES = """\
* ---- Supply and reference current --------------------------------------------
vsup     vdd      0        {vdd}
iiref    vdd      iref     20n

* ---- Unused bias outputs at their diode levels ----------------------------------
vcmpv    vdd      ib_cmpv  0.6
vcmpt    vdd      ib_cmpt  0.6
"""


def echo_array(name, vector, length):
    """Control lines that print a vector as PROBE name_0, name_1, ..."""
    return f"""\
let index = 0
set position = 0
while index < {length}
  let value = {vector}[index]
  echo "PROBE {name}_$position $&value"
  let index = index + 1
  set position = "$&index"
end
"""


def read_array(figures, name, deck):
    count = int(need(figures, [f"{name}_points"], deck)[0])
    if count < 2:
        raise DeckError(f"{deck}: {name} has {count} points")
    return np.array(need(figures, [f"{name}_{k}" for k in range(count)], deck))


# ============================================================================
# V-to-I curve
# ============================================================================

def vtoi_curve(folder, conditions):
    """itot of the V-to-I against vctrl, biased from 20 nA as in the macro."""
    body = BIAS_LINES.format(vdd=conditions.vdd) + f"""\
vcp      vdd      ib_cp    0.6
vlf      vdd      ib_lf    0.6
vibf     vdd      ibf      0.6
vibr     vdd      ibr      0.6

* ---- V-to-I into the trim mirror at code 8 --------------------------------------
vctl     vctrl    0        dc 0.9
xbias    iref ib_cmpv ib_cmpt ib_cp ib_lf ib_fixed ib_taila ib_tailb vdd 0 bias
xvtoi    vctrl itot_out ib_fixed ib_taila ib_tailb vdd 0 vtoi
vitot    itot_out itot 0
xtrim    itot ibf ibr vdd 0 0 0 0 0 0 0 0 vdd 0 trim_mirror

.control
dc vctl {VTOI_START} {VTOI_STOP + VTOI_STEP / 2} {VTOI_STEP}
let vc = v(vctrl)
let current = i(vitot)
let points = length(vc)
echo "PROBE vctrl_points $&points"
echo "PROBE itot_points $&points"
{echo_array("vctrl", "vc", "points")}
{echo_array("itot", "current", "points")}
.endc
"""
    figures, _ = run(folder, "vtoi_curve", conditions, body)
    vctrl = read_array(figures, "vctrl", "vtoi_curve")
    itot = read_array(figures, "itot", "vtoi_curve")
    if vctrl.size != itot.size or not np.all(np.diff(vctrl) > 0):
        raise DeckError("vtoi_curve: the sweep did not return one itot per vctrl step")
    if not np.all(np.isfinite(itot)) or np.any(itot <= 0) or itot[-1] <= itot[0]:
        raise DeckError("vtoi_curve: itot is not a positive current rising with vctrl")
    return vctrl, itot


# ============================================================================
# Pump, filter and tail transfer
# ============================================================================

def loop_blocks(folder, conditions, vctrl_lock):
    """Pump currents, lead-lag values and tail poles at vctrl_lock."""
    blocks = pump_and_filter(folder, conditions, vctrl_lock)
    blocks.update(tail_transfer(folder, conditions, vctrl_lock))
    return blocks


def pump_and_filter(folder, conditions, vctrl_lock):
    vdd = conditions.vdd
    body = BIAS_LINES.format(vdd=vdd) + f"""\
vfixed   vdd      ib_fixed 0.6
vtaila   ib_taila 0        0.4
vtailb   ib_tailb 0        0.4
xbias    iref ib_cmpv ib_cmpt ib_cp ib_lf ib_fixed ib_taila ib_tailb vdd 0 bias

* ---- Pump with up held on, its output at the lock point ---------------------------
vup      up       0        {vdd}
vupb     upb      0        0
vdn      dn       0        0
vdnb     dnb      0        {vdd}
vout     out      0        {vctrl_lock}
xpump    up upb dn dnb out ib_cp vdd 0 chargepump

* ---- Loop filter, released -------------------------------------------------------
vfilter  fvctrl   0        dc {vctrl_lock} ac 1
xfilter  fvctrl ib_lf vdd vdd 0 loopfilter

.control
op
let ich_up = i(vout)
echo "PROBE ich_up $&ich_up"

alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
op
let ich_dn = -i(vout)
echo "PROBE ich_dn $&ich_dn"

ac dec 10 {FILTER_TOTAL_HZ} {FILTER_CHECK_HZ[1]}
let freq = real(frequency)
let yre = real(-i(vfilter))
let yim = imag(-i(vfilter))
let points = length(freq)
echo "PROBE freq_points $&points"
echo "PROBE yre_points $&points"
echo "PROBE yim_points $&points"
{echo_array("freq", "freq", "points")}
{echo_array("yre", "yre", "points")}
{echo_array("yim", "yim", "points")}
.endc
"""
    deck = "pump_filter"
    figures, _ = run(folder, deck, conditions, body)
    ich_up, ich_dn = need(figures, ["ich_up", "ich_dn"], deck)
    if not (ich_up > 0 and ich_dn > 0):
        raise DeckError(f"{deck}: pump currents {ich_up:g} A up, {ich_dn:g} A down")
    frequency = read_array(figures, "freq", deck)
    admittance = read_array(figures, "yre", deck) + 1j * read_array(figures, "yim", deck)
    r, c1, c2 = fit_filter(frequency, admittance)
    check_fit(frequency, admittance, filter_admittance(frequency, r, c1, c2), FILTER_CHECK_HZ, deck)
    return {"ich_up": ich_up, "ich_dn": ich_dn, "r_ohm": r, "c1_f": c1, "c2_f": c2}


def tail_transfer(folder, conditions, vctrl_lock):
    low, high = TAIL_FIT_HZ
    # A direct operating point at the lock fails at ss_cold, as it does from
    # tail_ac's start at 0.93 V with the extracted core. The transient search
    # that plant.py falls back to finds it, and ngspice runs it only once gmin
    # and source stepping have failed. The AC analysis runs the search itself.
    body = f"""\
* ---- Supply, reference current, pins -------------------------------------------
vsup     vdd      0        {conditions.vdd}
iiref    0        iref     20n
vref     ref      0        0
vinp     inp      0        {conditions.vdd / 2}
vinn     inn      0        {conditions.vdd / 2}
rt3      vdd      trim3    10k
rt2      trim2    0        10k
rt1      trim1    0        10k
rt0      trim0    0        10k
rten     test_en  0        10k
rc3      code3    0        100k
rc2      code2    0        100k
rc1      code1    0        100k
rc0      code0    0        100k
raz      az       0        100k

* ---- vctrl at the lock point with the AC signal ------------------------------------
vctl     vctrl    0        dc {vctrl_lock} ac 1

xdut vdd 0 inp inn outp outn ref iref trim3 trim2 trim1 trim0 test_en
+    code3 code2 code1 code0 az lead refbuf vctrl iblf vco buntune_plant

* The replica's tail current follows exp(vbn/nUT), so its small-signal part is
* proportional to v(rvbn).
.control
optran 1 1 1 1u 3m 0
ac dec {TAIL_POINTS_PER_DECADE} {low} {high}
let itail = @m.xdut.xrep.xbias.xmd1.msky130_fd_pr__nfet_01v8[id]
let ipass = @m.xdut.xrep.xbias.xmpass.msky130_fd_pr__nfet_01v8[id]
echo "PROBE tail_diode $&itail"
echo "PROBE tail_pass $&ipass"
let freq = real(frequency)
let hre = real(v(xdut.rvbn))
let him = imag(v(xdut.rvbn))
let points = length(freq)
echo "PROBE freq_points $&points"
echo "PROBE hre_points $&points"
echo "PROBE him_points $&points"
{echo_array("freq", "freq", "points")}
{echo_array("hre", "hre", "points")}
{echo_array("him", "him", "points")}
.endc
"""
    deck = "tail_transfer"
    figures, _ = run(folder, deck, conditions, body, parents=PARENTS)
    diode, passing = need(figures, ["tail_diode", "tail_pass"], deck)
    if not (diode > 0 and abs(diode - passing) <= CONVERGED_BAND * abs(passing)):
        raise DeckError(f"{deck}: operating point not converged, tail diode {diode:g} A "
                        f"against its pass device {passing:g} A")
    frequency = read_array(figures, "freq", deck)
    transfer = read_array(figures, "hre", deck) + 1j * read_array(figures, "him", deck)
    fit = fit_tail(frequency, transfer)
    model = tail_model(frequency, fit["gain"], fit["pole_hz"], fit["pair_hz"], fit["pair_damping"])
    check_fit(frequency, transfer, model, TAIL_FIT_HZ, deck)
    return {name: fit[name] for name in ("pole_hz", "pair_hz", "pair_damping")}


# ============================================================================
# Fits
# ============================================================================

def nearest(frequency, target):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    return frequency[index], index


def filter_admittance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequency, admittance):
    """R, C1 and C2 of a lead-lag filter from its admittance at vctrl."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    f_total, i_total = nearest(frequency, FILTER_TOTAL_HZ)
    f_r, i_r = nearest(frequency, FILTER_R_HZ)
    f_c2, i_c2 = nearest(frequency, FILTER_C2_HZ)
    w_total, w_r, w_c2 = (2 * np.pi * f for f in (f_total, f_r, f_c2))

    c2 = admittance[i_c2].imag / w_c2
    c1 = admittance[i_total].imag / w_total - c2
    r = 0.0
    for _ in range(20):
        r = (1 / (admittance[i_r] - 1j * w_r * c2)).real
        branch = 1 / (r + 1 / (1j * w_c2 * c1))
        c2 = (admittance[i_c2] - branch).imag / w_c2
        c1 = (admittance[i_total].imag / w_total - c2) * (1 + (w_total * r * c1) ** 2)
    values = np.array([r, c1, c2])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise DeckError(f"filter fit gave R = {r:g} ohm, C1 = {c1:g} F, C2 = {c2:g} F")
    return float(r), float(c1), float(c2)


def tail_model(frequency, gain, pole_hz, pair_hz, damping):
    s = 1j * np.asarray(frequency, dtype=float)
    x = s / pair_hz
    return gain / ((1 + s / pole_hz) * (1 + 2 * damping * x + x * x))


def fit_tail(frequency, transfer, iterations=30):
    """One real pole and one pole pair fitted to a measured transfer.

    The denominator is fitted as a cubic by weighted linear least squares,
    reweighted each pass by the previous denominator (Sanathanan-Koerner), so
    the error is relative to the transfer at every frequency. Where the cubic
    has three real roots, the lowest is the pole and the other two form a pair
    with a damping of one or more.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.size < 8 or not np.all(np.isfinite(transfer)) or np.any(transfer == 0):
        raise DeckError("tail fit needs at least 8 finite, nonzero points")

    scale = np.sqrt(frequency[0] * frequency[-1])
    s = 1j * frequency / scale
    denominator = np.ones_like(transfer)
    for _ in range(iterations):
        weight = 1 / np.abs(transfer * denominator)
        rows = np.column_stack([np.ones_like(s), -transfer * s, -transfer * s ** 2, -transfer * s ** 3])
        rows *= weight[:, None]
        target = transfer * weight
        solution = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        gain, a1, a2, a3 = solution
        denominator = 1 + a1 * s + a2 * s ** 2 + a3 * s ** 3

    roots = np.roots([a3, a2, a1, 1]) * scale
    if roots.size != 3 or not np.all(np.isfinite(roots)) or np.any(roots.real >= 0):
        raise DeckError(f"tail fit gave poles {roots} Hz, not all in the left half-plane")
    real = np.sort(roots[np.abs(roots.imag) <= 1e-9 * np.abs(roots)].real)[::-1]
    if real.size == 3:
        pole, pair = -real[0], (real[1], real[2])
        pair_hz = np.sqrt(pair[0] * pair[1])
        damping = -(pair[0] + pair[1]) / (2 * pair_hz)
    elif real.size == 1:
        pole = -real[0]
        upper = roots[np.argmax(roots.imag)]
        pair_hz = abs(upper)
        damping = -upper.real / pair_hz
    else:
        raise DeckError(f"tail fit gave poles {roots} Hz, neither one real pole and a pair nor three real poles")
    return {"gain": float(gain), "pole_hz": float(pole), "pair_hz": float(pair_hz),
            "pair_damping": float(damping)}


def check_fit(frequency, measured, model, band, deck):
    """Raise when a fitted transfer leaves the measured one within band (Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(inside) < 4:
        raise DeckError(f"{deck}: too few points between {band[0]:g} and {band[1]:g} Hz to check the fit")
    ratio = np.asarray(model)[inside] / np.asarray(measured)[inside]
    magnitude = np.max(np.abs(np.abs(ratio) - 1))
    phase = np.max(np.abs(np.degrees(np.angle(ratio))))
    if magnitude > MAGNITUDE_TOLERANCE or phase > PHASE_TOLERANCE:
        raise DeckError(f"{deck}: fit differs from the measured transfer by up to {100 * magnitude:.1f}% "
                        f"and {phase:.1f} deg between {band[0]:g} and {band[1]:g} Hz")
