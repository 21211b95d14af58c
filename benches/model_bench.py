#!/usr/bin/env python3
"""Model bench: fit model/padbalancer.va at this corner, check it against the transistors, run it long."""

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
        match = re.match(r"^[XN]dut\s+(.*?)\s+(padbalancer|pbmodel)\s*$", line, re.IGNORECASE)
        if match:
            # the model has the IPCC's five pins; the track's pins stay with their sources
            line = f"Ndut {' '.join(match.group(1).split()[:5])} pbmodel"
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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        sys.stderr.write("model_bench.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set\n")
        return 2
    began = time.monotonic()
    try:
        osdi = compile_model(folder)
        corner = corner_lines(header)

        # transistors: the fit runs, the wake-up and one gap from +200 mV, side by side
        sweep_folder = os.path.join(folder, "sweep")
        lag_folder = os.path.join(folder, "lag")
        wake_folder = os.path.join(folder, "wake")
        gap_folder = os.path.join(folder, "gap")
        head = DECK_HEAD.format(header=header, netlist=netlist, root=ROOT)
        finish(
            start(sweep_folder, "sweep", SWEEP_DECK.format(head=head)),
            start(lag_folder, "lag", LAG_DECK.format(head=head)),
            start(wake_folder, "wake", transistor_deck(
                os.path.join(ROOT, "benches", "wake.sp"), header, netlist)),
            start(gap_folder, "gap", transistor_deck(
                os.path.join(ROOT, "benches", "gap.sp"), header, netlist,
                [f".param vdl0={VDL0}"])),
        )
        fitted = read_fit(sweep_folder, lag_folder)
        wake = measure.wake(wake_folder)["wake_us"] * 1e-6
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
