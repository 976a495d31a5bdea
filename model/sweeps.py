#!/usr/bin/env python3
"""Error-rate sweeps of the lane model over gap and sense flip-flop offset."""

import argparse
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402

GAPS_UM = (0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0)
OFFSET_SIGMAS = (0, 2, 4, 6, 8, 10, 11, 11.5, 12, 12.25, 12.5, 12.75, 13, 13.5)
CGAP_AT_1UM = 14e-15
TARGET_BER = 1e-12
ONES_SHARE = 64 / 127


class SweepError(Exception):
    pass


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no model parameters at {path}; run the model bench at that corner first")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise SweepError(f"{path}:{number}: expected a name and a value")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number") from None
    return parameters


def cgap_at(gap_um):
    """Parallel-plate channel, 14 fF at 1 um and 7 fF at 2 um."""
    return CGAP_AT_1UM / gap_um


def q_for_rate(rate, share=ONES_SHARE):
    """Q at which share x 0.5 erfc(Q / sqrt 2) equals rate, by bisection."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if share * 0.5 * math.erfc(middle / math.sqrt(2)) > rate:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def gaussian_rate(q, share=ONES_SHARE):
    return share * 0.5 * math.erfc(q / math.sqrt(2))


def slowest_input(parameters, polarity):
    """Smallest input that still decides inside the sense window."""
    t0, tau = parameters[f"t0_{polarity}"], parameters[f"tau_{polarity}"]
    return math.exp(-(parameters["window"] - t0) / tau)


def run_point(binary, parameters, bits, seed, noise=True):
    command = ["vvp", "-n", str(binary), f"+bits={bits + 2}", "+skip=2",
               f"+noise={1 if noise else 0}", f"+seed={seed}"]
    command += model_bench.model_arguments(parameters)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"the model stopped: {result.stdout[-400:]}{result.stderr[-400:]}")
    return model_bench.parse_figures(result.stdout, ("errors", "margin_one_mv", "margin_zero_mv"))


def evaluate(binary, parameters, bits, seed):
    """Counted errors with noise, and Q of the weaker polarity from the noise-free margins."""
    quiet = run_point(binary, parameters, 254, seed, noise=False)
    counted = run_point(binary, parameters, bits, seed) if bits else {"errors": math.nan}
    sigma = parameters["noise_sigma"]
    offset = parameters["offset"]
    q_one = (quiet["margin_one_mv"] * 1e-3 - offset - slowest_input(parameters, "one")) / sigma
    q_zero = (quiet["margin_zero_mv"] * 1e-3 + offset - slowest_input(parameters, "zero")) / sigma
    return {"errors": counted["errors"], "q": min(q_one, q_zero), "weaker": "one" if q_one < q_zero else "zero",
            "margin_one_mv": quiet["margin_one_mv"], "margin_zero_mv": quiet["margin_zero_mv"]}


def crossing(points, key, target):
    """Where q first falls through target along the sweep, linear between the two points around it."""
    for before, after in zip(points, points[1:]):
        if before["q"] >= target > after["q"]:
            share = (before["q"] - target) / (before["q"] - after["q"])
            return before[key] + share * (after[key] - before[key])
    return None


def sweep(binary, parameters, offset_sigma, bits, workers, seed):
    """Both sweeps at one corner's parameters."""
    jobs = []

    # Gap sweep, offset at 3 sigma against the weaker polarity
    for gap in GAPS_UM:
        changed = dict(parameters, cgap=cgap_at(gap), offset=3 * offset_sigma)
        jobs.append(("gap", gap, changed))

    # Offset sweep at the 2 um gap, against ones, the weaker polarity at every corner run
    for sigmas in OFFSET_SIGMAS:
        jobs.append(("offset", sigmas, dict(parameters, offset=sigmas * offset_sigma)))

    # Extend the gap beyond the sweep without counting, for the extrapolation
    for gap in (3.5, 4, 5, 6, 8, 10, 12, 16, 20, 25, 30):
        jobs.append(("gap_far", gap, dict(parameters, cgap=cgap_at(gap), offset=3 * offset_sigma)))

    def work(job):
        kind, value, changed = job
        started = time.time()
        result = evaluate(binary, changed, 0 if kind == "gap_far" else bits, seed)
        result.update(kind=kind, value=value, seconds=time.time() - started)
        counted = "not counted" if kind == "gap_far" else f"{int(result['errors'])} errors"
        print(f"sweeps: {kind} {value}: {counted}, Q {result['q']:.2f}, {result['seconds']:.0f} s", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(work, jobs))


def table(rows, heading, unit, bits):
    lines = [f"{heading} ({unit}),errors in {bits} bits,counted rate,margin of ones (mV),"
             f"margin of zeros (mV),Q,Gaussian rate"]
    for row in rows:
        counted = row["errors"] / bits
        lines.append(f"{row['value']},{int(row['errors'])},{counted:.2e},{row['margin_one_mv']:.1f},"
                     f"{row['margin_zero_mv']:.1f},{row['q']:.2f},{gaussian_rate(row['q']):.1e}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a model bench run")
    parser.add_argument("--offset-sigma-mv", type=float, required=True)
    parser.add_argument("--bits", type=int, default=1_000_000)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        binary = out / "lane_model.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/lane_model.sv"),
                        str(ROOT / "model/lane_model_tb.sv")], check=True)
        target = q_for_rate(TARGET_BER)
        report = [f"Q for {TARGET_BER:.0e}: {target:.3f}"]
        for run in arguments.runs:
            corner, _, folder = run.partition("=")
            parameters = read_parameters(Path(folder) / "model_parameters.txt")
            started = time.time()
            print(f"sweeps: {corner}, {arguments.bits:,} bits a point", flush=True)
            rows = sweep(binary, parameters, arguments.offset_sigma_mv * 1e-3, arguments.bits,
                         arguments.workers, arguments.seed)
            elapsed = time.time() - started
            gaps = [row for row in rows if row["kind"] == "gap"]
            far = sorted(gaps + [row for row in rows if row["kind"] == "gap_far"], key=lambda row: row["value"])
            offsets = [row for row in rows if row["kind"] == "offset"]
            (out / f"gap_{corner}.csv").write_text(table(gaps, "gap", "um", arguments.bits) + "\n")
            (out / f"offset_{corner}.csv").write_text(table(offsets, "offset", "sigma", arguments.bits) + "\n")
            gap_limit = crossing(far, "value", target)
            offset_limit = crossing(offsets, "value", target)
            report.append(f"{corner}: noise sigma {parameters['noise_sigma'] * 1e3:.3f} mV, "
                          f"sweeps {elapsed:.0f} s on {arguments.workers} threads")
            report.append(f"{corner}: 1e-12 passed at a gap of "
                          f"{'beyond 30' if gap_limit is None else f'{gap_limit:.2f}'} um (3 sigma offset)")
            report.append(f"{corner}: 1e-12 passed at an offset of "
                          f"{'beyond the sweep' if offset_limit is None else f'{offset_limit:.2f}'} sigma")
            far_lines = [f"{row['value']} um: Q {row['q']:.2f}" for row in far]
            report.append(f"{corner}: Q along the gap: " + ", ".join(far_lines))
        (out / "summary.txt").write_text("\n".join(report) + "\n")
        print("\n".join(report))
    except (SweepError, model_bench.BenchError, subprocess.SubprocessError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
