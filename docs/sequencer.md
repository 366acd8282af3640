# litint sequencer

litint_seq (`rtl/litint_seq.sv`) runs the reset of the integrator and measures the time between
pulses. While the integrator ramps, the sequencer watches the two comparators through two-flop
synchronisers. When an armed comparator reads 1, it latches a free-running 16-bit clock counter
(COUNT), the number of counter wraps since the previous pulse (WRAPS) and the sign, raises VALID
for one clock, and steps through gap, autozero, hold and preset before the next ramp starts. The
host turns two successive latches into a period and then into a current.

The gain stage's load takes its gate from a sampled bias, which follows VBP while SETTLE is high
and is held on the gate's own capacitance while SETTLE is low. SETTLE is high through the gap and
the first N_SAMPLE clocks of every autozero, so the bias is refreshed once a period and the rest
of autozero stores what the held gate carries. After a reset the sequencer first runs a settle
step with SETTLE high, so that the bias chain and the load's gate come up before the first
autozero.

The count clock is 32 MHz (31.25 ns), and every step is a parameter in clocks.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | count clock, 32 MHz |
| rst_n | in | 1 | reset, low active, asserted asynchronously and released through two flops |
| pd | in | 1 | power-down, high active: holds the channel as rst_n low does, released the same way |
| test | in | 2 | self-test pump: 01 into IN, 10 out of IN, 00 and 11 off |
| cmp_hi | in | 1 | litint_cmp_hi, high when OUT is above VTH_HI (negative input current) |
| cmp_lo | in | 1 | litint_cmp_lo, high when OUT is below VTH_LO (positive input current) |
| phi_az | out | 1 | S_az closed (X tied to OUT) |
| phi_rst | out | 1 | S_rin and S_rf closed (IN and F held at VREF) |
| phi_int | out | 1 | S_fb closed (Cf in the loop) |
| settle | out | 1 | the load's gate sampled from VBP |
| pump_in | out | 1 | the pump's plate B on IN (0 at rest) |
| pump_ref | out | 1 | the pump's plate B on VREF (1 at rest) |
| pump_a | out | 1 | the pump's plate A on VRH, else on VREF (0 at rest) |
| sign | out | 1 | 1 for a cmp_lo pulse, 0 for a cmp_hi pulse |
| valid | out | 1 | high for exactly one clock after each latch edge |
| ovf | out | 1 | the period in progress has overflowed WRAPS |
| count | out | 16 | the counter as it stood at the latch edge |
| wraps | out | 10 | counter wraps in the period that the latch ends |

SIGN, COUNT and WRAPS hold from one latch edge to the next, and the host reads them with OVF
while VALID is high. Every output is a flop, so no decode glitch reaches the switches.

| parameter | default | meaning |
|---|---|---|
| N_GAP | 4 | gap, clocks |
| N_AZ | 384 | autozero, clocks |
| N_HOLD | 4 | hold, clocks |
| N_PRESET | 64 | preset, clocks |
| N_SETTLE | 128 | settle step after a reset, clocks |
| N_WAKE | 384 | settle step after a power-down, clocks |
| N_SAMPLE | 160 | clocks of each autozero with SETTLE high; at most N_AZ / 2, checked at elaboration |
| K_ARM | 16 | reads after integrate starts in which a 1 counts without arming |
| COUNT_WIDTH | 16 | counter and COUNT width |
| WRAPS_WIDTH | 10 | WRAPS width |
| N_PUMP | 16 | pump period, clocks; 16 or more, checked at elaboration |

## Reset sequence

| step | clocks | at 32 MHz | PHI_INT | PHI_AZ | PHI_RST | SETTLE | what happens |
|---|---|---|---|---|---|---|---|
| integrate | to a pulse | | 1 | 0 | 0 | 0 | OUT ramps from VREF |
| gap | 4 | 0.125 us | 0 | 0 | 0 | 1 | S_fb opens before anything else closes, the load's gate follows VBP |
| autozero | 384 | 12 us | 0 | 1 | 1 | 1 for 160 clocks, then 0 | X settles at the trip point, Cf is cleared with both plates at VREF |
| hold | 4 | 0.125 us | 0 | 0 | 1 | 0 | S_az opens first, IN still held |
| preset | 64 | 2 us | 1 | 0 | 1 | 0 | S_fb closes, so F = OUT = VREF before the ramp |

The latch edge is the clock edge on which the integrate step ends. PHI_RST falls 456 clocks
(14.25 us) after it, and the next ramp starts there. SETTLE rises on the latch edge and falls
164 clocks (5.125 us) after it, which leaves 224 clocks of autozero with the gate held.

