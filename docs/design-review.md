# litint design review table

The faults found in the plan (the design review of the plan, DR-1 to DR-11) and the cases of a
second review of the plan and the specification (issue 4, cases 1 to 4), each with the test or run
that shows it handled, its result and the run that made it. "Schematic" means litint_afe's
transistors as written in spice/, simulated through `signoff`; no figure here comes from a layout
or a model (neither exists yet). The figures are from `signoff run signoff/litint.toml` of this
commit's tree (2026-12-23) unless a row names another run.

## DR-1 to DR-11

| finding | test or run | result | run |
|---|---|---|---|
| DR-1 dead time misstated | t_d,nom = (38 + 2.5) clocks + 0.30 us (comparator) + 1.17 us (loop) is one constant in host/litint_host.py; the sequencer bench checks that PHI_RST falls 38 clocks after every latch | tb: 520 checks passed, 0 failed; the 0.30 and 1.17 us are from the cmp and stab benches at tt before S_fb was widened (the loop delay is now 1.04 us at tt). **Not shown yet:** a block bench printing measured dead time minus t_d,nom at each corner (on the pending list) | `make tb`; `signoff sim ... cmp/stab --corner tt` (schematic) |
| DR-2 16-bit count | WRAPS[7:0] latched with COUNT, OVF at 2^24 clocks; N = WRAPS 2^16 + COUNT - COUNT_prev, signed | tb checks periods of 2^16-1, 2^16+1, 2^17+1 clocks, a wrap on the latch edge and one edge before it, 255 wraps without OVF and 256 with; host tests check the same identity | `make tb`, `make host-test` |
| DR-3 OUT parked at the trip point | preset step in the sequencer and litint_integ; comparators armed after reading 0, a high comparator within K_ARM clocks of integrate start counts as its own pulse | conv: 0 wrong-sign pulses and no 20 us gap at +/-1 uA at tt, ss_cold, ff_hot; startup at +10 nA and -10 nA: first right-sign pulse after 37.7, 41.4 and 34.3 us (tt, ss_cold, ff_hot), no wrong-sign pulse first; vg from the ramp start: 0.63, 0.56 and 1.35 mV | conv, startup, vg (schematic) |
| DR-4 leakage into X | S_az is a T-switch with its middle at VTR, X-side device L = 0.5 um, minimal diffusions, gmin 1e-15 S so that ngspice's own conductance is not taken for leakage | vg with full +/-10 pA ramps (phases from PWL, clock stopped) at every corner: at +/-10 pA 0.26/0.18 mV (tt), 0.34/0.49 mV (ss_cold), 1.35/0.45 mV (ff_hot); the +10 pA ramp at ff_hot, against a -5.7 pA offset, takes about 70 ms. The model's I_x parameter is not built yet | vg (schematic) |
| DR-5 autozero point is not the ramp start | stab prints A over OUT 0.6-0.85 and 0.95-1.2 V; offset prints OUT - VREF after the preset and 10 us into the ramp | A = 81.2, 79.8, 76.7 dB (tt, ss_cold, ff_hot): under the 80 dB budget at ss_cold and ff_hot; OUT - VREF at the end of the preset -0.06, -0.05, -0.05 mV and 10 us into the ramp 0.22, -0.32, -0.43 mV | stab, offset (schematic) |
| DR-6 count staircase | CLK 8 MHz, WRAPS keeps the range | host test with a known period; the model, which must count the same clock, is not built yet | `make host-test` |
| DR-7 noise budget missed flicker | noise bench prints every term with the kit's flicker, no credit for autozeroing | 343 fA rms at tt (an estimate from .noise): 1 GOhm 53, IN reset 102, autozero sample 250, ramp 203, comparator and threshold 30, count 2 fA; over the 150 fA limit, on the pending list | noise (schematic, tt) |
| DR-8 polarity mismatch | trim bench prints both polarities at 1 and 10 nA at each corner; offset at each corner | after trim, +1/-1 nA: 0.87/-0.30 % (tt), 1.54/-2.94 % (ss_cold), 0.21/-0.05 % (ff_hot); +10/-10 nA: 0.68/0.27, 1.94/-2.006, -0.15/-0.16 %; P-N 1.17, 4.48, 0.25 %: missed at tt and ss_cold, on the pending list; offset -0.017, 0.038, -5.68 pA | trim, offset (schematic) |
| DR-9 zero-input period not simulable | trim takes I_0 from the clock-stopped slope of OUT at 27 C and converts it to the count the tester would store (host.zero_count); no zero-input period is simulated | done in every trim run; each trim's runs are in its run folder; bench_times.py prints their times in CI | trim (schematic) |
| DR-10 cmp_lo's sense | both comparators take INP = OUT; the cmp deck sweeps OUT up and down through both thresholds at 1 and 10 mV/us | sense_errors = 0 and extra_edges = 0 at tt, ss_cold and ff_hot; delay at 1 mV/us 0.25 to 0.42 us | `make cmp-corners` (schematic) |
| DR-11 S_rin at ss_cold | low-Vt S_rin (R_on ~ 0.6 kOhm); S_rf and S_fb widened to W = 8 after the first full run showed a 6.4 mV preset residue at ss_cold | OUT - VREF at the end of the preset at ss_cold: -6.4 mV before the widening, -0.05 mV after; conv and vg at ss_cold pass | offset, conv, vg (schematic) |

## Second review (issue 4)

| case | status | test or run |
|---|---|---|
| 1. The nonlinearity row cannot see the loop-delay drift | not built yet: the model and its row are on the pending list, whose entry carries the rule that the model takes the loop delay (and the comparator delay) from block benches at each corner as parameters, not the host's nominal constant. The loop delay measured here is 1/(2 pi f_int): 1.04 us at tt (f_int 153 kHz), 0.89 us at ss_cold (179 kHz), 1.20 us at ff_hot (133 kHz): a 0.31 us spread, twice the 0.15 us budget, as the case predicted | stab (schematic) |
| 2. Polarity mismatch at 10 nA and one clock phase | still open, listed: the trim bench measures the mismatch at 1 nA and at 10 nA and the row takes the larger; it misses at tt (1.17 %) and ss_cold. The clock-phase sampling (32 MHz, or periods at several phases) is on the pending list | trim (schematic) |
| 3. Trim computes the gains before the offset | fixed: host.solve_trim takes I_0 first and solves G+ and G- so that the full formula, with its I_0 subtraction, reads +5 nA, -5 nA and 0 | tests/test_host.py: a part with +/-30 pA offset reads +/-1 nA with no polarity split (the old order splits them by 1.2 %) |
| 4. WRAPS and dCOUNT count a wrap twice | fixed: N = WRAPS 65536 + COUNT - COUNT_prev with a signed difference, stated in the RTL header and host/; a wrap on the latch edge belongs to the next period | tb (wrap on and one edge before the latch edge); host tests (COUNT_prev 65000, COUNT 1904, WRAPS 1 gives 2440) |
