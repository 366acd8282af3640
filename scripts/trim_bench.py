"""trim bench (command): the production trim on transistors, and readings with what it stores."""
from __future__ import annotations

import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
from channel import ROOT, host  # noqa: E402

I_TRIM = 5e-9
READ_CURRENTS = (10e-9, -10e-9, 1e-9, -1e-9)
RESET_TABLE = ROOT / "benches" / "reset_table.inc"

# supply and temperature points of --pvt (V, C)
POINTS = ((1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85))
POOL = 4
LIMITS = ROOT / "signoff" / "litint.limits.toml"
FIGURES = ("gain_err_p1n_pct", "gain_err_n1n_pct", "gain_err_p10n_pct", "gain_err_n10n_pct",
           "gain_mismatch_pct")


def offset_deck(code: int) -> str:
    b = " ".join(channel.bits(code))
    return f"""* litint trim bench: offset at 27 C, 1.8 V (clock stopped, one reset from PWL)
.include {os.environ['SIGNOFF_HEADER']}
.temp 27
.param vdd=1.8
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/litint_afe.spice
.include {RESET_TABLE}
.option klu
Vdd vdd 0 {{vdd}}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
Cdet in vref 20p
Rdet in vref 1G
* From rest the channel sits in the autozero's phases with SETTLE high, as the sequencer holds it
* before its first autozero, so the gap is spent there too: no ramp precedes it.
Vaz paz_s 0 pwl(0 {{vdd}} {{t_gap+t_az}} {{vdd}} {{t_gap+t_az+2n}} 0)
Vrs prst_s 0 pwl(0 {{vdd}} {{t_rst}} {{vdd}} {{t_rst+2n}} 0)
Vin pint_s 0 pwl(0 0 {{t_gap+t_az+t_hold}} 0 {{t_gap+t_az+t_hold+2n}} {{vdd}})
Vset settle_s 0 pwl(0 {{vdd}} {{t_gap+t_sample}} {{vdd}} {{t_gap+t_sample+2n}} 0)
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Rset settle_s settle 1k
Vone one_s 0 {{vdd}}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint settle {b} {b} chi clo 0 0 vdd 0 litint_afe
Cchi chi 0 10f
Cclo clo 0 10f
.control
tran 1u 5.2m
meas tran t_integrate when v(prst)=0.9 fall=1
meas tran v1 find v(xafe.out) at=0.1m
meas tran v2 find v(xafe.out) at=5.1m
let r_ioff = -1e-12*(v2 - v1)/5e-3
echo "integrate_from = $&t_integrate"
echo "ioff = $&r_ioff"
.endc
.end
"""


def offset_from_log(log: str) -> float:
    """The offset current of the offset deck's log; its window must lie in integrate."""
    start = re.search(r"(?m)^integrate_from = (\S+)", log)
    m = re.search(r"(?m)^ioff = (\S+)", log)
    if not start or not m:
        raise RuntimeError("the offset run printed no 'integrate_from =' or 'ioff ='")
    if not float(start.group(1)) < 0.1e-3:
        raise RuntimeError(f"integrate starts at {start.group(1)} s, after the offset window")
    return float(m.group(1))


def pair(folder: Path, name: str, code_p: int, code_n: int) -> tuple[int, int]:
    """+5 nA and -5 nA at 27 C, 1.8 V: one period each."""
    n_p, n_n = channel.run_currents(folder, name, (I_TRIM, -I_TRIM), code_p, code_n,
                                    temp=27, vdd=1.8)
    return n_p, n_n


def trim_part(i_off: float, n_p: int, n_n: int, code_p: int, code_n: int) -> host.Trim:
    """The stored constants from the trim's periods and offset."""
    sign_0 = 1 if i_off > 0 else 0
    n_s = n_p if sign_0 else n_n
    q_ramp = abs((I_TRIM if sign_0 else -I_TRIM) + i_off) * (n_s * host.T_CLK - host.T_DEAD_NOM)
    # with no offset at all the zero-input period never ends: no count, as past OVF
    n_0 = host.zero_count(i_off, q_ramp) if i_off else None
    return host.solve_trim(I_TRIM, n_p, n_n, n_0, sign_0, code_p, code_n)


def reading_errors(trim: host.Trim, readings) -> dict[str, float]:
    """Gain error in % of each reading, as magnitude (a -1 nA input read as -1.02 nA is +2 %):
    readings are (applied current A, period clocks)."""
    err = {}
    for i_in, n in readings:
        sign = 1 if i_in > 0 else 0
        magnitude = (1 if sign else -1) * trim.reading(n, sign)
        err[channel.tag(i_in)] = (magnitude - abs(i_in)) / abs(i_in) * 100.0
    return err


def mismatch(err: dict[str, float]) -> float:
    """Positive minus negative error, the larger in size of 1 nA and 10 nA."""
    return max((err["p1n"] - err["n1n"], err["p10n"] - err["n10n"]), key=abs)


def point_name(vdd: float, temp: float) -> str:
    """A supply and temperature as figures name them: 1.62 V and -40 C is 1v62_m40c."""
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{volts}_{'m' if temp < 0 else ''}{abs(temp):g}c"


