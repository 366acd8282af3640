# litint datasheet

litint is a hard macro for SKY130 (sky130A, 1.62 to 1.98 V, -40 to 85 C) that turns a photodiode
current of 10 pA to 10 nA, of either sign, into a pulse rate, and a digital sequencer that times
each pulse against a 32 MHz clock. It is meant for industrial flame and UV monitors, where the
sensor is a photodiode of about 20 pF with 1 GOhm of shunt resistance.

The input current is integrated on Cf = 1 pF by an autozeroed cascoded-inverter stage that holds
IN at VREF = 0.9 V. The stage's load takes its bias as a sample, held through each ramp, so the
autozero stores whatever noise the bias chain carried; with about 260 pF at the autozero node this keeps
a reading at 100 pA to about 140 fA rms. When OUT has moved 0.3 V from VREF, one of two comparators trips, the
sequencer latches its free-running counter, and a three-phase reset (autozero, hold, preset)
clears Cf and starts the next ramp from VREF. A positive current (into IN) ramps OUT down to
VTH_LO and ends with SIGN = 1; a negative current ramps OUT up to VTH_HI and ends with SIGN = 0.
The host computes the current from the time between two latches. The technique follows
"Ultra-low Current Measurements with Silicon-on-sapphire Integrator Circuits" (Culurciello, Kim,
Montanaro), section II for the integrator and its reset and equation 1 for the reading.


## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog and sequencer supply |
| IN | analog in | VREF +/- 2 mV | sensor input; the photodiode's other end goes to VREF |
| VREF | analog in | 0.9 V | reference and sensor return, from a low-impedance buffer (20 Ohm in the benches) |
| VRH | analog in | 1.35 V | top of the threshold ladder (100 Ohm in the benches) |
| IBIAS | analog in | 1 uA sourced into the pin | bias of every analog block |
| TRIM_P[4:0] | digital in, static | CMOS | tap code of VTH_HI = VREF + swing, which ends a negative input's ramp |
| TRIM_N[4:0] | digital in, static | CMOS | tap code of VTH_LO = VREF - swing, which ends a positive input's ramp |
| CLK | digital in | CMOS, 32 MHz | count and sequencer clock |
| RST_N | digital in | CMOS, low active | asserted asynchronously, released through two flops; release it after VDD is up. When RST_N rises with the supply, the sequencer starts while the supply is still rising: the first pulses can be overrange or of the wrong sign, and the first right one can come later than 60 us |
| PD | digital in | CMOS, high active | power-down: asserted asynchronously, released through two flops (Power-down) |
| TEST[1:0] | digital in | CMOS | self-test pump: 00 off, 01 into IN, 10 out of IN, 11 off (Self-test) |
| COUNT[15:0] | digital out | CMOS | the free-running counter as it stood at the latch |
| WRAPS[9:0] | digital out | CMOS | counter wraps in the period that the latch ends |
| SIGN | digital out | CMOS | 1 for a positive input (cmp_lo pulse), 0 for a negative one |
| VALID | digital out | CMOS | high for one clock after each latch; read COUNT, WRAPS, SIGN and OVF then |
| OVF | digital out | CMOS | the period that VALID ends needed a 1024th wrap (underrange) |

The tap code sets the swing as 255.5 mV + 2.9 mV x code (code 16: 301.9 mV). Note the naming of the
trim pins: they follow the threshold, not the input's sign, so the trim's code for positive inputs
goes to TRIM_N. The sequencer's ports and timing are described in the document *litint
sequencer*.

## Reading

Each latch gives COUNT, WRAPS and SIGN. Two successive latches give the period in clocks,

    N = WRAPS x 65536 + COUNT - COUNT_prev        (COUNT - COUNT_prev as a signed difference)

and the current is

    I = sign x G(sign) x Cf_nom x 0.3 V / (N x T_clk - t_d,nom) - I_0

with T_clk = 31.25 ns, Cf_nom = 1 pF, G+ and G- the stored gains and I_0 the stored zero reading.
Photocurrent is lost from the threshold crossing until the next ramp starts, so the dead time
t_d,nom is subtracted from the period:

    t_d,nom = (4 + 384 + 4 + 64 + 2.5) x 31.25 ns + 0.35 us + 0.79 us = 15.468 us

that is the reset's 456 clocks, the synchroniser's 2.5 clocks on average, and the nominal
comparator and loop delays. For example, at +1 nA with both codes at 16 a part latches about
10,200 clocks at tt, and 1 pF x 0.3 V / (10,200 x 31.25 ns - 15.468 us) = 0.99 nA before the
trim's gain.

