"""Page of the first stage's Monte Carlo, from the s1_offset runs that signoff sim leaves."""

import argparse
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SCRIPT = "tester/monte_carlo.py"
BENCH = "s1_offset"
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("pretrim_mv", "step_mv", "pretrim_trim_point_mv", "trim_code", "trimmed_mv", "phase_faults")
LIMIT_MV = 12.0
STRETCH_MV = 6.0
TRIM_BITS = 4
CODE_TOP = (1 << TRIM_BITS) - 1
WIDTH = 110

# signoff numbers sample k (from 0) of --seed S as S*10000 + k + 1
SEED_STRIDE = 10_000

END_LINE = "s1_offset sequence ended"
WITHHELD = re.compile(r"(?m)^s1_offset withheld: (.*)$")
NGSPICE_ERROR = re.compile(r"(?m)^\s*((?:Error|ERROR|Fatal|FATAL)\b(?!\s*=).*|error:.*|.*simulation\(s\) aborted.*|.*Timestep too small.*)$")
FIGURE_LINE = re.compile(rf"(?m)^\s*(?:\w+\.)?({'|'.join(FIGURES)})\s*=(.*)$")
CORNER_LINE = re.compile(r"^\* run at (.+)$")
SEED_LINE = re.compile(r"(?m)^\.option seed=(\d+)\b")


class MonteCarloError(RuntimeError):
    pass


@dataclass
class Draw:
    sample: int
    figures: dict = field(default_factory=dict)
    failure: str = ""


@dataclass
class Corner:
    name: str
    conditions: str
    draws: list


def parse_log(text, where):
    """Figures of one run, or the reason why it failed. A finished run that lacks a figure is an error."""
    if error := NGSPICE_ERROR.search(text):
        return {}, f"ngspice: {error[1].strip()[:120]}"
    if withheld := WITHHELD.search(text):
        return {}, withheld[1].strip()
    if END_LINE not in text:
        return {}, "the log stops before the sequence ended (time-out or crash)"

    figures = {}
    for match in FIGURE_LINE.finditer(text):
        name, rest = match[1], match[2].strip()
        if name in figures:
            raise MonteCarloError(f"{where}: {name} is printed twice")
        try:
            value = float(rest)
        except ValueError:
            raise MonteCarloError(f"{where}: garbled value in '{match[0].strip()}'") from None
        if not math.isfinite(value):
            raise MonteCarloError(f"{where}: {name} is {rest}")
        figures[name] = value
    if missing := [name for name in FIGURES if name not in figures]:
        raise MonteCarloError(f"{where}: the run ended without {', '.join(missing)}")

    for name, top in (("trim_code", CODE_TOP), ("phase_faults", None)):
        value = figures[name]
        if value != round(value) or value < 0 or (top is not None and value > top):
            raise MonteCarloError(f"{where}: {name} = {value:g} is not a count or code")
        figures[name] = int(round(value))
    return figures, ""


def expected_samples(seed, samples):
    return [abs(seed) % 100_000 * SEED_STRIDE + index + 1 for index in range(samples)]


def read_corner(runs, corner, seed, samples):
    """Every draw of one corner from RUNS/CORNER/spec/s1_offset/CORNER_sample_N, failed ones included."""
    folder = Path(runs) / corner / "spec" / BENCH
    if not folder.is_dir():
        raise MonteCarloError(f"no runs of corner {corner}: {folder} is missing")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for entry in folder.iterdir():
        match = pattern.fullmatch(entry.name)
        if not match:
            raise MonteCarloError(f"{entry}: not a sample folder of corner {corner}")
        found[int(match[1])] = entry
    wanted = expected_samples(seed, samples)
    if missing := sorted(set(wanted) - set(found)):
        raise MonteCarloError(f"corner {corner}: samples {', '.join(map(str, missing[:5]))} are missing in {folder}")
    if extra := sorted(set(found) - set(wanted)):
        raise MonteCarloError(f"corner {corner}: samples {', '.join(map(str, extra[:5]))} are not of seed {seed}")

    draws, conditions = [], set()
    for sample in wanted:
        deck, log = found[sample] / "run.sp", found[sample] / "run.log"
        for path in (deck, log):
            if not path.is_file():
                raise MonteCarloError(f"{path} is missing")
        text = deck.read_text(errors="replace")
        heading = CORNER_LINE.match(text.split("\n", 1)[0])
        seeds = SEED_LINE.findall(text)
        if not heading or seeds != [str(sample)]:
            raise MonteCarloError(f"{deck}: no corner line, or its seed is not {sample}")
        conditions.add(heading[1].strip())
        figures, failure = parse_log(log.read_text(errors="replace"), log)
        draws.append(Draw(sample, figures, failure))
    if len(conditions) != 1:
        raise MonteCarloError(f"corner {corner}: the runs differ in their conditions: {sorted(conditions)}")
    return Corner(corner, conditions.pop(), draws)


