# wake_second_latch, attempt 1: the settle step of RST_N after a power-down

Row: PD falling to the second latch at +/-10 nA within 80 us (the project's own row, Stage 6;
DR-25). Bench: benches/wake.sp with benches/wake_post.py, at tt, on the schematic leaves.

Change tried: PD's release followed RST_N's exactly, a settle step of 128 clocks (4 us) before
the reset's autozero.

Result: 63.9 us, under the limit, but only through a false latch. In power-down VBP and the
load's held gate (67 pF with C_B) sit at VDD, and VBP's ten 1 uA units take about 9 us to bring
them down. With a 4 us settle step X was still slewing when the autozero ended, and cmp_hi fired
1.3 us into the first ramp on both copies: a wrong-sign first latch at +10 nA, and a second latch
that came one ramp early. The wrong-sign row fails, so this design was not kept (design notes,
item 90).