The decks that run the phases from PWL sources instead of the co-simulated sequencer take these
lengths in seconds from `benches/reset_table.inc`, which `scripts/gen_seq_params.py` writes from
the RTL's parameter defaults together with the host's constants. Its names are t_clk, t_gap,
t_az, t_sample, t_hold and t_pre, with the sums t_rst (gap to the end of preset) and t_rst_az
(a reset from rest, which starts in autozero).

## Latencies

A comparator edge reaches the latch on the third rising clock edge after it: two synchroniser
flops, then the registered detect. That is 2 to 3 clocks (62.5 to 93.75 ns) with the edge's
phase, 2.5 clocks on average, and one clock more when the edge falls in the first flop's
aperture. From a comparator edge to the start of the next ramp we therefore lose 458.5 clocks
(14.33 us) on average.

A comparator that is still high when integrate starts pulses at the first read of integrate, one
clock after PHI_RST falls. The shortest period is therefore 457 clocks (14.28 us), and an input
that keeps a comparator high through the whole reset (overrange) pulses at that period.

## Period identity

COUNT is the counter's value before the latch edge's own increment. WRAPS counts the wraps
(0xFFFF to 0) made on the edges from the previous latch edge up to, but not including, this
one, so a wrap made on a latch edge belongs to the next period. The period in clocks is then

    N = WRAPS * 65536 + COUNT - COUNT_prev

with COUNT - COUNT_prev a signed difference. For example COUNT_prev = 5, WRAPS = 1 and
COUNT = 4 give N = 65535, and COUNT_prev = 65000, WRAPS = 1 and COUNT = 1904 give N = 2440.

## Dead time

The host reads I = sign G Cf 0.3 V / (N T_clk - t_d,nom) - I_0. Photocurrent is lost from the
threshold crossing until PHI_RST falls, so

    t_d,nom = (N_GAP + N_AZ + N_HOLD + N_PRESET + 2.5) T_clk + T_CMP_NOM + T_LOOP_NOM
            = 458.5 x 31.25 ns + 0.35 us + 0.79 us = 15.468 us

where T_CMP_NOM and T_LOOP_NOM are the comparator's and the integrating loop's nominal delays at
tt. The host, the model and the trim all take this one value from `host/litint_host.py`. Its
clock counts come from `host/litint_seq_params.py`, which `scripts/gen_seq_params.py` writes from
the parameter defaults in the RTL. We chose a committed, generated module over reading the RTL at
run time because the host maths also runs on the production tester, where the RTL is not
installed. After a parameter change, run `make seq-params`; a test fails while the module or
the reset table is stale, and the generator stops on a parameter that is missing or not a plain
decimal.

A period no longer than t_d,nom (494 clocks or fewer) has no integrating time left. The host
then returns an overrange reading of the pulse's sign instead of a current. At +/-1 uA the
period is only some 20 clocks longer than the reset, so it reads as overrange.

## OVF

A period overflows when it needs a 1024th wrap. On the edge that would make it, WRAPS of the
period in progress stays at 1023 and OVF rises. OVF stays high through the VALID that ends that
period and falls one clock after the latch edge, together with VALID. Whether a period overflows
depends on where the counter stood when it began (it does when N > 2^26 - 1 - COUNT_prev). Every
period of 2^26 clocks (2.097 s) or more overflows, and none of 1023 x 65536 clocks (2.095 s) or
fewer does. With one nominal ramp of 0.3 pC, OVF marks an input below 0.14 pA.

The host reads a period that ended with OVF = 1 as underrange. Its COUNT is still valid and
starts the next period. At 27 C the zero-input period is usually far past OVF (about 15 s at an
offset of 0.02 pA), so the tester stores no zero-input count and the trim takes I_0 = 0.

## Arming

A comparator is armed once it has read 0 in integrate, and every pulse disarms both. A pulse is
a synchronised 1 in integrate from an armed comparator, or any 1 during the first K_ARM + 1
reads of integrate (the read at integrate start and 16 more, 0.53 us). This is what lets a
comparator that stays high through the reset pulse once per sequence with its own sign. Note
that the first read of integrate already arms a comparator that reads 0, so only that first
read depends on the window.

The first read of integrate is taken on the edge one clock after PHI_RST falls and, through the
synchroniser, sees the comparator as it was about one clock before PHI_RST fell. If both
comparators make a pulse on the same clock, cmp_lo wins (SIGN = 1). OUT cannot be above VTH_HI
and below VTH_LO at once, so in a tie one comparator is stale, and the fixed choice keeps the
outcome defined.

## Reset behaviour

While rst_n is low the outputs hold autozero with SETTLE high (PHI_AZ = PHI_RST = SETTLE = 1,
PHI_INT = 0), and VALID, OVF, SIGN, COUNT, WRAPS and the counter are 0. rst_n is released
through two flops. The counter leaves reset on the second clock edge after rst_n rises and
counts from the third. The settle step then holds the same outputs for 128 clocks, a whole
autozero of 384 clocks follows with SETTLE high for its first 160, then hold and preset, and
PHI_RST falls on the 582nd edge after rst_n rises (581 to 582 clocks, 18.16 to 18.19 us).

