#!/usr/bin/env python3
"""Model bench: fit model/padbalancer.va at this corner, check it against the transistors, run it long."""

import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import measure  # noqa: E402
from model import fit  # noqa: E402

CYCLE = 10e-3
VDL0 = 0.2

# twin track: cycles from reset, the cycles judged, the state handed to the transistors
TWIN_CYCLES = 100
TWIN_JUDGED = (81, 100)
TWIN_HANDOVER = 95
TWIN_CHECKED = 3
# the track bench's pulse, from EN falling to the end of the anodic phase
PULSE_END = 210e-6
# the model's time constant of IOC's drift asleep, and the scale of V_int's leak
TAU_HOLD = 1e-3
LEAK_V = 50e-3

# the corner's header and cells, supplies and the macro, for the fit decks below
DECK_HEAD = """\
.include {header}
.include {netlist}
.include {root}/cells/pb_vref.spice
.include {root}/cells/padbalancer.spice

Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vddl}}
Xdut vddl vdd 0 en e 0 0 0 ioc padbalancer
Vioc ioc 0 0.9
"""

SWEEP_DECK = """\
* model fit: electrode current against V(E), awake, a triangular sweep over +-300 mV
{head}Ven ensrc 0 PWL(0 0 10u 0 10.005u {{vddl}})
Ren ensrc en 1k
Vmid mid 0 {{vdd/2}}
* twice the window bench's span and rate, so a core whose edges lie far out (a wrong gain) is
* still fitted; each side's two passes are combined to cancel the loop's lag behind the ramp
Ve e mid PWL(0 0 200u 0 1.7m -0.3 4.7m 0.3 6.2m 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 6.2m 0.2m 2u
let x = v(e) - v(mid)
let isink = -i(Ve)
wrdata sweep.dat x isink
.endc
.end
"""

# lag deck timeline, in seconds
WAKE_AT = 500e-6
STEP_AT = 1.0e-3
STEP = 10e-3
STEP_END = 1.2e-3

LAG_DECK = """\
* model fit: asleep, awake, then a step of x inside the window
{head}Ven ensrc 0 PWL(0 0 500u 0 500.005u {{vddl}})
Ren ensrc en 1k
Vmid mid 0 {{vdd/2}}
Ve e mid PWL(0 0 1m 0 1.001m 10m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 1.2m 0 1u
let x = v(e) - v(mid)
let isink = -i(Ve)
let vo = v(xdut.vo)
let idd = -i(Vdd) - i(Vddl)
wrdata lag.dat x isink vo idd
.endc
.end
"""


class BenchError(Exception):
    pass


def corner_lines(header):
    """The corner's .param, .option and .temp lines, without the kit's model files."""
    with open(header) as handle:
        return [line.rstrip("\n") for line in handle
                if line.lower().startswith((".param", ".option", ".temp"))]


def transistor_deck(path, header, netlist, extra=()):
    """A bench deck with the corner's header and netlist in place of its own includes."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    includes = [f".include {header}", f".include {netlist}",
                f".include {ROOT}/cells/pb_vref.spice", f".include {ROOT}/cells/padbalancer.spice"]
    return "\n".join([lines[0]] + includes + list(extra) + body) + "\n"


def model_deck(path, corner, card, osdi, extra=()):
    """A bench deck with the macro replaced by the model."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = []
    replaced = 0
    for line in lines[1:]:
        lowered = line.lower()
        if lowered.startswith(".include") or lowered.startswith(".model pbmodel"):
            continue
        # presets of the macro's inner nodes; the model takes its state from its card
        if lowered.startswith(".ic") and "xdut." in lowered:
            continue
        match = re.match(r"^[XN]dut\s+(.*?)\s+(padbalancer|pbmodel)\s*$", line, re.IGNORECASE)
        if match:
            line = f"Ndut {match.group(1)} pbmodel"
            replaced += 1
        if lowered.startswith("wrdata"):
            # the model has no inner nodes
            line = " ".join(word for word in line.split() if "xdut." not in word.lower())
        body.append(line)
        if lowered.strip() == ".control":
            body.append(f"pre_osdi {osdi}")
    if replaced != 1:
        raise BenchError(f"{path}: {replaced} instances of the macro, expected one")
    return "\n".join([lines[0]] + corner + [card] + list(extra) + body) + "\n"


