# ------------------------------------------------------------------------------
# breakdown.py : output offset by device group
# ------------------------------------------------------------------------------
"""Reruns the offset bench's mismatch samples with the kit's mismatch switched
off everywhere but in one group of devices, and tabulates the offset of each
group alone.

The kit scales every mismatch draw by the parameter mismatch_factor. A device
outside the group is wrapped in a subcircuit of its own that sets
mismatch_factor = 0, which keeps the order of the random draws, so each
sample keeps signoff's seed and every other device its draw. The run with no
device wrapped must give signoff's own figures, and is checked against them."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys


class BreakdownError(RuntimeError):
    """A sample that did not run, or a group that matches no device."""


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# A group is a test on (cell, device name, terminal nets, model). int_bal is
# extracted, so its devices are known by their nets only (Magic names nets
# after the schematic's, with the instance as prefix: xa_sa is core A's SA).

SENSE = re.compile(r"x[ab]_s[ab]$")
TAIL = re.compile(r"x[ab]_tail$")
CM_GATES = {"xs_p", "xs_na"}
PORTS_IN = {"INP", "INN"}
COEFS = {"coef1", "coef2", "coef3", "coef4"}
COEF_INPUT = {"in_p", "in_n"}
COEF_REFERENCE = {"copy_p", "copy_n", "pgate", "ref_p", "ref_n", "nref"}


def is_mos(model):
    return "fet_" in model


def sense_pair(cell, name, nets, model):
    if cell != "int_bal":
        return False
    if is_mos(model):
        return bool(SENSE.match(nets[2]) or SENSE.match(nets[0]))
    return any(TAIL.match(net) for net in nets) and any(SENSE.match(net) for net in nets)


def cm_injection(cell, name, nets, model):
    return (cell == "int_bal" and is_mos(model) and nets[1] in CM_GATES
            and bool(PORTS_IN & {nets[0], nets[2]}))


def subtractor_other(cell, name, nets, model):
    return (cell == "int_bal" and not cm_injection(cell, name, nets, model)
            and any(net.startswith("xs_") for net in nets))


def core_other(cell, name, nets, model):
    return (cell == "int_bal" and not sense_pair(cell, name, nets, model)
            and not subtractor_other(cell, name, nets, model)
            and not cm_injection(cell, name, nets, model))


def coef_input(cell, name, nets, model):
    return cell in COEFS and bool(COEF_INPUT & set(nets))


def coef_reference(cell, name, nets, model):
    return (cell in COEFS and not coef_input(cell, name, nets, model)
            and (bool(COEF_REFERENCE & set(nets[:1] + nets[2:]))))


def coef_copy(cell, name, nets, model):
    return (cell in COEFS and not coef_input(cell, name, nets, model)
            and not coef_reference(cell, name, nets, model))


def in_stage_class_a(cell, name, nets, model):
    return cell == "in_stage" and nets[1] == "VBA"


def in_stage_other(cell, name, nets, model):
    return cell == "in_stage" and nets[1] != "VBA"


def bias(cell, name, nets, model):
    return cell == "bias_cgm"


GROUPS = [
    ("coef copies",                   coef_copy),
    ("coef input diodes",             coef_input),
    ("coef pgate and nref branches",  coef_reference),
    ("int_bal sense pairs and R1/R2", sense_pair),
    ("int_bal common-mode injection", cm_injection),
    ("int_bal subtractor, other",     subtractor_other),
    ("int_bal cores, other",          core_other),
    ("in_stage class-A units",        in_stage_class_a),
    ("in_stage, other",               in_stage_other),
    ("bias_cgm",                      bias),
]


# ------------------------------------------------------------------------------
# Netlist rewriting
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, nets, model) of a kit device line, or None."""
    words = line.split()
    if not words or not words[0][0] in "xX":
        return None
    for index, word in enumerate(words[1:], start=1):
        if word.startswith("sky130_fd_pr__"):
            return words[0], words[1:index], word
    return None


