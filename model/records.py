"""The model's long records (make records): the trim transfer of all 128 codes at every
corner, the offset spread before and after trim at tt, and the trimmed offset's drift.
RUN_NAME names the runs that made the parameter files and the transistors' samples
(default: "last signoff run"), as doc/tables.py does."""

import argparse
import hashlib
import math
import os
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))
from model import abat_model  # noqa: E402
from model.abat_model import SIGN, ModelError  # noqa: E402
from tester import abat_trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RUNS = ROOT / "build" / "signoff" / "abat" / "spec" / "model"
BOX_RUNS = ROOT / "build" / "signoff" / "box" / "spec" / "model"       # make box
TRANSISTORS = ROOT / "build" / "signoff" / "spread100" / "spec" / "trim"   # make spread100
SAMPLE_FIGURES = ("pre_uv", "post_uv", "code", "drift_uv")
SAMPLES = 1000
SPREAD_SEED = 20240501
LINEARITY_PERCENTILE = 99
OFFSET_LIMIT = 500e-6
DRIFT_LIMIT = 1.5e-3
STEP_LIMIT = 0.3e-3           # half the largest step plus its DNL
SIMULATED = ("extracted blocks", "extracted core", "schematic")
RUN_NAME = os.environ.get("RUN_NAME", "last signoff run")


def default_files():
    """The last signoff run's five corners, and the box's points of `make box` where made."""
    box = sorted(BOX_RUNS.glob("*/model_parameters.json")) if BOX_RUNS.is_dir() else []
    return [RUNS / corner / "model_parameters.json" for corner in CORNERS] + box


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def read_all(paths):
    """({corner or file: Parameters}, [(file, problem)]) for the files asked for."""
    found, failed = {}, []
    for path in paths:
        try:
            params = abat_model.load(path)
        except ModelError as problem:
            failed.append((str(path), str(problem)))
            continue
        key = params.corner if params.corner not in found else str(path)
        found[key] = params
    return found, failed


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def provenance(found, failed, extra=""):
    """The opening lines of each record: what made it, from what."""
    lines = [f"Made by model/records.py (`make records`){extra}, from these parameter files of the "
             f"model bench ({RUN_NAME}). Every figure on this page is a **model** figure.", "",
             "| corner | process, supply, temperature | netlist | file | sha256 |", "|---|---|---|---|---|"]
    for key, params in found.items():
        lines.append(f"| {params.corner} | {params.process}, {params.vdd:g} V, {params.temp:g} C | "
                     f"{params.netlist} | {relative(params.source)} | {fingerprint(params.source)} |")
    for path, problem in failed:
        lines.append(f"| not read | | | {relative(path)} | {problem} |")
    if any(params.netlist not in SIMULATED for params in found.values()):
        lines += ["", "Some parameters above come from no simulation (their netlist says so). The tables "
                  "built on them show the record's form only, and the run on the model bench's own "
                  "files is still to be made."]
    if failed:
        lines += ["", f"{len(failed)} file(s) could not be read and are missing from the tables below."]
    return lines


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


# trim transfer

def transfer_summary(params):
    line = abat_model.transfer(params)
    row = [params.corner]
    for base in (0, SIGN):
        lsb = line.mean_step[base]
        dnl = np.nanmax(np.abs(line.dnl[base:base + 64]))
        worst = np.nanmax(np.abs(line.step[base:base + 64])) / 2 + dnl * abs(lsb)
        row += [f"{lsb * 1e6:+.2f}", f"{63 * lsb * 1e3:+.3f}", f"{dnl:.3f}",
                f"{np.nanmax(np.abs(line.inl[base:base + 64])):.3f}",
                f"{worst * 1e6:.1f}" + ("" if worst <= STEP_LIMIT else " (over 300)")]
    return row


def linearity_summary(params, draws, seed):
    found = abat_model.linearity(params, draws, seed)
    row = [params.corner]
    for base in (0, SIGN):
        for values in (found.dnl[base], found.inl[base]):
            row += [f"{np.max(values):.3f}", f"{np.percentile(values, LINEARITY_PERCENTILE):.3f}"]
    return row