def start(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish(*jobs):
    """Wait for every run, then fail on the first that exited badly or printed an error."""
    for process, log in jobs:
        process.wait()
        log.close()
    for process, log in jobs:
        with open(log.name) as handle:
            errors = [line.strip() for line in handle
                      if re.match(r"\s*error", line, re.IGNORECASE)]
        if process.returncode != 0 or errors:
            raise BenchError(f"{log.name}: ngspice exit {process.returncode} "
                             f"{'; '.join(errors[:3])}")


def compile_model(folder):
    osdi = os.path.join(folder, "padbalancer.osdi")
    result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "padbalancer.va"),
                             "-o", osdi], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf failed: {result.stdout}{result.stderr}")
    return osdi


def ipcc_jobs(folder, header, netlist):
    """Start the IPCC's fit runs on transistors: the window sweep, the step and the wake-up."""
    head = DECK_HEAD.format(header=header, netlist=netlist, root=ROOT)
    return [
        start(os.path.join(folder, "sweep"), "sweep", SWEEP_DECK.format(head=head)),
        start(os.path.join(folder, "lag"), "lag", LAG_DECK.format(head=head)),
        start(os.path.join(folder, "wake"), "wake", transistor_deck(
            os.path.join(ROOT, "benches", "wake.sp"), header, netlist)),
    ]


def ipcc_fit(folder):
    """The IPCC's fitted law and loop, and its wake-up time, from the runs of ipcc_jobs()."""
    fitted = read_fit(os.path.join(folder, "sweep"), os.path.join(folder, "lag"))
    wake = measure.wake(os.path.join(folder, "wake"))["wake_us"] * 1e-6
    return fitted, wake


def read_fit(sweep_folder, lag_folder):
    """Both drivers from the triangular sweep, the loop and the supply currents from the step run."""
    table = measure.read_table(os.path.join(sweep_folder, "sweep.dat"), ["time", "x", "isink"])
    upper, lower = fit.fit_window(*fit.static_sweep(table["x"], table["isink"]))

    table = measure.read_table(os.path.join(lag_folder, "lag.dat"), ["time", "x", "isink", "vo", "idd"])
    t = table["time"]
    if t[-1] < STEP_END * 0.999:
        raise BenchError("the step run ended early")
    window = t >= STEP_AT - 100e-6
    gain, tau = fit.fit_lag(t[window], table["vo"][window], STEP_AT + 0.5e-6, STEP)

    # currents: asleep just before EN, awake just before the step; the pin current at x = 0
    # is the zero-residue current, positive into the electrode
    asleep = measure.mean_over(t, table["idd"], WAKE_AT - 100e-6, WAKE_AT - 1e-6)
    awake = measure.mean_over(t, table["idd"], STEP_AT - 100e-6, STEP_AT - 1e-6)
    zero = -measure.mean_over(t, table["isink"], STEP_AT - 100e-6, STEP_AT - 1e-6)
    return {"upper": upper, "lower": lower, "gain": gain, "tau": tau,
            "idd_awake": awake, "idd_asleep": asleep, "i_zero": zero}


def gap_figures(folder):
    """End-of-gap residue, and the settling time where the residue does settle."""
    table = measure.read_table(os.path.join(folder, "gap.dat"), ["time", "residue"])
    figures = {"residue_end_mv": float(table["residue"][-1]) * 1e3}
    try:
        figures["settle_ms"] = measure.gap(folder)["settle_ms"]
    except measure.MeasureError:
        pass
    return figures


