# ----------------------------------------------------------------------------
# run.py    Model bench: f0 spread before and after trim, loop margin
# ----------------------------------------------------------------------------

import cmath
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from buntune import loop, measure, model, plant  # noqa: E402
from buntune.session import SimulationError  # noqa: E402
from benches.model import comparator, loop_blocks, resonator, trim  # noqa: E402
from benches.model.spice import Conditions, DeckError  # noqa: E402

SEARCH = (27.0, 1.8)             # the tester's temperature and supply
SEEDS = range(1, 21)             # kit mismatch draws of the block decks
DIES = 1000
POPULATION_SEED = 8000
SCALING_CURRENTS = (100e-9, 110e-9)
LOCK_RECORD = 12e-3

# ---- Parameters of one condition --------------------------------------------------


def scaling(folder, conditions):
    """Slopes of ln f against ln current, and the replica's lock current, at each condition."""
    low, high = (resonator.seed_die(folder, conditions, current) for current in SCALING_CURRENTS)
    result = []
    for a, b in zip(low, high):
        alpha_filter = math.log(b["f_filter"] / a["f_filter"]) / math.log(b["ibf"] / a["ibf"])
        alpha_replica = math.log(b["f_replica"] / a["f_replica"]) / math.log(b["ibr"] / a["ibr"])
        lock = a["itot"] * (model.FREF / a["f_replica"]) ** (1 / alpha_replica)
        result.append((alpha_filter, alpha_replica, lock))
    return result


def condition(entry, curves, alphas, units, itot):
    """One condition's nominal die: the replica oscillating, the filter small-signal."""
    replica = model.Replica(entry["replica"], *curves)
    replica_hz, amplitude = replica.frequency()
    filter_hz = entry["filter"].f0()
    return model.Condition(ratio=filter_hz / replica_hz, replica_hz=replica_hz, itot=itot,
                           alpha_filter=alphas[0], alpha_replica=alphas[1], trim=units), amplitude


def test_mode(test, curves, replica_hz, alphas, units, itot, delay):
    """The search condition in test mode, and the comparator that reads it."""
    small = test["filter"]
    peak = resonator.TONE_PEAK * abs(test["tone_gain"])
    transfer = curves[0]
    compressed = small.scaled(gm2=model.compression(*transfer, peak),
                              gm3=model.compression(*transfer, peak * small.lp_gain(model.FREF)))
    input_phase = cmath.phase(test["tone_gain"]) - small.phase(model.FREF)
    mode = model.TestMode(compressed, input_phase, peak * abs(small.admittance(model.FREF))
                          / abs(compressed.admittance(model.FREF)))
    rate = compressed.envelope_rate()
    decision = model.Decision(offset=0.0, delay=delay, noise=test["noise_v"],
                              correlation=math.exp(-rate * model.TREF))
    state = model.Condition(ratio=mode.f0 / replica_hz, replica_hz=replica_hz, itot=itot,
                            alpha_filter=alphas[0], alpha_replica=alphas[1], trim=units)
    return state, mode, decision, peak


def deviations(nominal, die, nominal_units, die_units, alphas):
    """A seed's shifts from the nominal die: ln f ratio at equal trim, ln f_replica, trim groups."""
    shift = (math.log(die["f_filter"] / die["f_replica"]) - math.log(nominal["f_filter"] / nominal["f_replica"])
             - alphas[0] * (math.log(die["ibf"] / die["ibr"]) - math.log(nominal["ibf"] / nominal["ibr"])))
    replica = math.log(die["f_replica"] / nominal["f_replica"])
    return [shift, replica] + list(np.asarray(die_units) - np.asarray(nominal_units))


# ---- Loop ----------------------------------------------------------------------------


def vco(curve, lock_current, alpha_replica):
    """Replica frequency against vctrl: f follows itot to the power alpha."""
    vctrl, current = curve

    def frequency(volts):
        itot = float(np.interp(volts, vctrl, current))
        return model.FREF * (itot / lock_current) ** alpha_replica
    return frequency


def kosc(frequency, volts, step=0.01):
    return (frequency(volts + step) - frequency(volts - step)) / (2 * step)


def margin(blocks, gain):
    description = loop.Loop(ich=0.5 * (blocks["ich_up"] + blocks["ich_dn"]), kosc=gain, r=blocks["r_ohm"],
                            c1=blocks["c1_f"], c2=blocks["c2_f"], poles=[blocks["pole_hz"]],
                            pairs=[(blocks["pair_hz"], blocks["pair_damping"])])
    return loop.phase_margin(description)


