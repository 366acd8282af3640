"""Long records on the real-number model, with the parameters that the model bench extracted at a
corner (its model_p1n.params): the zero-input period, 1,000 periods at 100 pA with the sensor's
noise, and the count staircase at 10 nA."""
from __future__ import annotations

import argparse
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import litint_model as model  # noqa: E402
from litint_model import host  # noqa: E402
from model_bench import model_trim  # noqa: E402
from staircase import spread  # noqa: E402

NOISE_SEED = 12345
RECORD_CURRENT = 100e-12
RECORD_PERIODS = 1000
STAIR_CURRENT = 10e-9
STAIR_STEP = 1e-4                    # relative step, a tenth of a clock of ramp at 10 nA
STAIR_POINTS = 12


def read_params(path: Path) -> dict[str, float]:
    params = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in model.PARAMS:
            raise ValueError(f"{path}: unparsed line {line!r}")
        params[words[0]] = float(words[1])
    missing = set(model.PARAMS) - set(params)
    if missing:
        raise ValueError(f"{path}: missing parameters {sorted(missing)}")
    return params


def zero_input(image: Path, folder: Path, params: dict) -> list[str]:
    """The first ramp from RST_N at zero input: the offset alone. A ramp longer than the OVF
    limit latches nothing, and the tester then stores no zero-input count (I_0 = 0)."""
    limit = host.OVF_CLOCKS + 2 ** 16
    found = model.run(image, folder, "zero", params, [model.Segment(0.0, 1, max_clocks=limit)])[0]
    lines = [f"offset_pa = {params['i_off'] * 1e12:.4f}"]
    if not found:
        lines.append(f"zero_input_latch = none in {limit} clocks (OVF): I_0 = 0")
        return lines
    latch = found[0]
    lines.append(f"zero_input_period_s = {latch.time_ns * 1e-9:.4f} (from RST_N, the first ramp)")
    lines.append(f"zero_input_ovf = {latch.ovf}")
    return lines


def record(image: Path, folder: Path, params: dict, trim: host.Trim) -> list[str]:
    """1,000 periods at 100 pA with the sensor resistor's and IN's reset noise: the rms of the
    readings. Only those two sources and the count are in the model, so this is the floor."""
    segment = model.Segment(RECORD_CURRENT, RECORD_PERIODS + 1, trim.code_p, trim.code_n)
    found = model.run(image, folder, "record", params, [segment], noise_seed=NOISE_SEED)[0]
    readings = host.read_latches([(l.count, l.wraps, l.sign, l.ovf) for l in found], trim)
    if len(readings) != RECORD_PERIODS:
        raise RuntimeError(f"the record has {len(readings)} readings, not {RECORD_PERIODS}")
    return [f"record_mean_pa = {statistics.fmean(readings) * 1e12:.4f}",
            f"record_rms_fa = {statistics.pstdev(readings) * 1e15:.2f}",
            f"record_floor_fa = {floor_fa(params):.2f} (1 GOhm and reset kT/C, sum of squares)"]


def floor_fa(params: dict) -> float:
    kt = 1.380649e-23 * (params["temp_c"] + 273.15)
    t_read = host.K_NOM / RECORD_CURRENT
    r1g = math.sqrt(4 * kt / params["r_sensor"] / (2 * t_read))
    reset = math.sqrt(kt * params["c_in"]) / t_read
    return math.hypot(r1g, reset) * 1e15


def staircase(image: Path, folder: Path, params: dict, trim: host.Trim) -> list[str]:
    """10 nA stepped by 0.01 % across a little more than one clock of ramp: each period latches a
    whole number of clocks, so the reading moves in steps of about 0.1 %."""
    currents = [STAIR_CURRENT * (1 + k * STAIR_STEP) for k in range(STAIR_POINTS)]
    found = model.run(image, folder, "staircase", params,
                      [model.Segment(i, 2, trim.code_p, trim.code_n) for i in currents])
    lines, errors = [], []
    for i_in, latches in zip(currents, found):
        n = model.whole_period(latches, i_in)
        read = trim.reading(n, 1)
        errors.append((read - i_in) / i_in * 100)
        lines.append(f"stair {i_in * 1e9:.4f} nA: {n} clocks, error {errors[-1]:+.4f} %")
    lines.append(f"staircase_spread_pct = {spread(errors):.4f}")
    lines.append(f"clock_of_ramp_pct = {host.T_CLK / (host.K_NOM / STAIR_CURRENT) * 100:.4f}")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("zero", "record", "staircase"))
    parser.add_argument("--params", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    params = read_params(args.params)
    image = model.build(args.out)
    if args.record == "zero":
        lines = zero_input(image, args.out, params)
    else:
        trim = model_trim(image, args.out, params)
        lines = [f"trim codes {trim.code_p}/{trim.code_n}, G+ {trim.g_p:.5f}, G- {trim.g_n:.5f}"]
        run = record if args.record == "record" else staircase
        lines += run(image, args.out, params, trim)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as exc:
        print(f"model records: {exc}", file=sys.stderr)
        sys.exit(1)