def model_card(fitted, wake):
    upper, lower = fitted["upper"], fitted["lower"]
    values = {
        "x0_hi": upper.x0, "slope_hi": upper.slope, "ispec_hi": upper.ispec,
        "imax_hi": upper.imax,
        "x0_lo": lower.x0, "slope_lo": lower.slope, "ispec_lo": lower.ispec,
        "imax_lo": lower.imax,
        "gain": fitted["gain"], "tau_loop": fitted["tau"], "i_zero": fitted["i_zero"],
        "idd_awake": max(fitted["idd_awake"], 0.0), "idd_asleep": max(fitted["idd_asleep"], 0.0),
        "t_wake": wake,
    }
    return ".model pbmodel padbalancer " + " ".join(f"{k}={v:.6g}" for k, v in values.items())


def longrun_deck(corner, card, osdi, cycles, vdl0, anodic, cathodic, cathodic_step):
    text = model_deck(os.path.join(ROOT, "benches", "longrun.sp"), corner, card, osdi)
    text = re.sub(r"^\.param cycles=.*$",
                  f".param cycles={cycles} vdl0={vdl0} anodic={anodic} cathodic={cathodic} "
                  f"cathodic_step={cathodic_step}", text, count=1, flags=re.MULTILINE)
    text, count = re.subn(r"^tran 10m 10 0 50u$", f"tran 10m {cycles * CYCLE + 1e-6:.9g} 0 50u", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise BenchError("benches/longrun.sp: no tran line to set")
    return text


def read_longrun(folder, cycles):
    """The residue at the end of each of `cycles` gaps, from one point a period."""
    table = measure.read_table(os.path.join(folder, "longrun.dat"), ["time", "residue"])
    t, residue = table["time"], table["residue"]
    index = np.round(t / CYCLE)
    on_grid = np.abs(t - index * CYCLE) < 1e-9
    ends = {int(k): v for k, v, keep in zip(index, residue, on_grid) if keep and 1 <= k <= cycles}
    if len(ends) != cycles:
        raise BenchError(f"longrun.dat holds {len(ends)} gap ends, not {cycles}")
    return np.array([ends[k] for k in range(1, cycles + 1)])


def run_longrun(folder, corner, card, osdi, cycles, vdl0=VDL0, anodic=0.8e-3,
                cathodic=0.8e-3, cathodic_step=0.08e-3):
    job = start(folder, "longrun", longrun_deck(corner, card, osdi, cycles, vdl0, anodic,
                                                cathodic, cathodic_step))
    finish(job)
    return read_longrun(folder, cycles)


def set_params(text, **values):
    """Set parameters in a deck's own .param lines; each one must be there."""
    for name, value in values.items():
        # a corner's header may carry the same name; every .param line that sets it is changed
        text, count = re.subn(rf"^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value:.9g}", text,
                              flags=re.MULTILINE)
        if count == 0:
            raise BenchError(f"no .param {name} to set")
    return text


def add_to_wrdata(text, table, columns):
    """Write `columns` beside every wrdata line that writes `table`."""
    text, count = re.subn(rf"^(wrdata {re.escape(table)}\b.*)$", rf"\g<1> {columns}", text,
                          flags=re.MULTILINE)
    if count == 0:
        raise BenchError(f"no wrdata line writes {table}")
    return text


TRACK_PROBES = {
    "track_pos.dat": "track_pos_nodes.dat",
    "track_neg.dat": "track_neg_nodes.dat",
}


def track_deck(header, netlist):
    """The track bench on transistors, writing V_int, VP and the supply current beside its tables."""
    text = transistor_deck(os.path.join(ROOT, "benches", "track.sp"), header, netlist)
    for table, nodes in TRACK_PROBES.items():
        text, count = re.subn(
            rf"^(wrdata {re.escape(table)}\b.*)$",
            rf"\g<1>\nlet idd_all = -i(Vdd) - i(Vddl)\n"
            rf"wrdata {nodes} v(xdut.vint) v(xdut.vp) v(xdut.vref) v(en) v(smp) v(vddl) idd_all",
            text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"benches/track.sp: no single wrdata line for {table}")
    return text


def read_track_nodes(folder):
    """Changes of V_int, VP - V_int and VP over each run's cycle, V_int's leak, and the track's current.

    V_int and VP - V_int are read at the gap's start and end, VP at the end of each pulse, as
    the bench reads IOC. V_int's leak is its slope from 50 us after SMP falls to the gap's end,
    at its mean distance from VREF there. The supply current is the mean over 100 us before the
    first pulse.
    """
    runs = {}
    for sign, table in (("pos", "track_pos.dat"), ("neg", "track_neg.dat")):
        cycle = measure.track_cycle(os.path.join(folder, table))
        nodes = measure.read_table(os.path.join(folder, TRACK_PROBES[table]),
                                   ["time", "v(xdut.vint)", "v(xdut.vp)", "v(xdut.vref)",
                                    "v(en)", "v(smp)", "v(vddl)", "idd_all"])
        t = nodes["time"]
        vint, vp = nodes["v(xdut.vint)"], nodes["v(xdut.vp)"]
        half = 0.5 * nodes["v(vddl)"][0]
        first = measure.crossing(t, nodes["v(en)"], half, rising=False)
        gap = measure.crossing(t, nodes["v(en)"], half, rising=True, after=first)
        second = measure.crossing(t, nodes["v(en)"], half, rising=False, after=gap)
        held = measure.crossing(t, nodes["v(smp)"], half, rising=False, after=gap) + 50e-6
        end = second - 1e-6
        if not end - held > 200e-6:
            raise BenchError(f"{table}: under 200 us between the sample and the gap's end")

        def at(v, when):
            return measure.value_at(t, v, when)

        runs[sign] = {
            "residue": cycle["residue"], "ioc": cycle["change"],
            "vint": at(vint, end) - at(vint, gap),
            "vp_int": (at(vp, end) - at(vint, end)) - (at(vp, gap) - at(vint, gap)),
            "vp": at(vp, second + PULSE_END) - at(vp, first + PULSE_END),
            "leak": (at(vint, end) - at(vint, held)) / (end - held),
            "leak_at": measure.mean_over(t, vint - nodes["v(xdut.vref)"], held, end),
            "idd": measure.mean_over(t, nodes["idd_all"], first - 100e-6, first - 1e-6),
        }
    return runs


def fit_track(track_folder, source_folder, sink_folder, idd_awake, temp):
    """The track's parameters from the track bench and both full-scale runs, on transistors."""
    runs = read_track_nodes(track_folder)
    pair = {key: (runs["pos"][key], runs["neg"][key]) for key in runs["pos"]}
    k_int, k_p, g2 = fit.track_split(pair["residue"], pair["vint"], pair["vp_int"], pair["vp"],
                                     pair["ioc"])
    leak_c, leak_l = fit.leak(pair["leak_at"], pair["leak"], LEAK_V)
    figures = measure.track(track_folder)
    source = measure.ioc_fs(source_folder)["ioc_na"] * 1e-9
    sink = measure.ioc_fs(sink_folder)["ioc_na"] * 1e-9
    # the full-scale runs preset V_int and VP 2 V from VREF
    linear = g2 * 2.0
    # Gm's input scale is a weak-inversion pair's 2 n kT/q, with n = 1.3; it is not fitted
    x_sat = 2 * 1.3 * 1.380649e-23 * (273.15 + temp) / 1.602176634e-19
    return {
        "k_int": k_int, "k_p": k_p, "g2": g2, "leak_c": leak_c, "leak_l": leak_l,
        "gain_na_mv": figures["gain_na_mv"], "null_mv": figures["null_mv"],
        "hold_na": figures["hold_na"],
        "ioc_src": fit.full_scale(linear, source), "ioc_snk": fit.full_scale(linear, sink),
        "ioc_fs_src_na": source * 1e9, "ioc_fs_snk_na": sink * 1e9,
        "idd_track": max(0.5 * (runs["pos"]["idd"] + runs["neg"]["idd"]) - idd_awake, 0.0),
        "x_sat": x_sat,
    }


def track_values(tracked, gm_int, x_null):
    """The model's track parameters; the hold drifts over the bench's 211 us of sleep."""
    return {
        "gm_int": gm_int, "cp_ratio": tracked["k_p"] / tracked["k_int"],
        "x_sat": tracked["x_sat"], "x_null": x_null, "g2": tracked["g2"],
        "ioc_src": tracked["ioc_src"], "ioc_snk": tracked["ioc_snk"],
        "hold_shift": tracked["hold_na"] * 1e-9 / -math.expm1(-(PULSE_END + 1e-6) / TAU_HOLD),
        "idd_track": tracked["idd_track"],
        "leak_c": tracked["leak_c"], "leak_l": tracked["leak_l"], "leak_v": LEAK_V,
    }


def card_with(card, values):
    return card + " " + " ".join(f"{k}={v:.6g}" for k, v in values.items())


def model_track(folder, corner, card, osdi):
    text = model_deck(os.path.join(ROOT, "benches", "track.sp"), corner, card, osdi)
    finish(start(folder, "track", text))
    return measure.track(folder)


def calibrate_track(folder, corner, card, osdi, tracked, window):
    """Gm over C_int and the null, so that the model's track bench reads the transistors' gain and null.

    The first guess spreads the integral term's change evenly over the model's sample. The
    model's own run of the track bench then scales Gm, in which the loop is linear, shifts the
    null by what it misses, and a second run checks both.
    """
    gm_int = tracked["k_int"] / window
    x_null = tracked["null_mv"] * 1e-3
    first = model_track(os.path.join(folder, "first"), corner,
                        card_with(card, track_values(tracked, gm_int, x_null)), osdi)
    if not first["gain_na_mv"] > 0:
        raise BenchError("the model's track does not follow the residue")
    gm_int *= tracked["gain_na_mv"] / first["gain_na_mv"]
    x_null += (tracked["null_mv"] - first["null_mv"]) * 1e-3
    values = track_values(tracked, gm_int, x_null)
    check = model_track(os.path.join(folder, "check"), corner, card_with(card, values), osdi)
    return values, check


def twin_deck(path_maker, cycles, cath, **state):
    text = path_maker(os.path.join(ROOT, "benches", "twin.sp"))
    return set_params(text, cycles=cycles, cath=cath, **state)


def twin_rows(folder, cycles):
    rows = measure.twin_gaps(os.path.join(folder, "twin.dat"))
    if len(rows) != cycles:
        raise BenchError(f"{folder}: {len(rows)} gaps, expected {cycles}")
    return rows


def run_twin(folder, header, netlist, corner, card, osdi, cath):
    """The model from reset over TWIN_CYCLES, then the last cycles on transistors from its state."""
    def model_text(path):
        return model_deck(path, corner, card, osdi)

    text = add_to_wrdata(twin_deck(model_text, TWIN_CYCLES, cath), "twin.dat",
                         "ndut#wint ndut#wp")
    long_folder = os.path.join(folder, "model_twin")
    finish(start(long_folder, "twin", text))
    rows = twin_rows(long_folder, TWIN_CYCLES)
    table = measure.read_table(os.path.join(long_folder, "twin.dat"),
                               ["time", "ndut#wint", "ndut#wp"])
    handover = rows[TWIN_HANDOVER - 1]["end"]
    state = {
        "vdl0": rows[TWIN_HANDOVER - 1]["residue"],
        "vint0": measure.value_at(table["time"], table["ndut#wint"], handover),
        "vp0": measure.value_at(table["time"], table["ndut#wp"], handover),
    }

    # the same continuation on both, from the model's state at the handover
    def transistor_text(path):
        return transistor_deck(path, header, netlist)

    def preset_model_text(path):
        return model_deck(path, corner, card_with(card, {"wint0": state["vint0"],
                                                         "wp0": state["vp0"]}), osdi)

    on_transistors = os.path.join(folder, "transistor_check")
    on_model = os.path.join(folder, "model_check")
    finish(start(on_transistors, "twin", twin_deck(transistor_text, TWIN_CHECKED, cath, rst=0,
                                                   **state)),
           start(on_model, "twin", twin_deck(preset_model_text, TWIN_CHECKED, cath, rst=0,
                                             **state)))
    checked = twin_rows(on_transistors, TWIN_CHECKED)
    expected = twin_rows(on_model, TWIN_CHECKED)
    return rows, state, checked, expected


def write_twin_table(folder, rows):
    """Each gap of the model's run, for the datasheet."""
    with open(os.path.join(folder, "twin_cycles.csv"), "w") as handle:
        handle.write("gap,residue_mv,ioc_na,charge_nc\n")
        for number, row in enumerate(rows, start=1):
            handle.write(f"{number},{row['residue'] * 1e3:.4f},{row['ioc'] * 1e9:.4f},"
                         f"{row['charge'] * 1e9:.5f}\n")


def twin_main(folder, header, netlist, cath):
    """Twin-track figures: fit the IPCC and the track, run the model from reset, check on transistors."""
    began = time.monotonic()
    osdi = compile_model(folder)
    corner = corner_lines(header)
    folders = {name: os.path.join(folder, name) for name in ("track", "ioc_source", "ioc_sink")}

    def full_scale_deck(side):
        text = transistor_deck(os.path.join(ROOT, "benches", "ioc_fs.sp"), header, netlist)
        return set_params(text, fs=side)

    finish(
        *ipcc_jobs(folder, header, netlist),
        start(folders["track"], "track", track_deck(header, netlist)),
        start(folders["ioc_source"], "ioc_fs", full_scale_deck(1)),
        start(folders["ioc_sink"], "ioc_fs", full_scale_deck(-1)),
    )
    fitted, wake = ipcc_fit(folder)
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    temp = float(temp)
    tracked = fit_track(folders["track"], folders["ioc_source"], folders["ioc_sink"],
                        fitted["idd_awake"], temp)
    ipcc_card = model_card(fitted, wake)
    transistor_s = time.monotonic() - began

    # the model's sample is SMP's 300 us less its release
    values, check = calibrate_track(os.path.join(folder, "model_track"), corner, ipcc_card, osdi,
                                    tracked, 300e-6 - wake)
    card = card_with(ipcc_card, values)
    rows, state, checked, expected = run_twin(folder, header, netlist, corner, card, osdi, cath)
    write_twin_table(folder, rows)

    judged = [row["residue"] for row in rows[TWIN_JUDGED[0] - 1:TWIN_JUDGED[1]]]
    errors = [a["residue"] - b["residue"] for a, b in zip(checked, expected)]
    window = 300e-6 - wake
    scale = 0.8e-3 * 100e-6 / 110e-9 / 2.2e-6
    print(card)
    figures = {
        "twin_end_mv": max(judged, key=abs) * 1e3,
        "twin_ipcc_q_nc": abs(rows[-1]["charge"]) * 1e9,
        "twin_err_mv": max(errors, key=abs) * 1e3,
        "twin_ioc_end_na": rows[-1]["ioc"] * 1e9,
        "handover_residue_mv": state["vdl0"] * 1e3,
        "handover_vint_mv": state["vint0"] * 1e3,
        "handover_vp_mv": state["vp0"] * 1e3,
        "ki": values["g2"] * tracked["k_int"] * scale,
        "kp": values["g2"] * tracked["k_p"] * scale,
        "g2_ns": values["g2"] * 1e9,
        "gm_int_per_ms": values["gm_int"] * 1e-3,
        "cp_ratio": values["cp_ratio"],
        "x_null_mv": values["x_null"] * 1e3,
        "sample_us": window * 1e6,
        "gain_transistor_na_mv": tracked["gain_na_mv"],
        "gain_model_na_mv": check["gain_na_mv"],
        "null_transistor_mv": tracked["null_mv"],
        "null_model_mv": check["null_mv"],
        "hold_transistor_na": tracked["hold_na"],
        "hold_model_na": check["hold_na"],
        "ioc_fs_src_na": tracked["ioc_fs_src_na"],
        "ioc_fs_snk_na": tracked["ioc_fs_snk_na"],
        "idd_track_ua": values["idd_track"] * 1e6,
        "leak_c_v_s": values["leak_c"],
        "leak_l_v_s": values["leak_l"],
        "transistor_s": transistor_s,
        "twin_s": time.monotonic() - began - transistor_s,
    }
    for number, (a, b) in enumerate(zip(checked, expected), start=TWIN_HANDOVER + 1):
        figures[f"check_{number}_transistor_mv"] = a["residue"] * 1e3
        figures[f"check_{number}_model_mv"] = b["residue"] * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        sys.stderr.write("model_bench.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set\n")
        return 2
    cath = os.environ.get("SIGNOFF_CATH")
    if cath is not None:
        try:
            twin_main(folder, header, netlist, float(cath))
        except (BenchError, fit.FitError, measure.MeasureError, OSError, ValueError) as error:
            sys.stderr.write(f"model_bench.py: {error}\n")
            return 1
        return 0

    began = time.monotonic()
    try:
        osdi = compile_model(folder)
        corner = corner_lines(header)

        # transistors: the fit runs, the wake-up and one gap from +200 mV, side by side
        gap_folder = os.path.join(folder, "gap")
        finish(
            *ipcc_jobs(folder, header, netlist),
            start(gap_folder, "gap", transistor_deck(
                os.path.join(ROOT, "benches", "gap.sp"), header, netlist,
                [f".param vdl0={VDL0}"])),
        )
        fitted, wake = ipcc_fit(folder)
        transistor = gap_figures(gap_folder)
        card = model_card(fitted, wake)
        transistor_s = time.monotonic() - began

        # the model on the same gap
        model_folder = os.path.join(folder, "model_gap")
        finish(start(model_folder, "gap", model_deck(
            os.path.join(ROOT, "benches", "gap.sp"), corner, card, osdi,
            [f".param vdl0={VDL0}"])))
        model = gap_figures(model_folder)

        # 1000 cycles of the model
        began_long = time.monotonic()
        residues = run_longrun(os.path.join(folder, "longrun"), corner, card, osdi, 1000)
        longrun_s = time.monotonic() - began_long
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        sys.stderr.write(f"model_bench.py: {error}\n")
        return 1

    upper, lower = fitted["upper"], fitted["lower"]
    print(card)
    figures = {
        "err_mv": model["residue_end_mv"] - transistor["residue_end_mv"],
        "longrun_mv": float(np.max(np.abs(residues))) * 1e3,
        "residue_end_transistor_mv": transistor["residue_end_mv"],
        "residue_end_model_mv": model["residue_end_mv"],
        "edge_hi_model_mv": upper.edge() * 1e3,
        "edge_lo_model_mv": lower.edge() * 1e3,
        "slope_hi_mv": upper.slope * 1e3,
        "slope_lo_mv": lower.slope * 1e3,
        "fit_rms_hi": upper.rms,
        "fit_rms_lo": lower.rms,
        "gain": fitted["gain"],
        "tau_loop_us": fitted["tau"] * 1e6,
        "wake_us": wake * 1e6,
        "transistor_s": transistor_s,
        "longrun_s": longrun_s,
    }
    for label, run in (("transistor", transistor), ("model", model)):
        if "settle_ms" in run:
            figures[f"settle_{label}_ms"] = run["settle_ms"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