def worst(values):
    """The value farthest from zero; of two with the same size, the positive one."""
    if not len(values):
        raise MonteCarloError("no value to take the worst of")
    return max(values, key=lambda value: (abs(value), value))


def summary(values):
    """Count, mean, sample standard deviation and worst value. sigma is None below two values."""
    values = np.asarray(values, dtype=float)
    if not values.size:
        return {"count": 0, "mean": None, "sigma": None, "worst": None}
    sigma = float(np.std(values, ddof=1)) if values.size > 1 else None
    return {"count": int(values.size), "mean": float(np.mean(values)), "sigma": sigma, "worst": float(worst(values))}


def count_outside(values, limit):
    """Values beyond +-limit. A value on the limit is within it."""
    return int(sum(abs(value) > limit for value in values))


def count_code(codes, code):
    return int(sum(value == code for value in codes))


def corner_figures(corner):
    done = [draw for draw in corner.draws if not draw.failure]
    trimmed = [draw.figures["trimmed_mv"] for draw in done]
    codes = [draw.figures["trim_code"] for draw in done]
    steps = [draw.figures["step_mv"] for draw in done]
    return {
        "draws": len(corner.draws),
        "failed": len(corner.draws) - len(done),
        "pretrim": summary([draw.figures["pretrim_mv"] for draw in done]),
        "trimmed": summary(trimmed),
        "outside_limit": count_outside(trimmed, LIMIT_MV),
        "outside_stretch": count_outside(trimmed, STRETCH_MV),
        "code_bottom": count_code(codes, 0),
        "code_top": count_code(codes, CODE_TOP),
        "step": summary(steps),
        "step_low": min(steps) if steps else None,
        "step_high": max(steps) if steps else None,
        "faulted": sum(draw.figures["phase_faults"] > 0 for draw in done),
    }


def commit_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise MonteCarloError(f"git could not name the commit: {error}") from None
    if not head:
        raise MonteCarloError("git rev-parse gave no commit")
    return head, bool(status.strip())


def number(value):
    return "n/a" if value is None else f"{value:.2f}"


def code_word(code):
    return format(code, f"0{TRIM_BITS}b")


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
    return lines + [""]


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), WIDTH).split("\n") + [""]


