"""model bench (command): the real-number model at a corner, against the transistors."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from host import litint_host as host  # noqa: E402
import channel  # noqa: E402
import litint_model as model  # noqa: E402
from trim_bench import I_TRIM, trim_part  # noqa: E402

I_AGREE = 1e-9
READ_CURRENTS = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9, 10e-9)
CS_NOM = 50e-12
R_SENSOR = 1e9
C_IN_RESET = 20e-12
OFFSET_WINDOW_MID = 2.6e-3           # s, middle of the offset deck's slope window after the ramp start

# Each block bench and the figures the model needs from it
BLOCKS = {
    "cmp": ("hi_offset_mv", "lo_offset_mv", "hi_lag_1_us", "hi_lag_10_us", "lo_lag_1_us",
            "lo_lag_10_us"),
    "ladder": ("swing_p_c0_mv", "step_p_mv", "swing_n_c0_mv", "step_n_mv"),
    "offset": ("ioff_pa", "ix_pa"),
    "loop": ("dv_az_mv", "dv_pre_mv", "dv_start_p_mv", "dv_start_n_mv", "cf_p_pf", "cf_n_pf",
             "loop_p_us", "loop_n_us"),
}
OWN_CELLS = re.compile(r"(?i)^\.include\s+\S*spice/litint_(bias|integ|ladder|cmp_hi|cmp_lo)\.spice\s*$")


def corner_deck(text: str) -> str:
    """A bench deck with the corner's header and netlist in place of its own models, supply and
    cells (what signoff does with a plain deck)."""
    lines = text.splitlines()
    out = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
           f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        if re.match(r"(?i)^\.lib\s", line) or re.match(r"(?i)^\.param\s+vdd\s*=", line):
            continue
        if OWN_CELLS.match(line):
            continue
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def figures(log: str, names) -> dict[str, float]:
    """The named 'name = value' lines of a log; a missing or unparsed one is an error."""
    found = {}
    for name in names:
        m = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not m:
            raise RuntimeError(f"no '{name} =' line in the block bench's log")
        try:
            found[name] = float(m.group(1))
        except ValueError:
            raise RuntimeError(f"'{name} = {m.group(1)}' is not a number") from None
    return found


def block(folder: Path, name: str) -> dict[str, float]:
    text = corner_deck((ROOT / "benches" / f"{name}.sp").read_text())
    log = channel.ngspice(folder, f"block_{name}", text)
    return figures(log, BLOCKS[name])


def model_params(fig: dict[str, float], temp: float) -> dict[str, float]:
    """The model's parameters (SI) from the block benches' figures."""
    i_x = fig["ix_pa"] * 1e-12
    walk = i_x * OFFSET_WINDOW_MID / (CS_NOM * R_SENSOR)
    return {
        "vref": 0.9,
        "hi_code0": fig["swing_p_c0_mv"] * 1e-3, "hi_step": fig["step_p_mv"] * 1e-3,
        "lo_code0": fig["swing_n_c0_mv"] * 1e-3, "lo_step": fig["step_n_mv"] * 1e-3,
        "off_hi": fig["hi_offset_mv"] * 1e-3, "off_lo": fig["lo_offset_mv"] * 1e-3,
        "lag_hi_1": fig["hi_lag_1_us"] * 1e-6, "lag_hi_10": fig["hi_lag_10_us"] * 1e-6,
        "lag_lo_1": fig["lo_lag_1_us"] * 1e-6, "lag_lo_10": fig["lo_lag_10_us"] * 1e-6,
        "cf_p": fig["cf_p_pf"] * 1e-12, "cf_n": fig["cf_n_pf"] * 1e-12,
        "loop_p": fig["loop_p_us"] * 1e-6, "loop_n": fig["loop_n_us"] * 1e-6,
        "dv_az": fig["dv_az_mv"] * 1e-3, "dv_pre": fig["dv_pre_mv"] * 1e-3,
        "dv_start_p": fig["dv_start_p_mv"] * 1e-3, "dv_start_n": fig["dv_start_n_mv"] * 1e-3,
        # the offset deck's slope averages the walk's feedback over its window
        "i_off": fig["ioff_pa"] * 1e-12 - walk, "i_x": i_x,
        "c_s": CS_NOM, "r_sensor": R_SENSOR, "c_in": C_IN_RESET, "temp_c": temp,
    }


def model_trim(image: Path, folder: Path, params: dict) -> host.Trim:
    """The production trim's steps on the model, with its offset as the zero-input reading."""
    i_off = params["i_off"]
    n_p16, n_n16 = model.periods(image, folder, "trim_code16", params, (I_TRIM, -I_TRIM), 16, 16)
    code_p = host.choose_code(host.effective_swing(I_TRIM + i_off, n_p16), 16)
    code_n = host.choose_code(host.effective_swing(-I_TRIM + i_off, n_n16), 16)
    n_p, n_n = model.periods(image, folder, "trim_codes", params, (I_TRIM, -I_TRIM), code_p, code_n)
    return trim_part(i_off, n_p, n_n, code_p, code_n)