| from the rst_n rise | clocks | PHI_INT | PHI_AZ | PHI_RST | SETTLE |
|---|---|---|---|---|---|
| synchroniser | 1 to 2 | 0 | 1 | 1 | 1 |
| settle | 128 | 0 | 1 | 1 | 1 |
| autozero | 384 | 0 | 1 | 1 | 1 for 160 clocks, then 0 |
| hold | 4 | 0 | 0 | 1 | 0 |
| preset | 64 | 1 | 0 | 1 | 0 |

The first period after a release is special. COUNT_prev is the counter's 0, which sits one
clock into the settle step, where a regular period starts at its gap, so the first period is
123 clocks (N_SETTLE - 1 - N_GAP) long and would read about 8 % low at 10 nA. The host
therefore takes no reading from the first latch after RST_N and only uses its COUNT to start the
next period.

## Power-down

pd high holds the channel exactly as rst_n low does: it is combined with rst_n into the
asynchronous reset of the same two-flop synchroniser, so the outputs go to their reset levels at
once and pd's release restarts the counter, WRAPS, OVF and arming as rst_n's does. The host
drops the first latch after pd as after rst_n. One flop remembers that the hold came from pd (it
is set asynchronously by pd and cleared by rst_n low or at the end of the settle step). The
settle step after a power-down then lasts N_WAKE (384) clocks instead of N_SETTLE, because the
bias lines and the load's held gate come back from the rails; PHI_RST falls on the 838th edge
after pd falls.

## Self-test pump

With test at 01 or 10 the pump moves one packet every N_PUMP clocks, only in integrate. Its
period counter restarts at the first clock of each ramp, and test (through two flops) is taken
only at the start of each pump period, so a change of test reaches IN as whole packets. From the
ramp's start, in clocks of each 16-clock period:

| edge | pump_ref | pump_in | pump_a, test 01 | pump_a, test 10 |
|---|---|---|---|---|
| 7 | falls | | | |
| 8 | | rises | | |
| 9 | | | rises (packet into IN) | falls (packet out of IN) |
| 14 | | falls | | |
| 15 | rises | | | |
| 16 | | | falls | rises |

pump_in and pump_ref are never both high, and pump_a moves only on an edge where plate B stays
where it is. On the pulse's own clock the pump goes to rest (0, 1, 0) over three clocks in the
same order. Entering rst_n or pd moves all three at once; S_rin then holds IN.

## Verification

`make tb` runs the self-checking testbench in Icarus. It checks every step's length and order,
SETTLE in reset, through the settle step and in the gap and first N_SAMPLE clocks of each
autozero, the whole first autozero after the settle step, VALID and OVF timing, COUNT against its own counter and N against the edges between latches,
the latencies, arming, overrange and sign, periods of 2^16 - 1, 2^16 + 1 and 2^17 + 1 clocks,
and wraps on and one edge before the latch edge. A second sequencer with a 4-bit counter and the
full 10-bit WRAPS shows 1023 wraps without OVF and 1024 with it in 16 k clocks, since 2^26
clocks would take Icarus several minutes. It also checks pd against rst_n (the outputs and
the words after a pd pulse against those after an rst_n pulse, less the longer settle step) and
the pump: one pump_in pulse each N_PUMP clocks in integrate with test at 01 or 10 and none
otherwise, the break-before-make order, pump_a's level in each mode, a change of test reaching
the pump only at a period's start, and the pump at rest within 3 clocks of a pulse or of rst_n
or pd. `make cosim-smoke` runs the sequencer inside ngspice
through d_cosim and checks that PHI_RST falls t_rst (14.25 us) and SETTLE t_gap + t_sample
(5.125 us) after VALID, both taken from the reset table.

`make logic` runs the sign-off bench of the logic (scripts/logic_bench.py), two testbenches with
the real-number channel model (model/litint_afe_model.sv) as the sequencer's analog. The channel
testbench (tb/litint_channel_tb.sv) converts currents of both signs from 100 pA to 1 uA and checks
every step, SIGN against the input, the latch 2 to 3 clocks after the model's comparator edge,
N against the edges between latches and against the time between the model's crossings, a
counter wrap, OVF with a 4-bit counter, a reset in the middle of a ramp, SETTLE as above and the
first periods after a release, pd in the middle of a ramp, TEST 01 and 10 without a sensor,
and TEST switched on and off in the middle of a ramp. The reset test (tb/litint_reset_tb.sv) holds RST_N low from time
zero and counts the outputs, SETTLE among them, that are ever unknown from their first sample on.