def code_63_gaps(params):
    """{sign base: (measured minus the sum of its bits (V), the same in LSB of the mean step)}
    for each sign whose code 63 the bench measured."""
    line = abat_model.transfer(params)
    gaps = abat_model.superposition_gaps(params)
    return {base: (gaps[base | 63], gaps[base | 63] / line.mean_step[base]) for base in (0, SIGN)
            if base | 63 in gaps}


def gap_rows(found):
    rows = []
    for params in found.values():
        gaps = code_63_gaps(params)
        row = [params.corner]
        for base in (0, SIGN):
            row += [f"{gaps[base][0] * 1e6:+.1f}", f"{gaps[base][1]:+.3f}"] if base in gaps else ["not measured", ""]
        rows.append(row)
    return rows


def gap_sentence(found):
    """The code-63 gap in one plain sentence: its range in uV and LSB, and which way it lies."""
    gaps = [gap for params in found.values() for gap in code_63_gaps(params).values()]
    if not gaps:
        return "No parameter file here holds a measured code 63."
    size = np.array([abs(volts) for volts, _ in gaps]) * 1e6
    lsb = np.array([abs(share) for _, share in gaps])
    beyond = sum(share > 0 for _, share in gaps)
    if beyond == len(gaps):
        where = "beyond the sum of its bits, so the measured span is wider than the bits add up to"
    elif beyond == 0:
        where = "short of the sum of its bits, so the measured span is narrower than the bits add up to"
    else:
        where = "on either side of the sum of its bits, depending on the corner and sign"
    return (f"The measured code 63 lies {np.min(size):.1f} to {np.max(size):.1f} uV ({np.min(lsb):.2f} to "
            f"{np.max(lsb):.2f} LSB) {where}.")


def transfer_codes(params):
    line = abat_model.transfer(params)
    rows = []
    for code in range(128):
        step = "" if np.isnan(line.step[code]) else f"{line.step[code] * 1e6:+.2f}"
        dnl = "" if np.isnan(line.dnl[code]) else f"{line.dnl[code]:+.4f}"
        rows.append([str(code), str(code >> 6), str(code & 63), f"{line.offset[code] * 1e6:+.2f}", step, dnl,
                     f"{line.inl[code]:+.4f}"])
    return rows


def transfer_record(found, failed, draws=SAMPLES, seed=SPREAD_SEED):
    lines = ["# Trim transfer (model)", ""]
    lines += ["The trim DAC's 128 codes as the model builds them: each code's input-referred offset "
              "is its sign's code-0 offset plus the measured steps of its magnitude bits. DNL and INL "
              "are in LSB of each sign's mean step over 63 codes, INL against the line through "
              "magnitudes 0 and 63. The summary and the tables of all codes give the corner's nominal "
              "steps; the DAC units' mismatch is drawn in its own section.", ""]
    lines += provenance(found, failed, f", {draws} mismatch draws with seed {seed}")
    lines += ["", "## Summary (nominal steps)", ""]
    header = ["corner"] + [f"sign {s} {name}" for s in (0, 1) for name in
                           ("mean step (uV)", "span (mV)", "max abs DNL", "max abs INL", "half step + DNL (uV)")]
    lines += table(header, [transfer_summary(p) for p in found.values()])
    tracking = step_tracking(found)
    if tracking:
        lines += ["", "Mean step against tt's (the step tracks gm1 by design):", ""]
        lines += table(["corner", "sign 0", "sign 1"], tracking)

    lines += ["", "## With the units' mismatch", ""]
    lines += [f"{draws} Monte-Carlo draws of the threshold shifts of the DAC's unit sinks and their cascodes, "
              f"numpy's default generator with seed {seed}, the same draws at every corner. A bit-half of n "
              "units draws sigma A_VT / sqrt(n w l) with the kit's nMOS A_VT of 3.9 mV um (0.5u/20u "
              "sinks: 1.23 mV over sqrt(n)). Unselected, half a of a bit sinks from fold a and half b "
              "from fold b; a selected bit moves half a to fold b (sign 0) or half b to fold a (sign 1), "
              "so a half's shift changes its own bit's step of its sign by -2 S dVth, with S the model "
              "bench's code-0 sensitivity of that half's group. Bit 0's unit dumps to avdd at code 0, "
              "where the bench reads no S, and takes the gm/I of the other units. Each figure is the "
              f"largest magnitude over a sign's codes in one draw; the table gives the largest over the "
              f"draws and the {LINEARITY_PERCENTILE}th percentile. The drawn steps also enter the offset "
              "spread and its drift.", ""]
    missing = [(params, abat_model.missing_halves(params)) for params in found.values()]
    for params, halves in missing:
        if halves:
            lines.append(f"- {params.corner} ({relative(params.source)}): no sink group for DAC halves "
                         f"{', '.join(halves)}, so those halves draw no mismatch here.")
    if any(halves for _, halves in missing):
        lines.append("")
    header = ["corner"] + [f"sign {s} {name}" for s in (0, 1) for name in
                           ("DNL largest", f"DNL {LINEARITY_PERCENTILE}th pct", "INL largest",
                            f"INL {LINEARITY_PERCENTILE}th pct")]
    lines += table(header, [linearity_summary(p, draws, seed) for p in found.values()])

    lines += ["", "## Code 63 against the sum of its bits", ""]
    lines += ["The model bench measures code 63 of each sign besides the single bits. " + gap_sentence(found)
              + " Every code of the model is a sum of bit steps, so this gap is in neither the nominal "
              "nor the drawn DNL and INL above: the bench measures no code between the bits and code 63, "
              "and where along codes 1 to 62 the gap builds up is not known. Against the measured code "
              "63 the model's code 63 is off by the gap itself.", ""]
    lines += table(["corner"] + [f"sign {s} {name}" for s in (0, 1) for name in ("gap (uV)", "gap (LSB)")],
                   gap_rows(found))
    for params in found.values():
        lines += ["", f"## All codes, {params.corner}", ""]
        lines += table(["code", "sign", "magnitude", "offset (uV)", "step (uV)", "DNL", "INL"],
                       transfer_codes(params))
    return lines