The host's rules (host/litint_host.py, which also runs on the production tester):

- The first latch after RST_N gives no reading, since its period began at the reset's release.
  The first ramp starts about 18.2 us after RST_N rises: a 4 us settle step, in which the load's
  bias is charged, comes before the first whole autozero.
- A period of 494 clocks or fewer (no longer than t_d,nom) is overrange, with the pulse's sign.
- A period that ends with OVF = 1 is underrange (an input below about 0.14 pA), read as 0.
- One period is one reading. At 100 pA a period is 3 ms, at 10 pA 30 ms.

## Production trim

The trim runs at 27 C and 1.8 V, one part at a time, at the process of the part:

1. Apply +5 nA and -5 nA with both codes at 16 and take one period of each (after the first latch).
2. Store the zero-input count: the period at zero input, or none when it overflows. In
   simulation the zero-input period overflows at all three process corners, so I_0 = 0. A
   zero-input period (0.3 s or more) is not simulated; the offset comes from the slope of OUT
   with the clock stopped, converted to the count that the tester would see.
3. From each period, the effective swing |I + I_off| (N T_clk - t_d,nom) / Cf_nom; pick the code of
   each polarity whose swing is nearest 0.300 V.
4. Take one period at +5 nA and at -5 nA with the chosen codes, and solve G+, G- and I_0 so that the
   host reads +5 nA, -5 nA and 0 exactly.

`make trim` runs these steps on transistors (every leaf extracted) at each process corner, then
reads +/-1 nA and +/-10 nA with the stored constants at the corner's own supply and temperature
and at 1.62 and 1.98 V, each at -40 and 85 C. The trim holds at all twelve points: every reading
error is within +/-2 % and every polarity mismatch within +/-1 % (`make trim` of commit d427a26,
before the power-down and self-test devices were added, and not run again since; reading errors
in %, positive minus negative the larger in size of the 1 nA and 10 nA pairs):

| process | supply, temperature | +1 nA | -1 nA | +10 nA | -10 nA | positive minus negative |
|---|---|---|---|---|---|---|
| tt | 1.62 V, -40 C | +0.19 | +0.16 | +0.47 | +0.36 | +0.10 |
| tt | 1.62 V, 85 C | +0.25 | -0.24 | -0.36 | -0.78 | +0.49 |
| tt | 1.98 V, -40 C | +0.19 | +0.27 | +0.47 | +0.57 | -0.11 |
| tt | 1.98 V, 85 C | +0.24 | +0.02 | -0.36 | -0.47 | +0.22 |
| ss | 1.62 V, -40 C | +0.21 | +0.21 | +0.36 | +0.31 | +0.05 |
| ss | 1.62 V, 85 C | +0.25 | -0.08 | -0.47 | -0.73 | +0.33 |
| ss | 1.98 V, -40 C | +0.21 | +0.33 | +0.47 | +0.52 | -0.12 |
| ss | 1.98 V, 85 C | +0.25 | +0.03 | -0.47 | -0.62 | +0.22 |
| ff | 1.62 V, -40 C | +0.09 | +0.12 | +0.36 | +0.31 | +0.05 |
| ff | 1.62 V, 85 C | +0.19 | -0.47 | -0.36 | -0.93 | +0.66 |
| ff | 1.98 V, -40 C | +0.10 | +0.26 | +0.47 | +0.63 | -0.16 |
| ff | 1.98 V, 85 C | +0.19 | +0.04 | -0.36 | -0.41 | +0.15 |

The worst point is ff at 1.62 V and 85 C, where the negative polarity reads about 1 % low at
10 nA. The gain stage's A over the upper half of the swing is lowest there (What is not met).
The trim codes were 15/14 (tt), 4/3 (ss) and 28/27 (ff), positive/negative input.

## Power-down

PD high holds the channel as RST_N low does: the sequencer stops in its settle step with the
integrator in autozero and IN held at VREF through S_rin, and it sends no VALID. PD also turns the
analog blocks off. The bias block pulls IBIAS to VSS (so the 1 uA that the chip sources into the pin
flows to VSS), its PMOS gate lines to VDD and its NMOS gate lines to VSS. The integrator's
cascodes are then off, and the load's held gate follows VBP up through the sample switch. Both
comparators force their outputs low, and the ladder opens the switch at the foot of its string, so
the string and both thresholds float up to VRH. No switch was added on IN, X, F or VBPF.

What remains is leakage. With every trim bit at 1, the leakiest code, the current from VDD and VRH
in power-down is 0.09 nA at tt, 0.003 nA at ss_cold and 41 nA at ff_hot (limit 500 nA, the pd
bench on the extracted leaves).

