# ----------------------------------------------------------------------------
# montecarlo.py    Readpath Monte Carlo beside the model's prediction
# ----------------------------------------------------------------------------
"""python3 -m model.montecarlo RUNS MODEL_LOG --out doc/montecarlo.rst --command CMD ...

RUNS is the readpath folder of a sign-off mismatch run (one folder a
sample, each with run.log), MODEL_LOG the command log of a failprob run
at the same corner and supply.  A sample fails when its output registers
do not hold the read 1 and the held 0 (reads_ok below 2).
"""

import argparse
import math
import sys
from pathlib import Path

from model import spice

SETTING = 1


def sample_figures(runs, setting=SETTING):
    """read_margin_mv and reads_ok of every sample folder of one setting."""
    runs = Path(runs)
    folders = sorted(runs.glob(f"*_speed_{setting}.0_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise spice.SpiceError(f"no sample folders under {runs}")
    samples = []
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise spice.SpiceError(f"no run.log in {folder}")
        values = spice.figures(log.read_text(errors="replace"), ["read_margin_mv", "reads_ok"])
        samples.append((values["read_margin_mv"], values["reads_ok"]))
    return samples


def summary(samples):
    margins = [margin for margin, _ in samples]
    count = len(margins)
    if count < 2:
        raise spice.SpiceError("fewer than two samples")
    mean = sum(margins) / count
    sigma = math.sqrt(sum((margin - mean) ** 2 for margin in margins) / (count - 1))
    return {"count": count, "mean": mean, "sigma": sigma, "minimum": min(margins),
            "failures": sum(1 for _, reads in samples if reads < 2)}


def model_figures(path, setting=SETTING):
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no model log {path}")
    names = [f"read_margin_mean_speed{setting}_mv", f"read_margin_sigma_speed{setting}_mv",
             f"p_fail_speed{setting}", f"margin_sigma_speed{setting}"]
    return spice.figures(path.read_text(errors="replace"), names)


def document(measured, predicted, commands, corner, setting=SETTING):
    mean = predicted[f"read_margin_mean_speed{setting}_mv"]
    sigma = predicted[f"read_margin_sigma_speed{setting}_mv"]
    p_fail = predicted[f"p_fail_speed{setting}"]
    expected = measured["count"] * p_fail
    lines = [
        "Read-path Monte Carlo",
        "=====================",
        "",
        "1. Comparison",
        "-------------",
        "",
        f"The readpath bench was run with {measured['count']} fixed-seed mismatch samples at",
        f"{corner}, SPEED={setting}, and its read margin (sense trip less the discharging",
        "far-column bitline at the output register's sampling edge) is set beside",
        "the model's mean and sigma of the same margin, integrated over its normal",
        "variables at the same corner and supply.  The readpath bench simulates the",
        "schematic slice with estimated wires, while the model takes its parameters",
        "from block simulations around the extracted core.  A sample fails when its",
        "output registers do not hold the read 1 and the held 0.",
        "",
        "The following table gives both.",
        "",
        "==========================  ============  ============",
        "Figure                      Monte Carlo   Model",
        "==========================  ============  ============",
        f"Read margin mean (mV)       {measured['mean']:<12.1f}  {mean:<12.1f}",
        f"Read margin sigma (mV)      {measured['sigma']:<12.2f}  {sigma:<12.2f}",
        f"Read margin minimum (mV)    {measured['minimum']:<12.1f}  {mean - 3 * sigma:<12.1f}",
        f"Failed reads                {measured['failures']:<12d}  {expected:<12.3g}",
        "==========================  ============  ============",
        "",
        f"The model's minimum is its mean less 3 sigma, and its failed reads are",
        f"{measured['count']} times its failure probability per bit read ({p_fail:.3g}).",
        "",
        "2. Commands",
        "-----------",
        "",
        "The record was made by ``make montecarlo``, which ran::",
        "",
    ]
    lines += [f"    {command}" for command in commands]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.montecarlo")
    parser.add_argument("runs")
    parser.add_argument("model_log")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--command", action="append", default=[])
    args = parser.parse_args(argv)
    try:
        measured = summary(sample_figures(args.runs))
        predicted = model_figures(args.model_log)
    except spice.SpiceError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(document(measured, predicted, args.command, args.corner))
    print(f"montecarlo: {measured['count']} samples, mean {measured['mean']:.1f} mV, "
          f"sigma {measured['sigma']:.2f} mV, minimum {measured['minimum']:.1f} mV, "
          f"{measured['failures']} failed; written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