def step_tracking(found):
    if "tt" not in found:
        return []
    reference = abat_model.transfer(found["tt"]).mean_step
    rows = []
    for params in found.values():
        steps = abat_model.transfer(params).mean_step
        rows.append([params.corner] + [f"{(steps[b] / reference[b] - 1) * 100:+.2f} %" for b in (0, SIGN)])
    return rows


def transfer_plot(found, path):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.6, 5.0), sharex=True)
    magnitude = np.arange(64)
    colours = plt.get_cmap("tab20").colors
    for number, params in enumerate(found.values()):
        line = abat_model.transfer(params)
        colour = colours[number % len(colours)]
        for base, style in ((0, "--"), (SIGN, "-")):
            top.plot(magnitude, line.offset[base:base + 64] * 1e3, style, color=colour, lw=1,
                     label=params.corner if base else None)
            bottom.plot(magnitude, line.dnl[base:base + 64], "o" if base else "x", color=colour, ms=3)
    top.set_ylabel("offset at the input (mV)")
    top.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), title="sign 1 solid, 0 dashed",
               title_fontsize=7)
    top.set_title("trim transfer by magnitude, each sign", fontsize=9)
    bottom.set_xlabel("magnitude (trim5..trim0)")
    bottom.set_ylabel("nominal DNL (LSB)")
    finish(fig, path, found)


def finish(fig, path, found):
    sources = ", ".join(sorted({params.netlist for params in found.values()}))
    note = textwrap.fill(f"model ({sources}), {RUN_NAME}, generated by model/records.py", 110)
    fig.text(0.99, 0.005, note, ha="right", va="bottom", fontsize=7)
    fig.tight_layout(rect=(0, 0.025 * (note.count("\n") + 1), 1, 1))
    fig.savefig(path, dpi=80)
    plt.close(fig)


# offset spread

