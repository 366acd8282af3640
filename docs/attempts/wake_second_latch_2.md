# wake_second_latch, attempt 2: a settle step of 256 clocks after a power-down

Row: PD falling to the second latch at +/-10 nA within 80 us (the project's own row, Stage 6;
DR-25). Bench: benches/wake.sp with benches/wake_post.py, at tt, on the schematic leaves.

Change tried: a settle step of its own after PD's release, N_WAKE = 256 clocks (8 us), RST_N
keeping its 4 us.

Result: 96.5 us, 16.5 us over the limit, with the first reading's error within the 2 % row and no
wrong-sign pulse. The second latch comes one whole ramp (30 us at 10 nA) and one whole period
(45.7 us) after the first ramp starts, so the settle step adds to a sum that is already near the
limit (design notes, item 91).