PD's release restarts the counter, WRAPS, OVF and arming, as RST_N's release does. The settle
step after a power-down lasts 12 us (N_WAKE, 384 clocks) instead of 4 us, because the bias lines
and the load's held gate come back from the rails. The first ramp starts about 26.2 us after PD
falls. The host drops the first latch after PD, as it does after RST_N. Without that rule the
first period would span the power-down (0.1 s of PD would read about 3 pA at 10 nA).

| figure (wake bench, every leaf extracted) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| first reading after a wake at +/-10 nA against the next | +/-2 % | +1.02 % | +0.09 % | -0.45 % |
| PD falling to the second latch at +/-10 nA | 80 us (not met) | 107.9 us | 116.1 us | 101.0 us |
| V(IN) - V(VREF) in power-down, from 2 us after PD rises | 5 mV | 0.10 mV | 0.94 mV | 0.03 mV |

The 80 us for the second latch cannot be met within the reset's own timing. Even with no settle
step the first ramp would start 14.2 us after PD falls, and the second latch comes one 30 us ramp
and one whole 45.7 us period at 10 nA later, at about 90 us (What is not met).

PD's rise late in a ramp kicks IN by no more than a normal reset does. The pd bench on the
extracted leaves gives these largest excursions of IN from VREF:

| event | tt | ss_cold | ff_hot |
|---|---|---|---|
| normal reset | 43 mV | 22 mV | 9.6 mV |
| PD rising late in a ramp | 8.2 mV | 5.2 mV | 8.8 mV |
| wake | 5.2 mV | 9.6 mV | 5.8 mV |

## Self-test

TEST[1:0] = 01 or 10 runs a charge pump in the integrator core. Ct (1.5 x 1.5 um, 5.4 fF) is charged
to VRH - VREF (0.45 V) and emptied into IN once every 16 clocks, only while a ramp runs. That is
about 2.45 fC a packet, under 1 % of the ramp's 300 fC, and about 4.9 nA: into IN for 01, as a
positive sensor current, and out of IN for 10. The sequencer takes TEST at the start of each
16-clock pump period, so a change of TEST moves whole packets only. The pump's switch on IN sits
in an isolated p-well at VREF with half-size dummies, as S_rin does. With TEST at 00 or 11, plate B
is held at VREF and the switch on IN stays open, so the offset, noise and virtual-ground figures
hold as before.

Ct's absolute value moves by 15 to 20 % with the process, so a TEST reading cannot be judged
against a fixed window. The trim therefore stores one more pair of readings:

5. With the chosen codes and no sensor current, take one period with TEST = 01 and one with
   TEST = 10 and store their readings, R_T0+ and R_T0-, with the trim's constants.

In service, the host takes a TEST reading of each polarity with the sensor dark and compares it
with the stored one. The self-test passes when each reading has the stored reading's sign and is
within 10 % of it (SELF_TEST_WINDOW in host/litint_host.py). The channel's own drift of the TEST
reading over supply and temperature stays within 5 % (the rows below), so the window leaves
room for the sensor's dark current and for the reading's own spread.

| figure (selftest bench, every leaf extracted, untrimmed) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| TEST 01 reading at the corner against 27 C, 1.8 V | +/-5 % | 0.00 % | +0.42 % | -0.45 % |
| TEST 10 reading at the corner against 27 C, 1.8 V | +/-5 % | 0.00 % | +0.25 % | -0.12 % |
| TEST 01 / 10 readings at 27 C, 1.8 V | | 4.92 / -5.00 nA | 5.47 / -5.54 nA | 4.40 / -4.49 nA |