def spread_record(params, found, failed, samples, seed, transistors=TRANSISTORS):
    result = abat_model.spread(params, samples, seed)
    line = abat_model.transfer(params)
    lines = ["# Offset spread before and after trim (model)", ""]
    lines += [f"{samples} Monte-Carlo samples of the threshold shifts of every stage-1 and trim-DAC "
              f"device at {params.corner} ({params.vdd:g} V, {params.temp:g} C), each drawn with sigma "
              "A_VT / sqrt(fingers w l) from the kit's mismatch constants, numpy's default generator "
              f"with seed {seed}. Each sample is trimmed by the production tester's search "
              "with the model as its plant. Stage 2, the CMFB, the bias and the feedback network draw "
              "no mismatch here, nor do the kit's mobility, width and length terms. A DAC half's "
              "shift moves the code-0 offset and its own bit's step, as in the trim transfer record.", ""]
    lines += provenance({params.corner: params}, [], f", seed {seed}")
    lines += ["", "## Figures", ""]
    lines += table(["figure", "value"], spread_figures(params, result))
    lines += ["", "## Devices by their share of the pre-trim sigma", ""]
    lines += table(["device", "block", "S_i (V/V)", "sigma_vth (mV)", "S_i sigma (uV)"], device_shares(params))
    lines += ["", "## Samples that fail", ""]
    lines += failing_samples(result, line)
    check, complete = transistor_check(params, result, transistors)
    return lines + check, result, complete


