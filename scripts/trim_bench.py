"""trim bench (command): the production trim on transistors, then readings at the corner.

The tester's steps, on the corner's process, with host/litint_host.py doing the sums:
  at 27 C and 1.8 V
    1. one period at +5 nA and at -5 nA with both tap codes at 16: each polarity's swing
    2. the offset from the clock-stopped slope of OUT after one reset (DR-9: a zero-input period
       is not simulated; the count the tester would store comes from it)
    3. each code chosen nearest 0.300 V; one period at +5 nA and -5 nA at those codes
    4. G+, G- and I_0 so that the host formula reads +5 nA, -5 nA and 0
  at the corner's supply and temperature, with the codes and constants stored
    5. one period each at +10 nA, -10 nA, +1 nA, -1 nA: the reading errors
Each step is one ngspice process (litint_afe with the co-simulated sequencer, scripts/channel.py),
run one after another. Exits non-zero when a run fails or a period is missing.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
from channel import ROOT, host  # noqa: E402

I_TRIM = 5e-9
READ_CURRENTS = (10e-9, -10e-9, 1e-9, -1e-9)


def offset_deck(code: int) -> str:
    b = " ".join(channel.bits(code))
    return f"""* litint trim bench: offset at 27 C, 1.8 V (clock stopped, one reset from PWL)
.include {os.environ['SIGNOFF_HEADER']}
.temp 27
.param vdd=1.8
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/litint_afe.spice
Vdd vdd 0 {{vdd}}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
Cdet in vref 20p
Rdet in vref 1G
Vaz paz_s 0 pwl(0 {{vdd}} 2.5u {{vdd}} 2.502u 0)
Vrs prst_s 0 pwl(0 {{vdd}} 4.625u {{vdd}} 4.627u 0)
Vin pint_s 0 pwl(0 0 2.625u 0 2.627u {{vdd}})
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Vone one_s 0 {{vdd}}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint {b} {b} chi clo litint_afe
Cchi chi 0 10f
Cclo clo 0 10f
.control
tran 1u 5.2m
meas tran v1 find v(xafe.out) at=0.1m
meas tran v2 find v(xafe.out) at=5.1m
let r_ioff = -1e-12*(v2 - v1)/5e-3
echo "ioff = $&r_ioff"
.endc
.end
"""


def pair(folder: Path, name: str, code_p: int, code_n: int) -> tuple[int, int]:
    """+5 nA and -5 nA at 27 C, 1.8 V: one period each."""
    n_p, n_n = channel.run_currents(folder, name, (I_TRIM, -I_TRIM), code_p, code_n,
                                    temp=27, vdd=1.8)
    return n_p, n_n


def trim_part(i_off: float, n_p: int, n_n: int, code_p: int, code_n: int) -> host.Trim:
    """The stored constants from the trim's periods and offset (steps 2 and 4)."""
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


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])

    # 1. and 2. at code 16
    n_p16, n_n16 = pair(folder, "trim_code16", 16, 16)
    log = channel.ngspice(folder, "trim_offset", offset_deck(16))
    m = re.search(r"(?m)^ioff = (\S+)", log)
    if not m:
        raise RuntimeError("the offset run printed no 'ioff ='")
    i_off = float(m.group(1))

    # 3. codes nearest 0.300 V, then the pair at those codes
    v_p16 = host.effective_swing(I_TRIM + i_off, n_p16)
    v_n16 = host.effective_swing(-I_TRIM + i_off, n_n16)
    code_p = host.choose_code(v_p16, 16)
    code_n = host.choose_code(v_n16, 16)
    n_p, n_n = pair(folder, "trim_codes", code_p, code_n)

    # 4. constants
    trim = trim_part(i_off, n_p, n_n, code_p, code_n)

    # 5. readings at the corner, one transient
    n_read = channel.run_currents(folder, "readings", READ_CURRENTS, code_p, code_n)
    err = reading_errors(trim, list(zip(READ_CURRENTS, n_read)))

    print(f"ioff_trim_pa = {i_off * 1e12:.3f}")
    print(f"swing_p16_mv = {v_p16 * 1e3:.2f}")
    print(f"swing_n16_mv = {v_n16 * 1e3:.2f}")
    print(f"code_p = {code_p}")
    print(f"code_n = {code_n}")
    print(f"g_p = {trim.g_p:.5f}")
    print(f"g_n = {trim.g_n:.5f}")
    print(f"i0_pa = {trim.i_0 * 1e12:.3f}")
    for (i_in, n) in zip(READ_CURRENTS, n_read):
        print(f"period_{channel.tag(i_in)}_clocks = {n}")
    for k, v in err.items():
        print(f"gain_err_{k}_pct = {v:.4f}")
    print(f"gain_mismatch_pct = {mismatch(err):.4f}")
    print(f"gain_err_max_pct = {max(abs(v) for v in err.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        print(f"trim bench: {exc}", file=sys.stderr)
        sys.exit(1)
