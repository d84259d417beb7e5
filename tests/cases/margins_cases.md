# Cases of the margin report's tests

`margins_locked.toml` and `margins_config.toml` are small limits (two corners; a max row, a min row, a
min/max row, a row with no corner split, a stretch row, and two project rows), and `margins_values.csv`
is a table of values for them with known margins: tests/test_margins.py gives the answers. In
`margins_report.json` the row `power` and the stretch row gave no value, as the sign-off words it.

`margins_run_abe9dfc_values.csv` and `margins_run_abe9dfc_report.json` are the sign-off's own output of
the whole run of commit abe9dfc of 2026-12-20 (its table of values and its report), and
`margins_run_abe9dfc.toml` is that commit's configuration, copied unchanged.