def transistor_samples(folder):
    """({sample: {figure: value}}, [(log, problem)]) from the trim bench's logs of `make
    spread100`: the figures that the bench prints as 'name = value' at its end."""
    logs = sorted(Path(folder).glob("*_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    samples, failed = {}, []
    for log in logs:
        found = {}
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name in SAMPLE_FIGURES:
                found[name] = float(value)
        missing = [name for name in SAMPLE_FIGURES if name not in found]
        if missing:
            failed.append((relative(log), f"no {', '.join(missing)}"))
        else:
            samples[int(log.parent.name.rsplit("_", 1)[1])] = found
    return samples, failed


def transistor_check(params, result, folder):
    """The model's spread against the trim bench's mismatch samples on the transistors."""
    lines = ["", "## Against the transistors", ""]
    if not Path(folder).is_dir():
        return lines + [f"Not made: no trim-bench samples in {relative(folder)} (`make spread100`)."], False
    samples, failed = transistor_samples(folder)
    lines += [f"The trim bench (tester/abat_trim.py, the production search on the transistors) on "
              f"{len(samples)} mismatch samples at tt, from {relative(folder)} ({RUN_NAME}; "
              "`make spread100`: signoff's draw of the kit's mismatch models, every device of the "
              "buffer, with the seed named in the Makefile). These samples are not the model's draws: the comparison is of the two "
              "distributions, not sample by sample.", ""]
    for log, problem in failed:
        lines.append(f"- not read: {log}: {problem}")
    if failed:
        lines.append("")
    if len(samples) < 2:
        return lines + ["Fewer than two samples were read: no comparison."], False
    values = {name: np.array([sample[name] for sample in samples.values()]) for name in SAMPLE_FIGURES}
    count = len(samples)
    sigma = np.std(values["pre_uv"], ddof=1)
    # a 95% interval of a normal sigma from count samples, by the chi-square's quantiles
    from scipy.stats import chi2
    low, high = (sigma * math.sqrt((count - 1) / chi2.ppf(q, count - 1)) for q in (0.975, 0.025))
    model_pre, model_post = result.pre * 1e6, result.post * 1e6
    rows = [["pre-trim sigma (uV)", f"{sigma:.1f} (95% interval {low:.1f} to {high:.1f})",
             f"{np.std(model_pre, ddof=1):.1f}", f"{np.std(model_pre, ddof=1) / sigma:.3f}"],
            ["pre-trim mean (uV)", f"{np.mean(values['pre_uv']):+.1f}", f"{np.mean(model_pre):+.1f}", ""],
            ["post-trim mean (uV)", f"{np.mean(values['post_uv']):.1f}", f"{np.mean(model_post):.1f}",
             f"{np.mean(model_post) / np.mean(values['post_uv']):.3f}"],
            ["post-trim largest (uV)", f"{np.max(values['post_uv']):.1f}", f"{np.max(model_post):.1f}", ""],
            [f"post-trim above {OFFSET_LIMIT * 1e6:g} uV", str(int(np.sum(values["post_uv"] > OFFSET_LIMIT * 1e6))),
             str(int(np.sum(model_post > OFFSET_LIMIT * 1e6))), ""],
            ["drift of the trimmed offset, largest (uV)", f"{np.max(values['drift_uv']):.1f}",
             "in the drift record", ""]]
    lines += table(["figure", f"transistors ({count} samples)", f"model ({len(model_pre)} samples)",
                    "model / transistors"], rows)
    inside = low <= np.std(model_pre, ddof=1) <= high
    lines += ["", f"The model's pre-trim sigma is {'inside' if inside else 'outside'} the transistors' 95% "
              "interval. The model draws threshold mismatch of stage 1 and the trim DAC only (see the "
              "opening paragraph); the transistors' samples draw every term of the kit's mismatch "
              "models in every block."]
    return lines, not failed


def spread_figures(params, result):
    pre, post = result.pre * 1e6, result.post * 1e6
    return [["samples", str(len(pre))],
            ["pre-trim mean (uV)", f"{np.mean(pre):+.1f}"],
            ["pre-trim sigma (uV), samples", f"{np.std(pre, ddof=1):.1f}"],
            ["pre-trim sigma (uV), from the sensitivities", f"{abat_model.sigma_offset(params) * 1e6:.1f}"],
            ["pre-trim largest magnitude (uV)", f"{np.max(np.abs(pre)):.1f}"],
            ["post-trim largest (uV)", f"{np.max(post):.1f}"],
            ["post-trim 99th percentile (uV)", f"{np.percentile(post, 99):.1f}"],
            ["post-trim sigma of the signed residual (uV)", f"{np.std(post * np.sign(result.pre), ddof=1):.1f}"],
            [f"samples above {OFFSET_LIMIT * 1e6:g} uV after trim", str(int(np.sum(result.post > OFFSET_LIMIT)))]]


def device_shares(params):
    rows = sorted(params.devices, key=lambda d: -abs(d.sensitivity) * abat_model.sigma_vth(d))
    return [[d.name, d.block, f"{d.sensitivity:+.4f}", f"{abat_model.sigma_vth(d) * 1e3:.4f}",
             f"{abs(d.sensitivity) * abat_model.sigma_vth(d) * 1e6:.1f}"] for d in rows]


def failing_samples(result, line):
    bad = np.nonzero(result.post > OFFSET_LIMIT)[0]
    if not bad.size:
        return [f"None: every sample is within {OFFSET_LIMIT * 1e6:g} uV after trim."]
    spans = {base: 63 * abs(line.mean_step[base]) for base in (0, SIGN)}
    rows = [[str(k), f"{result.pre[k] * 1e6:+.1f}", str(result.codes[k]), f"{result.post[k] * 1e6:.1f}",
             "beyond the span" if abs(result.pre[k]) > max(spans.values()) else ""] for k in bad]
    return table(["sample", "pre (uV)", "code", "post (uV)", "note"], rows)


def spread_plot(params, result, path):
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.2))
    left.hist(result.pre * 1e3, bins=40, color="C0")
    left.set_xlabel("offset before trim (mV)")
    left.set_ylabel("samples")
    right.hist(result.post * 1e6, bins=40, color="C2")
    right.axvline(OFFSET_LIMIT * 1e6, color="k", lw=0.8, ls="--")
    right.set_xlabel("|offset| after trim (uV)")
    fig.suptitle(f"{len(result.pre)} samples at {params.corner}, {params.vdd:g} V, {params.temp:g} C", fontsize=9)
    finish(fig, path, {params.corner: params})


# drift

def box_points(found, reference):
    """{(vdd, temp): Parameters} of the files at the reference's process."""
    points = {}
    for params in found.values():
        if params.process == reference.process:
            points[(round(params.vdd, 6), round(params.temp, 6))] = params
    return points