def rewrite(text, keep):
    """The cells with every device that keep() refuses wrapped mismatch-free,
    and the number of devices kept."""
    out, wrappers, cell, kept = [], [], None, 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        found = device(line) if cell else None
        if found is None:
            out.append(line)
            continue
        name, nets, model = found
        if keep(cell, name, nets, model):
            kept += 1
            out.append(line)
            continue
        wrapper = f"mm0_{cell}_{name}"
        ports = [f"p{index}" for index in range(len(nets))]
        body = line.split(None, 1 + len(nets))[-1]
        wrappers += [f".subckt {wrapper} {' '.join(ports)} mismatch_factor=0",
                     f"x0 {' '.join(ports)} {body}",
                     f".ends {wrapper}"]
        out.append(f"{name} {' '.join(nets)} {wrapper}")
    return "\n".join(wrappers + out) + "\n", kept


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^offset_na = (\S+)", re.M)


def samples(run):
    folders = sorted(run.glob("**/offset/tt_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise BreakdownError(f"{run}: no offset samples at tt")
    return folders


def init_folder(run):
    found = sorted((path.parent for path in run.glob("**/spice/.spiceinit")),
                   key=lambda path: (len(path.parts), str(path)))
    if not found:
        raise BreakdownError(f"{run}: no .spiceinit written by signoff")

    # ngspice runs in each sample folder, where a relative path finds nothing
    return found[0].resolve()


def offset(log, where):
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise BreakdownError(f"{where}: offset_na printed {len(found)} times")
    return float(found[0])


def simulate(folder, init):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=None)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BreakdownError(f"{folder}: ngspice exited {result.returncode}")
    return offset(log, folder)


def prepare(sample, target, keep):
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(sample / "run.sp", target / "run.sp")
    cells, kept = rewrite((sample / "cells.spice").read_text(), keep)
    (target / "cells.spice").write_text(cells)
    return kept


def summary(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma


def breakdown(run, work, jobs):
    folders, init = samples(run), init_folder(run)
    signoff = [offset((folder / "run.log").read_text(), folder) for folder in folders]
    groups = [("every device", lambda *device: True)] + GROUPS
    plan = []
    for label, keep in groups:
        slug = re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")
        for folder in folders:
            target = work / slug / folder.name
            kept = prepare(folder, target, keep)
            if kept == 0:
                raise BreakdownError(f"group '{label}' matches no device")
            plan.append((label, folder.name, target))

    figures = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = {pool.submit(simulate, target, init): (label, name)
                for label, name, target in plan}
        for run_done in concurrent.futures.as_completed(runs):
            label, name = runs[run_done]
            figures.setdefault(label, {})[name] = run_done.result()

    every = [figures["every device"][folder.name] for folder in folders]
    for mine, theirs, folder in zip(every, signoff, folders):
        if abs(mine - theirs) > 0.01:
            raise BreakdownError(f"{folder.name}: {mine} nA against signoff's {theirs} nA")
    return [(label, summary([figures[label][folder.name] for folder in folders]))
            for label, _ in groups], len(folders)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(results, count):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 50 25 25", "",
             "   * - Mismatch only in", "     - Sigma at IOUT (nA)", "     - Mean (nA)"]
    for label, (mean, sigma) in results:
        lines += [f"   * - {label}", f"     - {sigma:.1f}", f"     - {mean:.1f}"]
    total = results[0][1]
    others = sum(sigma ** 2 for _, (_, sigma) in results[1:]) ** 0.5
    lines += ["", f"{count} samples; root sum of squares of the groups {others:.1f} nA "
              f"against {total[1]:.1f} nA with every device on."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=pathlib.Path,
                        help="folder of `signoff sim ... offset --samples N --out RUN`")
    parser.add_argument("--work", type=pathlib.Path, required=True)
    parser.add_argument("--table", type=pathlib.Path, required=True)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        results, count = breakdown(args.run, args.work, args.jobs)
    except BreakdownError as error:
        print(f"breakdown: {error}", file=sys.stderr)
        return 1
    text = table(results, count)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