def render(corners, command, commit, dirty, seed, samples):
    first, last = expected_samples(seed, samples)[0], expected_samples(seed, samples)[-1]
    tree = ", with uncommitted changes in the tree" if dirty else ""
    lines = [f".. Generated by {SCRIPT} from the s1_offset runs; do not edit by hand.", "",
             "First-stage offset under mismatch", "=================================", ""]
    lines += paragraph(f"""
        The first stage's residue at zero input sets the converter's offset, and most of it is random. Both
        stages of each ZCD store their offsets during the auto-zero, so what is left comes from the fine
        sources, the switches and the ZCD's residual (design notes, "ZCD offset storage"). The production tester
        trims the fine current I2 of the P half with a 4-bit code once, at 1.8 V and 27 C of the die's process,
        and holds that code over supply and temperature. This page shows how
        well the held code keeps the offset within the specification's +-{LIMIT_MV:g} mV, and within the stretch
        limit of +-{STRETCH_MV:g} mV, at each corner.""")
    lines += ["How the figures were made", "-------------------------", ""]
    lines += paragraph("""
        Every figure comes from transistor runs in ngspice of the extracted first stage (mdac_cmff from its Magic
        layout, capacitance only), loaded by a second extracted stage and fed by the bias block's schematic, with
        the kit's mismatch models. The testbench ``benches/s1_offset.sp`` holds both inputs at 0.9 V and reads
        the differential residue at the end of the third transfer of each transient. An offset is input-referred,
        so it is minus half the residue.""")
    lines += paragraph("""
        In each run (one mismatch draw) the bench first reads codes 1000, 0000 and 1111 at the corner's own supply
        and temperature. Code 1000 gives the pre-trim offset, and the other two give the step per code. It then
        moves to 1.8 V and 27 C and runs the tester's sign search, MSB first, in which a trial code is kept while
        the residue stays below zero (a higher code raises the residue). Back at the corner it reads the residue
        with the code found, which gives the trimmed offset. A search that ends at 0000 or 1111 has probably run
        out of the trim's range.""")
    lines += paragraph(f"""
        The runs come from ``{command}``, and the page was written on commit {commit}{tree}. The seed was {seed}, so the draws are
        samples {first} to {last}, and sample k is the same draw at every corner. Sigma is the sample standard
        deviation, and a worst case is the value farthest from zero. The statistics cover the runs that finished.
        A failed run is listed in its corner's table with its reason.""")
    lines += ["Results", "-------", ""]

    found = {corner.name: corner_figures(corner) for corner in corners}
    lines += table(
        ["corner", "draws", "failed", "pre-trim mean (mV)", "pre-trim sigma (mV)", "pre-trim worst (mV)",
         "trimmed mean (mV)", "trimmed sigma (mV)", "trimmed worst (mV)"],
        [[f"{corner.name} ({corner.conditions})", found[corner.name]["draws"], found[corner.name]["failed"],
          *(number(found[corner.name][kind][key]) for kind in ("pretrim", "trimmed") for key in ("mean", "sigma", "worst"))]
         for corner in corners])
    lines += ["The trim's range and the draws beyond the limits, counted over the runs that finished:", ""]
    lines += table(
        ["corner", f"trimmed beyond +-{LIMIT_MV:g} mV", f"trimmed beyond +-{STRETCH_MV:g} mV", "code 0000", "code 1111",
         "step per code (mV)", "draws with phase faults"],
        [[corner.name, found[corner.name]["outside_limit"], found[corner.name]["outside_stretch"],
          found[corner.name]["code_bottom"], found[corner.name]["code_top"],
          "n/a" if found[corner.name]["step_low"] is None else
          f"{found[corner.name]['step']['mean']:.2f} ({found[corner.name]['step_low']:.2f} to {found[corner.name]['step_high']:.2f})",
          found[corner.name]["faulted"]]
         for corner in corners])

    lines += ["Draws", "-----", ""]
    lines += paragraph("""
        The step is half the change of the residue per code at the corner, so one code up moves the offset down
        by one step. The pre-trim offset at 1.8 V and 27 C is the search's first trial. A phase fault is a read
        transfer in which a half did not make exactly two ZCD edges, or kept EN2 high at the end of the phase.""")
    for corner in corners:
        title = f"{corner.name} ({corner.conditions})"
        lines += [title, "~" * len(title), ""]
        rows = []
        for draw in corner.draws:
            if draw.failure:
                rows.append([draw.sample, "failed", "n/a", "n/a", "n/a", "n/a", draw.failure])
                continue
            values = draw.figures
            note = f"{values['phase_faults']} phase faults" if values["phase_faults"] else ""
            rows.append([draw.sample, number(values["pretrim_mv"]), number(values["pretrim_trim_point_mv"]),
                         code_word(values["trim_code"]), number(values["trimmed_mv"]), number(values["step_mv"]), note or "ok"])
        lines += table(["sample", "pre-trim (mV)", "pre-trim at 1.8 V, 27 C (mV)", "code", "trimmed (mV)", "step (mV)", "note"],
                       rows)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder holding one signoff sim --out folder a corner, named after it")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="the corners, each a folder under --runs")
    parser.add_argument("--seed", type=int, required=True, help="the --seed of the runs")
    parser.add_argument("--samples", type=int, required=True, help="the --samples of the runs")
    parser.add_argument("--page", required=True, help="the page to write")
    parser.add_argument("--command", default="make monte-carlo", help="the command that made the runs, for the page")
    parser.add_argument("--root", default=".", help="the project's root, for its commit")
    args = parser.parse_args(argv)
    try:
        if args.samples < 1:
            raise MonteCarloError("--samples must be 1 or more")
        corners = [read_corner(args.runs, name, args.seed, args.samples) for name in args.corners]
        commit, dirty = commit_of(args.root)
        page = render(corners, args.command, commit, dirty, args.seed, args.samples)
    except MonteCarloError as error:
        print(f"monte_carlo: {error}", file=sys.stderr)
        return 1
    Path(args.page).write_text(page)
    for corner in corners:
        figures = corner_figures(corner)
        print(f"{corner.name}: {figures['draws']} draws, {figures['failed']} failed, trimmed worst "
              f"{number(figures['trimmed']['worst'])} mV, {figures['outside_limit']} beyond +-{LIMIT_MV:g} mV")
    print(f"wrote {args.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