def readings(image: Path, folder: Path, params: dict, trim: host.Trim):
    """(applied, read) per polarity, one period each as the host reads it."""
    currents = [s * i for s in (1, -1) for i in READ_CURRENTS]
    segments = [model.Segment(i, 2, trim.code_p, trim.code_n) for i in currents]
    found = model.run(image, folder, "readings", params, segments)
    out = {1: [], 0: []}
    for i_in, latches in zip(currents, found):
        reader = host.Reader(trim)
        got = [reader.latch(l.count, l.wraps, l.sign, l.ovf) for l in latches]
        if len(got) < 2 or got[1] is None or got[1].overrange or got[1].underrange:
            raise RuntimeError(f"the model gave no reading at {i_in:g} A")
        if got[1].sign != (1 if i_in > 0 else 0):
            raise RuntimeError(f"the model read the wrong sign at {i_in:g} A")
        out[1 if i_in > 0 else 0].append((i_in, got[1].current))
    return out


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # parameters from the block decks at this corner; the reset's clocks are the RTL's own,
    # since the model runs with it
    fig = {}
    for name in BLOCKS:
        fig.update(block(folder, name))
    params = model_params(fig, temp)
    image = model.build(folder)

    # agreement at +1 nA, codes 16, one whole period each
    n_tr = channel.run_currents(folder, "channel_p1n", (I_AGREE,), 16, 16)[0]
    n_model = model.periods(image, folder, "model_p1n", params, (I_AGREE,), 16, 16)[0]
    rate_err = (n_tr / n_model - 1.0) * 100.0

    # The model's trim runs at the corner's parameters, not at 27 C and 1.8 V as the transistor
    # trim does. The nonlinearity fit has its gain and offset free, so that does not move it.
    trim = model_trim(image, folder, params)
    points = readings(image, folder, params, trim)
    inl = {s: host.inl_pct(points[s]) for s in (1, 0)}
    errors = [(a, b, (b - a) / abs(a) * 100) for s in (1, 0) for a, b in points[s]]
    with open(folder / "model_readings.csv", "w") as f:
        f.write("applied_a,read_a,error_pct\n")
        for a, b, e in errors:
            f.write(f"{a:.6e},{b:.6e},{e:.4f}\n")

    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    print(f"period_p1n_transistors_clocks = {n_tr}")
    print(f"period_p1n_model_clocks = {n_model}")
    print(f"rate_err_pct = {rate_err:.3f}")
    print(f"code_p = {trim.code_p}")
    print(f"code_n = {trim.code_n}")
    print(f"inl_p_pct = {inl[1]:.4f}")
    print(f"inl_n_pct = {inl[0]:.4f}")
    print(f"inl_pct = {max(inl.values()):.4f}")
    for a, _, e in errors:
        name = ("p" if a > 0 else "n") + f"{abs(a) * 1e12:.0f}pa"
        print(f"read_err_{name}_pct = {e:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError, subprocess.SubprocessError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        sys.exit(1)
