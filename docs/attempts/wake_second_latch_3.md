# wake_second_latch, attempt 3: a settle step of 384 clocks, as built

Row: PD falling to the second latch at +/-10 nA within 80 us (the project's own row, Stage 6;
DR-25). Bench: benches/wake.sp with benches/wake_post.py.

Change tried: N_WAKE = 384 clocks (12 us), which ends the first autozero 24 us after PD falls;
on PWL phases with the autozero held on, X settles within 0.1 mV about 17 us after PD falls at
tt and at ss_cold, so this is the shortest step with margin at every corner.

Result: 100.6 us at tt on the schematic leaves; 107.9 us at tt, 116.1 us at ss_cold and 101.0 us
at ff_hot with every leaf extracted (signoff run signoff/litint.toml in the CI run of commit
7da8e66). The first reading is within the 2 % row at every corner and no pulse has the wrong sign.

Why the limit is out of reach: even with no settle step at all the first ramp starts 454 clocks
(14.2 us) after PD falls, ends about 30.2 us later at 10 nA, and the second latch comes one whole
period (45.7 us) after the first: about 90 us. Only a shorter reset or a smaller ramp charge would
meet 80 us, and the locked rows (noise, offset, the gain rows) rest on both (design notes,
item 91).