The selftest bench drives the pump's phases on the sequencer's timing from smooth sources (each
edge about 2 ns, cheaper to simulate than the co-simulated sequencer's) and takes each reading
from the ramp's length, as the host would read the period the sequencer latches. At
tt the corner's supply and temperature are 27 C and 1.8 V, so its figure compares one reading with
itself. Switching TEST on and off in the middle of a ramp moves whole packets only. In the wake
bench, TEST is switched against the 10 nA sensor for 8 us of the first ramp after the wake, whose
latch the host drops, and the reading after it is the sensor's again:

| figure (wake bench, every leaf extracted) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| first reading after the wake (and after TEST's window) against the next | +/-2 % | +1.02 % | +0.09 % | -0.45 % |
| wrong-sign pulses | 0 | 0 | 0 | 0 |

## Performance

The figures come from `signoff run signoff/litint.toml` in the CI run of this release (commit
c08a294), at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and
ff_hot (ff, 1.98 V, 85 C, low R and C). "Transistors" is the whole channel in ngspice with every
analog block extracted from its layout (capacitance only) and the sequencer co-simulated in
Icarus. "Model" is the real-number model, whose parameters come from block benches of the same
transistors at the same corner. The noise is an estimate from .noise, since ngspice has no
periodic noise analysis and its devices are silent in a transient.

| parameter | source | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| reading error after trim, +1 nA / -1 nA | transistors | +/-2 % | 0.19 / 0.18 % | 0.20 / 0.24 % | 0.19 / 0.02 % |
| reading error after trim, +10 nA / -10 nA | transistors | +/-2 % | -0.00 / -0.00 % | 0.42 / 0.37 % | -0.42 / -0.42 % |
| positive minus negative gain error after trim | transistors | +/-1 % | 0.01 % | 0.05 % | 0.17 % |
| nonlinearity, 10 pA to 10 nA, % of reading | model | 0.5 % | 0.10 % | 0.27 % | 0.37 % |
| model against transistors, pulse rate at +1 nA | model | +/-2 % | 0.07 % | 0.01 % | 0.07 % |
| offset current at zero input, before subtraction | transistors | +/-10 pA | 0.039 pA | 0.025 pA | 0.174 pA |
| virtual-ground excursion over full ramps | transistors | 2 mV | 0.39 mV | 0.38 mV | 0.45 mV |
| noise of one reading at 100 pA (estimate) | transistors | 150 fA rms | 139.6 fA | | |
| analog power, one period at +1 nA | transistors | 120 uW | 85.5 uW | | |
| untrimmed reading error at +/-1 nA, codes 16 | transistors | +/-20 % | -1.74 % | -12.0 % | +11.6 % |
| wrong-sign pulses at +/-1 nA and +/-1 uA | transistors | 0 | 0 | 0 | 0 |
| reset release after VDD is up (5 us after a 10 us supply ramp) to the first pulse at +/-10 nA | transistors | 60 us | 50.0 us | 53.4 us | 46.7 us |
| phase margin, integrating loop | transistors | 60 deg | 89.5 deg | 89.4 deg | 89.5 deg |
| phase margin, autozero loop: an estimate that counts S_az's feed-forward from X to OUT and reads high | transistors | 45 deg | 80.5 deg | 83.8 deg | 96.8 deg |
| gain stage A, worse half of the swing | transistors | | 79.7 dB | 77.7 dB | 79.8 dB |
| trim codes, positive / negative input | transistors | | 15 / 14 | 4 / 3 | 28 / 27 |

With five mismatch samples at tt, each trimmed on its own, the largest reading error was 0.17 to
0.20 %; with ten, the offset was 0.036 to 0.039 pA. At 85 C the offset stays under 0.18 pA on every
process corner. The sequencer was routed on sky130hd with 3.99 ns of setup and 0.084 ns of hold
slack at the slow and fast corners with a 5 % derate, and no route violation.

### Noise at 100 pA

The noise of one reading at 100 pA (T = 3 ms) is an estimate from .noise of the transistors at tt
(`noise`, every block extracted), term by term, in fA rms:

| term | what it is | fA |
|---|---|---|
| r1g | the sensor's 1 GOhm | 52.6 |
| in_reset | IN's reset sample, kT/C through the sensor's 20 pF | 96.0 |
| az | the autozero sample, V(X) - V(IN) when S_az opens, referred through C_IN = 26.5 pF | 59.2 |
| ramp | the gain stage during the ramp, up to the integrating loop's 270 kHz | 59.3 |
| cmp | the worse comparator and its threshold (43.2 and 17.1 uV) | 21.9 |
| quant | the 32 MHz count | 0.4 |
| total | rss | 139.6 |

Of the autozero term the input device gives 42.5 fA, S_az 26.1, S_rin 22.6, the load 18.8 and
the bias 9.8; of the ramp term the input device 53.9, the load 22.2 and the bias 11.1 (mostly
the cascode gates' legs). The load's gate is held during the ramp, so the bias mirrors that it
copies 25 times add nothing there.

### Plots

![Reading after trim against current, model, per corner](plots/reading_vs_current.png)

The reading after the production trim against the input current, from the model at each corner
(ten currents from 10 pA to 10 nA in steps of 1, 2 and 5, both polarities, one period each as the
host reads it). Below 100 pA the offset current shows, up to 0.56 % at +10 pA at tt and 0.46 % at
ff_hot. It is not subtracted at all, because the zero-input period at the trim's 27 C
overflows and the trim stores I_0 = 0.

![Gain errors after trim per corner, transistors](plots/gain_errors.png)

![Noise terms at 100 pA, estimate from .noise](plots/noise_terms.png)

The plots are made by `make plots` (scripts/plots.py) from the run's outputs and committed as
generated files.

## Layout

Every analog block is drawn on sky130A and passes DRC in KLayout and Magic and LVS in netgen; the
transistor figures above simulate their extracted netlists (capacitance only). The analog top that
joins them, with its pins and abstract, is not drawn yet, so the macro's final size and pin map
are still open.

| block | size | area | matching |
|---|---|---|---|
| litint_integ | 775.5 x 305.4 um | 236,790 um2 | switches beside their half-size dummies, guard rings on IN and X, 300 pF of MIM |
| litint_cmp_hi | 36.9 x 42.0 um | 1,547 um2 | input pair A B B A with end dummies, mirror and tail rows with dummies |
| litint_cmp_lo | 51.5 x 45.2 um | 2,329 um2 | as litint_cmp_hi, PMOS pair |
| litint_bias | 322.4 x 20.4 um | 6,571 um2 | 1 uA units in common-centroid rows, the reference diode at the NMOS row's centre |
| litint_ladder | 157.1 x 103.9 um | 16,320 um2 | 465 identical res_high_po units with dummy units and rows, decaps over the string |

The five blocks come to 0.264 mm2 before the top's wiring.

![litint_integ, the drawn integrator core](litint_integ.png)

![litint_cmp_hi, litint_cmp_lo, litint_bias and litint_ladder, left to right](litint_leaves.png)

## Long records on the model

These run on the model outside CI (`make model-records`), with the parameters that the model
bench extracted at the corner (`make model-records` of commit d427a26, not run again since the
modes were added; the model's behaviour with PD low and the pump at rest is unchanged).

| record | tt | ff_hot |
|---|---|---|
| zero-input period (the offset alone, first ramp after RST_N) | no latch within 2^26 clocks (OVF), so I_0 = 0 | 0.67 s at an offset of 0.18 pA |
| 1,000 periods at 100 pA with the sensor's noise: rms of the readings | 105.7 fA | 114.4 fA |
| the same, expected from the 1 GOhm and the reset kT/C of 20 pF | 109.4 fA | 119.5 fA |
| 10 nA stepped by 0.01 % over 0.11 %: spread of the readings | 0.094 % | 0.094 % |
| one clock of a 10 nA ramp | 0.104 % | 0.104 % |

The model's noise holds only the sensor resistor's current noise and the kT/C of IN's reset
sample, so the record shows the floor that the specification counts in its noise row, with the
count's quantization; the circuit's own noise is in the .noise estimate above. At ff_hot the
zero-input ramp of 0.67 s is shorter than the offset alone would give (about 1.7 s for
0.3 pC), because IN's walk through the 1 GOhm adds to it along the ramp. The staircase
shows that every period latches a whole number of clocks, so a reading at 10 nA can be off by up
to one clock of ramp (0.1 %) however many periods are averaged.

## What is not met

- **Stretch noise**: 139.6 fA against the stretch goal of 80 fA. The 1 GOhm (52.6 fA) and the reset
  kT/C through 20 pF (96.0 fA) alone come to 109.5 fA, so the goal is below the floor that the
  specification's own terms set.
- **Gain stage at low supply and 85 C**: A over the upper half of the swing is 74.7 dB at ff,
  85 C, 1.62 V (`make crossings`) and 77.7 dB at ss_cold, against the 80 dB that the plan's
  polarity-mismatch budget assumes. The load and its cascode share 0.42 V above OUT = 1.2 V
  there, and the held load gate follows the load's drain through its C_gd. No row judges that
  crossing, and every supply-temperature point of `make trim` meets the gain and mismatch limits.
- **Wake time**: PD falling to the second latch at +/-10 nA is 107.9, 116.1 and 101.0 us
  (tt, ss_cold, ff_hot, the wake bench) against the project's own 80 us. Three settle steps after a power-down were
  tried (4, 8 and 12 us; the records are in docs/attempts/). Even with none, the first ramp starts
  14.2 us after PD falls and the second latch comes one ramp and one whole period later, at about
  90 us. Only a shorter reset or a smaller ramp charge would meet it, and the specification's
  noise, offset and gain rows rest on both. The row stays on the pending list with its figure.
- **Self-test current**: the pump gives about 4.9 nA, not the plan's 1 nA, so that a TEST period
  stays short enough to simulate at each corner in CI.