# ---- Transistors at the typical corner -------------------------------------------------


def transistor_f0(folder):
    """The tuned bench's f0 at code 8: the replica run to 8 kHz, the filter from AC."""
    die = plant.Plant(folder, "tuned")
    try:
        die.tune()
        f0, _, _ = die.filter_ac()
    finally:
        die.close()
    return f0


# ---- Bench -----------------------------------------------------------------------------


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    typical = os.environ.get("SIGNOFF_PROCESS") == "tt" and corner == SEARCH
    conditions = [SEARCH] if corner == SEARCH else [SEARCH, corner]
    last = len(conditions) - 1

    # current scaling and the bench's itot
    scales = scaling(folder / "scaling", conditions)
    itot = math.exp(sum(math.log(lock) for _, _, lock in scales) / len(scales))
    print(f"itot for the block decks: {itot * 1e9:.2f} nA")

    # nominal die
    entries, test = resonator.nominal_die(folder / "nominal", conditions, itot)
    crossings = resonator.seed_die(folder / "nominal", conditions, itot)
    units = trim.trim_units(folder / "trim", conditions, itot)
    curves = [resonator.large_signal_curves(folder / "curves", Conditions(*c), e["ibr"])
              for c, e in zip(conditions, entries)]
    states = []
    for k, (temp, vdd) in enumerate(conditions):
        state, amplitude = condition(entries[k], curves[k], scales[k][:2], units[k], itot)
        states.append(state)
        print(f"{temp:g} C, {vdd:g} V: filter/replica {state.ratio:.5f}, replica {state.replica_hz:.1f} Hz "
              f"at {itot * 1e9:.2f} nA, {amplitude * 1e3:.1f} mV peak, alpha {state.alpha_filter:.4f} "
              f"(filter) {state.alpha_replica:.4f} (replica)")
    delay = comparator.test_delay(folder / "comparator", Conditions(*SEARCH))
    search_state, mode, decision, peak = test_mode(test, curves[0], states[0].replica_hz, scales[0][:2],
                                                   units[0], itot, delay)
    print(f"test mode: filter/replica {search_state.ratio:.5f}, tone {peak * 1e3:.1f} mV peak at bp, "
          f"noise {decision.noise * 1e3:.3f} mV rms, sample correlation {decision.correlation:.3f}, "
          f"comparator delay {delay * 1e9:.1f} ns")

    # mismatch seeds
    spreads = []
    for seed in SEEDS:
        dies = resonator.seed_die(folder / "seeds", conditions, itot, seed=seed)
        seed_units = trim.trim_units(folder / "trim", conditions, itot, seed=seed)
        row = []
        for k in range(len(conditions)):
            row += deviations(crossings[k], dies[k], units[k], seed_units[k], scales[k][:2])
        row.append(dies[0]["offset"])
        spreads.append(row)
        print(f"seed {seed:2d}: f ratio {100 * row[0]:+.3f}% (search), {100 * row[8 * last]:+.3f}% (corner), "
              f"offset {1e3 * row[-1]:+.3f} mV")
    spreads = np.array(spreads)
    width = 8

    # model dies
    vtoi = loop_blocks.vtoi_curve(folder / "loop", Conditions(*corner))
    population = model.population(DIES, POPULATION_SEED, spreads)
    rng = np.random.default_rng(POPULATION_SEED + 1)
    rows = []
    for draw in population:
        search_shift, search_replica = draw[0], draw[1]
        search_units = np.asarray(units[0]) + draw[2:width]
        shift, replica_shift = draw[width * last], draw[width * last + 1]
        corner_units = np.asarray(units[last]) + draw[width * last + 2:width * last + width]
        die_decision = model.Decision(offset=draw[-1], delay=decision.delay, noise=decision.noise,
                                      correlation=decision.correlation)

        def response(code):
            f0 = search_state.filter_hz(code, True, search_units, search_shift, search_replica)
            return mode.response(f0)

        code = model.search(response, die_decision, rng)
        errors = [states[last].filter_hz(c, False, corner_units, shift, replica_shift) / model.FREF - 1
                  for c in range(16)]
        lock = states[last].lock_current(replica_shift)
        rows.append((errors[8], errors[code], code, int(np.argmin(np.abs(errors))),
                     model.vctrl_for(lock, vtoi)))
    untrimmed = np.array([row[0] for row in rows])
    trimmed = np.array([row[1] for row in rows])
    vctrl = np.array([row[4] for row in rows])
    inside = np.mean((vctrl >= model.PUMP_RANGE[0]) & (vctrl <= model.PUMP_RANGE[1]))
    nearest = np.mean([row[2] == row[3] for row in rows])
    with open(folder / "model_dies.csv", "w") as handle:
        handle.write("die,untrimmed_pct,trimmed_pct,code,vctrl_v\n")
        for index, row in enumerate(rows):
            handle.write(f"{index},{100 * row[0]:.5f},{100 * row[1]:.5f},{row[2]},{row[4]:.5f}\n")

    # loop at the nominal die's lock
    lock = states[last].lock_current()
    lock_vctrl = model.vctrl_for(lock, vtoi)
    if not model.PUMP_RANGE[0] <= lock_vctrl <= model.PUMP_RANGE[1]:
        raise model.ModelError(f"the nominal die locks at vctrl = {lock_vctrl} V, outside the pump's range")
    blocks = loop_blocks.loop_blocks(folder / "loop", Conditions(*corner), lock_vctrl)
    frequency = vco(vtoi, lock, states[last].alpha_replica)
    gain = kosc(frequency, lock_vctrl)
    crossover, phase_margin = margin(blocks, gain)
    gains = [kosc(frequency, v) for v in vctrl if model.PUMP_RANGE[0] + 0.02 <= v <= model.PUMP_RANGE[1] - 0.02]
    worst_margin = min(margin(blocks, g)[1] for g in (min(gains), max(gains)))
    transient = loop.lock_transient(frequency, corner[1] / 2, blocks["ich_up"], blocks["ich_dn"], blocks["r_ohm"],
                                    blocks["c1_f"], blocks["c2_f"], poles=[blocks["pole_hz"]],
                                    pairs=[(blocks["pair_hz"], blocks["pair_damping"])], duration=LOCK_RECORD)
    print(f"loop: Ich {blocks['ich_up'] * 1e9:.3f}/{blocks['ich_dn'] * 1e9:.3f} nA, R {blocks['r_ohm'] / 1e6:.2f} Mohm, "
          f"C1 {blocks['c1_f'] * 1e12:.2f} pF, C2 {blocks['c2_f'] * 1e12:.3f} pF, poles {blocks['pole_hz']:.0f} Hz "
          f"and {blocks['pair_hz']:.0f} Hz (damping {blocks['pair_damping']:.3f}), crossover {crossover:.0f} Hz")

    tuned = 100 * (states[last].filter_hz(8, False, units[last]) / model.FREF - 1)
    print(f"tuned_f0_error_model_pct = {tuned:.4f}")
    print(f"f0_untrimmed_mean_pct = {100 * np.mean(untrimmed):.4f}")
    print(f"f0_untrimmed_sigma_pct = {100 * np.std(untrimmed, ddof=1):.4f}")
    print(f"f0_untrimmed_worst_pct = {100 * untrimmed[np.argmax(np.abs(untrimmed))]:.4f}")
    print(f"f0_trimmed_min_pct = {100 * np.min(trimmed):.4f}")
    print(f"f0_trimmed_max_pct = {100 * np.max(trimmed):.4f}")
    print(f"f0_error_trimmed_pct = {100 * np.max(np.abs(trimmed)):.4f}")
    print(f"nearest_code_share = {nearest:.4f}")
    print(f"pump_range_share = {inside:.4f}")
    print(f"vctrl_nominal_v = {lock_vctrl:.4f}")
    print(f"vctrl_min_v = {np.min(vctrl):.4f}")
    print(f"vctrl_max_v = {np.max(vctrl):.4f}")
    print(f"kosc_khz_per_v = {gain / 1e3:.3f}")
    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"phase_margin_dies_deg = {worst_margin:.2f}")
    print(f"lock_acquisition_ms = {transient.lock * 1e3:.3f}")

    if typical:
        transistor = 100 * (transistor_f0(folder) / model.FREF - 1)
        print(f"tuned_f0_error_transistor_pct = {transistor:.4f}")
        print(f"f0_agreement_pct = {abs(tuned - transistor):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, model.ModelError, measure.MeasureError, SimulationError, loop.LoopError) as error:
        print(f"model: {error}")
        sys.exit(1)