def point_figures(trim: host.Trim, periods) -> dict[str, float]:
    """The four reading errors and the mismatch from periods at READ_CURRENTS, in that order."""
    periods = list(periods)
    if len(periods) != len(READ_CURRENTS) or any(n is None for n in periods):
        raise ValueError(f"{periods!r} is not one period at each of {len(READ_CURRENTS)} currents")
    err = reading_errors(trim, zip(READ_CURRENTS, periods))
    figures = {f"gain_err_{k}_pct": v for k, v in err.items()}
    figures["gain_mismatch_pct"] = mismatch(err)
    return figures


def bars(text: str) -> dict[str, tuple[float, float]]:
    """(min, max) of the rows that judge the trim's figures, from the limits file."""
    found = {}
    for row in tomllib.loads(text).get("spec", []):
        name = row.get("figure", "").removeprefix("trim.")
        if name in FIGURES:
            if "min" not in row or "max" not in row:
                raise ValueError(f"the row {row.get('name')!r} lacks a min or a max")
            found[name] = (float(row["min"]), float(row["max"]))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no row judges {', '.join(missing)}")
    return found


def outside(point: str, figures: dict[str, float], limits) -> list[str]:
    """One line for each figure of the point outside its row's bars."""
    lines = []
    for name in FIGURES:
        low, high = limits[name]
        value = figures[name]
        if not low <= value <= high:
            lines.append(f"outside {point}: {name} {value:+.3f} % against {low:g} to {high:g} %")
    return lines


def table_line(point: str, figures: dict[str, float]) -> str:
    return f"{point:<10}" + "".join(f"{figures[name]:>+10.3f}" for name in FIGURES)


TABLE_HEAD = f"{'point':<10}" + "".join(f"{head:>10}" for head in
                                         ("+1 nA %", "-1 nA %", "+10 nA %", "-10 nA %", "p-n %"))


def main(argv: list[str]) -> int:
    if argv not in ([], ["--pvt"]):
        raise ValueError(f"arguments {argv!r}: the only one is --pvt")
    pvt = bool(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    limits = bars(LIMITS.read_text()) if pvt else None

    # swings and offset at code 16, 27 C and 1.8 V
    # A zero-input period (0.3 s or more) is not simulated: the clock-stopped offset gives the
    # count that the tester would store.
    n_p16, n_n16 = pair(folder, "trim_code16", 16, 16)
    i_off = offset_from_log(channel.ngspice(folder, "trim_offset", offset_deck(16)))

    # codes nearest 0.300 V, then the pair at those codes
    v_p16 = host.effective_swing(I_TRIM + i_off, n_p16)
    v_n16 = host.effective_swing(-I_TRIM + i_off, n_n16)
    code_p = host.choose_code(v_p16, 16)
    code_n = host.choose_code(v_n16, 16)
    n_p, n_n = pair(folder, "trim_codes", code_p, code_n)

    # stored constants
    trim = trim_part(i_off, n_p, n_n, code_p, code_n)

    # readings with them, one transient a point: the corner's own, and with --pvt each of POINTS
    runs = {"readings": {}}
    if pvt:
        runs |= {point_name(vdd, temp): {"vdd": vdd, "temp": temp} for vdd, temp in POINTS}
    with ThreadPoolExecutor(max_workers=min(POOL, len(runs))) as pool:
        jobs = {name: pool.submit(channel.run_currents, folder, name, READ_CURRENTS,
                                  code_p, code_n, **over)
                for name, over in runs.items()}
    periods, failed = {}, []
    for name, job in jobs.items():
        try:
            periods[name] = job.result()
        except (RuntimeError, ValueError, OSError) as exc:
            failed.append(f"{name}: {exc}")

    print(f"ioff_trim_pa = {i_off * 1e12:.3f}")
    print(f"swing_p16_mv = {v_p16 * 1e3:.2f}")
    print(f"swing_n16_mv = {v_n16 * 1e3:.2f}")
    print(f"code_p = {code_p}")
    print(f"code_n = {code_n}")
    print(f"g_p = {trim.g_p:.5f}")
    print(f"g_n = {trim.g_n:.5f}")
    print(f"i0_pa = {trim.i_0 * 1e12:.3f}")

    if "readings" in periods:
        n_read = periods.pop("readings")
        err = reading_errors(trim, list(zip(READ_CURRENTS, n_read)))
        for (i_in, n) in zip(READ_CURRENTS, n_read):
            print(f"period_{channel.tag(i_in)}_clocks = {n}")
        for k, v in err.items():
            print(f"gain_err_{k}_pct = {v:.4f}")
        print(f"gain_mismatch_pct = {mismatch(err):.4f}")
        print(f"gain_err_max_pct = {max(abs(v) for v in err.values()):.4f}")

    # the supply and temperature points: figures, then a line each, then those out of bars
    table, out = [], []
    for point, n_read in periods.items():
        figures = point_figures(trim, n_read)
        for name in FIGURES:
            print(f"{name}_{point} = {figures[name]:.4f}")
        table.append(table_line(point, figures))
        out += outside(point, figures, limits)
    if table:
        print(f"pvt {TABLE_HEAD}")
        for line in table + out:
            print(f"pvt {line}")

    for line in failed:
        print(f"trim bench: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        print(f"trim bench: {exc}", file=sys.stderr)
        sys.exit(1)