def drift_record(found, failed, result, reference):
    points = box_points(found, reference)
    missing = [point for point in abat_trim.BOX if (round(point[0], 6), round(point[1], 6)) not in points]
    lines = ["# Drift of the trimmed offset (model)", ""]
    lines += [f"The offset of each of the {len(result.pre)} spread samples (same draws, seed as in the "
              "spread record) at the code that the search found, moved across the supply and temperature "
              f"box {', '.join(f'{v:g} V {t:g} C' for v, t in abat_trim.BOX)} at the {reference.process} "
              "process, against its value at the trim condition.", ""]
    lines += provenance(found, failed)
    lines += ["", "## Across the box", ""]
    if missing:
        lines += [f"Not made: the model bench's parameters at {len(missing)} of the box's {len(abat_trim.BOX)} "
                  f"points are missing ({', '.join(f'{v:g} V {t:g} C' for v, t in missing)}). The bench runs "
                  "at signoff's corners, whose supply and temperature ends come with a process corner, "
                  "and the drift needs the typical process at each point of the box."]
        available = [point for point in abat_trim.BOX if point not in missing]
        if available:
            lines += ["", f"Over the {len(available)} points that are there:", ""]
            lines += drift_table(result, points, reference, available)
    else:
        lines += drift_table(result, points, reference, abat_trim.BOX)
    lines += ["", "## Against the process corners", ""]
    lines += ["Not the drift of the specification: each change below includes a process shift that "
              "one die never sees. It shows how far the same code holds when the trim step, the "
              "sensitivities and the code-0 offset move with the corner.", ""]
    lines += corner_table(found, result, reference)
    return lines


def drift_table(result, points, reference, box):
    largest = np.empty(len(result.pre))
    for k, row in enumerate(result.shifts):
        shifts = dict(zip(result.names, row))
        largest[k] = max(abs(abat_model.offset(points[(round(v, 6), round(t, 6))], shifts, result.codes[k])
                             - abat_model.offset(reference, shifts, result.codes[k])) for v, t in box)
    worst = int(np.argmax(largest))
    return table(["figure", "value"], [
        ["largest change (uV)", f"{largest[worst] * 1e6:.1f} (sample {worst})"],
        ["mean of each sample's largest change (uV)", f"{np.mean(largest) * 1e6:.1f}"],
        [f"samples over {DRIFT_LIMIT * 1e6:g} uV", str(int(np.sum(largest > DRIFT_LIMIT)))]])


def corner_table(found, result, reference):
    rows = []
    for params in found.values():
        if params.process == reference.process:
            continue
        change = np.array([abat_model.offset(params, dict(zip(result.names, row)), result.codes[k])
                           - abat_model.offset(reference, dict(zip(result.names, row)), result.codes[k])
                           for k, row in enumerate(result.shifts)])
        rows.append([params.corner, f"{params.process}, {params.vdd:g} V, {params.temp:g} C",
                     f"{np.mean(change) * 1e6:+.1f}", f"{np.std(change, ddof=1) * 1e6:.1f}",
                     f"{np.max(np.abs(change)) * 1e6:.1f}"])
    if not rows:
        return ["No other corner's parameters were read."]
    return table(["corner", "point", "mean change (uV)", "sigma (uV)", "largest magnitude (uV)"], rows)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {relative(path)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ABAT model records: trim transfer, offset spread, drift")
    parser.add_argument("parameters", nargs="*", type=Path,
                        help="model_parameters.json, one a corner (default: the last signoff run's five)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "records", help="folder for the records")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SPREAD_SEED)
    parser.add_argument("--transistors", type=Path, default=TRANSISTORS,
                        help="the trim bench's sample folders (make spread100)")
    args = parser.parse_args(argv)

    found, failed = read_all(args.parameters or default_files())
    for path, problem in failed:
        print(f"records: {problem}", file=sys.stderr)
    if not found:
        print("records: no parameter file could be read; nothing recorded", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)

    write(args.out / "trim_transfer.md", transfer_record(found, failed, args.samples, args.seed))
    transfer_plot(found, args.out / "trim_transfer.png")
    if "tt" not in found:
        print("records: no tt parameters, so no spread and no drift", file=sys.stderr)
        return 1
    lines, result, complete = spread_record(found["tt"], found, failed, args.samples, args.seed,
                                            args.transistors)
    write(args.out / "offset_spread.md", lines)
    spread_plot(found["tt"], result, args.out / "offset_spread.png")
    write(args.out / "offset_drift.md", drift_record(found, failed, result, found["tt"]))
    if not complete:
        print("records: the transistors' spread check is missing or incomplete", file=sys.stderr)
    return 1 if failed or not complete else 0


if __name__ == "__main__":
    sys.exit(main())
