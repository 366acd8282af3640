# A limits file whose mismatch row is missing: the trim's --pvt mode must refuse it.
kind = "models"
kit = "sky130"

[[spec]]
name = "gain_p1n"
figure = "trim.gain_err_p1n_pct"
min = -2
max = 2

[[spec]]
name = "gain_n1n"
figure = "trim.gain_err_n1n_pct"
min = -2
max = 2

[[spec]]
name = "gain_p10n"
figure = "trim.gain_err_p10n_pct"
min = -2
max = 2

[[spec]]
name = "gain_n10n"
figure = "trim.gain_err_n10n_pct"
min = -2
max = 2
